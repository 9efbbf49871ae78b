# Bench stimulus tests

import pytest

import schedule
import stimulus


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
