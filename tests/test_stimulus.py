# Bench stimulus tests

from pathlib import Path

import pytest

import schedule
import stimulus

COMMITTED = Path(__file__).resolve().parent.parent / "benches" / "stimulus"


def rising_edges(points):
    """Times at which the clock leaves 0 for the high level."""
    return [t for (t, level), (_, after) in zip(points, points[1:]) if level == "0" and after == "{dvdd}"]


def conversion_edges(codes, edges):
    return [t for t in edges if t > schedule.SWITCH]


def test_parked_clock_keeps_every_conversion_edge():
    codes = schedule.BENCHES["static"]["codes"]
    edges = rising_edges(stimulus.clock_points(schedule.stop_time(codes), codes, idle_clock=False))
    for e0 in schedule.start_edges(codes):
        for cycle in range(-1, schedule.CONVERSION_CYCLES + 1):
            assert any(abs(t - (e0 + cycle * schedule.CONVERT_PERIOD)) < 1e-12 for t in edges)


def test_parked_clock_has_no_edge_in_the_read_window():
    codes = schedule.BENCHES["static"]["codes"]
    edges = rising_edges(stimulus.clock_points(schedule.stop_time(codes), codes, idle_clock=False))
    for e0 in schedule.start_edges(codes):
        window = (e0 + (schedule.CONVERSION_CYCLES + 1) * schedule.CONVERT_PERIOD,
                  e0 + (schedule.SLOT_CYCLES - 3) * schedule.CONVERT_PERIOD)
        assert not [t for t in edges if window[0] <= t <= window[1]]


def test_running_clock_keeps_the_read_window():
    codes = schedule.BENCHES["channel"]["codes"]
    stop = schedule.stop_time(codes)
    running = conversion_edges(codes, rising_edges(stimulus.clock_points(stop, codes, idle_clock=True)))
    parked = conversion_edges(codes, rising_edges(stimulus.clock_points(stop, codes, idle_clock=False)))
    assert len(running) > len(parked)
    assert all(b - a == pytest.approx(schedule.CONVERT_PERIOD) for a, b in zip(running, running[1:]))


@pytest.mark.parametrize("period, first_e0, first_last", [(125e-9, 19.1875e-6, 21.8125e-6), (500e-9, 19.75e-6, 30.25e-6)])
def test_known_period_gives_known_edges(period, first_e0, first_last):
    codes = [0, 31]
    assert schedule.convert_edges(2, period) == pytest.approx([19e-6 + period / 2, 19e-6 + 1.5 * period], abs=1e-15)
    assert schedule.start_edges(codes, period) == pytest.approx([first_e0, first_e0 + 46 * period], abs=1e-15)
    assert schedule.last_transfers(codes, period) == pytest.approx([first_last, first_last + 46 * period], abs=1e-15)
    assert schedule.stop_time(codes, period) == pytest.approx(first_last + 46 * period + 3.2e-6, abs=1e-15)


def test_slow_clock_parks_between_its_own_conversions():
    codes = [0, 31]
    assert schedule.clock_parked(codes, 40e-6, schedule.SLOW_PERIOD)
    assert not schedule.clock_parked(codes, 30e-6, schedule.SLOW_PERIOD)
    assert not schedule.clock_parked(codes, 40e-6)


def test_slow_plan_clock_and_data():
    plan = schedule.BENCHES["channel_2mhz"]
    assert plan["period"] == 500e-9
    codes = plan["codes"]
    stop = schedule.stop_time(codes, plan["period"])
    edges = conversion_edges(codes, rising_edges(stimulus.clock_points(stop, codes, plan["idle_clock"], plan["period"])))
    assert edges[0] == pytest.approx(19.25e-6)
    assert all(b - a == pytest.approx(500e-9) for a, b in zip(edges, edges[1:]))
    start, din = stimulus.data_changes([1], plan["period"])
    assert [t for t, _ in start] == pytest.approx([19.5e-6, 20.0e-6])
    assert din[0] == (pytest.approx(21.0e-6), True)
    assert din[1] == (pytest.approx(23.0e-6), False)


def test_committed_stimulus_matches_its_generator(tmp_path):
    assert stimulus.main(["stimulus.py", str(tmp_path)]) == 0
    for name in schedule.BENCHES:
        committed = (COMMITTED / f"{name}.spice").read_text()
        written = (tmp_path / f"{name}.spice").read_text()
        assert written == committed, name
        assert written.startswith("* Stimulus of the ")


def test_unknown_plan_fails(tmp_path):
    assert stimulus.main(["stimulus.py", str(tmp_path), "channel_1mhz"]) == 2
    assert not list(tmp_path.iterdir())


# Benches that time the settling at the far end
SETTLING = {"channel", "channel_2mhz", "share"}


@pytest.mark.parametrize("name", sorted(schedule.BENCHES))
def test_each_stimulus_names_its_step_limit(name):
    text = (COMMITTED / f"{name}.spice").read_text()
    limit = schedule.BENCHES[name]["step_limit"]
    assert f".csparam tmax={limit:.6e}\n" in text
    # Only the benches whose clock is parked take the longer steps, and none that times settling
    assert (limit <= 20e-9) == (name in SETTLING)
    if limit > 20e-9:
        assert not schedule.BENCHES[name]["idle_clock"]


@pytest.mark.parametrize("name", sorted(schedule.BENCHES))
def test_each_stimulus_names_its_truncation(name):
    text = (COMMITTED / f"{name}.spice").read_text()
    factor = schedule.BENCHES[name]["truncation"]
    assert f".csparam truncation={factor:g}\n" in text
    # Every bench takes 15; the static bench stopped at 25 and 20 in some mismatch samples
    assert factor == 15


def source_points(text, name):
    """(time, high) pairs of one PWL source in a stimulus file."""
    joined = text.replace("\n+ ", " ")
    line = next(row for row in joined.splitlines() if row.startswith(name + " "))
    tokens = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(time.rstrip("n")) * 1e-9, level == "{dvdd}") for time, level in zip(tokens[::2], tokens[1::2])]


def high_at(points, when):
    """Level of a PWL logic source at a time away from its edges."""
    high = False
    for time, level in points:
        if time <= when:
            high = level
    return high


def test_share_stimulus_gives_each_channel_its_codes():
    plan = schedule.BENCHES["share"]
    text = (COMMITTED / "share.spice").read_text()
    assert "Vdin din_source" not in text
    for source, codes in (("Vdin_left", plan["codes"]), ("Vdin_right", plan["right_codes"])):
        points = source_points(text, source)
        found = []
        for e0 in schedule.start_edges(codes):
            captures = [e0 + (3 + 4 * bit) * schedule.CONVERT_PERIOD for bit in range(5)]
            found.append(sum(high_at(points, t) << bit for bit, t in enumerate(captures)))
        assert found == codes, source
    assert plan["codes"] != plan["right_codes"]


def test_share_enable_changes_once_on_a_falling_clock_edge_between_starts():
    plan = schedule.BENCHES["share"]
    text = (COMMITTED / "share.spice").read_text()
    share_en = source_points(text, "Vshare_en")
    rises = [t for (t, before), (_, after) in zip(share_en, share_en[1:]) if not before and after]
    assert len(rises) == 1
    clock = source_points(text, "Vclk")
    falls = [t for (t, before), (_, after) in zip(clock, clock[1:]) if before and not after]
    assert any(abs(t - rises[0]) < 1e-12 for t in falls)
    starts = schedule.start_edges(plan["codes"])
    assert min(abs(rises[0] - e0) for e0 in starts) > 20 * schedule.CONVERT_PERIOD
    assert [high_at(share_en, e0) for e0 in starts] == plan["share_modes"]


def test_share_plan_starting_in_the_mode_fails():
    with pytest.raises(ValueError, match="mode off"):
        schedule.mode_changes([True, False])
