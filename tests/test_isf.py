"""Tests of nyatank.isf: the formula on made-up ISFs and sources, the reading
of injected runs and of ngspice's noise files, the known-answer tank in
ngspice against Leeson (written here, independently of isf.py), a tank with
two unequal flicker sources, each noisy in its own half-cycle, whose dc
terms are written here, and failures that must raise."""

import math
import os
import sys

import numpy as np
import pytest

from nyatank import isf, measure

PH = 2 * np.pi * np.arange(12) / 12


# ------------------------------------------------------------ pure functions

def test_isf_from_shifts():
    g = isf.isf_from_shifts(PH, 0.01 * np.cos(PH), 2e-14, 2e-12)
    assert np.allclose(g, np.cos(PH))
    # the sign of the charge is the sign of Gamma
    g = isf.isf_from_shifts(PH, 0.01 * np.cos(PH), -2e-14, 2e-12)
    assert np.allclose(g, -np.cos(PH))
    with pytest.raises(isf.IsfError):
        isf.isf_from_shifts(PH[:11], np.zeros(11), 1e-14, 1e-12)   # not 2 pi k/N
    with pytest.raises(isf.IsfError):
        isf.isf_from_shifts(PH, np.zeros(12), 0.0, 1e-12)


def test_gamma_read_at_equal_phases_from_where_it_landed():
    # a Gamma with a dc term and harmonics 1, 2 and 5, sampled 0 to 12 deg
    # late (a drift over the injections), read back at 2 pi k / 12 exactly
    n = 12
    eq = 2 * np.pi * np.arange(n) / n
    g = lambda x: 0.2 - np.sin(x) + 0.3 * np.cos(2 * x + 0.4) + 0.1 * np.sin(5 * x)
    late = eq + np.radians(np.linspace(0, 12, n))
    assert np.abs(g(late) - g(eq)).max() > 0.1          # what the landing costs
    assert np.allclose(isf.to_equal_phases(late, g(late)), g(eq), atol=1e-9)
    # early by the same: not read as late (a swapped sign would miss by 0.2)
    early = eq - np.radians(np.linspace(0, 12, n))
    got = isf.to_equal_phases(early, g(early))
    assert np.allclose(got, g(eq), atol=1e-9)
    assert np.abs(isf.to_equal_phases(late, g(early)) - g(eq)).max() > 0.1
    # at equal phases the samples come back as they are; all alike offset too
    v = np.random.default_rng(3).normal(size=n)
    assert np.allclose(isf.to_equal_phases(eq, v), v, atol=1e-12)
    assert np.allclose(isf.to_equal_phases(eq + 0.2, g(eq + 0.2)), g(eq), atol=1e-9)
    # a phase half a step off, a bunched set, a wrong count or a NaN fail
    for p, vals in ((eq + np.radians(15.5) * (np.arange(n) == 3), g(eq)),
                    (eq + np.radians(14.9) * (-1) ** np.arange(n), g(eq)),
                    (eq[:-1], g(eq[:-1])), (eq, g(eq)[:-1]),
                    (eq, np.where(np.arange(n) == 2, np.nan, g(eq)))):
        with pytest.raises(isf.IsfError):
            isf.to_equal_phases(p, vals)


def test_white_part_of_a_cosine_isf():
    # Gamma = cos: mean Gamma^2 = 1/2, so L = S / 2 / (2 q^2 dw^2)
    q, s, f = 2e-12, 3.3e-23, 1e6
    expect = 10 * math.log10(0.5 * s / (2 * q * q * (2 * math.pi * f) ** 2))
    assert isf.phase_noise_dbc(PH, np.cos(PH), s, q, f) == pytest.approx(expect, abs=1e-9)
    # doubling the noise is +3.01 dB, doubling the offset -6.02 dB
    assert isf.phase_noise_dbc(PH, np.cos(PH), 2 * s, q, f) - expect == pytest.approx(3.0103, abs=1e-3)
    assert isf.phase_noise_dbc(PH, np.cos(PH), s, q, 2 * f) - expect == pytest.approx(-6.0206, abs=1e-3)


def test_cyclostationary_white_part():
    q, f = 2e-12, 1e6
    at_peak = np.where(np.abs(np.cos(PH)) > 0.99, 1e-22, 0.0)     # phases 0, 6
    at_zero = np.where(np.abs(np.cos(PH)) < 0.01, 1e-22, 0.0)     # phases 3, 9
    lw_peak, _, _ = isf.phase_noise_parts(PH, np.cos(PH), at_peak, q, f)
    lw_zero, _, _ = isf.phase_noise_parts(PH, np.cos(PH), at_zero, q, f)
    den = 2 * q * q * (2 * math.pi * f) ** 2
    assert lw_peak == pytest.approx(2 * 1e-22 / 12 / den)
    assert lw_zero == pytest.approx(0.0, abs=1e-30)


def test_flicker_through_the_dc_term():
    q, f, sf = 2e-12, 1e6, 1e-21
    den = 2 * q * q * (2 * math.pi * f) ** 2
    lw, ldc, lb = isf.phase_noise_parts(PH, np.cos(PH), 0.0, q, f, sf)
    assert lw == 0.0 and ldc == pytest.approx(0.0, abs=1e-40)
    assert lb == pytest.approx((7.464101615 / 12) ** 2 * sf / den, rel=1e-8)
    lw, ldc, lb = isf.phase_noise_parts(PH, 0.3 + np.cos(PH), 0.0, q, f, sf)
    assert ldc == pytest.approx(0.09 * sf / den, rel=1e-9)
    assert lb >= ldc
    with pytest.raises(isf.IsfError):
        isf.phase_noise_parts(PH, np.cos(PH), 0.0, q, f, -sf)
    with pytest.raises(isf.IsfError):
        isf.phase_noise_dbc(PH, np.cos(PH), 0.0, q, f)          # no noise at all


def half_cycle_sources(ka=4.0, kb=1.0):
    """Two direct sources, A from rail 'r' into tank_p, B into tank_n, each
    a flicker current alpha = sqrt(k) (1 + sin(phi - 30 deg)) or its
    mirror, noisy in its own half-cycle; single-ended ISFs cos/2, -cos/2."""
    g = {"tank_p": np.cos(PH) / 2, "tank_n": -np.cos(PH) / 2}
    ia = 1 + np.sin(PH - np.pi / 6)
    ib = 1 + np.sin(PH + np.pi - np.pi / 6)
    one = np.ones(12)
    a = isf.Source("A", "direct", 0 * one, ka * ia ** 2, ("r", "tank_p"),
                   one, 0 * one)
    b = isf.Source("B", "direct", 0 * one, kb * ib ** 2, ("r", "tank_n"),
                   one, 0 * one)
    return g, a, b


def test_two_unequal_sources_each_in_its_half_cycle():
    q, f = 1.0, 1 / (2 * math.pi)                # den = 2
    g, a, b = half_cycle_sources()
    pa, pb = isf.combine(PH, g, q, f, [a, b])
    # A: c = mean(cos/2 * 2 (1 + sin(phi - 30))) = mean(cos sin(phi - 30)) =
    # -sin(30)/2 = -1/4;  B, mirrored, the same with sqrt(1/4) of A's size
    assert pa.l_flicker == pytest.approx(0.25 ** 2 / 2, rel=1e-9)
    assert pb.l_flicker == pytest.approx(0.125 ** 2 / 2, rel=1e-9)
    assert pa.method == "dc term"
    # the summed density through a differential ISF (the old estimate) loses
    # it: for equal sources it is exactly zero
    g2, a2, b2 = half_cycle_sources(1.0, 1.0)
    summed = isf.phase_noise_parts(PH, np.cos(PH), 0.0, q, f,
                                   (a2.s_flicker + b2.s_flicker) / 4)[1]
    assert summed == pytest.approx(0.0, abs=1e-30)
    both = sum(p.l_flicker for p in isf.combine(PH, g2, q, f, [a2, b2]))
    assert both == pytest.approx(2 * 0.125 ** 2 / 2, rel=1e-9)
    # the bound is larger: mean(|cos| (1 + sin(phi - 30)))
    assert pa.l_flicker_bound > 2 * pa.l_flicker
    # the order of the sources does not change them
    pb2, pa2 = isf.combine(PH, g, q, f, [b, a])
    assert (pa2.l_flicker, pb2.l_flicker) == (pa.l_flicker, pb.l_flicker)


def test_direct_source_keeps_the_sign_of_its_current():
    q, f = 1.0, 1 / (2 * math.pi)
    g = {"tank_p": np.cos(PH) / 2, "tank_n": -np.cos(PH) / 2}
    # a current that reverses with cos: its flicker reverses too, so the dc
    # term is mean(cos/2 * cos) = 1/4; without the sign it would be 0
    cur = np.cos(PH)
    s = isf.Source("R", "direct", np.zeros(12), cur ** 2, ("r", "tank_p"),
                   cur, np.zeros(12))
    p, = isf.combine(PH, g, q, f, [s])
    assert p.l_flicker == pytest.approx(0.25 ** 2 / 2, rel=1e-9)
    # between two entry nodes: Gamma_b - Gamma_a; a to b and b to a the same
    s2 = isf.Source("S", "direct", np.full(12, 2.0), np.zeros(12),
                    ("tank_p", "tank_n"), np.ones(12), np.zeros(12))
    p2, = isf.combine(PH, g, q, f, [s2])
    assert p2.l_white == pytest.approx(np.mean(np.cos(PH) ** 2) * 2 / 2)
    # a source through the circuit: its flicker at its bound
    t = isf.Source("T", "through", np.zeros(12), (np.cos(PH) / 2) ** 2)
    pt, = isf.combine(PH, g, q, f, [t])
    assert pt.method == "bound"
    assert pt.l_flicker == pytest.approx(np.mean(np.abs(np.cos(PH)) / 2) ** 2 / 2)
    with pytest.raises(isf.IsfError, match="entry"):
        isf.combine(PH, g, q, f, [isf.Source("X", "direct", np.zeros(12),
                                             np.zeros(12), ("r", "s"),
                                             np.ones(12), np.zeros(12))])
    with pytest.raises(isf.IsfError):
        isf.combine(PH, g, q, f, [isf.Source("Y", "other", np.zeros(12),
                                             np.zeros(12))])


# ------------------------------------------------------------ noise files

# Two resistors' noise as ngspice 45 printed it (.noise of the estimator's
# frozen-point deck on two resistors ra and rb, ASCII raw file), written here as
# numbers so that no simulator output is committed: frequency, then
# inoise_spectrum, each device's total, 1/f and thermal parts, onoise_spectrum.
TWO_SOURCES_NAMES = ["frequency", "inoise_spectrum", "onoise_ra", "onoise_ra_1overf",
                     "onoise_ra_thermal", "onoise_rb", "onoise_rb_1overf",
                     "onoise_rb_thermal", "onoise_spectrum"]
TWO_SOURCES_ROWS = [
    [1.000000000000000e+06, 1.662300060939291e-09, 4.266112370453884e-12,
     4.261231265376763e-12, 2.040168138051517e-13, 1.283596636442011e-11,
     1.283436198457448e-11, 2.029407732171928e-13, 1.352633532283834e-11],
    [2.516044747000000e+09, 3.472094756127146e-11, 2.209972383536461e-13,
     8.495245295579590e-14, 2.040168132697194e-13, 3.265779046399185e-13,
     2.558674863697681e-13, 2.029407726845845e-13, 3.943258895367358e-13]]


def two_sources_raw(tmp_path):
    p = tmp_path / "isf_noise_two_sources.raw"
    p.write_text(_raw(TWO_SOURCES_NAMES, TWO_SOURCES_ROWS))
    return str(p)


def test_noise_spectrum_groups_devices(tmp_path):
    s = isf.noise_spectrum(two_sources_raw(tmp_path))
    assert sorted(s.device) == ["ra", "rb"]
    assert np.allclose(s.freq, [1e6, 2.516044747e9])
    assert s.flicker["ra"][0] == pytest.approx(4.261231265376763e-12)
    assert s.device["rb"][1] == pytest.approx(3.265779046399185e-13)
    assert isf.match_device(s.device, "ra") == "ra"
    with pytest.raises(isf.IsfError):
        isf.match_device(s.device, "rc")


def _raw(names, rows):
    head = ["Title: t", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}",
            "Variables:"] + [f"\t{i}\t{n}\tvoltage-density" for i, n in enumerate(names)]
    vals = ["Values:"]
    for k, r in enumerate(rows):
        vals.append(f" {k}\t{r[0]:.9e}")
        vals += [f"\t{x:.9e}" for x in r[1:]]
    return "\n".join(head + vals) + "\n"


def test_noise_spectrum_names_with_spaces_and_twin_parts(tmp_path):
    # a poly resistor's parts carry spaces; a PSP device gives two parts
    # both named _flicker: each counts
    names = ["frequency", "onoise_n.x.nr1", "onoise_n.x.nr1_body 1/f noise",
             "onoise_n.x.nr1_body thermal noise", "onoise_n.m.nsg13_lv_nmos",
             "onoise_n.m.nsg13_lv_nmos_flicker", "onoise_n.m.nsg13_lv_nmos_flicker",
             "onoise_n.m.nsg13_lv_nmos_idid", "onoise_spectrum"]
    r1 = [3.0, 4.0]                     # parts, total 5
    m = [1.0, 2.0, 2.0]                 # total 3
    row = [1e6, 5.0, *r1, 3.0, *m, math.sqrt(34.0)]
    p = tmp_path / "n.raw"
    p.write_text(_raw(names, [row, [2e9] + row[1:]]))
    s = isf.noise_spectrum(str(p))
    assert s.flicker["n.x.nr1"][0] == pytest.approx(3.0)
    assert s.flicker["n.m.nsg13_lv_nmos"][0] == pytest.approx(math.sqrt(5.0))
    assert isf.match_device(s.device, "m") == "n.m.nsg13_lv_nmos"
    # parts that do not add up, and devices that do not add up, fail
    bad = list(row)
    bad[2] = 1.0
    p.write_text(_raw(names, [bad, [2e9] + bad[1:]]))
    with pytest.raises(isf.IsfError, match="do not add up"):
        isf.noise_spectrum(str(p))
    bad = list(row)
    bad[-1] = 9.0
    p.write_text(_raw(names, [bad, [2e9] + bad[1:]]))
    with pytest.raises(isf.IsfError, match="add up"):
        isf.noise_spectrum(str(p))


def test_garbled_noise_files_fail(tmp_path):
    with pytest.raises(isf.IsfError, match="no such file"):
        isf.read_raw_ascii(str(tmp_path / "missing.raw"))
    good = open(two_sources_raw(tmp_path)).read()
    p = tmp_path / "n.raw"
    assert f"{1.283596636442011e-11:.9e}" in good
    p.write_text(good.replace(f"{1.283596636442011e-11:.9e}", "1.28x"))
    with pytest.raises(isf.IsfError, match="not a number"):
        isf.read_raw_ascii(str(p))
    p.write_text(good.rsplit("\n", 3)[0])                    # cut short
    with pytest.raises(isf.IsfError, match="values"):
        isf.read_raw_ascii(str(p))
    p.write_text(good.replace("Values:", "Vals:"))
    with pytest.raises(isf.IsfError, match="raw"):
        isf.read_raw_ascii(str(p))
    p.write_text(good.replace("onoise_spectrum", "onoise_x"))
    with pytest.raises(isf.IsfError, match="onoise_spectrum"):
        isf.noise_spectrum(str(p))


# ------------------------------------------------------------ known answer

K = 1.380649e-23
T_KELVIN = 300.15            # ngspice's default 27 C, set in the deck too
L_H, C_F, CG, R_OHM, VS, V0 = 1e-9, 3.5e-12, 1e-12, 500.0, 0.1, 0.5
CD = C_F + CG / 2            # differential capacitance: C1 + Cg/2
R_CM = 10e3                  # noiseless common-mode references, each node


def limiter_gain():
    """G1 for -G1*Vs*tanh(v/Vs) to hold the amplitude at V0: its describing
    function (fundamental current over V0) equals the tank's loss."""
    th = np.linspace(0.0, np.pi, 40001)
    y = VS * np.tanh(V0 * np.sin(th) / VS) * np.sin(th)
    i1 = (2 / np.pi) * np.sum((y[1:] + y[:-1]) / 2 * np.diff(th))   # per unit G1
    g_loss = 1 / R_OHM + 1 / (2 * R_CM)
    return g_loss * V0 / i1


def tank_text(extra=""):
    g1 = limiter_gain()
    return f"""* ideal differential LC tank: the only noise is R1
.temp 27
* isf: resonator begin
L1 tank_p tank_n {L_H}
C1 tank_p tank_n {C_F}
R1 tank_p tank_n {R_OHM}
* isf: resonator end
* capacitance to ground, for single-ended injection
Cgp tank_p 0 {CG}
Cgn tank_n 0 {CG}
* noiseless limiting negative conductance, sized for V0 = {V0} V
Bneg tank_p tank_n I = -{g1:.9e}*{VS}*tanh(v(tank_p,tank_n)/{VS})
Rcp tank_p 0 {R_CM} noisy=0
Rcn tank_n 0 {R_CM} noisy=0
{extra}"""


def leeson_dbc(offset):
    """Leeson with F = 1: L = 2kT/P_sig * (w0 / (2 Q dw))^2, P_sig = V0^2/(2R),
    Q = w0 R C; w0 cancels."""
    w0 = 1 / math.sqrt(L_H * CD)
    p_sig = V0 ** 2 / (2 * R_OHM)
    q = w0 * R_OHM * CD
    dw = 2 * math.pi * offset
    return 10 * math.log10(2 * K * T_KELVIN / p_sig * (w0 / (2 * q * dw)) ** 2)


def test_leeson_form():
    dw = 2 * math.pi * 1e6
    direct = 10 * math.log10(K * T_KELVIN / (R_OHM * CD ** 2 * V0 ** 2 * dw ** 2))
    assert leeson_dbc(1e6) == pytest.approx(direct, abs=1e-9)


def run_tank(tmp_path, text=None, **kw):
    args = dict(f_min_hz=2.3e9, kick_q=CD * 0.2, t_settle=30e-9, tmax=2e-12)
    args.update(kw)
    return isf.estimate(text or tank_text(), ["tank_p", "tank_n"], CD, 1e6,
                        str(tmp_path), **args)


def test_known_answer_tank(tmp_path):
    res = run_tank(tmp_path / "run")
    expect = leeson_dbc(1e6)
    print(f"\nISF estimate {res.dbc_white:.3f} dBc/Hz, Leeson F=1 {expect:.3f}, "
          f"difference {res.dbc_white - expect:+.3f} dB, linearity "
          f"{res.linearity:.4f}, CPU {res.cpu_s:.1f} s")
    assert res.dbc_white == pytest.approx(expect, abs=0.5)
    assert res.l_flicker == 0.0
    assert res.v0 == pytest.approx(V0, rel=0.01)
    assert res.f0_hz == pytest.approx(1 / (2 * math.pi * math.sqrt(L_H * CD)), rel=0.01)
    # single-ended ISFs, phase 0 at the rising zero crossing: +-cos/2
    assert np.allclose(res.gammas["tank_p"], np.cos(PH) / 2, atol=0.03)
    assert np.allclose(res.gammas["tank_n"], -np.cos(PH) / 2, atol=0.03)
    assert np.allclose(res.gammas_half["tank_p"], np.cos(PH) / 2, atol=0.03)
    assert 0.95 <= res.linearity <= 1.05
    assert all(abs(v) < 1e-6 for v in res.state_diff.values())
    # the noise is the resistor's, 4kT/R, through Gamma_n - Gamma_p = -cos
    assert res.l_resonator == pytest.approx(res.l_white, rel=1e-9)
    assert [r for r in res.runs if not r.startswith("noise")] == [
        "pilot", "ref", "inj", "inj_half"]
    assert res.cpu_s < 60
    assert (tmp_path / "run" / "isf_report.txt").read_text().startswith("ISF estimate")


def test_known_answer_tank_trapezoidal(tmp_path):
    """The phase-noise bench's integration (nyatank.pn selects trapezoidal):
    the same known answer.  (At 42 steps a period this ideal tank, whose
    amplitude returns over about 10 periods, refuses with gear and with
    trapezoidal alike: doc/failures.md item 38.)"""
    res = run_tank(tmp_path / "run", control_lines=["option method=trap"])
    expect = leeson_dbc(1e6)
    print(f"\nISF estimate (trapezoidal) {res.dbc_white:.3f} dBc/Hz, Leeson F=1 "
          f"{expect:.3f}, difference {res.dbc_white - expect:+.3f} dB")
    assert res.dbc_white == pytest.approx(expect, abs=0.5)
    assert res.f0_hz == pytest.approx(1 / (2 * math.pi * math.sqrt(L_H * CD)), rel=0.01)
    assert np.allclose(res.gammas["tank_p"], np.cos(PH) / 2, atol=0.03)
    assert np.allclose(res.gammas["tank_n"], -np.cos(PH) / 2, atol=0.03)
    assert 0.95 <= res.linearity <= 1.05


def test_fewer_steps_than_asked_are_refused(tmp_path):
    f0 = 1 / (2 * math.pi * math.sqrt(L_H * CD))
    with pytest.raises(isf.IsfError, match="steps a period"):
        run_tank(tmp_path / "few", tmax=1 / (38 * f0), min_steps=40,
                 control_lines=["option method=trap"])


TH = math.radians(30)        # lag of the sources' drive
RQ, RA, VOFF = 1e3, 1e5, 0.15
KFA, KFB = 4e-4, 1e-4        # unequal


def two_source_text():
    """Two flicker resistors (R model kf, af = 2: S = kf I^2 / f), RA from a
    quiet node xa into tank_p and RB from xb into tank_n; xa = VOFF + a
    copy of tank_p lagged 30 deg by an RC (buffered, so nothing loads the
    tank but the 100 kOhm resistors), xb the same from tank_n.  Each current
    is one-signed and largest in its own half-cycle."""
    w0 = 1 / math.sqrt(L_H * CD)
    cq = math.tan(TH) / (w0 * RQ)
    out = []
    for s, node, kf in (("a", "tank_p", KFA), ("b", "tank_n", KFB)):
        out += [f"Eq{s} qi{s} 0 {node} 0 1", f"Rq{s} qi{s} q{s} {RQ} noisy=0",
                f"Cq{s} q{s} 0 {cq:.6e}", f"Ex{s} x{s}0 0 q{s} 0 1",
                f"Vx{s} x{s} x{s}0 dc {VOFF}", f"R{s} x{s} {node} {RA} rf{s}",
                f".model rf{s} R(kf={kf} af=2)"]
    return tank_text("\n".join(out) + "\n")


def test_two_unequal_sources_in_ngspice(tmp_path):
    """Known dc term: I_A = (xa - v_p)/RA, v_p = (V0/2) sin phi, xa = VOFF +
    cos(TH) (V0/2) sin(phi - TH); Gamma_p = cos(phi)/2, so
    mean(Gamma_p I_A) = -V0 sin(2 TH) / (16 RA), c_A = sqrt(kf_A / f) times
    that; B mirrors A with kf_B."""
    res = run_tank(tmp_path / "run", two_source_text(),
                   direct={"ra": ("xa", "tank_p"), "rb": ("xb", "tank_n")},
                   freeze_nodes=["qa", "qb"])
    den = 2 * (CD * V0) ** 2 * (2 * math.pi * 1e6) ** 2
    m = V0 * math.sin(2 * TH) / (16 * RA)
    la, lb = KFA / 1e6 * m * m / den, KFB / 1e6 * m * m / den
    got = {s.name: s for s in res.sources}
    print(f"\nflicker A {10 * math.log10(got['ra'].l_flicker):.2f} (known "
          f"{10 * math.log10(la):.2f}), B {10 * math.log10(got['rb'].l_flicker):.2f} "
          f"({10 * math.log10(lb):.2f}), total {res.dbc_flicker:.2f} "
          f"({10 * math.log10(la + lb):.2f}) dBc/Hz")
    assert 10 * math.log10(got["ra"].l_flicker / la) == pytest.approx(0, abs=0.3)
    assert 10 * math.log10(got["rb"].l_flicker / lb) == pytest.approx(0, abs=0.3)
    assert res.dbc_flicker == pytest.approx(10 * math.log10(la + lb), abs=0.3)
    assert got["ra"].kind == "direct" and got["ra"].method == "dc term"
    # the bound is over 3 dB above: taking it would be caught
    assert got["ra"].l_flicker_bound > 2 * la
    # the white part stays the tank's (plus the 100 kOhm resistors', 0.04 dB)
    assert res.dbc_white == pytest.approx(leeson_dbc(1e6), abs=0.5)
    # the self-check: each direct source's density at W over (G_b - G_a)^2 S
    assert res.direct_check["ra"] == pytest.approx(1.0, abs=0.005)
    assert res.direct_check["rb"] == pytest.approx(1.0, abs=0.005)


# ------------------------------------------------------------ failures

def fake_ngspice(tmp_path, body):
    """A stand-in for ngspice: a Python script run in the run folder."""
    p = tmp_path / "fake.py"
    p.write_text("import sys\n" + body)
    return [sys.executable, str(p)]


def test_garbled_missing_short_or_crashed_runs_raise(tmp_path):
    cmd = fake_ngspice(tmp_path, "open('tran.txt','w').write("
                       "'time v(tank_p) v(tank_n)\\n0 1 x\\n1 2 3\\n')\n")
    with pytest.raises(measure.MeasureError):
        run_tank(tmp_path / "a", ngspice=cmd)
    cmd = fake_ngspice(tmp_path, "pass\n")
    with pytest.raises(measure.MeasureError, match="no such file"):
        run_tank(tmp_path / "b", ngspice=cmd)
    cmd = fake_ngspice(tmp_path, "open('tran.txt','w').write("
                       "'time v(tank_p) v(tank_n)\\n0 0 0\\n1e-9 0.1 -0.1\\n')\n")
    with pytest.raises(isf.IsfError, match="stopped"):
        run_tank(tmp_path / "c", ngspice=cmd)
    cmd = fake_ngspice(tmp_path, "sys.exit(3)\n")
    with pytest.raises(isf.IsfError, match="exit 3"):
        run_tank(tmp_path / "d", ngspice=cmd)
    with pytest.raises(isf.IsfError, match="not found"):
        run_tank(tmp_path / "e", ngspice=["/nonexistent/ngspice"])


def test_dead_tank_raises(tmp_path):
    text = "\n".join(ln for ln in tank_text().splitlines()
                     if not ln.startswith("Bneg"))
    with pytest.raises(measure.NotSustained):
        run_tank(tmp_path / "run", text)


def test_slower_than_f_min_raises(tmp_path):
    with pytest.raises(isf.IsfError, match="slower than f_min"):
        run_tank(tmp_path / "run", f_min_hz=3.5e9)


@pytest.mark.parametrize("change, match", [
    (lambda s: s.replace("* isf: resonator end\n", ""), "resonator"),
    (lambda s: s.replace("* isf: resonator begin\n", "").replace(
        "* isf: resonator end\n", ""), "resonator"),
    (lambda s: s + ".tran 1p 10n\n", ".tran"),
    (lambda s: s + ".options klu\n", "KLU"),
    (lambda s: s.replace("tank_n", "tnk_n"), "tank_n"),
])
def test_bad_circuit_raises(tmp_path, change, match):
    with pytest.raises(isf.IsfError, match=match):
        run_tank(tmp_path / "run", change(tank_text()))


def test_bad_nodes_and_arguments_raise(tmp_path):
    with pytest.raises(isf.IsfError, match="not in the circuit"):
        run_tank(tmp_path / "a", freeze_nodes=["xdut.xcore.gn1"])
    with pytest.raises(isf.IsfError, match="not a node name"):
        run_tank(tmp_path / "b", freeze_nodes=["v(a)"])
    with pytest.raises(isf.IsfError, match="entries"):
        isf.estimate(tank_text(), ["tank_p"], CD, 1e6, str(tmp_path / "c"),
                     f_min_hz=2.3e9, kick_q=1e-13)
    with pytest.raises(isf.IsfError, match="kick_q"):
        run_tank(tmp_path / "d", kick_q=0.0)
    with pytest.raises(isf.IsfError, match="not in the circuit"):
        run_tank(tmp_path / "e", direct={"r9": ("nosuch", "tank_p")})


def test_split_circuit_keeps_the_parts_apart():
    c = isf.split_circuit(tank_text())
    assert "L1 tank_p" in c.full and "Bneg" in c.full
    assert "L1 tank_p" not in c.active and "Bneg" in c.active
    assert "L1 tank_p" in c.resonator and "Bneg" not in c.resonator
    assert ".temp 27" in c.resonator and ".temp 27" in c.active


# ------------------------------------------------------------ sequential reading

def sequential_trace(shifts, amp_kicks=None, f=2.5e9, n_gap=9, j0=25,
                     pts=200.3, a=0.5, tau_periods=2.0):
    """A reference sine and an 'injected' one whose phase steps by
    shifts[k] (rad, advance > 0) in the middle of the period that starts at
    rising crossing j0 + k n_gap, and whose amplitude steps by amp_kicks[k]
    (V) there, dying out with tau_periods.  Returns t, v_ref, v_inj."""
    n_per = j0 + len(shifts) * n_gap + 4
    t = np.arange(int(n_per * pts)) / (f * pts)
    ph = np.zeros_like(t)
    am = np.zeros_like(t)
    for k, s in enumerate(shifts):
        tk = (j0 + k * n_gap + 1.5) / f
        ph += np.where(t >= tk, s, 0.0)
        if amp_kicks is not None:
            am += np.where(t >= tk, amp_kicks[k] * np.exp(-(t - tk) * f / tau_periods), 0.0)
    return t, a * np.sin(2 * np.pi * f * t), (a + am) * np.sin(2 * np.pi * f * t + ph)


def test_read_sequential_gives_each_shift():
    shifts = np.concatenate([0.01 * np.cos(PH) + 0.002, -0.004 * np.sin(PH)])
    t, vr, vi = sequential_trace(shifts)
    r = isf.read_sequential(t, vr, t, vi, 25, 9, 3, 24)
    assert r.readings[0] == pytest.approx(0.0, abs=1e-6)
    assert np.allclose(r.shifts, shifts, atol=2e-5)
    assert r.shifts[0] > 0 and r.shifts[6] < 0      # an advance is positive
    assert r.window_ptp.max() < 1e-5


def test_read_sequential_sees_the_amplitude_disturbance():
    kicks = np.where(np.arange(12) == 4, 5e-3, 1e-3)
    t, vr, vi = sequential_trace(np.zeros(12), kicks, tau_periods=2.0)
    r = isf.read_sequential(t, vr, t, vi, 25, 9, 3, 12)
    assert int(np.argmax(r.amp_peak)) == 4
    assert r.amp_peak[4] == pytest.approx(5e-3 * math.exp(-0.5), rel=0.1)
    assert r.amp_residual[4] == pytest.approx(5e-3 * math.exp(-3.0), rel=0.2)


def test_read_sequential_fails_on_a_short_or_lost_run():
    shifts = 0.01 * np.cos(PH)
    t, vr, vi = sequential_trace(shifts)
    with pytest.raises(isf.IsfError, match="schedule"):
        isf.read_sequential(t, vr, t, vi, 25, 10, 3, 12)     # does not fit
    t2, _, vi2 = sequential_trace(shifts, f=2.53e9)
    with pytest.raises(isf.IsfError, match="before the first injection"):
        isf.read_sequential(t, vr, t2, vi2, 25, 9, 3, 12)
    cut = t < t[-1] * 0.6
    with pytest.raises(isf.IsfError, match="lost"):
        isf.read_sequential(t, vr, t[cut], vi[cut], 25, 9, 3, 12)
    with pytest.raises(isf.IsfError, match="n_gap"):
        isf.read_sequential(t, vr, t, vi, 25, 5, 3, 12)


def test_state_difference_sees_a_run_in_another_state():
    # design review L7: two runs 0.4 % apart must be told apart; 1e-6 not
    t, vr, _ = sequential_trace(np.zeros(12))
    ti, _, vi = sequential_trace(np.zeros(12), f=2.5e9 * 1.004)
    d = isf.state_difference(t, vr, ti, vi, 2e-9, 10e-9)
    assert d == pytest.approx(0.004, rel=1e-3)
    ti, _, vi = sequential_trace(np.zeros(12), f=2.5e9 * (1 + 1e-6))
    assert abs(isf.state_difference(t, vr, ti, vi, 2e-9, 10e-9)) < 2e-6
    ti, _, vi = sequential_trace(np.zeros(12), f=2.5e9 * (1 - 1e-3))
    assert isf.state_difference(t, vr, ti, vi, 2e-9, 10e-9) < -9e-4
    with pytest.raises(isf.IsfError):
        isf.state_difference(t, vr, t, vi, 2e-9, 2.5e-9)


def test_phase_still_moving_is_caught(tmp_path):
    # a cubic charge (amplitude-dependent capacitance: AM-to-PM) on a tank
    # whose amplitude settles over ~10 periods: 9 periods apart, the phase
    # still moves in the reading windows (the settle still to come after a
    # gap is 9 times its limit)
    text = tank_text("Bam tank_p tank_n I = ddt(1.0e-12*v(tank_p,tank_n)"
                     "*v(tank_p,tank_n)*v(tank_p,tank_n))\n")
    with pytest.raises(isf.WindowMoving, match="still moves"):
        run_tank(tmp_path / "run", text, f_min_hz=2.0e9)


def test_source_through_the_circuit_signed_by_its_ac_phase(tmp_path):
    """RB listed as a source through the circuit: its flicker is at its bound
    unless its AC phase is read, which gives the same dc term as when it is
    direct (its transfer to W is Gamma_n)."""
    den = 2 * (CD * V0) ** 2 * (2 * math.pi * 1e6) ** 2
    m = V0 * math.sin(2 * TH) / (16 * RA)
    lb = KFB / 1e6 * m * m / den
    bound = run_tank(tmp_path / "b", two_source_text(),
                     direct={"ra": ("xa", "tank_p")}, freeze_nodes=["qa", "qb"])
    rb = next(s for s in bound.sources if s.name == "rb")
    assert rb.kind == "through" and rb.method == "bound"
    assert rb.l_flicker > 2 * lb
    signed = run_tank(tmp_path / "s", two_source_text(),
                      direct={"ra": ("xa", "tank_p")}, freeze_nodes=["qa", "qb"],
                      through={"rb": ("xb", "tank_n")})
    rb = next(s for s in signed.sources if s.name == "rb")
    assert rb.method == "dc term (AC phase)"
    assert 10 * math.log10(rb.l_flicker / lb) == pytest.approx(0, abs=0.3)
    assert rb.l_flicker_bound == pytest.approx(
        next(s for s in bound.sources if s.name == "rb").l_flicker_bound, rel=1e-6)


# ------------------------------------------------------------ the reading's model

F_REF = 2.5e9


def fm_trace(steps, groups, charges, fm, settle=0.0, tau_periods=1.5,
             wobble=None, n_gap=6, j0=25, pts=57.47):
    """A reference sine with a third harmonic (so that a crossing is not a
    straight line's) and an 'injected' copy whose phase, after injection k
    (at phase k/12 of the period that starts at rising crossing j0 + k
    n_gap), gains steps[k] (rad, advance > 0), a settle settle * steps[k]
    exp(-x / tau_periods) (x periods after the injection), and a frequency
    offset fm[groups[k]] * charges[k] Hz that lasts; wobble (amplitude rad,
    period in periods, from injection k_from on) adds a phase oscillation
    that no step, settle or offset explains.  About 57.5 samples a period,
    as the estimator's runs at the fast corner.  Returns t, v_ref, v_inj,
    the injection times."""
    n = len(steps)
    n_per = j0 + n * n_gap + 4
    t = np.arange(int(n_per * pts)) / (F_REF * pts)
    wave = lambda p: np.sin(p) + 0.08 * np.sin(3 * p)
    p0 = 2 * np.pi * F_REF * t - 0.4
    vr = wave(p0)
    cz = measure.rising_crossings(t, vr)
    t_k = np.array([cz[j0 + k * n_gap] + (k % 12) / 12 / F_REF for k in range(n)])
    ph = np.zeros_like(t)
    for k in range(n):
        on = t > t_k[k]
        x = (t[on] - t_k[k]) * F_REF
        ph[on] += (steps[k] + settle * steps[k] * np.exp(-x / tau_periods)
                   + 2 * np.pi * fm[groups[k]] * charges[k] * (t[on] - t_k[k]))
    if wobble is not None:
        amp, per, k_from = wobble
        on = t > t_k[k_from]
        ph[on] += amp * np.sin(2 * np.pi * (t[on] - t_k[k_from]) * F_REF / per)
    return t, vr, wave(p0 + ph), t_k


FM_STEPS = np.concatenate([0.004 * np.cos(PH) + 0.001,
                           0.001 * np.sin(PH) - 0.0004])
FM_GROUPS = [0] * 12 + [1] * 12
FM_Q = np.array([0.01] * 12 + [0.0025] * 12)       # dq / q_max, as at the tail
FM_HZ = (1.5e6, -2.0e6)                            # Hz per unit dq / q_max


def read_fm(t, vr, vi, t_k, q=FM_Q, n_gap=6):
    return isf.read_sequential(t, vr, t, vi, 25, n_gap, 3, len(t_k),
                               inj_times=t_k, groups=FM_GROUPS, charges=q)


def test_rising_crossings_on_the_cubic():
    """Same crossings as the linear ones, in order; a crossing of a
    distorted sine at 57.5 samples a period to within 2e-16 s, where the
    line through two samples is up to 3.4e-15 s off, and that error depends on where
    the crossing falls between samples: two runs 10 mrad apart read 0.07 mrad
    of pattern linearly, 0.001 mrad on the cubic."""
    t = np.arange(4000) / (F_REF * 57.47)
    wave = lambda p: np.sin(p) + 0.08 * np.sin(3 * p)
    for off in (0.0, 0.01):
        v = wave(2 * np.pi * F_REF * t - 0.4 + off)
        lin = measure.crossings(t, v, 0.0, "rise")
        cub = measure.rising_crossings(t, v)
        exact = (np.arange(len(cub)) + (0.4 - off) / (2 * np.pi)) / F_REF
        assert len(cub) == len(lin)
        assert np.max(np.abs(cub - exact)) < 2e-16
        assert np.max(np.abs(lin - exact)) > 2e-15
    a = lambda f: f(t, wave(2 * np.pi * F_REF * t - 0.4))
    b = lambda f: f(t, wave(2 * np.pi * F_REF * t - 0.39))
    lin = lambda t_, v_: measure.crossings(t_, v_, 0.0, "rise")
    th_lin = -2 * np.pi * F_REF * (b(lin) - a(lin))
    th_cub = -2 * np.pi * F_REF * (b(measure.rising_crossings) - a(measure.rising_crossings))
    assert np.ptp(th_lin) > 5e-5
    assert np.ptp(th_cub) < 2e-6
    assert th_cub.mean() == pytest.approx(0.01, abs=1e-7)


def read_pair(fm_full, fm_half=None, **kw):
    """The full run and the halved one (half the steps, half the charges),
    read together."""
    fm_half = fm_full if fm_half is None else fm_half
    t, vr, vf, t_k = fm_trace(FM_STEPS, FM_GROUPS, FM_Q, fm_full, **kw)
    _, _, vh, _ = fm_trace(FM_STEPS / 2, FM_GROUPS, FM_Q / 2, fm_half, **kw)
    return isf.read_runs(t, vr, [("inj", t, vf, FM_Q), ("inj_half", t, vh, FM_Q / 2)],
                         25, 6, 3, 24, t_k, FM_GROUPS)


def test_reading_models_steps_settle_and_a_frequency_offset():
    """Known steps, a settle (a third of each step, back within 1.5
    periods) and a frequency offset per unit charge that the injections
    build up and that lasts (+1.5 MHz at the first node, -2 MHz at the
    second, per unit dq / q_max), in a full and a halved run.  The reading
    without offsets refuses, as the earlier check (the spread over a reading
    window) would have; the one with the offsets the runs ask for gives each
    step and each offset, where the earlier reading is off by the offset's
    phase."""
    full0, half0 = read_pair(FM_HZ, settle=-0.3)
    sc = FM_Q / 0.01
    assert isf.window_moving(full0, half0, 0.01, sc)[0]
    full, half, resid, settle = isf.pick_reading(full0, half0, 0.01, sc)
    assert resid < 0.1 and settle < 0.5
    assert full is full0.with_offsets and half is half0.with_offsets
    assert np.allclose(full.shifts, FM_STEPS, atol=5e-6)
    assert np.allclose(half.shifts, FM_STEPS / 2, atol=5e-6)
    assert full.shifts[0] > 0 and full.shifts[6] < 0      # an advance is positive
    assert full.fm_kept == [True, True] and full0.fm_asked == [True, True]
    assert full.fm_hz == pytest.approx(FM_HZ, rel=0.01)
    assert full.fm_runs[1] == pytest.approx(FM_HZ, rel=0.02)
    assert np.all(full.fm_drop > 2 * isf.FM_SSE_DROP)
    assert full.tau_periods == pytest.approx(1.5, rel=0.02)
    # the earlier reading and its check
    old_limit = np.maximum(0.05 * 0.01 * np.concatenate([[1], sc]), isf.PTP_FLOOR)
    assert np.any(full.window_ptp > old_limit)
    assert np.max(np.abs(full.shifts_mean - FM_STEPS)) > 5e-4
    # one run alone reads the same
    t, vr, vi, t_k = fm_trace(FM_STEPS, FM_GROUPS, FM_Q, FM_HZ, settle=-0.3)
    r = read_fm(t, vr, vi, t_k).with_offsets
    assert np.allclose(r.shifts, FM_STEPS, atol=5e-6)
    assert r.fm_hz == pytest.approx(FM_HZ, rel=0.01)


def test_an_offset_not_needed_or_not_agreed_is_left_out():
    """No offset: the reading without offsets reads, and the steps come
    out.  An offset in the full run and none in the halved one is not one
    per unit charge: not fitted, and the estimate refuses."""
    full0, half0 = read_pair((0.0, 0.0), settle=-0.3)
    full, half, _, _ = isf.pick_reading(full0, half0, 0.01, FM_Q / 0.01)
    assert full is full0 and full.fm_kept == [False, False]
    assert np.all(full.fm_hz == 0)
    assert np.allclose(full.shifts, FM_STEPS, atol=5e-6)
    full0, half0 = read_pair(FM_HZ, (0.0, 0.0), settle=-0.3)
    assert full0.fm_asked == [False, False] and full0.with_offsets is None
    with pytest.raises(isf.WindowMoving, match="still moves"):
        isf.pick_reading(full0, half0, 0.01, FM_Q / 0.01)


def test_reading_refuses_what_it_does_not_model():
    """A phase that oscillates (0.5 mrad, every 2.5 periods, from the 8th
    injection on) is not a step, a settle or an offset: the residual is
    over its limit, with the offsets or without.  A settle slower than the
    gap (10 periods, at 6 apart) leaves too much still to come."""
    t, vr, vi, t_k = fm_trace(FM_STEPS, FM_GROUPS, FM_Q, FM_HZ,
                              wobble=(5e-4, 2.5, 8))
    r = read_fm(t, vr, vi, t_k)
    assert r.with_offsets is not None
    assert np.all(r.with_offsets.window_residual[:8] < 0.3 * isf.RESIDUAL_FLOOR)
    with pytest.raises(isf.WindowMoving, match="with the offsets"):
        isf.pick_reading(r, r, 0.01, FM_Q / 0.01)
    moving, resid, _ = isf.window_moving(r.with_offsets, r.with_offsets,
                                         0.01, FM_Q / 0.01)
    assert moving and resid > 1
    t, vr, vi, t_k = fm_trace(FM_STEPS, FM_GROUPS, FM_Q, (0.0, 0.0),
                              settle=-0.5, tau_periods=10.0)
    r = read_fm(t, vr, vi, t_k)
    moving, _, settle = isf.window_moving(r, r, 0.01, FM_Q / 0.01)
    assert moving and settle > 1
    with pytest.raises(isf.WindowMoving):
        isf.pick_reading(r, r, 0.01, FM_Q / 0.01)


def test_reading_fails_on_garbled_input():
    t, vr, vi, t_k = fm_trace(FM_STEPS, FM_GROUPS, FM_Q, FM_HZ)
    bad = vi.copy()
    bad[5000] = np.nan
    with pytest.raises(measure.MeasureError):
        read_fm(t, vr, bad, t_k)
    with pytest.raises(isf.IsfError, match="not in its period"):
        read_fm(t, vr, vi, t_k + 2 / F_REF)
    with pytest.raises(isf.IsfError, match="charges"):
        read_fm(t, vr, vi, t_k, q=np.where(np.arange(24) == 3, 0.0, FM_Q))
    with pytest.raises(isf.IsfError, match="one each"):
        read_fm(t, vr, vi, t_k[:-1])
    with pytest.raises(isf.IsfError, match="groups"):
        isf.read_sequential(t, vr, t, vi, 25, 6, 3, 24, inj_times=t_k,
                            groups=[0] * 12 + [2] * 12, charges=FM_Q)
    r = read_fm(t, vr, vi, t_k)
    with pytest.raises(isf.IsfError, match="do not match"):
        isf.window_moving(r, r, 0.01, np.ones(12))
    r.window_residual[3] = np.nan
    with pytest.raises(isf.IsfError, match="not a number"):
        isf.window_moving(r, r, 0.01, FM_Q / 0.01)


def test_fm_bound():
    """F / f_off = 0.3 beside an ISF of rms 0.3: twice the power, +3.01 dB;
    no offset, no change; a sign does not matter; no ISF fails."""
    g = 0.3 * np.sqrt(2) * np.cos(PH)
    assert isf.fm_bound_db(0.3e6, g, 1e6) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert isf.fm_bound_db(-0.3e6, g, 1e6) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert isf.fm_bound_db(0.0, g, 1e6) == 0.0
    assert isf.fm_bound_db(0.6e6, g, 1e6) == pytest.approx(10 * math.log10(5), abs=1e-9)
    with pytest.raises(isf.IsfError):
        isf.fm_bound_db(1e5, np.zeros(12), 1e6)
    with pytest.raises(isf.IsfError):
        isf.fm_bound_db(float("nan"), g, 1e6)


class _ProbeRunner:
    def __init__(self, log):
        self.log, self.decks = log, []

    def run(self, name, deck):
        self.decks.append((name, deck))
        return self.log


def test_with_nodesets_known_answer():
    deck = ("* t\nR1 a 0 1\n.control\naltermod x vj=0.3\nalter v1 dc = 1\nop\n"
            "noise v(a) v1 lin 2 1e6 3e9 1\n.endc\n.end\n")
    r = _ProbeRunner("Note: x\na = 5.000000e-01\nxdut.tail = 2.5e-01\n"
                     "vdd#branch = -1e-03\n")
    out = isf.with_nodesets(r, "noise_active", deck)
    name, probe = r.decks[0]
    assert name == "noise_active_nodeset"
    assert probe.endswith("alter v1 dc = 1\nop\nprint all\n.endc\n.end\n")
    assert "noise v(a)" not in probe
    head, ctl = out.split("\n.control\n")
    assert ".nodeset v(a)=0.5" in head and ".nodeset v(xdut.tail)=0.25" in head
    assert "branch" not in head
    assert ctl == deck.split("\n.control\n")[1]


@pytest.mark.parametrize("deck,log", [
    ("* t\nR1 a 0 1\n.control\nop\n.endc\n.end\n", "a = x\n"),          # not a number
    ("* t\nR1 a 0 1\n.control\nop\n.endc\n.end\n", "a = nan\n"),        # not finite
    ("* t\nR1 a 0 1\n.control\nop\n.endc\n.end\n", "no voltages\n"),    # nothing printed
    ("* t\nR1 a 0 1\n.control\nac lin 1 1 1\n.endc\n.end\n", "a = 1\n"),  # no op
    ("* t\nR1 a 0 1\nop\n.end\n", "a = 1\n"),                           # no control block
])
def test_with_nodesets_garbled_fails(deck, log):
    with pytest.raises(isf.IsfError):
        isf.with_nodesets(_ProbeRunner(log), "n", deck)
