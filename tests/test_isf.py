"""Tests of nyatank.isf: the formula on made-up ISFs, the known-answer tank in
ngspice against Leeson (written here, independently of isf.py), and failures
that must raise."""

import math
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


def test_white_part_of_a_cosine_isf():
    # Gamma = cos: mean Gamma^2 = 1/2, so L = S / 2 / (2 q^2 dw^2)
    q, s, f = 2e-12, 3.3e-23, 1e6
    expect = 10 * math.log10(0.5 * s / (2 * q * q * (2 * math.pi * f) ** 2))
    assert isf.phase_noise_dbc(PH, np.cos(PH), s, q, f) == pytest.approx(expect, abs=1e-9)
    # doubling the noise is +3.01 dB, doubling the offset -6.02 dB
    assert isf.phase_noise_dbc(PH, np.cos(PH), 2 * s, q, f) - expect == pytest.approx(3.0103, abs=1e-3)
    assert isf.phase_noise_dbc(PH, np.cos(PH), s, q, 2 * f) - expect == pytest.approx(-6.0206, abs=1e-3)


def test_cyclostationary_white_part():
    # noise only where Gamma is largest counts more than noise where it is 0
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
    # a symmetric ISF has no dc term: no flicker through it; the bound is
    # (mean |cos|)^2 = (7.4641/12)^2 of the stationary density
    lw, ldc, lb = isf.phase_noise_parts(PH, np.cos(PH), 0.0, q, f, sf)
    assert lw == 0.0 and ldc == pytest.approx(0.0, abs=1e-40)
    assert lb == pytest.approx((7.464101615 / 12) ** 2 * sf / den, rel=1e-8)
    # Gamma = 0.3 + cos: c0 = 0.3, L = c0^2 S_f / (2 q^2 dw^2)
    lw, ldc, lb = isf.phase_noise_parts(PH, 0.3 + np.cos(PH), 0.0, q, f, sf)
    assert ldc == pytest.approx(0.09 * sf / den, rel=1e-9)
    assert lb >= ldc
    with pytest.raises(isf.IsfError):
        isf.phase_noise_parts(PH, np.cos(PH), 0.0, q, f, -sf)
    with pytest.raises(isf.IsfError):
        isf.phase_noise_dbc(PH, np.cos(PH), 0.0, q, f)          # no noise at all


# ------------------------------------------------------------ known answer

K = 1.380649e-23
T_KELVIN = 300.15            # ngspice's default 27 C, set in the deck too
L_H, C_F, R_OHM, VS, V0 = 1e-9, 4e-12, 500.0, 0.1, 0.5
R_CM = 1e6                   # noiseless common-mode references, each node


def limiter_gain():
    """G1 for -G1*Vs*tanh(v/Vs) to hold the amplitude at V0: its describing
    function (fundamental current over V0) equals the tank's loss."""
    th = np.linspace(0.0, np.pi, 40001)
    y = VS * np.tanh(V0 * np.sin(th) / VS) * np.sin(th)
    i1 = (2 / np.pi) * np.sum((y[1:] + y[:-1]) / 2 * np.diff(th))   # per unit G1
    g_loss = 1 / R_OHM + 1 / (2 * R_CM)
    return g_loss * V0 / i1


def tank_text():
    g1 = limiter_gain()
    return f"""* ideal differential LC tank: the only noise is R1
.temp 27
* isf: resonator begin
L1 tank_p tank_n {L_H}
C1 tank_p tank_n {C_F}
R1 tank_p tank_n {R_OHM}
* isf: resonator end
* noiseless limiting negative conductance, sized for V0 = {V0} V
Bneg tank_p tank_n I = -{g1:.9e}*{VS}*tanh(v(tank_p,tank_n)/{VS})
Rcp tank_p 0 {R_CM} noisy=0
Rcn tank_n 0 {R_CM} noisy=0
"""


def leeson_dbc(offset):
    """Leeson with F = 1: L = 2kT/P_sig * (w0 / (2 Q dw))^2, P_sig = V0^2/(2R),
    Q = w0 R C; w0 cancels."""
    w0 = 1 / math.sqrt(L_H * C_F)
    p_sig = V0 ** 2 / (2 * R_OHM)
    q = w0 * R_OHM * C_F
    dw = 2 * math.pi * offset
    return 10 * math.log10(2 * K * T_KELVIN / p_sig * (w0 / (2 * q * dw)) ** 2)


def test_leeson_form():
    # the same figure as kT / (R C^2 V0^2 dw^2)
    dw = 2 * math.pi * 1e6
    direct = 10 * math.log10(K * T_KELVIN / (R_OHM * C_F ** 2 * V0 ** 2 * dw ** 2))
    assert leeson_dbc(1e6) == pytest.approx(direct, abs=1e-9)


def test_known_answer_tank(tmp_path):
    res = isf.estimate(tank_text(), C_F, 1e6, str(tmp_path / "run"),
                       t_settle=30e-9)
    expect = leeson_dbc(1e6)
    print(f"\nISF estimate {res.dbc_hz:.3f} dBc/Hz, Leeson F=1 {expect:.3f}, "
          f"difference {res.dbc_hz - expect:+.3f} dB, linearity "
          f"{res.linearity:.4f}, CPU {res.cpu_s:.1f} s")
    assert res.dbc_hz == pytest.approx(expect, abs=0.5)
    assert res.v0 == pytest.approx(V0, rel=0.01)
    assert res.f0_hz == pytest.approx(1 / (2 * math.pi * math.sqrt(L_H * C_F)), rel=0.01)
    # the ISF of the tank, phase 0 at the rising zero crossing: cos(phi)
    assert res.gamma[0] == pytest.approx(1.0, abs=0.05)
    assert res.gamma[6] == pytest.approx(-1.0, abs=0.05)
    assert abs(res.gamma[3]) < 0.05 and abs(res.gamma[9]) < 0.05
    assert 0.9 <= res.linearity <= 1.1
    # the noise is the resistor's, 4kT/R, and nothing else
    assert res.s_resonator_f0 == pytest.approx(4 * K * T_KELVIN / R_OHM, rel=1e-3)
    assert np.all(res.s_active_f0 < 1e-3 * res.s_resonator_f0)
    assert res.cpu_s < 60
    assert (tmp_path / "run" / "isf_report.txt").read_text().startswith("ISF estimate")


def test_command_line_prints_labelled_estimate(tmp_path, capsys):
    circ = tmp_path / "tank.cir"
    circ.write_text(tank_text())
    rc = isf.main(["--circuit", str(circ), "--ctank", str(C_F), "--offset",
                   "1e6", "--dir", str(tmp_path / "run"), "--tsettle", "30e-9"])
    out = capsys.readouterr().out.splitlines()
    assert rc == 0
    i = [k for k, ln in enumerate(out) if ln.startswith("dbc_hz =")]
    assert len(i) == 1 and "ISF estimate" in out[i[0] - 1]
    assert float(out[i[0]].split("=")[1]) == pytest.approx(leeson_dbc(1e6), abs=0.5)
    assert any(ln.startswith("linearity_ratio =") for ln in out)


def test_command_line_sequential(tmp_path, capsys):
    circ = tmp_path / "tank.cir"
    circ.write_text(tank_text())
    base = ["--circuit", str(circ), "--ctank", str(C_F), "--dir",
            str(tmp_path / "run"), "--tsettle", "30e-9", "--sequential"]
    assert isf.main(base) == 1                       # no --fmin: fails
    assert "fmin" in capsys.readouterr().err.lower().replace("f_min_hz", "fmin")
    assert isf.main(base + ["--fmin", "2.3e9"]) == 0
    out = capsys.readouterr().out.splitlines()
    i = [k for k, ln in enumerate(out) if ln.startswith("dbc_hz =")]
    assert len(i) == 1 and "ISF estimate" in out[i[0] - 1]
    assert float(out[i[0]].split("=")[1]) == pytest.approx(leeson_dbc(1e6), abs=0.5)
    assert "Sequential" in (tmp_path / "run" / "isf_report.txt").read_text()


# ------------------------------------------------------------ failures

def fake_ngspice(tmp_path, body):
    """A stand-in for ngspice: a Python script run in the run folder."""
    p = tmp_path / "fake.py"
    p.write_text("import sys\n" + body)
    return [sys.executable, str(p)]


def test_garbled_ngspice_output_raises(tmp_path):
    cmd = fake_ngspice(tmp_path, "open('tran.txt','w').write("
                       "'time v(tank_p) v(tank_n)\\n0 1 x\\n1 2 3\\n')\n")
    with pytest.raises(measure.MeasureError):
        isf.estimate(tank_text(), C_F, 1e6, str(tmp_path / "run"),
                     ngspice=cmd, t_settle=30e-9)


def test_missing_ngspice_output_raises(tmp_path):
    cmd = fake_ngspice(tmp_path, "pass\n")
    with pytest.raises(measure.MeasureError, match="no such file"):
        isf.estimate(tank_text(), C_F, 1e6, str(tmp_path / "run"),
                     ngspice=cmd, t_settle=30e-9)


def test_short_ngspice_output_raises(tmp_path):
    # a run that stopped early (a good file, but short of tstop)
    cmd = fake_ngspice(tmp_path, "open('tran.txt','w').write("
                       "'time v(tank_p) v(tank_n)\\n0 0 0\\n1e-9 0.1 -0.1\\n')\n")
    with pytest.raises(isf.IsfError, match="stopped"):
        isf.estimate(tank_text(), C_F, 1e6, str(tmp_path / "run"),
                     ngspice=cmd, t_settle=30e-9)


def test_ngspice_crash_raises(tmp_path):
    cmd = fake_ngspice(tmp_path, "sys.exit(3)\n")
    with pytest.raises(isf.IsfError, match="exit 3"):
        isf.estimate(tank_text(), C_F, 1e6, str(tmp_path / "run"),
                     ngspice=cmd, t_settle=30e-9)
    with pytest.raises(isf.IsfError, match="not found"):
        isf.estimate(tank_text(), C_F, 1e6, str(tmp_path / "run"),
                     ngspice=["/nonexistent/ngspice"], t_settle=30e-9)


def test_dead_tank_raises(tmp_path):
    # no negative conductance: the kick rings down, no estimate
    text = "\n".join(ln for ln in tank_text().splitlines()
                     if not ln.startswith("Bneg"))
    with pytest.raises(measure.NotSustained):
        isf.estimate(text, C_F, 1e6, str(tmp_path / "run"), t_settle=30e-9)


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
        isf.estimate(change(tank_text()), C_F, 1e6, str(tmp_path / "run"),
                     t_settle=30e-9)


def test_split_circuit_keeps_the_parts_apart():
    c = isf.split_circuit(tank_text())
    assert "L1 tank_p" in c.full and "Bneg" in c.full
    assert "L1 tank_p" not in c.active and "Bneg" in c.active
    assert "L1 tank_p" in c.resonator and "Bneg" not in c.resonator
    assert ".temp 27" in c.resonator and ".temp 27" in c.active


# ------------------------------------------------------------ sequential mode

def sequential_trace(shifts, amp_kicks=None, f=2.5e9, n_gap=9, j0=25,
                     pts=200.3, a=0.5, tau_periods=2.0):
    """A reference sine and an 'injected' one whose phase steps by
    shifts[k] (rad, advance > 0) in the middle of the period that starts at
    rising crossing j0 + k n_gap (crossing 0 is at t = 1/f: the trace starts
    on one), and whose amplitude steps by amp_kicks[k] (V) there, dying out
    with tau_periods.  Returns t, v_ref, v_inj."""
    n_per = j0 + len(shifts) * n_gap + 4
    t = np.arange(int(n_per * pts)) / (f * pts)
    ph = np.zeros_like(t)
    am = np.zeros_like(t)
    for k, s in enumerate(shifts):
        tk = (j0 + k * n_gap + 1.5) / f
        ph += np.where(t >= tk, s, 0.0)
        if amp_kicks is not None:
            am += np.where(t >= tk, amp_kicks[k] * np.exp(-(t - tk) * f / tau_periods), 0.0)
    # phase 0 at a rising zero crossing: sin
    return t, a * np.sin(2 * np.pi * f * t), (a + am) * np.sin(2 * np.pi * f * t + ph)


def test_read_sequential_gives_each_shift():
    shifts = 0.01 * np.cos(PH) + 0.002          # unequal, both signs
    t, vr, vi = sequential_trace(shifts)
    r = isf.read_sequential(t, vr, t, vi, 25, 9, 3, 12)
    assert r.readings[0] == pytest.approx(0.0, abs=1e-6)
    assert np.allclose(r.shifts, shifts, atol=2e-5)
    # an advance (earlier crossings) is positive: the sign is not swapped
    assert r.shifts[0] > 0 and r.shifts[6] < 0
    assert r.window_ptp.max() < 1e-5


def test_read_sequential_sees_the_amplitude_disturbance():
    kicks = np.where(np.arange(12) == 4, 5e-3, 1e-3)
    t, vr, vi = sequential_trace(np.zeros(12), kicks, tau_periods=2.0)
    r = isf.read_sequential(t, vr, t, vi, 25, 9, 3, 12)
    # largest just after injection 4: the period that starts half a period
    # after it holds exp(-1/2) of the kick, as the mean of its peak and
    # trough; in its reading window (periods from 5.5 to 8.5 after it),
    # exp(-6/2) is left
    assert int(np.argmax(r.amp_peak)) == 4
    assert r.amp_peak[4] == pytest.approx(5e-3 * math.exp(-0.5), rel=0.1)
    assert r.amp_residual[4] == pytest.approx(5e-3 * math.exp(-3.0), rel=0.2)
    assert r.amp_residual[4] < 0.1 * r.amp_peak[4]


def test_read_sequential_fails_on_a_short_or_lost_run():
    shifts = 0.01 * np.cos(PH)
    t, vr, vi = sequential_trace(shifts)
    with pytest.raises(isf.IsfError, match="schedule"):
        isf.read_sequential(t, vr, t, vi, 25, 10, 3, 12)     # does not fit
    # a run in another state (a different frequency) from the start
    t2, _, vi2 = sequential_trace(shifts, f=2.53e9)
    with pytest.raises(isf.IsfError, match="before the first injection"):
        isf.read_sequential(t, vr, t2, vi2, 25, 9, 3, 12)
    cut = t < t[-1] * 0.6
    with pytest.raises(isf.IsfError, match="lost"):
        isf.read_sequential(t, vr, t[cut], vi[cut], 25, 9, 3, 12)
    with pytest.raises(isf.IsfError, match="n_gap"):
        isf.read_sequential(t, vr, t, vi, 25, 5, 3, 12)


def test_known_answer_tank_sequential(tmp_path):
    """The sequential mode on the ideal tank: Leeson within 0.5 dB, and the
    separate-run mode's answer within 0.1 dB and its Gamma within 0.03."""
    seq = isf.estimate_sequential(tank_text(), C_F, 1e6, str(tmp_path / "seq"),
                                  f_min_hz=2.3e9, t_settle=30e-9, tmax=2e-12)
    sep = isf.estimate(tank_text(), C_F, 1e6, str(tmp_path / "sep"),
                       t_settle=30e-9)
    expect = leeson_dbc(1e6)
    print(f"\nsequential {seq.dbc_hz:.3f} dBc/Hz (linearity {seq.linearity:.4f},"
          f" CPU {seq.cpu_s:.1f} s), separate runs {sep.dbc_hz:.3f} (CPU "
          f"{sep.cpu_s:.1f} s), Leeson F=1 {expect:.3f}; largest Gamma "
          f"difference {np.abs(seq.gamma - sep.gamma).max():.4f}")
    assert seq.dbc_hz == pytest.approx(expect, abs=0.5)
    assert seq.dbc_hz == pytest.approx(sep.dbc_hz, abs=0.1)
    assert np.allclose(seq.gamma, sep.gamma, atol=0.03)
    assert np.allclose(seq.gamma, np.cos(PH), atol=0.05)
    assert np.allclose(seq.gamma_half_all, np.cos(PH), atol=0.05)
    assert 0.95 <= seq.linearity <= 1.05
    assert seq.v0 == pytest.approx(V0, rel=0.01)
    assert seq.mode == "sequential"
    assert [r for r in seq.runs if not r.startswith("noise")] == [
        "ref", "inj_seq", "inj_seq_half"]
    rep = (tmp_path / "seq" / "isf_report.txt").read_text()
    assert rep.startswith("ISF estimate") and "Sequential injections" in rep


def test_sequential_ctank_from_f0(tmp_path):
    # C measured from f0 and the tank's L gives back the known answer
    seq = isf.estimate_sequential(
        tank_text(), lambda f0: 1 / ((2 * math.pi * f0) ** 2 * L_H), 1e6,
        str(tmp_path / "seq"), f_min_hz=2.3e9, t_settle=30e-9, tmax=2e-12,
        kick_q=C_F * 0.2)
    assert seq.ctank == pytest.approx(C_F, rel=0.01)
    assert seq.dbc_hz == pytest.approx(leeson_dbc(1e6), abs=0.5)
    with pytest.raises(isf.IsfError, match="kick_q"):
        isf.estimate_sequential(tank_text(), lambda f0: C_F, 1e6,
                                str(tmp_path / "x"), f_min_hz=2.3e9)


def test_sequential_catches_phase_still_moving(tmp_path):
    # a cubic charge (amplitude-dependent capacitance: AM-to-PM) on a tank
    # whose amplitude settles over ~10 periods: 9 periods apart, the phase
    # still moves in the reading windows
    text = tank_text() + ("Bam tank_p tank_n I = ddt(1.0e-12*v(tank_p,tank_n)"
                          "*v(tank_p,tank_n)*v(tank_p,tank_n))\n")
    with pytest.raises(isf.IsfError, match="still moves"):
        isf.estimate_sequential(text, C_F, 1e6, str(tmp_path / "run"),
                                f_min_hz=2.0e9, t_settle=30e-9, tmax=2e-12)


def test_sequential_fails_when_slower_than_f_min(tmp_path):
    with pytest.raises(isf.IsfError, match="slower than f_min"):
        isf.estimate_sequential(tank_text(), C_F, 1e6, str(tmp_path / "run"),
                                f_min_hz=3.5e9, t_settle=30e-9, tmax=2e-12)


def test_sequential_dead_tank_and_garbled_output_raise(tmp_path):
    text = "\n".join(ln for ln in tank_text().splitlines()
                     if not ln.startswith("Bneg"))
    with pytest.raises(measure.NotSustained):
        isf.estimate_sequential(text, C_F, 1e6, str(tmp_path / "run"),
                                f_min_hz=2.3e9, t_settle=30e-9, tmax=2e-12)
    cmd = fake_ngspice(tmp_path, "open('tran.txt','w').write("
                       "'time v(tank_p) v(tank_n)\\n0 1 x\\n1 2 3\\n')\n")
    with pytest.raises(measure.MeasureError):
        isf.estimate_sequential(tank_text(), C_F, 1e6, str(tmp_path / "run"),
                                ngspice=cmd, f_min_hz=2.3e9, t_settle=30e-9)
    cmd = fake_ngspice(tmp_path, "sys.exit(2)\n")
    with pytest.raises(isf.IsfError, match="exit 2"):
        isf.estimate_sequential(tank_text(), C_F, 1e6, str(tmp_path / "run"),
                                ngspice=cmd, f_min_hz=2.3e9, t_settle=30e-9)


def test_freeze_node_inside_an_instance_must_name_an_instance(tmp_path):
    with pytest.raises(isf.IsfError, match="not in the circuit"):
        isf.estimate_sequential(tank_text(), C_F, 1e6, str(tmp_path / "run"),
                                f_min_hz=2.3e9, freeze_nodes=["xdut.xcore.gn1"])
    with pytest.raises(isf.IsfError, match="not a node name"):
        isf.estimate_sequential(tank_text(), C_F, 1e6, str(tmp_path / "run"),
                                f_min_hz=2.3e9, freeze_nodes=["v(a)"])
