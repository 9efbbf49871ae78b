# Controller calibration bench and reset test

Two benches judge the controller's RTL (logic/sabuf_ctrl.sv) in Icarus, beside the plain testbench of logic.md.

- The cocotb bench (logic/cocotb/test_sabuf_ctrl.py) puts the model's search functions (model/calibration.py) around the controller. On each rising cmp_clk it reads trim and half, takes fo - vin from `LinearTrim(raw_mv, step_mv).offset_mv(trim, half)`, and drives cmp_out with `compare(...)` 5 ns later. It holds the decision to the next one, as the comparator's set-reset latch does, and leaves cmp_out unknown before the first one, so a read at the wrong edge makes trim unknown. Every calibration is judged against `crossing_code(...)`, and the codes and decisions of its five steps against `search(..., trace=...)`.
- The reset test (logic/sabuf_ctrl_reset_tb.sv) holds rst_n low with start, din, cmp_out and share_en unknown. It has two controllers, one with clk unknown and one with clk running at 2 MHz, and counts every output bit that is unknown or floating (share included, 15 bits), twelve times, once after each clock level.

## Running them

| Command | What it does | Last line |
|---|---|---|
| `build/venv/bin/python logic/cocotb/run.py` | builds the controller with cocotb's Icarus runner in $SIGNOFF_DIR/cocotb (build/cocotb outside signoff), runs every test, prints each result | `failed = N`, the failed cocotb tests |
| `make -f logic/Makefile logic-reset` | compiles and runs the reset test in build/logic (LOGIC_BUILD= moves it) | `unknown = N`, the unknown output bits |
| `signoff sim signoff/sabuf.toml logic --corner tt` | the cocotb bench as the command bench of row logic_bench | `row logic_bench, ...` |
| `signoff sim signoff/sabuf.toml reset --corner tt` | the reset test as the command bench of row logic_reset | `row logic_reset, ...` |

The runner exits 0 whenever the bench ran, failed tests included, since they are the figure. It exits non-zero if Icarus is missing, the build or the simulation fails, or the results file is missing, unreadable, lacks a test, repeats one or reports one skipped. The reset target exits non-zero if compiling or running fails or the figure line is missing; an unknown count above zero is left to the row. Both benches run at the one corner that their rows name, with no_corners in signoff/sabuf.toml, since no process corner bears on the RTL. Neither takes a cell key: with `cell = "controller"`, signoff requires the command to read $SIGNOFF_NETLIST and gives the row no value.

The cocotb bench calibrates at 2 MHz and converts at 8 MHz, except where test_drive_after_calibration keeps 2 MHz. The calibration cases use a 1.1 mV step unless the table says otherwise, and the residual is fo - vin with the half unit off, minus the comparator's offset. Every test compares every output, share included, in every cycle. share_en is unknown under reset and low after the release and in the conversions, unless the table says otherwise; a conversion's expected share follows share_en at its start edge, and an unknown share_en there fails the test.

| Test | Cases | Judged |
|---|---|---|
| test_offset_signs | offsets before trim of +5.0, -7.5, +12.3, -12.3, +0.44, -0.44 mV | trim equal to the crossing code, the five codes and decisions equal to the model's, the residual within half a step, every output in every cycle |
| test_crossing_fractions | crossings 0.1, 0.5 and 0.9 of a step past codes 5, 10, 21 and 27 | as above |
| test_range_ends | +25 and -25 mV (search pinned at 0 and 31), crossings half a step past codes 0, 1, 30 and 31 | as above; no residual at codes 0 and 31 |
| test_comparator_offset | comparator offsets of +-0.8, +-2.0 and +-0.45 mV | as above |
| test_step_range | steps of 0.5 and 1.5 mV, the specification's range | as above |
| test_random_offsets | 40 cases from a fixed seed: offsets -15 to +15 mV, comparator -1 to +1 mV, steps 0.5 to 1.5 mV | as above |
| test_calibration_schedule_and_time | one calibration, released mid-cycle | reset state, every output in every cycle against the calibration table of logic.md, cal_done at the 33rd edge, 16.25 us at 2 MHz against the specification's 20 us |
| test_drive_after_calibration | five calibrations (+5.0, -7.5, +25, -25 mV and a crossing half a step past code 21), each followed by a conversion at once at 2 MHz or 8 MHz, or after 3, 7 or 40 idle edges, share_en high at E0 in three | drive rises once, on the edge that raises cal_done, after the fifth decision has landed and with no decision after it; it is never high with cmp_en, cmp_clk or share, stays high through the idle edges and E0, and falls at the first E1; the calibration and the conversion as above |
| test_din_capture_edges | codes 00000, 11111, 10101, 01010, 00100 | din set on the falling edge before E3, E7, E11, E15, E19 and complemented before every other edge; the captured code and every output against the conversion table |
| test_codes_both_orders | 00001/10000, 00011/11000, 01011/11010, 00010/01000, 01101/10110 | as above |
| test_start_during_conversion | start high from E0 to E23, and at E1, E2, E3, E10, E19, E22, E23 | the conversion finishes unchanged and p2 and drive stay high after it |
| test_start_in_closing_gap | start at E0 and E24, and held high from E0 to E24 | a second conversion starts at E24, with p2 falling there |
| test_share_edges | share_en held high: codes 00000, 11111, 01101, and 00111/11100 back to back at E0 and E24, after one conversion with the mode off | share rises at E2 and falls at E20, drive falls at E1 and rises at E23 (E26, E44, E25, E47 for the second conversion), never both high |
| test_share_never_with_drive | 3000 edges from a fixed seed: share_en random on every edge, start with a chance of 0.08 at each edge, random codes (84 conversions, 43 of them shared) | no edge with share and drive both high, share high for 18 edges per shared conversion, every output against the table |
| test_share_low_in_reset_and_calibration | rst_n falls a quarter period after E11 of a shared conversion, held with share_en and start high; then three calibrations with share_en high from reset on | share low 1 ns after rst_n falls and in every reset cycle, share low in every calibration cycle, and the calibration as in the first test |
| test_share_taken_at_start | share_en high at E0 and low after, or the reverse; high or low at E0 and unknown after; toggling every edge; ignored starts carrying the other level; a change at E10 before a next start at E24 or E30 | the phase neither cut nor opened during a conversion, the next conversion in the new mode |
| test_share_disabled | share_en low on every edge: codes 00000, 11111, 10101, start held high through a conversion, and a start in the closing gap | share low after every edge |

## Results

| Run | Where | Figure |
|---|---|---|
| cocotb bench, controller with the line precharge | `signoff sim signoff/sabuf.toml logic --corner tt` | failed = 0, 17 of 17 passed |
| reset test, controller with the line precharge | `signoff sim signoff/sabuf.toml reset --corner tt` | unknown = 0 (0 with clk unknown, 0 with clk running) |
| cocotb bench, tests/faults/search_sign.patch applied by `git apply` to a copy of the work tree without build/ | `run.py` of the copy | failed = 17 of 17: every calibration ends at code 0 or 31, and the conversion, share and precharge tests stop at their calibration |

Before the line precharge the bench had 16 tests and the fault failed all 16; before the share phase it had 11 and the fault failed all 11, in the sign-off at commit 6a58f45 as well. Each figure comes from the RTL in Icarus with the model's comparator, not from the schematic. The three runs above are of commit 3cdc84c. The cocotb run takes about 1.8 s and the reset test well under 1 s.

The bench was also run on copies of the controller with a change that the bench must catch; none of them is in the project:

| Change in the copy | Figure |
|---|---|
| din captured one edge early (bit phase from E2) or late (from E4) | failed = 4, the four conversion tests |
| din passed through an extra flop, so the bit from the edge before is captured | failed = 4, every code captured as its complement |
| a start taken at any edge of a conversion | failed = 2, both start tests |
| a start taken only while idle, not in the closing gap | failed = 1, test_start_in_closing_gap |
| trim left out of the reset (reset test) | unknown = 120, 5 bits in each of 24 checks |
| share from E1 instead of E2 | failed = 3: test_share_edges, test_share_never_with_drive, test_share_taken_at_start |
| share to E21 instead of E20 | failed = 3, the same tests |
| share to E24, high with drive after E23 | failed = 3, the same tests |
| share_mode taken at any start, not only an accepted one | failed = 2: test_share_never_with_drive, test_share_taken_at_start |
| share_mode taken at every edge | failed = 2, the same tests |
| share_en decoded directly, not through share_mode | failed = 2, the same tests |
| share set from share_en late in calibration | failed = 1, test_share_low_in_reset_and_calibration |
| share left out of the reset | failed = 2, test_offset_signs and test_share_low_in_reset_and_calibration; reset test unknown = 24, one bit in each check |
| drive kept low through calibration, as before the line precharge | failed = 17, every test |
| drive raised one edge early, with the fifth cmp_clk | failed = 9: the seven calibration tests, test_drive_after_calibration and test_share_low_in_reset_and_calibration |
| drive raised one edge late, at the first edge after cal_done that samples no start | failed = 9, the same tests |

The Icarus testbench of logic.md caught the changes of E1, E24, any start, calibration and reset as well (3, 4, 2, 7 and 5 failed checks), and the three changes of drive's rise after calibration (9, 6 and 6 failed checks).

## Planted fault

tests/faults/search_sign.patch keeps the trial bit when the comparator reads fo above vin and clears it when fo is below. Its [[fault]] entry, search_sign, must fail spec:logic_bench. It needs no build key, because the bench compiles the patched controller in its own run folder. Its hunk still names line 95; with the share phase and the line precharge the line sits at 112, and `git apply` and `patch` both place it there by its context.

## Failures met

No case failed on the controller as it stands, so no miss is listed. Four failures were in the bench.

**Random run cut short.** The first run of test_share_never_with_drive stopped with an IndexError: a start drawn near the end of the 3000 edges began a conversion whose capture edges lay past the last row. Starts are now drawn only up to 30 edges before the end, so every conversion runs whole.

**Runner outside its error handling.** The runner asked cocotb for the Icarus runner outside its error handling, so with iverilog missing, main() raised SystemExit from cocotb instead of printing its own message and returning 1. The call is now inside it, and tests/test_logic_bench.py runs the runner with an empty PATH.

**Overlap seen inside one edge.** The first run of test_drive_after_calibration reported drive high with cmp_clk at the edge that takes the last decision. The test replayed the recorded changes one at a time, and drive's rise came before cmp_clk's fall at the same time stamp. Every change at one time stamp comes from one clock edge, so the test now applies them all before it checks for an overlap.

**Log line that could not be formatted.** The same first run lost its summary lines, because logging's %-formatting has no %b for the code. The code is formatted before it reaches the log.
