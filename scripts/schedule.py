# Bench schedules

CAL_PERIOD = 500e-9
CONVERT_PERIOD = 125e-9
EDGE = 2e-9
RELEASE = 2e-6
# Calibration ends 16.25 us after the release, at 18.25 us; the conversion clock takes over 1.5
# calibration cycles later, since every 2 MHz edge after it costs time points and serves nothing.
SWITCH = 19e-6
SLOT_CYCLES = 46
LAST_TRANSFER_CYCLE = 21
READ_DELAY = 3e-6
HOLD_DELAY = 10e-9
SETTLE_BAND = 6e-3

CONVERSION_CYCLES = 24

SLOW_PERIOD = 500e-9

# The channel bench keeps its clock running through the read windows, so clock feedthrough onto
# the held line is still judged there. The static and codes benches park the clock between
# conversions to save time points. channel_2mhz is the channel at the slowest conversion clock,
# where the line connects 1 us after the fifth p2; the read stays 3 us after it, so the settling
# window still holds the whole 2 us budget.
# The benches that park their clock also take steps of up to 50 ns where nothing switches, which
# saved 7% of a static run at tt with its figures within 1 uV. The channel benches keep 20 ns, since
# they time the settling at the far end.
# The share bench runs two channels on one share bus, "codes" being the left channel's and
# "right_codes" the right one's, with share_en taken at each start from "share_modes". It parks its
# clock, since the channel bench judges clock feedthrough already, and keeps the 20 ns step limit,
# since it times the settling at both far ends.
# "truncation" is ngspice's truncation-error factor (trtol) for the run. Every bench takes 15. The
# static bench took 25 for 30% fewer time points, but with the whole-finger follower mirrors one to
# three of its 60 sign-off runs stopped with 'timestep too small' at 25 and at 20 alike, each a
# different sample (doc/notes/run_cost.md). The channel's figures moved by at most 0.15 mV at 15.
BENCHES = {
    "channel": {"codes": [0, 31, 0, 16], "vl": 1.3, "vh": 1.9, "idle_clock": True, "period": CONVERT_PERIOD,
                "step_limit": 20e-9, "truncation": 15},
    "static": {"codes": [0, 8, 16, 24, 31], "vl": 1.3, "vh": 1.9, "idle_clock": False, "period": CONVERT_PERIOD,
               "step_limit": 50e-9, "truncation": 15},
    "codes": {"codes": [0, 1, 15, 16, 30, 31], "vl": 1.3, "vh": 1.5, "idle_clock": False, "period": CONVERT_PERIOD,
              "step_limit": 50e-9, "truncation": 15},
    "channel_2mhz": {"codes": [0, 31, 0, 16], "vl": 1.3, "vh": 1.9, "idle_clock": True, "period": SLOW_PERIOD,
                     "step_limit": 20e-9, "truncation": 15},
    "share": {"codes": [0, 31, 0, 31, 0, 31, 0, 31], "right_codes": [31, 0, 0, 31, 31, 0, 0, 31],
              "share_modes": [False] * 4 + [True] * 4, "vl": 1.3, "vh": 1.9, "idle_clock": False,
              "period": CONVERT_PERIOD, "step_limit": 20e-9, "truncation": 15},
}


def dac_level(code, vl, vh):
    """Level of the DAC equation for a 5-bit code."""
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} is outside 0 to 31")
    return vl + code * (vh - vl) / 32


def convert_edges(count, period=CONVERT_PERIOD):
    """Rising clock edges of the conversion clock, after the switch."""
    first = SWITCH + period / 2
    return [first + k * period for k in range(count)]


def start_edges(codes, period=CONVERT_PERIOD):
    """Edge E0 of each conversion, the one that captures start."""
    return [SWITCH + period / 2 + (1 + n * SLOT_CYCLES) * period for n in range(len(codes))]


def clock_parked(codes, when, period=CONVERT_PERIOD):
    """True between the end of one conversion and the cycle before the next start."""
    for e0 in start_edges(codes, period):
        end = e0 + (CONVERSION_CYCLES + 0.5) * period
        resume = e0 + (SLOT_CYCLES - 2.5) * period
        if end < when < resume:
            return True
    return False


def last_transfers(codes, period=CONVERT_PERIOD):
    """Rising edge of each fifth p2, the start of each last transfer."""
    return [e0 + LAST_TRANSFER_CYCLE * period for e0 in start_edges(codes, period)]


def mode_changes(modes, period=CONVERT_PERIOD):
    """share_en changes as (time, high) pairs, each on the falling edge after E24 of the conversion before.

    That edge lies half a slot from either start, and it is the last edge before the clock parks.
    """
    if modes[0]:
        raise ValueError("share_en starts low, so the first conversion must have the mode off")
    edges = start_edges(modes, period)
    return [(edges[n - 1] + (CONVERSION_CYCLES + 0.5) * period, modes[n])
            for n in range(1, len(modes)) if modes[n] != modes[n - 1]]


def stop_time(codes, period=CONVERT_PERIOD):
    """End of the run, just after the last read."""
    return last_transfers(codes, period)[-1] + READ_DELAY + 0.2e-6
