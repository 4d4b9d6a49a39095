"""Known answers for the f^3 sizing (nyatank/sizing.py)."""
import math

import pytest

from nyatank import sizing as s


def test_cap_at_known_answer():
    # 1.2 nH resonates with 4.06 pF at 2.28 GHz (architecture's C_max)
    assert s.cap_at(2.28e9) == pytest.approx(4.06e-12, rel=3e-3)
    assert s.cap_at(3.14e9) == pytest.approx(2.14e-12, rel=3e-3)


def test_coil_q_across_band():
    # the coil model: 1.2 nH with 1.02 Ohm in series and 407 Ohm across (spice/coil.spice)
    for f, q in ((2.25e9, 9.82), (3.2e9, 9.85)):
        wl = 2 * math.pi * f * 1.2e-9
        rp = 1 / (1 / (wl ** 2 / 1.02) + 1 / 407)
        assert rp / wl == pytest.approx(q, abs=0.02)


def test_plan_steps_and_f3_law():
    p = s.plan()
    assert p.step == pytest.approx((3.14e9 - 2.28e9) / 65.5, rel=1e-9)
    # LSB weight and tuning slope both go as f^-3 between band centres
    f0, f7 = p.f_mid[3] + 0.5 * p.step, p.f_mid[59] + 0.5 * p.step
    assert p.lsb[0] / p.lsb[7] == pytest.approx((f7 / f0) ** 3, rel=1e-6)
    assert p.slope[0] / p.slope[7] == pytest.approx((f7 / f0) ** 3, rel=1e-6)
    # slices make up the LSB weight: w_B = w_7 + sum of s_k for k > B
    for band in range(8):
        assert p.lsb[band] == pytest.approx(p.lsb[7] + sum(p.slice[k] for k in range(band + 1, 8)), rel=1e-9)
    # lower bands need more: every slice and varactor unit is positive
    assert all(v > 0 for v in p.slice.values())
    assert all(v > 0 for v in p.var_unit.values())


def test_mim_side_inverts_mim_cap():
    for c in (5e-15, 100e-15, 600e-15):
        side = s.mim_side(c)          # a series pair of two MIMs gives c
        assert s.mim_cap(side) / 2 == pytest.approx(c, rel=1e-3)
    assert s.mim_side(1e-18) == s.MIM_MIN_SIDE


def test_switched_element_gives_its_delta():
    # the element's on-less-off capacitance, from the same parasitic model, is the delta asked
    # (times BANK_SCALE), within the rounding of the MIM side
    for delta in (20e-15, 150e-15):
        side, width, fingers, length = s.switched(delta)
        c_m = s.mim_cap(side)
        c_p = s.SWITCH_WIRE + s.SWITCH_CJ_PER_UM * width + s.RHIGH_C_PER_UM * length
        got = c_m ** 2 / (2 * (c_m + c_p))
        assert got == pytest.approx(s.BANK_SCALE * delta, rel=0.02)
        assert fingers == s.fingers(width)
        assert width == pytest.approx(c_m / 2 * 1e15 * s.SWITCH_UM_PER_FF, rel=0.01)


def test_fingers_odd_and_at_most_the_finger_width():
    # an odd count, so that each switch node gets one outer S/D stripe (design review D7)
    for width, want in ((1.0, 1), (5.0, 1), (5.01, 3), (10.0, 3), (15.2, 5), (146.06, 31), (152.09, 31)):
        assert s.fingers(width) == want
        assert width / s.fingers(width) <= s.SWITCH_FINGER


def test_boundary_step_is_mean_inband_step():
    # each band unit is sized so that its boundary capacitance, U_k + the varactor unit's
    # tuning-less-parked C - 7 w_k, gives the mean of the fourteen in-band steps beside it
    p = s.plan()
    for k in range(1, 8):
        f_edge = p.f_mid[8 * k - 1] + 0.5 * p.step
        dc = p.unit[k] + s.var_area(p.var_unit[k]) * s.VAR_PARK_DELTA - 7 * p.lsb[k]
        step = f_edge * dc / (2 * s.cap_at(f_edge))
        inband = [s.inband_step(p, c) for band in (k - 1, k) for c in range(8 * band, 8 * band + 7)]
        assert step == pytest.approx(sum(inband) / 14, rel=1e-9)
        # in-band steps follow f^3 inside a band: the last one is the largest, near the plan's step
        assert min(inband) > 0.9 * p.step and max(inband) < 1.1 * p.step
    # an in-band step at a band's centre is the plan's step (w_B is sized there)
    assert s.inband_step(p, 3) == pytest.approx(p.step, rel=0.002)


def test_bias_resistor_capped():
    assert s.bias_length(1e-15, 1e-15) == pytest.approx(s.R_BIAS_MAX / s.RHIGH_SHEET * s.RHIGH_W)
    big, par = 600e-15, 100e-15
    # R = TAU_NODE / (C_mim + C_par): the parasitic counts (with C_mim alone R is 7/6 of this)
    assert s.bias_length(big, par) == pytest.approx(s.TAU_NODE / (big + par) / s.RHIGH_SHEET * s.RHIGH_W)
    assert s.bias_length(big, 0.0) == pytest.approx(s.bias_length(big, par) * 7 / 6)


def test_written_table_matches(tmp_path):
    out = tmp_path / "sizes.spice"
    assert s.main([str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* spice/sizes.spice: GENERATED")
    values = dict(line[len(".param "):].split("=") for line in text.splitlines() if line.startswith(".param"))
    assert set(values) == set(s.table(s.plan()))
    assert float(values["cu1"]) > float(values["cu7"])       # unit 1 (band 0's) is the largest


def test_committed_table_is_current():
    # spice/sizes.spice is generated: it must equal what the generator writes now
    with open("spice/sizes.spice") as f:
        assert f.read() == s.spice_text(s.plan())
