# DAC model tests

import pytest

from model.dac import (Capacitance, Curve, Dac, DacError, bits_of, from_events, ideal_level, share_capacitance,
                       solve_level)

C2 = 3e-12
VL, VH = 1.3, 1.5


def closed_form(code, share, vin, vl=VL, vh=VH):
    """V_m = (1 - r) V_(m-1) + r (VL + D_m (VH - VL)), summed over the bits."""
    ratio = share / (share + vin)
    return vl + (vh - vl) * sum(bit * ratio * (1 - ratio) ** (4 - index) for index, bit in enumerate(bits_of(code)))


def test_bits_lsb_first():
    assert bits_of(1) == [1, 0, 0, 0, 0]
    assert bits_of(16) == [0, 0, 0, 0, 1]
    assert bits_of(22) == [0, 1, 1, 0, 1]


def test_ideal_level():
    assert ideal_level(0, 1.3, 1.9) == pytest.approx(1.3)
    assert ideal_level(16, 1.3, 1.9) == pytest.approx(1.6)
    assert ideal_level(31, 1.3, 1.5) == pytest.approx(1.49375)
    with pytest.raises(ValueError):
        ideal_level(32, 1.3, 1.5)


def test_matched_c1_gives_the_dac_equation_exactly():
    dac = Dac(Capacitance(C2), C2)
    for code in range(32):
        assert dac.convert(code, VL, VH) == pytest.approx(ideal_level(code, VL, VH), abs=1e-12)


@pytest.mark.parametrize("code", [1, 16, 21, 31])
def test_known_mismatch_gives_a_known_level(code):
    dac = Dac(Capacitance(C2), 0.5 * C2)
    assert dac.convert(code, VL, VH) == pytest.approx(closed_form(code, 0.5 * C2, C2), abs=1e-12)


def test_small_c1_misses_by_tens_of_millivolts():
    dac = Dac(Capacitance(3.0e-12), 1.5e-12)
    expected = 0.2 * (31 / 32 - (1 - (2 / 3) ** 5))
    assert ideal_level(31, 1.3, 1.5) - dac.convert(31, 1.3, 1.5) == pytest.approx(expected, abs=1e-9)
    assert expected > 0.02


def test_reset_charge_is_halved_by_every_transfer():
    charge = 3e-15
    dac = Dac(Capacitance(C2), C2, reset_charge=Curve((0.0,), (charge,)))
    assert dac.convert(0, VL, VH) - VL == pytest.approx(charge / C2 / 32, rel=1e-9)


def test_last_charge_is_shared_by_both_capacitors():
    charge = -6e-15
    dac = Dac(Capacitance(C2), C2, last_charge=Curve((1.3, 1.5), (charge, charge)))
    assert dac.convert(10, VL, VH) - ideal_level(10, VL, VH) == pytest.approx(charge / (2 * C2), rel=1e-9)


def test_select_charge_moves_c1():
    dac = Dac(Capacitance(C2), C2, high_charge=Curve((1.5,), (3e-15,)))
    assert dac.select(1, VL, VH) == pytest.approx(VH + 1e-3)
    assert dac.select(0, VL, VH) == pytest.approx(VL)


def test_curve_interpolates_and_holds_its_ends():
    curve = Curve.from_points([(0.2, 2.0), (-0.2, -2.0), (0.2, 4.0)])
    assert curve.points == (-0.2, 0.2)
    assert curve.at(0.0) == pytest.approx(0.5)
    assert curve.at(1.0) == pytest.approx(3.0)
    with pytest.raises(DacError):
        Curve.from_points([])


def test_capacitance_charge_integrates_a_straight_line():
    capacitance = Capacitance.from_levels([1.3, 1.6, 1.9], [2.97e-12, 3.0e-12, 3.03e-12])
    assert capacitance.at(1.6) == pytest.approx(3.0e-12)
    assert capacitance.charge(2.6) - capacitance.charge(1.6) == pytest.approx(3.0e-12 + 0.5 * 1e-13, rel=1e-9)
    with pytest.raises(DacError):
        Capacitance.from_levels([1.3], [-1e-12])


def test_joined_level_holds_the_charge():
    capacitance = Capacitance(C2)
    level = solve_level(capacitance.charge(1.3) + 1e-12 * 1.9, capacitance, 1e-12)
    assert level == pytest.approx((C2 * 1.3 + 1e-12 * 1.9) / (C2 + 1e-12))


def transfer(vin, share, c1):
    joined = (C2 * vin + c1 * share) / (C2 + c1)
    return vin, share, joined, joined


@pytest.mark.parametrize("c1", [1.5e-12, 3.13e-12])
def test_c1_from_transfers_both_ways(c1):
    transfers = [transfer(1.3, 1.9, c1), transfer(1.6, 1.3, c1), transfer(1.45, 1.45005, c1)]
    value, spread = share_capacitance(transfers, Capacitance(C2))
    assert value == pytest.approx(c1, rel=1e-9)
    assert spread == pytest.approx(0.0, abs=1e-20)


def test_c1_needs_a_real_step():
    with pytest.raises(DacError):
        share_capacitance([transfer(1.45, 1.46, 3e-12)], Capacitance(C2))


def read(vin, share, vh=1.9, vl=1.3):
    return {"vin": vin, "share": share, "vh": vh, "vl": vl}


def test_events_give_back_their_charges():
    c1 = 3.1e-12
    stored = 1e-15
    events = [
        {"kind": "reset", "previous": read(1.6, 1.6), "before": read(1.3, 1.6), "after": read(1.3 + 2e-15 / C2, 1.6)},
        {"kind": "select", "bit": 1, "before": read(1.3, 1.9), "after": read(1.3, 1.9 + 3.1e-15 / c1)},
        {"kind": "select", "bit": 0, "before": read(1.3, 1.3), "after": read(1.3, 1.3 - 6.2e-15 / c1)},
    ]
    joined = (C2 * 1.3 + c1 * 1.9) / (C2 + c1)
    events.append({"kind": "transfer", "before": read(1.3, 1.9),
                   "after": read(joined + stored / C2, joined - stored / c1)})
    events.append({"kind": "last", "before": read(1.3, 1.9), "after": read(joined - 4e-15 / (C2 + c1), 0.0)})
    dac, spread = from_events(events, Capacitance(C2))
    assert dac.share_farad == pytest.approx(c1, rel=1e-9)
    assert dac.reset_charge.at(-0.3) == pytest.approx(2e-15, rel=1e-6)
    assert dac.high_charge.at(1.9) == pytest.approx(3.1e-15, rel=1e-6)
    assert dac.low_charge.at(1.3) == pytest.approx(-6.2e-15, rel=1e-6)
    assert dac.transfer_charge.at(0.6) == pytest.approx(stored, rel=1e-6)
    assert dac.last_charge.at(joined) == pytest.approx(-4e-15, rel=1e-6)


def test_events_without_a_kind_fail():
    with pytest.raises(DacError, match="last"):
        from_events([{"kind": "reset"}, {"kind": "select"}, {"kind": "transfer"}], Capacitance(C2))
