# Channel bench figure tests

import math

import numpy as np
import pytest

import post
import schedule
from measure import MeasureError

STEP = 5e-9
RELEASE = 2e-6
SEARCH = 9e-6
DONE = 16e-6
FIRST = 20e-6
SLOT = 6e-6
TRANSFER = 0.5e-6
DRIVE = 0.25e-6
TAU = 0.1e-6
KICK_WINDOW = (0.1e-6, 0.3e-6)


def plan_of(codes, vl=1.3, vh=1.9):
    return {"codes": list(codes), "vl": vl, "vh": vh}


def last_transfer(n):
    return FIRST + n * SLOT + 4 * TRANSFER


def synthetic(codes, vl=1.3, vh=1.9, follower_error=0.0, hold_move=0.0, ratio=0.5, raw=0.004,
              glitch=True, trim=21, current=200e-6, kicks=None, kick_window=KICK_WINDOW, connect=DRIVE,
              line_start=None, precharge=False, gain=0.0):
    """A channel record with every event at a known time and known levels.

    line_start is the far end before the first connection (VL unless given), precharge closes the line
    switch from cal_done to the first conversion's E1, and gain adds gain * code / 31 to the follower's error.
    """
    stop = last_transfer(len(codes) - 1) + schedule.READ_DELAY + 0.5e-6
    time = np.arange(0.0, stop, STEP)
    high = 3.3
    rst_n = np.where(time > RELEASE, 1.2, 0.0)
    cal_done = np.where(time > DONE, 1.2, 0.0)
    half = np.where((time > SEARCH) & (time < DONE), high, 0.0)
    if glitch:
        half = np.where((time > 0.3e-6) & (time < 0.6e-6), high, half)
    p2 = np.zeros_like(time)
    drive = np.zeros_like(time)
    for n in range(len(codes)):
        for k in range(4):
            begin = FIRST + n * SLOT + k * TRANSFER
            p2 = np.where((time > begin) & (time < begin + 0.125e-6), high, p2)
        p2 = np.where((time > last_transfer(n)) & (time < FIRST + (n + 1) * SLOT - 0.5e-6), high, p2)
        drive = np.where((time > last_transfer(n) + connect) & (time < FIRST + (n + 1) * SLOT - 0.4e-6), high, drive)
    if precharge:
        drive = np.where((time > DONE) & (time < FIRST - 0.4e-6), high, drive)
    line_start = vl if line_start is None else line_start
    vin = np.full_like(time, vl)
    far = np.full_like(time, line_start)
    previous = line_start
    for n, code in enumerate(codes):
        end = last_transfer(n) + 0.125e-6
        level = vl + ratio * 2 * code * (vh - vl) / 32
        vin = np.where(time > end, level, vin)
        vin = np.where(time > last_transfer(n) + connect + 1e-6, level + hold_move, vin)
        if kicks:
            begin = last_transfer(n) + connect + kick_window[0]
            vin = np.where((time > begin) & (time < begin + kick_window[1]), vin + kicks[n], vin)
        start = last_transfer(n) + connect
        final = level + hold_move + follower_error + gain * code / 31
        settling = final + (previous - final) * np.exp(-(time - start) / TAU)
        far = np.where(time > start, settling, far)
        previous = final
    fo = np.where(time < SEARCH + 0.2e-6, vin + raw, vin + follower_error)
    fo = np.where(time < 1e-6, vin - 1.4, fo)
    table = {"time": time, "far": far, "vin": vin, "fo": fo, "p2": p2, "drive": drive, "half": half,
             "cal_done": cal_done, "rst_n": rst_n, "ivdd": np.full_like(time, -current)}
    for bit in range(5):
        table[f"trim{bit}"] = np.full_like(time, 1.2 if trim >> bit & 1 else 0.0)
    return table


def settle_expected(step, connect=DRIVE):
    return connect + TAU * math.log(abs(step) / schedule.SETTLE_BAND)


def test_channel_errors_and_settling():
    codes = [0, 31, 0, 16]
    figures = post.channel(synthetic(codes, follower_error=2e-3), plan_of(codes))
    assert figures["err_max_mv"] == pytest.approx(2.0, abs=0.01)
    step = 31 * 0.6 / 32
    assert figures["rise_us"] == pytest.approx(settle_expected(step) * 1e6, rel=0.01)
    assert figures["fall_us"] == pytest.approx(settle_expected(step) * 1e6, rel=0.01)
    assert figures["rise_step_mv"] == pytest.approx(step * 1e3, abs=0.5)
    assert figures["fall_step_mv"] == pytest.approx(-step * 1e3, abs=0.5)
    assert figures["iq_ua"] == pytest.approx(200.0)


def test_slow_clock_settling_counts_from_the_last_transfer():
    codes = [0, 31, 0, 16]
    connect = 2 * schedule.SLOW_PERIOD
    figures = post.channel(synthetic(codes, connect=connect), plan_of(codes))
    step = 31 * 0.6 / 32
    assert figures["rise_us"] == pytest.approx(settle_expected(step, connect) * 1e6, rel=0.01)
    assert figures["fall_us"] == pytest.approx(settle_expected(step, connect) * 1e6, rel=0.01)
    assert figures["rise_us"] > 1.0


@pytest.mark.parametrize("line_start", [0.0, 1.9])
def test_first_conversion_from_the_line_start_either_way(line_start):
    codes = [0, 31, 0, 16]
    figures = post.channel(synthetic(codes, line_start=line_start, precharge=True), plan_of(codes))
    step = 1.3 - line_start
    assert figures["first_us"] == pytest.approx(settle_expected(step) * 1e6, rel=0.01)
    assert figures["first_step_mv"] == pytest.approx(step * 1e3, abs=0.5)
    assert figures["rise_us"] == pytest.approx(settle_expected(31 * 0.6 / 32) * 1e6, rel=0.01)


@pytest.mark.parametrize("codes", [[31, 0, 31, 16], [16, 0, 31, 0]])
def test_first_conversion_reported_whatever_its_code(codes):
    figures = post.channel(synthetic(codes, line_start=0.0, precharge=True), plan_of(codes))
    step = schedule.dac_level(codes[0], 1.3, 1.9)
    assert figures["first_us"] == pytest.approx(settle_expected(step) * 1e6, rel=0.01)
    assert figures["first_step_mv"] == pytest.approx(step * 1e3, abs=0.5)


def test_first_conversion_from_a_line_at_its_level_settles_at_once():
    codes = [0, 31, 0, 16]
    figures = post.channel(synthetic(codes, precharge=True), plan_of(codes))
    assert figures["first_us"] == pytest.approx(0.0, abs=1e-9)
    assert figures["first_step_mv"] == pytest.approx(0.0, abs=1e-6)


def test_first_conversion_moved_late_counts_to_the_move():
    codes = [0, 31, 0, 16]
    table = synthetic(codes, line_start=0.0, precharge=True)
    _, last, _ = post.conversions(table, len(codes))
    read = last[0] + schedule.READ_DELAY
    time = table["time"]
    table["far"] = np.where((time > read - 0.2e-6) & (time < read + 1e-6), table["far"] + 0.01, table["far"])
    figures = post.channel(table, plan_of(codes))
    assert figures["first_us"] == pytest.approx(2.8, abs=0.01)


def test_channel_error_keeps_the_larger_of_unequal_codes():
    codes = [0, 31, 0, 16]
    low = post.channel(synthetic(codes, follower_error=-3e-3), plan_of(codes))
    assert low["err_max_mv"] == pytest.approx(3.0, abs=0.01)


def test_ratio_off_half_is_seen():
    codes = [0, 31, 0, 16]
    figures = post.channel(synthetic(codes, ratio=0.51), plan_of(codes))
    assert figures["ratio"] == pytest.approx(0.51, abs=1e-4)
    assert figures["err_max_mv"] == pytest.approx(0.02 * 31 * 0.6 / 32 * 1e3, rel=0.01)


@pytest.mark.parametrize("move", [0.8e-3, -0.8e-3])
def test_hold_node_move_in_either_direction(move):
    codes = [0, 31, 0, 16]
    figures = post.channel(synthetic(codes, hold_move=move), plan_of(codes))
    assert figures["vin_shift_mv"] == pytest.approx(0.8, abs=0.01)


def test_still_hold_node_gives_zero_shift():
    codes = [0, 31, 0, 16]
    figures = post.channel(synthetic(codes), plan_of(codes))
    assert figures["vin_shift_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("depth", [-0.03, 0.03])
def test_hold_node_kick_of_a_known_depth_either_way(depth):
    codes = [0, 31, 0, 16]
    figures = post.channel(synthetic(codes, kicks=[0.0, depth, 0.0, 0.0]), plan_of(codes))
    assert figures["vin_kick_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["vin_shift_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("kicks", [[-0.045, 0.012, 0.0, 0.0], [0.0, 0.012, -0.045, 0.0]])
def test_kick_keeps_the_larger_of_unequal_conversions(kicks):
    codes = [0, 31, 0, 16]
    figures = post.channel(synthetic(codes, kicks=kicks), plan_of(codes))
    assert figures["vin_kick_mv"] == pytest.approx(45.0, abs=0.01)


def test_kick_includes_the_move_still_there_at_the_read():
    codes = [0, 31, 0, 16]
    figures = post.channel(synthetic(codes, hold_move=-0.8e-3), plan_of(codes))
    assert figures["vin_kick_mv"] == pytest.approx(0.8, abs=0.01)


def test_kick_before_the_reference_is_not_counted():
    codes = [0, 31, 0, 16]
    table = synthetic(codes, kicks=[0.03] * 4, kick_window=(-0.2e-6, 0.15e-6))
    assert post.channel(table, plan_of(codes))["vin_kick_mv"] == pytest.approx(0.0, abs=1e-6)


def test_kick_with_a_read_past_the_record_fails():
    codes = [0, 31, 0, 16]
    table = synthetic(codes, kicks=[0.03] * 4)
    _, last, connects = post.conversions(table, len(codes))
    reads = [t + schedule.READ_DELAY for t in last]
    kept = table["time"] < reads[-1] - 1e-6
    with pytest.raises(MeasureError, match="outside the record"):
        post.vin_kick({name: column[kept] for name, column in table.items()}, connects, reads)


def test_channel_without_a_full_step_fails():
    codes = [0, 16, 8]
    with pytest.raises(MeasureError):
        post.channel(synthetic(codes), plan_of(codes))


def test_line_never_connected_fails():
    codes = [0, 31, 0, 16]
    table = synthetic(codes)
    table["drive"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="connected"):
        post.channel(table, plan_of(codes))


def test_missing_transfer_fails():
    codes = [0, 31, 0, 16]
    table = synthetic(codes)
    table["p2"] = np.where(table["time"] > last_transfer(3) - 0.1e-6, 0.0, table["p2"])
    with pytest.raises(MeasureError, match="transfer"):
        post.channel(table, plan_of(codes))


def test_static_reads_raw_offset_after_the_release_past_a_glitch():
    codes = [0, 8, 16, 24, 31]
    figures = post.static(synthetic(codes, raw=0.004, follower_error=1e-3), plan_of(codes))
    assert figures["offset_raw_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["offset_trim_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["err_max_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["cal_time_us"] == pytest.approx((DONE - RELEASE) * 1e6, abs=0.01)
    assert figures["trim_code"] == 21
    assert figures["search_pinned"] == 0


@pytest.mark.parametrize("raw", [0.006, -0.006])
def test_static_raw_offset_keeps_its_sign(raw):
    codes = [0, 8, 16, 24, 31]
    figures = post.static(synthetic(codes, raw=raw), plan_of(codes))
    assert figures["offset_raw_mv"] == pytest.approx(raw * 1e3, abs=0.01)


def test_search_pinned_at_an_end_is_flagged():
    codes = [0, 8, 16, 24, 31]
    figures = post.static(synthetic(codes, trim=31), plan_of(codes))
    assert figures["search_pinned"] == 1


@pytest.mark.parametrize("gain", [-2.5e-3, 2.5e-3])
@pytest.mark.parametrize("codes", [[0, 8, 16, 24, 31], [31, 24, 16, 8, 0]])
def test_static_gain_of_a_known_sign_in_either_order(gain, codes):
    figures = post.static(synthetic(codes, follower_error=1e-3, gain=gain), plan_of(codes))
    assert figures["gain_mv"] == pytest.approx(gain * 1e3, abs=0.01)
    assert figures["err_max_mv"] == pytest.approx(max(1.0, abs(1.0 + gain * 1e3)), abs=0.01)


def test_static_without_gain_reads_zero():
    codes = [0, 8, 16, 24, 31]
    figures = post.static(synthetic(codes, follower_error=-1.5e-3, precharge=True), plan_of(codes))
    assert figures["gain_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("codes", [[8, 16, 24, 31], [0, 8, 16, 24], [0, 8, 0, 24, 31]])
def test_static_without_both_ends_once_fails(codes):
    with pytest.raises(MeasureError, match="gain error needs code"):
        post.static(synthetic(codes), plan_of(codes))


def test_static_without_a_search_after_the_release_fails():
    codes = [0, 8, 16, 24, 31]
    table = synthetic(codes)
    table["half"] = np.where(table["time"] > RELEASE, 0.0, table["half"])
    with pytest.raises(MeasureError, match="half"):
        post.static(table, plan_of(codes))


def test_codes_against_the_equation():
    codes = [0, 1, 15, 16, 30, 31]
    figures = post.codes(synthetic(codes, vh=1.5, follower_error=-1.5e-3), plan_of(codes, vh=1.5))
    assert figures["err_max_mv"] == pytest.approx(1.5, abs=0.01)


def test_recorded_case_from_tests_cases(capsys):
    path = "tests/cases/post/static_glitch.dat"
    assert post.main(["post.py", "static", path]) == 0
    printed = capsys.readouterr().out
    assert "offset_raw_mv = 4" in printed


def test_recorded_kick_is_printed_after_the_shift(capsys):
    path = "tests/cases/post/channel_kick.dat"
    assert post.main(["post.py", "channel", path]) == 0
    printed = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in printed if " = " in line]
    assert names[names.index("vin_shift_mv") + 1] == "vin_kick_mv"
    assert "vin_kick_mv = 45" in printed


@pytest.mark.parametrize("name", ["vin", "far"])
@pytest.mark.parametrize("damage", ["column renamed", "not a number"])
def test_damaged_channel_record_fails(tmp_path, capsys, damage, name):
    lines = open("tests/cases/post/channel_kick.dat").read().splitlines()
    header = lines[0].split()
    column = header.index(name)
    rows = [line.split() for line in lines[1:]]
    if damage == "column renamed":
        header[column] = f"{name}_renamed"
    else:
        rows[len(rows) // 2][column] = "nan"
    path = tmp_path / "wave.dat"
    path.write_text("\n".join([" ".join(header)] + [" ".join(row) for row in rows]) + "\n")
    assert post.main(["post.py", "channel", str(path)]) == 1
    printed = capsys.readouterr().out
    assert "vin_kick_mv" not in printed and "first_us" not in printed


def test_static_plan_without_code_31_fails(monkeypatch, capsys):
    monkeypatch.setitem(schedule.BENCHES, "static", dict(schedule.BENCHES["static"], codes=[0, 8, 16, 24, 30]))
    assert post.main(["post.py", "static", "tests/cases/post/static_glitch.dat"]) == 1
    captured = capsys.readouterr()
    assert "gain_mv" not in captured.out
    assert "code 31" in captured.err


def test_missing_file_fails(tmp_path, capsys):
    assert post.main(["post.py", "channel", str(tmp_path / "absent.dat")]) == 1
    assert "=" not in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "wave.dat"
    path.write_text(" ".join(post.COLUMNS) + "\n0 1 2\nnot numbers\n")
    assert post.main(["post.py", "static", str(path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_unknown_bench_fails():
    assert post.main(["post.py", "nokit"]) == 2
