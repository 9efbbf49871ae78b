# Bench schedules

CAL_PERIOD = 500e-9
CONVERT_PERIOD = 125e-9
EDGE = 2e-9
RELEASE = 2e-6
SWITCH = 21e-6
SLOT_CYCLES = 46
LAST_TRANSFER_CYCLE = 21
READ_DELAY = 3e-6
HOLD_DELAY = 10e-9
SETTLE_BAND = 6e-3

CONVERSION_CYCLES = 24

# The channel bench keeps its clock running through the read windows, so clock feedthrough onto
# the held line is still judged there. The static and codes benches park the clock between
# conversions to save time points.
BENCHES = {
    "channel": {"codes": [0, 31, 0, 16], "vl": 1.3, "vh": 1.9, "idle_clock": True},
    "static": {"codes": [0, 8, 16, 24, 31], "vl": 1.3, "vh": 1.9, "idle_clock": False},
    "codes": {"codes": [0, 1, 15, 16, 30, 31], "vl": 1.3, "vh": 1.5, "idle_clock": False},
}


def dac_level(code, vl, vh):
    """Level of the DAC equation for a 5-bit code."""
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} is outside 0 to 31")
    return vl + code * (vh - vl) / 32


def convert_edges(count):
    """Rising clock edges of the conversion clock, after the switch."""
    first = SWITCH + CONVERT_PERIOD / 2
    return [first + k * CONVERT_PERIOD for k in range(count)]


def start_edges(codes):
    """Edge E0 of each conversion, the one that captures start."""
    return [SWITCH + CONVERT_PERIOD / 2 + (1 + n * SLOT_CYCLES) * CONVERT_PERIOD
            for n in range(len(codes))]


def clock_parked(codes, when):
    """True between the end of one conversion and the cycle before the next start."""
    for e0 in start_edges(codes):
        end = e0 + (CONVERSION_CYCLES + 0.5) * CONVERT_PERIOD
        resume = e0 + (SLOT_CYCLES - 2.5) * CONVERT_PERIOD
        if end < when < resume:
            return True
    return False


def stop_time(codes):
    """End of the run, just after the last read."""
    last = start_edges(codes)[-1]
    return last + LAST_TRANSFER_CYCLE * CONVERT_PERIOD + READ_DELAY + 0.2e-6
