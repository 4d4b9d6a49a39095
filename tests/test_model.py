"""Tests of the 64-code model (nyatank/model.py), the block runs' readers
(nyatank/blocks.py) and the model bench's figures (nyatank/modelbench.py):
tanks whose answers are written here independently."""

import math

import numpy as np
import pytest

from nyatank import blocks, codemap, model, modelbench

L = 1.2e-9


def flat(value, grid=(0.5, 1.5)):
    return model.Table(grid, [value] * len(grid))


def flat2(value, amps=(0.5, 1.5), vts=(0.2, 0.6, 1.0)):
    return model.Table(amps, [[value] * len(vts) for _ in amps], vts)


def make_blocks(c_core=1.0e-12, g_core=None, rs=0.0, rp=1e12, dc=None, var_slope=0.0):
    """A tank with a core of fixed C, a bank whose every element adds dc and a
    varactor bank of main pair only (units add nothing), C falling by
    var_slope per volt of VTUNE."""
    g_core = g_core or model.Table((0.5, 1.5), [-4e-3, 6e-3])   # -4 mS at 0.5 V, +6 mS at 1.5 V
    dc = dc if dc is not None else {e: 10e-15 for e in blocks.ELEMENTS}
    vts = (0.2, 0.6, 1.0)
    main_c = model.Table((0.5, 1.5), [[200e-15 - var_slope * v for v in vts]] * 2, vts)
    zero2, zero1 = flat2(0.0), flat(0.0)
    return model.Blocks(
        coil=model.Coil(L, rs, rp), core_c=flat(c_core), core_g=g_core,
        bank_c_out=500e-15, bank_g_out=0.0, elem_dc=dc, elem_dg={e: 0.0 for e in dc},
        main_c=main_c, main_g=zero2,
        tune_c={k: zero2 for k in codemap.BANDS}, tune_g={k: zero2 for k in codemap.BANDS},
        park_c={k: zero1 for k in codemap.BANDS}, park_g={k: zero1 for k in codemap.BANDS})


def test_lossless_tank_gives_thomson_frequency():
    m = model.Model(make_blocks())
    c = 1.0e-12 + 500e-15 + 200e-15 - 0.0          # code 63: every element out
    f = 1 / (2 * math.pi * math.sqrt(L * c))
    assert m.f(63, 0.6) == pytest.approx(f, rel=1e-9)
    # code 0: all 31 elements in, 310 fF more
    f0 = 1 / (2 * math.pi * math.sqrt(L * (c + 31 * 10e-15)))
    assert m.f(0, 0.6) == pytest.approx(f0, rel=1e-9)
    assert m.f(0, 0.6) < m.f(63, 0.6)


def test_series_loss_lowers_frequency_as_the_admittance_says():
    rs = 2.0
    m = model.Model(make_blocks(rs=rs))
    c = 1.7e-12
    # independent: the root of Im(j w C + 1/(Rs + j w L)) by bisection
    def im(w):
        return w * c - w * L / (rs ** 2 + (w * L) ** 2)
    lo, hi = 2 * math.pi * 1e9, 2 * math.pi * 5e9
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if im(lo) * im(mid) <= 0:
            hi = mid
        else:
            lo = mid
    assert m.f(63, 0.6) == pytest.approx(mid / (2 * math.pi), rel=1e-9)
    assert m.f(63, 0.6) < 1 / (2 * math.pi * math.sqrt(L * c))


def test_swing_balances_core_against_loss():
    # core G(A) = -4 mS + 10 mS/V (A - 0.5); loss 1/Rp = 2 mS -> A = 0.7 V
    m = model.Model(make_blocks(rp=500.0))
    assert m.solve(63, 0.6).amp_v == pytest.approx(0.7, abs=1e-6)
    # half the loss (1 mS) -> A = 0.8 V, not 0.7 or 0.6
    m2 = model.Model(make_blocks(rp=1000.0))
    assert m2.solve(63, 0.6).amp_v == pytest.approx(0.8, abs=1e-6)


def test_no_oscillation_or_swing_off_the_grid_fails():
    with pytest.raises(model.ModelError, match="no oscillation"):
        model.Model(make_blocks(rp=100.0)).f(63, 0.6)        # 10 mS loss: core never cancels it
    strong = model.Table((0.5, 1.5), [-20e-3, -10e-3])
    with pytest.raises(model.ModelError, match="above"):
        model.Model(make_blocks(g_core=strong, rp=1e12)).f(63, 0.6)


def test_bank_sums_follow_the_code_map():
    dc = {e: (i + 1) * 1e-15 for i, e in enumerate(blocks.ELEMENTS)}
    m = model.Model(make_blocks(dc=dc))
    assert m.bank(63)[0] == pytest.approx(500e-15)
    assert m.bank(0)[0] == pytest.approx(500e-15 + sum(dc.values()))
    # code 62 (x = 6, band 7): only base LSB unit 0 is in
    assert model.elements_in(62) == ("l0",)
    assert m.bank(62)[0] == pytest.approx(500e-15 + dc["l0"])
    # code 55 (band 6, x = 7): band unit 7 alone
    assert model.elements_in(55) == ("u7",)
    with pytest.raises(model.ModelError):
        model.Model(make_blocks(dc={"u1": 1e-15})).bank(0)


def test_tuning_units_by_band():
    assert model.tuning_units(0) == tuple(codemap.BANDS)
    assert model.tuning_units(63) == ()
    assert model.tuning_units(8 * 3) == (4, 5, 6, 7)


def test_kvco_sign_and_size():
    # C falls 50 fF/V with VTUNE: f rises; Kvco = (f / 2C) dC/dV
    m = model.Model(make_blocks(var_slope=50e-15))
    c = 1.0e-12 + 500e-15 + 200e-15 - 50e-15 * 0.6
    f = 1 / (2 * math.pi * math.sqrt(L * c))
    assert m.kvco(63) == pytest.approx(f / (2 * c) * 50e-15, rel=1e-3)
    assert m.kvco(63) > 0


def test_overlap_known_answer_and_bad_steps():
    # code n spans 2.40..2.44 GHz, code n+1 2.41..2.45: steps 10 MHz, overlap 30 MHz = 300 %
    assert model.overlap_pct(2.40e9, 2.44e9, 2.41e9, 2.45e9) == pytest.approx(300.0)
    # unequal steps at the ends: 10 and 20 MHz, mean 15; overlap 2.44 - 2.41 = 30 MHz -> 200 %
    assert model.overlap_pct(2.40e9, 2.44e9, 2.41e9, 2.46e9) == pytest.approx(200.0)
    # curves that do not meet give a negative overlap
    assert model.overlap_pct(2.40e9, 2.405e9, 2.41e9, 2.415e9) < 0
    for bad in ((2.40e9, 2.44e9, 2.40e9, 2.45e9), (2.40e9, 2.44e9, 2.41e9, 2.43e9)):
        with pytest.raises(model.ModelError, match="zero or less"):
            model.overlap_pct(*bad)


def test_table_interpolates_and_refuses_outside():
    t = model.Table((0.0, 1.0, 2.0), [0.0, 10.0, 30.0])
    assert t.at(0.5) == pytest.approx(5.0)
    assert t.at(1.5) == pytest.approx(20.0)
    with pytest.raises(model.ModelError):
        t.at(2.5)
    t2 = model.Table((0.0, 1.0), [[0.0, 1.0], [10.0, 11.0]], (0.0, 1.0))
    assert t2.at(0.5, 0.5) == pytest.approx(5.5)
    with pytest.raises(model.ModelError):
        model.Table((0.0, 1.0), [0.0, float("nan")])
    with pytest.raises(model.ModelError):
        model.Table((1.0, 0.0), [0.0, 1.0])
    with pytest.raises(model.ModelError):
        model.Table((0.0, 1.0), [0.0, 1.0, 2.0])


# ------------------------------------------------------------------ blocks

def sampled(f, periods=12, per=97):
    t = np.linspace(0, periods / f, periods * per + 1)
    return t


def test_fundamental_amplitude_and_phase():
    f = 2.7e9
    t = sampled(f)
    x = 0.8 * np.cos(2 * math.pi * f * t + 0.3) + 0.1 * np.cos(2 * math.pi * 3 * f * t) + 0.5
    x1 = blocks.fundamental(t, x, f, 8)
    assert abs(x1) == pytest.approx(0.8, rel=1e-3)
    assert np.angle(x1) == pytest.approx(0.3, abs=1e-3)


def test_admittance_of_a_capacitor_and_a_conductance():
    f, c, g = 2.7e9, 300e-15, -2e-3
    w = 2 * math.pi * f
    t = sampled(f)
    v = 0.9 * np.sin(w * t)
    i = c * 0.9 * w * np.cos(w * t) + g * v                  # into TP
    y = blocks.admittance(t, v / 2 + 0.7, -v / 2 + 0.7, i, f, periods=8)
    assert y.imag / w == pytest.approx(c, rel=1e-3)
    assert y.real == pytest.approx(g, rel=1e-3)
    with pytest.raises(blocks.BlockError, match="periods"):
        blocks.fundamental(t, v, f, 20)
    with pytest.raises(blocks.BlockError, match="no drive"):
        blocks.admittance(t, 0 * t, 0 * t, i, f, periods=8)


VARBANK = """
.subckt varbank TP TN VTUNE VDD VSS VON1 VOFF1
XVM TP VTUNE TN VSS sg13_hv_svaricap w=1u l=1u Nx=1
XV1 TP W1 TN VSS sg13_hv_svaricap w=1u l=1u Nx=1
XN1 VTUNE VON1 W1 VSS sg13_lv_nmos w=10u l=1u ng=2
CW1 W1 VSS 3f
.ends varbank
"""


def test_var_parts_split_and_refuse_strays():
    _, body = blocks.subckt_body(VARBANK, "varbank")
    units = blocks.UNITS
    try:
        blocks.UNITS = (1,)
        parts = blocks.var_parts(body)
        assert [ln.split()[0] for ln in parts["main"]] == ["XVM"]
        assert [ln.split()[0] for ln in parts[1]] == ["XV1", "XN1", "CW1"]
        with pytest.raises(blocks.BlockError, match="0 parts"):
            blocks.var_parts(body + ["RX TP TN 1k"])
    finally:
        blocks.UNITS = units


def test_core_block_needs_the_three_tank_instances():
    top = open(blocks.TOP).read()
    ports, kept = blocks.core_block(top)
    assert not any(ln.split()[-1].lower() in ("coil", "capbank", "varbank") for ln in kept)
    assert any(ln.split()[-1].lower() == "core" for ln in kept)
    broken = top.replace("xcoil TANK_P TANK_N coil", "")
    with pytest.raises(blocks.BlockError, match="coil"):
        blocks.core_block(broken)


# ------------------------------------------------------------------ bench figures

class FakeModel:
    def __init__(self, f):
        self._f = f

    def f(self, code, v):
        return self._f[(code, v)]


@pytest.mark.parametrize("order", [1, -1])
def test_compare_picks_the_largest_error_either_order(order):
    tr = {(0, 0.2): (2.0e9, 0.7), (9, 0.2): (2.1e9, 0.7)}
    fm = {(0, 0.2): 2.0e9 * 1.002, (9, 0.2): 2.1e9 * (1 - 0.005)}
    codes = (0, 9)[::order]
    e, c, v = modelbench.compare(FakeModel(fm), tr, codes, (0.2,))
    assert (c, v) == (9, 0.2)
    assert e == pytest.approx(-0.5, rel=1e-6)


def test_walk_table_records_failures_and_the_worst():
    from nyatank import walk
    m = model.Model(make_blocks(var_slope=50e-15))
    tr = {(c, v): m.f(c, v) for c in range(64) for v in walk.VTUNES}
    tr[(5, 0.6)] = "failed: not sustained"
    tr[(40, 1.0)] = m.f(40, 1.0) / 1.004          # the model reads 0.4 % high here
    tr[(41, 0.2)] = m.f(41, 0.2) / 0.997          # and 0.3 % low here
    text, worst, failed = walk.table(m, tr, "label")
    assert failed == 1
    assert worst[1:] == (40, 1.0) and worst[0] == pytest.approx(0.4, rel=1e-6)
    assert "| 5 | 0.6 | failed: not sustained |" in text
    assert "| 41 | 0.2 |" in text and "-0.300 |" in text
    assert text.splitlines()[0].startswith("# The 64-code walk at tt (GENERATED")
    curves = [ln for ln in text.splitlines() if ln.startswith("| 63 | ") and ln.endswith("| - |")]
    assert len(curves) == 1
