# Calibration search

from dataclasses import dataclass

CODES = 32
MID_CODE = 16


@dataclass(frozen=True)
class LinearTrim:
    """Follower offset at the line as a straight line in the trim code.

    The offset rises with the code, and the half unit that is on during the search lowers it by
    half a step, so that the search lands within half a step of the crossing.
    """

    raw_mv: float
    step_mv: float

    def offset_mv(self, code, half):
        check_code(code)
        return self.raw_mv + self.step_mv * (code - MID_CODE) - (0.5 * self.step_mv if half else 0.0)


def check_code(code):
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} is outside 0 to {CODES - 1}")


def compare(fo_minus_vin_mv, comparator_offset_mv=0.0):
    """Comparator decision: 1 when fo is above vin by more than the comparator's own offset."""
    return 1 if fo_minus_vin_mv > comparator_offset_mv else 0


def search(offset_of, comparator_offset_mv=0.0, trace=None):
    """Successive approximation as the controller runs it, MSB first from mid-scale.

    offset_of(code, half) gives fo - vin in mV. A high decision clears the trial bit, since the
    offset rises with the code.
    """
    code = MID_CODE
    trial = MID_CODE
    while trial:
        decision = compare(offset_of(code, True), comparator_offset_mv)
        if trace is not None:
            trace.append((code, decision))
        if decision:
            code &= ~trial
        trial >>= 1
        code |= trial
    return code


def crossing_code(offset_of, comparator_offset_mv=0.0):
    """Largest code whose offset with the half unit on is not above the comparator's offset, else 0."""
    found = 0
    for code in range(CODES):
        if not compare(offset_of(code, True), comparator_offset_mv):
            found = code
    return found
