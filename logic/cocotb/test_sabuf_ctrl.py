# Controller calibration bench

import random
import sys
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.calibration import LinearTrim, compare, crossing_code, search  # noqa: E402

CALIBRATION_PERIOD_NS = 500
CONVERSION_PERIOD_NS = 125
STEP_MV = 1.1
DECISION_NS = 5
CALIBRATION_LIMIT_US = 20.0
DONE_EDGE = 33
DONE_US = 16.25
LAST_CODE = 31
MID_CODE = 16
CAPTURE_EDGES = (3, 7, 11, 15, 19)
TRANSFER_EDGES = (5, 9, 13, 17)
HELD_TRANSFER_EDGE = 21
DRIVE_FALL_EDGE = 1
DRIVE_EDGE = 23
SHARE_EDGE = 2
SHARE_END_EDGE = 20
NEXT_START_EDGE = 24
OUTPUTS = ("dac_reset", "p1_high", "p1_low", "p2", "drive", "share", "trim", "half", "cmp_en", "cmp_clk",
           "cal_done")
RESET_STATE = {"dac_reset": "1", "p1_high": "0", "p1_low": "0", "p2": "0", "drive": "0", "share": "0",
               "trim": "10000", "half": "0", "cmp_en": "0", "cmp_clk": "0", "cal_done": "0"}
SHOWN_ERRORS = 4


# Clock
def start_clock(dut, period_ns):
    clock = Clock(dut.clk, period_ns, unit="ns")
    clock.start(start_high=False)
    return clock


async def change_clock(dut, clock, period_ns):
    await FallingEdge(dut.clk)
    clock.stop()
    dut.clk.value = 0
    return start_clock(dut, period_ns)


def sample(dut):
    return {name: str(getattr(dut, name).value) for name in OUTPUTS}


def bits(value):
    return "1" if value else "0"


def logic_level(value):
    """An input level from 0, 1 or "X"."""
    return Logic("X") if value == "X" else value


def differences(cycle, got, want):
    return [f"cycle {cycle} {name} {got[name]} (want {want[name]})" for name in OUTPUTS if got[name] != want[name]]


# Comparator from the model
# The decision lands a few ns after cmp_clk rises and is held to the next decision, as the set-reset
# latch holds it; before the first decision cmp_out is unknown, so a premature read makes trim unknown.
async def comparator(dut, trim_model, comparator_offset_mv, trace):
    while True:
        await RisingEdge(dut.cmp_clk)
        await ReadOnly()
        code = dut.trim.value
        half = dut.half.value
        if code.is_resolvable and half.is_resolvable:
            code = code.to_unsigned()
            half = int(half)
            decision = compare(trim_model.offset_mv(code, bool(half)), comparator_offset_mv)
        else:
            code, half, decision = str(code), str(half), None
        trace.append((code, half, decision))
        await Timer(DECISION_NS, unit="ns")
        dut.cmp_out.value = Logic("X") if decision is None else decision


@dataclass
class Calibration:
    raw_mv: float
    comparator_offset_mv: float
    step_mv: float
    trim: int | None = None
    trace: list = field(default_factory=list)
    model_trace: list = field(default_factory=list)
    expected: int = 0
    done_edge: int | None = None
    done_us: float | None = None
    errors: list = field(default_factory=list)

    @property
    def residual_mv(self):
        return LinearTrim(self.raw_mv, self.step_mv).offset_mv(self.trim, False) - self.comparator_offset_mv


def expected_calibration(n, model_trace, final):
    """Outputs in calibration cycle n, counted from the third rising edge after the release."""
    if n < 0:
        return dict(RESET_STATE)
    if n >= 30:
        want = {name: "0" for name in OUTPUTS}
        want.update(trim=f"{final:05b}", drive="1", cal_done="1")
        return want
    step = (n - 15) // 3
    code = MID_CODE if n < 15 else model_trace[step][0]
    return {
        "dac_reset": bits(n < 8),
        "p1_high": bits(n == 9),
        "p1_low": "0",
        "p2": bits(n == 11),
        "drive": "0",
        "share": "0",
        "trim": f"{code:05b}",
        "half": bits(n >= 15),
        "cmp_en": "1",
        "cmp_clk": bits(n >= 17 and (n - 17) % 3 == 0),
        "cal_done": "0",
    }


async def calibrate(dut, raw_mv, comparator_offset_mv=0.0, step_mv=STEP_MV, cycles=38, share_en=None):
    """Reset with unknown inputs, release mid-cycle and follow every cycle to cal_done and past it.

    share_en is unknown under reset and low after the release, or held at the level given throughout.
    """
    trim_model = LinearTrim(raw_mv, step_mv)
    result = Calibration(raw_mv, comparator_offset_mv, step_mv)
    result.expected = crossing_code(trim_model.offset_mv, comparator_offset_mv)
    final = search(trim_model.offset_mv, comparator_offset_mv, trace=result.model_trace)

    # Reset with unknown inputs
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    dut.start.value = Logic("X")
    dut.din.value = Logic("X")
    dut.cmp_out.value = Logic("X")
    dut.share_en.value = Logic("X") if share_en is None else share_en
    for _ in range(3):
        await FallingEdge(dut.clk)
    result.errors += differences("reset", sample(dut), RESET_STATE)

    # Release mid-cycle
    dut.start.value = 0
    dut.share_en.value = 0 if share_en is None else share_en
    dut.rst_n.value = 1
    released_ns = get_sim_time(unit="ns")
    watcher = cocotb.start_soon(comparator(dut, trim_model, comparator_offset_mv, result.trace))

    async def done_time():
        await RisingEdge(dut.cal_done)
        result.done_us = (get_sim_time(unit="ns") - released_ns) / 1000.0

    timer = cocotb.start_soon(done_time())

    # Follow every cycle
    for cycle in range(1, cycles + 1):
        await FallingEdge(dut.clk)
        got = sample(dut)
        if got["cal_done"] == "1" and result.done_edge is None:
            result.done_edge = cycle
        result.errors += differences(cycle, got, expected_calibration(cycle - 3, result.model_trace, final))
    watcher.cancel()
    timer.cancel()

    trim = dut.trim.value
    result.trim = trim.to_unsigned() if trim.is_resolvable else None
    decisions = [(code, decision) for code, _, decision in result.trace]
    if decisions != result.model_trace:
        result.errors.append(f"decisions {decisions}, model {result.model_trace}")
    if any(half != 1 for _, half, _ in result.trace):
        result.errors.append("half unit not on at every decision")
    return result


def judge(dut, result):
    """Log one calibration and return its failures."""
    failures = []
    if result.trim != result.expected:
        failures.append(f"trim {result.trim}, crossing code {result.expected}")
    residual = None
    if result.trim is not None:
        residual = result.residual_mv
        if 0 < result.expected < LAST_CODE and not -result.step_mv / 2 < residual <= result.step_mv / 2:
            failures.append(f"residual {residual:+.3f} mV beyond half a step")
    if result.errors:
        failures.append(f"{len(result.errors)} schedule errors: " + "; ".join(result.errors[:SHOWN_ERRORS]))
    residual_text = "none" if residual is None else f"{residual:+.3f} mV"
    dut._log.info(
        "offset %+.2f mV, comparator %+.2f mV, step %.3f mV: trim %s, crossing code %d, residual %s, %s",
        result.raw_mv, result.comparator_offset_mv, result.step_mv, result.trim, result.expected,
        residual_text, "ok" if not failures else "FAIL",
    )
    for failure in failures:
        dut._log.error("  %s", failure)
    return failures


async def calibration_cases(dut, cases):
    """Run (raw_mv, comparator_offset_mv, step_mv) cases, then fail on any miss."""
    start_clock(dut, CALIBRATION_PERIOD_NS)
    missed = 0
    for raw_mv, comparator_offset_mv, step_mv in cases:
        result = await calibrate(dut, raw_mv, comparator_offset_mv, step_mv)
        if judge(dut, result):
            missed += 1
    assert missed == 0, f"{missed} of {len(cases)} calibrations missed"


def raw_for_crossing(code, fraction, step_mv=STEP_MV, comparator_offset_mv=0.0):
    """Offset before trim that puts the crossing (half unit on) a fraction of a step past a code."""
    return comparator_offset_mv + step_mv * (MID_CODE + 0.5 - code - fraction)


# Conversion driver
def din_for_edge(edge, conversions):
    """din offered at a rising edge: the bit at its capture edge, its complement at every other edge."""
    begin, code = conversions[0]
    for first, value in conversions:
        if first <= edge:
            begin, code = first, value
    cycle = edge - begin
    if cycle in CAPTURE_EDGES:
        return (code >> CAPTURE_EDGES.index(cycle)) & 1
    nearest = min(range(len(CAPTURE_EDGES)), key=lambda j: abs(CAPTURE_EDGES[j] - cycle))
    return 1 - ((code >> nearest) & 1)


def expected_conversions(conversions, edges, trim, drive_before, modes=None):
    """Outputs after each edge from the conversion timing table; modes maps a start edge to share_en there."""
    rows = []
    drive = drive_before
    modes = modes or {}
    for edge in range(edges):
        begin = max(first for first, _ in conversions if first <= edge)
        code = dict(conversions)[begin]
        cycle = edge - begin
        if cycle in CAPTURE_EDGES:
            bit = (code >> CAPTURE_EDGES.index(cycle)) & 1
            high, low = bit, 1 - bit
        else:
            high = low = 0
        if 1 <= cycle < DRIVE_EDGE:
            drive = 0
        elif cycle >= DRIVE_EDGE:
            drive = 1
        rows.append({
            "dac_reset": bits(cycle == 1),
            "p1_high": bits(high),
            "p1_low": bits(low),
            "p2": bits(cycle in TRANSFER_EDGES or cycle >= HELD_TRANSFER_EDGE),
            "drive": bits(drive),
            "share": bits(modes.get(begin, 0) and SHARE_EDGE <= cycle < SHARE_END_EDGE),
            "trim": f"{trim:05b}",
            "half": "0",
            "cmp_en": "0",
            "cmp_clk": "0",
            "cal_done": "1",
        })
    return rows


async def run_edges(dut, edges, start_edges, conversions, share_levels=None):
    """Drive start, din and share_en from the falling edge before each rising edge, record outputs after it."""
    rows = []
    for edge in range(edges):
        dut.start.value = int(edge in start_edges)
        dut.din.value = din_for_edge(edge, conversions)
        dut.share_en.value = logic_level(share_levels[edge] if share_levels else 0)
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        rows.append(sample(dut))
    dut.start.value = 0
    dut.share_en.value = 0
    return rows


def captured_code(rows, begin):
    code = 0
    for index, edge in enumerate(CAPTURE_EDGES):
        row = rows[begin + edge]
        if (row["p1_high"], row["p1_low"]) == ("1", "0"):
            code |= 1 << index
        elif (row["p1_high"], row["p1_low"]) != ("0", "1"):
            return None
    return code


async def calibrated(dut):
    """Calibrate at 2 MHz, then switch to the 8 MHz conversion clock."""
    clock = start_clock(dut, CALIBRATION_PERIOD_NS)
    result = await calibrate(dut, 0.0)
    assert result.trim == result.expected, f"calibration before the conversions ended at trim {result.trim}"
    clock = await change_clock(dut, clock, CONVERSION_PERIOD_NS)
    await FallingEdge(dut.clk)
    return result.trim, clock


def start_modes(conversions, share_levels):
    """share_en at each conversion's start edge, the mode the conversion runs in."""
    modes = {}
    for begin, _ in conversions:
        level = share_levels[begin] if share_levels else 0
        assert level in (0, 1), f"share_en {level!r} at the start edge E{begin} of a sequence"
        modes[begin] = level
    return modes


async def check_conversions(dut, trim, drive_before, conversions, start_edges, edges, share_levels=None):
    """Run one sequence and return its failures and its rows."""
    modes = start_modes(conversions, share_levels)
    rows = await run_edges(dut, edges, start_edges, conversions, share_levels)
    want = expected_conversions(conversions, edges, trim, drive_before, modes)
    errors = []
    for edge, (got, expected) in enumerate(zip(rows, want)):
        errors += differences(edge, got, expected)
    failures = []
    for begin, code in conversions:
        captured = captured_code(rows, begin)
        if captured != code:
            failures.append(f"code {code:05b} from E{begin}, captured {captured if captured is None else f'{captured:05b}'}")
    if errors:
        failures.append(f"{len(errors)} output errors: " + "; ".join(errors[:SHOWN_ERRORS]))
    codes = ", ".join(f"{code:05b}{' shared' if modes[begin] else ''} at E{begin}" for begin, code in conversions)
    if len(codes) > 120:
        codes = f"{len(conversions)} codes, {sum(modes.values())} shared"
    dut._log.info("conversions %s, start high at %d edges: %s", codes, len(start_edges), "ok" if not failures else "FAIL")
    for failure in failures:
        dut._log.error("  %s", failure)
    return failures, rows


async def conversion_cases(dut, sequences):
    """Run (conversions, start_edges, edges[, share_levels]) sequences one after another, then fail on any miss."""
    trim, _ = await calibrated(dut)
    drive = 1
    missed = 0
    for sequence in sequences:
        failures, rows = await check_conversions(dut, trim, drive, *sequence)
        drive = rows[-1]["drive"] == "1"
        if failures:
            missed += 1
    assert missed == 0, f"{missed} of {len(sequences)} sequences missed"


def single(code, edges=28):
    return ([(0, code)], {0}, edges)


# Calibration cases
@cocotb.test()
async def test_offset_signs(dut):
    """Offsets before trim of both signs, on the default step."""
    await calibration_cases(dut, [(5.0, 0.0, STEP_MV), (-7.5, 0.0, STEP_MV), (12.3, 0.0, STEP_MV),
                                  (-12.3, 0.0, STEP_MV), (0.44, 0.0, STEP_MV), (-0.44, 0.0, STEP_MV)])


@cocotb.test()
async def test_crossing_fractions(dut):
    """Crossings at 0.1, 0.5 and 0.9 of a step past a code, below and above mid-scale."""
    cases = []
    for code in (5, 10, 21, 27):
        for fraction in (0.1, 0.5, 0.9):
            cases.append((raw_for_crossing(code, fraction), 0.0, STEP_MV))
    await calibration_cases(dut, cases)


@cocotb.test()
async def test_range_ends(dut):
    """Offsets that pin the search at code 0 and at code 31, and crossings next to the ends."""
    await calibration_cases(dut, [(25.0, 0.0, STEP_MV), (-25.0, 0.0, STEP_MV),
                                  (raw_for_crossing(0, 0.5), 0.0, STEP_MV),
                                  (raw_for_crossing(1, 0.5), 0.0, STEP_MV),
                                  (raw_for_crossing(30, 0.5), 0.0, STEP_MV),
                                  (raw_for_crossing(31, 0.5), 0.0, STEP_MV)])


@cocotb.test()
async def test_comparator_offset(dut):
    """Comparator offsets of either sign shift the code; the residual is judged against them."""
    await calibration_cases(dut, [(0.0, 0.8, STEP_MV), (0.0, -0.8, STEP_MV), (4.0, 2.0, STEP_MV),
                                  (4.0, -2.0, STEP_MV), (-6.0, 0.45, STEP_MV), (-6.0, -0.45, STEP_MV)])


@cocotb.test()
async def test_step_range(dut):
    """Trim steps at both ends of the specification's 0.5 to 1.5 mV."""
    await calibration_cases(dut, [(raw_for_crossing(9, 0.3, 0.5), 0.0, 0.5), (raw_for_crossing(22, 0.7, 0.5), 0.0, 0.5),
                                  (raw_for_crossing(9, 0.3, 1.5), 0.0, 1.5), (raw_for_crossing(22, 0.7, 1.5), 0.0, 1.5)])


@cocotb.test()
async def test_random_offsets(dut):
    """Forty offsets, steps and comparator offsets from a fixed seed."""
    generator = random.Random(20)
    cases = [(generator.uniform(-15.0, 15.0), generator.uniform(-1.0, 1.0), generator.uniform(0.5, 1.5))
             for _ in range(40)]
    await calibration_cases(dut, cases)


@cocotb.test()
async def test_calibration_schedule_and_time(dut):
    """Every output in every cycle from reset to after cal_done, and the time to cal_done at 2 MHz."""
    start_clock(dut, CALIBRATION_PERIOD_NS)
    result = await calibrate(dut, 5.0)
    for error in result.errors[:SHOWN_ERRORS]:
        dut._log.error("  %s", error)
    dut._log.info("cal_done %s edges after the release, %s us at 2 MHz", result.done_edge, result.done_us)
    assert not result.errors, f"{len(result.errors)} schedule errors"
    assert result.done_edge == DONE_EDGE, f"cal_done after {result.done_edge} edges, want {DONE_EDGE}"
    assert result.done_us is not None and abs(result.done_us - DONE_US) < 1e-6, f"cal_done at {result.done_us} us"
    assert result.done_us <= CALIBRATION_LIMIT_US


# Line precharge cases
def record_changes(dut, names, events):
    """Append (time in ns, name, level) to events at every change of each named output.

    Returns the watchers and the levels at the start.
    """
    async def follow(name):
        signal = getattr(dut, name)
        while True:
            await signal.value_change
            events.append((get_sim_time(unit="ns"), name, str(signal.value)))

    initial = {name: str(getattr(dut, name).value) for name in names}
    return [cocotb.start_soon(follow(name)) for name in names], initial


def precharge_faults(events, initial, first_e1_ns):
    """Faults of drive's rise after calibration, from the recorded changes up to the first E1.

    drive must rise once, with cal_done and after the fifth decision has landed, never while the
    comparator is enabled or clocked or while share is high, and stay high up to E1.
    """
    faults = []
    decisions = [time + DECISION_NS for time, name, level in events if name == "cmp_clk" and level == "1"]
    drive_rises = [time for time, name, level in events if name == "drive" and level == "1" and time < first_e1_ns]
    drive_falls = [time for time, name, level in events if name == "drive" and level == "0"]
    done = [time for time, name, level in events if name == "cal_done" and level == "1"]
    if len(decisions) != 5:
        faults.append(f"{len(decisions)} comparator decisions, want 5")
    if len(drive_rises) != 1:
        return faults + [f"drive rises {len(drive_rises)} times before the first E1, want once"]
    rise = drive_rises[0]
    if decisions and rise <= decisions[-1]:
        faults.append(f"drive rises at {rise} ns, before the last decision lands at {decisions[-1]} ns")
    if [time for time in decisions if time > rise]:
        faults.append("a comparator decision after drive rises")
    if done != [rise]:
        faults.append(f"drive rises at {rise} ns, cal_done at {done}")
    falls = [time for time in drive_falls if time > rise]
    if not falls or falls[0] != first_e1_ns:
        faults.append(f"drive falls at {falls[:1]} ns after its rise, want the first E1 at {first_e1_ns} ns")

    # Replay the levels for overlaps
    # Changes at one time stamp come from one edge, so every one of them is applied before the check.
    levels = dict(initial)
    for time in sorted({time for time, _, _ in events}):
        levels.update({name: level for stamp, name, level in events if stamp == time})
        others = [other for other in ("cmp_en", "cmp_clk", "share") if levels[other] != "0"]
        if levels["drive"] != "0" and others:
            faults.append(f"drive high with {' and '.join(others)} at {time} ns")
    return faults


@cocotb.test()
async def test_drive_after_calibration(dut):
    """drive rises on the edge that takes the last decision and stays high to the first conversion's E1, never with share."""
    # (offset before trim, conversion period, idle edges before the start, code, share_en at E0)
    cases = [(5.0, CALIBRATION_PERIOD_NS, 0, 31, 1), (-7.5, CONVERSION_PERIOD_NS, 0, 0, 0),
             (25.0, CONVERSION_PERIOD_NS, 3, 16, 1), (-25.0, CONVERSION_PERIOD_NS, 40, 31, 0),
             (raw_for_crossing(21, 0.5), CALIBRATION_PERIOD_NS, 7, 0b01101, 1)]
    clock = start_clock(dut, CALIBRATION_PERIOD_NS)
    missed = 0
    for raw_mv, period_ns, idle, code, share_level in cases:
        events = []
        watchers, initial = record_changes(dut, ("drive", "cmp_en", "cmp_clk", "share", "cal_done"), events)
        result = await calibrate(dut, raw_mv, cycles=DONE_EDGE)
        failures = judge(dut, result)
        if period_ns != CALIBRATION_PERIOD_NS:
            clock = await change_clock(dut, clock, period_ns)

        # Idle edges with start low
        idle_rows = await run_edges(dut, idle, set(), [(0, 0)]) if idle else []
        failures += [f"idle edge {edge} drive {row['drive']}" for edge, row in enumerate(idle_rows) if row["drive"] != "1"]

        # First conversion
        edges = 28
        levels = held(0, edges, start_level=share_level)
        e0_ns = get_sim_time(unit="ns") + period_ns / 2
        conversion_failures, rows = await check_conversions(dut, result.trim, 1, [(0, code)], {0}, edges, levels)
        failures += conversion_failures
        for watcher in watchers:
            watcher.cancel()
        failures += precharge_faults(events, initial, e0_ns + period_ns)
        if overlaps(rows):
            failures.append(f"share and drive high together after {overlaps(rows)}")

        rises = [time for time, name, level in events if name == "drive" and level == "1"]
        clocks = [time for time, name, level in events if name == "cmp_clk" and level == "1"]
        lead = f"{rises[0] - clocks[-1]:.1f} ns" if rises and clocks else "never"
        dut._log.info("offset %+.2f mV, %g ns clock, start after %d idle edges, code %s, share_en %d: "
                      "drive rises %s after the last cmp_clk, %s", raw_mv, period_ns, idle, f"{code:05b}",
                      share_level, lead, "ok" if not failures else "FAIL")
        for failure in failures:
            dut._log.error("  %s", failure)
        missed += int(bool(failures))
        if period_ns != CALIBRATION_PERIOD_NS:
            clock = await change_clock(dut, clock, CALIBRATION_PERIOD_NS)
    assert missed == 0, f"{missed} of {len(cases)} cases missed"


# Conversion cases
@cocotb.test()
async def test_din_capture_edges(dut):
    """din valid only around E3, E7, E11, E15 and E19, complemented at every other edge."""
    await conversion_cases(dut, [single(code) for code in (0, 31, 0b10101, 0b01010, 0b00100)])


@cocotb.test()
async def test_codes_both_orders(dut):
    """Codes with unequal bits and their bit reversals, so a swapped order fails."""
    pairs = [(0b00001, 0b10000), (0b00011, 0b11000), (0b01011, 0b11010), (0b00010, 0b01000), (0b01101, 0b10110)]
    await conversion_cases(dut, [single(code) for pair in pairs for code in pair])


@cocotb.test()
async def test_start_during_conversion(dut):
    """start held high from E0 to E23 is ignored after E0, and the conversion finishes unchanged."""
    await conversion_cases(dut, [([(0, 0b01011)], set(range(0, 24)), 30),
                                 ([(0, 0b10110)], {0, 1, 2, 3, 10, 19, 22, 23}, 30)])


@cocotb.test()
async def test_start_in_closing_gap(dut):
    """A start sampled at E24 begins the next conversion at once."""
    await conversion_cases(dut, [([(0, 0b00110), (24, 0b11001)], {0, 24}, 52),
                                 ([(0, 0b10011), (24, 0b01100)], set(range(0, 25)), 52)])


# Share phase cases
def level_edges(rows, name):
    """Edges at which an output rises and falls within a sequence."""
    rises, falls = [], []
    for edge in range(1, len(rows)):
        before, after = rows[edge - 1][name], rows[edge][name]
        if (before, after) == ("0", "1"):
            rises.append(edge)
        elif (before, after) == ("1", "0"):
            falls.append(edge)
    return rises, falls


def held(level, edges, start_level=None):
    """share_en at one level on every edge, or another level at E0 only."""
    levels = [level] * edges
    if start_level is not None:
        levels[0] = start_level
    return levels


def overlaps(rows):
    """Edges after which share and drive are both high."""
    return [edge for edge, row in enumerate(rows) if row["share"] == "1" and row["drive"] == "1"]


@cocotb.test()
async def test_share_edges(dut):
    """share_en high: share rises at E2 and falls at E20, inside drive's fall at E1 and rise at E23."""
    trim, _ = await calibrated(dut)

    # One conversion with the mode off first
    failures, rows = await check_conversions(dut, trim, 1, [(0, 0b10110)], {0}, 28)
    drive = rows[-1]["drive"] == "1"
    missed = int(bool(failures))
    sequences = [([(0, code)], {0}, 28, held(1, 28)) for code in (0, 31, 0b01101)]
    sequences.append(([(0, 0b00111), (NEXT_START_EDGE, 0b11100)], {0, NEXT_START_EDGE}, 52, held(1, 52)))
    for conversions, start_edges, edges, share_levels in sequences:
        failures, rows = await check_conversions(dut, trim, drive, conversions, start_edges, edges, share_levels)
        drive = rows[-1]["drive"] == "1"
        share_rises, share_falls = level_edges(rows, "share")
        drive_rises, drive_falls = level_edges(rows, "drive")
        begins = [begin for begin, _ in conversions]
        want = {
            "share rises": [begin + SHARE_EDGE for begin in begins],
            "share falls": [begin + SHARE_END_EDGE for begin in begins],
            "drive falls": [begin + DRIVE_FALL_EDGE for begin in begins],
            "drive rises": [begin + DRIVE_EDGE for begin in begins],
        }
        got = {"share rises": share_rises, "share falls": share_falls,
               "drive falls": drive_falls, "drive rises": drive_rises}
        dut._log.info("  share rises at %s, falls at %s; drive falls at %s, rises at %s",
                      share_rises, share_falls, drive_falls, drive_rises)
        for name in want:
            if got[name] != want[name]:
                failures.append(f"{name} at {got[name]}, want {want[name]}")
        if overlaps(rows):
            failures.append(f"share and drive high together after {overlaps(rows)}")
        for failure in failures:
            dut._log.error("  %s", failure)
        missed += int(bool(failures))
    assert missed == 0, f"{missed} of {len(sequences) + 1} sequences missed"


@cocotb.test()
async def test_share_never_with_drive(dut):
    """Random starts, codes and share_en on every edge from a fixed seed: share and drive never high together."""
    generator = random.Random(23)
    edges = 3000
    share_levels = [generator.randrange(2) for _ in range(edges)]
    # The last start leaves room for a whole conversion
    start_edges = {0} | {edge for edge in range(1, edges - 30) if generator.random() < 0.08}

    # Starts that the controller takes: idle, or from E24 of the conversion before
    conversions = []
    for edge in sorted(start_edges):
        if not conversions or edge - conversions[-1][0] >= NEXT_START_EDGE:
            conversions.append((edge, generator.randrange(32)))
    shared = sum(share_levels[begin] for begin, _ in conversions)

    trim, _ = await calibrated(dut)
    failures, rows = await check_conversions(dut, trim, 1, conversions, start_edges, edges, share_levels)
    both = overlaps(rows)
    share_high = sum(row["share"] == "1" for row in rows)
    dut._log.info("%d edges, %d starts, %d conversions (%d shared, %d not), share high after %d edges, "
                  "share and drive together after %d", edges, len(start_edges), len(conversions), shared,
                  len(conversions) - shared, share_high, len(both))
    assert shared >= 20 and len(conversions) - shared >= 20, "the seed gave too few conversions of one mode"
    assert not both, f"share and drive high together after {len(both)} edges, first {both[:SHOWN_ERRORS]}"
    assert share_high == shared * (SHARE_END_EDGE - SHARE_EDGE), f"share high after {share_high} edges"
    assert not failures, "; ".join(failures)


@cocotb.test()
async def test_share_low_in_reset_and_calibration(dut):
    """Reset in the middle of a share phase clears share at once; share_en high never opens it under reset or calibration."""
    _, clock = await calibrated(dut)
    failures = []

    # Share phase open at E10
    rows = await run_edges(dut, 11, {0}, [(0, 0b10101)], held(1, 11))
    if rows[10]["share"] != "1":
        failures.append(f"share {rows[10]['share']} after E10 of a shared conversion, before the reset")

    # Reset a quarter period after a rising edge
    dut.share_en.value = 1
    dut.start.value = 1
    await RisingEdge(dut.clk)
    await Timer(CONVERSION_PERIOD_NS // 4, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    await ReadOnly()
    if str(dut.share.value) != "0":
        failures.append(f"share {dut.share.value} 1 ns after rst_n falls")

    # Held in reset with share_en and start high
    for cycle in range(6):
        await FallingEdge(dut.clk)
        failures += differences(f"reset {cycle}", sample(dut), RESET_STATE)
    dut._log.info("reset during the share phase with share_en and start high: %s", "ok" if not failures else "FAIL")

    # Calibrations with share_en high throughout
    clock = await change_clock(dut, clock, CALIBRATION_PERIOD_NS)
    for raw_mv in (5.0, -7.5, raw_for_crossing(21, 0.5)):
        result = await calibrate(dut, raw_mv, share_en=1)
        share_cycles = sum(1 for error in result.errors if " share " in error)
        dut._log.info("share_en high through calibration: share high in %d cycles", share_cycles)
        failures += judge(dut, result)
    for failure in failures:
        dut._log.error("  %s", failure)
    assert not failures, f"{len(failures)} failures"


@cocotb.test()
async def test_share_taken_at_start(dut):
    """share_en counts only at the start edge: a change during a conversion neither cuts nor opens the phase."""
    edges = 28
    toggling = [1 - edge % 2 for edge in range(edges)]
    sequences = [
        # Changes after E0
        ([(0, 0b10110)], {0}, edges, held(0, edges, start_level=1)),
        ([(0, 0b01001)], {0}, edges, held(1, edges, start_level=0)),
        ([(0, 0b11010)], {0}, edges, held("X", edges, start_level=1)),
        ([(0, 0b00101)], {0}, edges, held("X", edges, start_level=0)),
        ([(0, 0b01110)], {0}, edges, toggling),
        ([(0, 0b10001)], {0}, edges, [1 - level for level in toggling]),
        # A start ignored during the conversion carries its share_en nowhere
        ([(0, 0b00110)], {0, 1, 10, 19, 23}, edges, held(1, edges, start_level=0)),
        ([(0, 0b11001)], {0, 1, 10, 19, 23}, edges, held(0, edges, start_level=1)),
        # The next conversion follows the new level
        ([(0, 0b10011), (NEXT_START_EDGE, 0b01100)], {0, NEXT_START_EDGE}, 52, [1] * 10 + [0] * 42),
        ([(0, 0b01100), (NEXT_START_EDGE, 0b10011)], {0, NEXT_START_EDGE}, 52, [0] * 10 + [1] * 42),
        ([(0, 0b00011), (30, 0b11000)], {0, 30}, 58, [1] * 30 + [0] * 28),
    ]
    await conversion_cases(dut, sequences)


@cocotb.test()
async def test_share_disabled(dut):
    """share_en low on every edge: share stays low through conversions, repeated starts and the closing gap."""
    trim, _ = await calibrated(dut)
    sequences = [single(code, 28) for code in (0, 31, 0b10101)]
    sequences += [([(0, 0b01011)], set(range(0, 24)), 30),
                  ([(0, 0b00110), (NEXT_START_EDGE, 0b11001)], set(range(0, 25)), 52)]
    drive = 1
    missed = 0
    share_high = 0
    for sequence in sequences:
        failures, rows = await check_conversions(dut, trim, drive, *sequence)
        drive = rows[-1]["drive"] == "1"
        share_high += sum(row["share"] != "0" for row in rows)
        missed += int(bool(failures))
    dut._log.info("share_en low: share not low after %d edges", share_high)
    assert share_high == 0, f"share not low after {share_high} edges"
    assert missed == 0, f"{missed} of {len(sequences)} sequences missed"
