"""Tests of nyatank.push: the staircase and its reading on made-up traces,
the formula, and the known case in ngspice: an ideal tank whose capacitance
a control voltage sets (a known sensitivity), its noise from a resistor,
read again with a 20 kHz RC between that source and the tank, which must
read 34 dB lower."""

import math

import numpy as np
import pytest

from nyatank import isf, push

from test_isf import CD, K, T_KELVIN, tank_text


def test_pushing_formula():
    # L = K^2 S / (2 f^2): 1 MHz/V, 1 nV/rtHz at 1 MHz: 1e12 1e-18 / 2e12
    assert push.pushing_l(1e6, 1e-18, 1e6) == pytest.approx(5e-19)
    assert push.pushing_l(-1e6, 1e-18, 1e6) == pytest.approx(5e-19)
    assert push.pushing_l(2e6, 1e-18, 1e6) / push.pushing_l(1e6, 1e-18, 1e6) == pytest.approx(4)
    with pytest.raises(push.PushError):
        push.pushing_l(1e6, -1e-18, 1e6)
    with pytest.raises(push.PushError):
        push.pushing_l(float("nan"), 1e-18, 1e6)


PUSHES = [push.Push("a", "psh_a", 0.01, 2e-9, 3e-9),
          push.Push("b", "psh_b", 0.02, 4e-9, 3e-9)]


def test_staircase_schedule():
    lines, windows, t_end = push.staircase(PUSHES, 10e-9, 3e-9)
    w = [(x.name, x.sign, round(x.t_from * 1e9, 6), round(x.t_to * 1e9, 6))
         for x in windows]
    # base 10-13; a: +a from 13 (read 15-18), -a from 18 (read 20-23);
    # b: +b from 23 (read 27-30), -b from 30 (read 34-37); back to 0 at 37,
    # base read after b's settle: 41-44
    assert w == [("base", 0, 10, 13), ("a", 1, 15, 18), ("a", -1, 20, 23),
                 ("b", 1, 27, 30), ("b", -1, 34, 37), ("base", 0, 41, 44)]
    assert t_end == pytest.approx(44e-9)
    la, lb = lines.splitlines()
    assert la.startswith("vpsh_a psh_a 0 PWL(") and lb.startswith("vpsh_b psh_b 0 PWL(")
    # a: 0 until 13 ns, +10 mV, -10 mV from 18 ns, 0 from 23 ns
    pts = np.array([float(x) for x in la[la.index("(") + 1:-1].split()]).reshape(-1, 2)
    assert np.interp(12e-9, *pts.T) == 0 and np.interp(16e-9, *pts.T) == pytest.approx(0.01)
    assert np.interp(21e-9, *pts.T) == pytest.approx(-0.01) and np.interp(25e-9, *pts.T) == 0
    with pytest.raises(push.PushError):
        push.staircase([], 10e-9, 3e-9)
    with pytest.raises(push.PushError):
        push.staircase([PUSHES[0], PUSHES[0]], 10e-9, 3e-9)
    with pytest.raises(push.PushError):
        push.staircase([push.Push("c", "psh_c", -0.01, 1e-9, 1e-9)], 10e-9, 3e-9)


def fm_trace(windows, f0, steps, tau=0.0, drift=0.0, t_end=None, pts=60):
    """A sine whose frequency is f0 + drift t, plus, inside each push's
    span, steps[name][sign] (Hz) reached with time constant tau."""
    t_end = t_end or windows[-1].t_to + 1e-9
    t = np.arange(0, t_end, 1 / (f0 * pts))
    f = f0 + drift * t
    spans = {}
    for w in windows:
        if w.name != "base":
            spans.setdefault(w.name, []).append(w)
    for name, (wp, wm) in spans.items():
        p = next(x for x in PUSHES if x.name == name)
        t_on = wp.t_from - p.settle
        t_mid = wm.t_from - p.settle
        for t0, t1, df in ((t_on, t_mid, steps[name][0]), (t_mid, wm.t_to, steps[name][1])):
            m = (t >= t0) & (t < t1)
            f[m] += df * (1 - (np.exp(-(t[m] - t0) / tau) if tau else 0))
    ph = 2 * np.pi * np.cumsum(f) * (t[1] - t[0])
    return t, np.sin(ph)


def test_read_staircase_gives_both_slopes():
    _, windows, _ = push.staircase(PUSHES, 10e-9, 3e-9)
    # a: +1 MHz at +10 mV, -1.2 MHz at -10 mV (slopes 100 and 120 MHz/V);
    # b: -0.4 MHz at +20 mV, +0.6 MHz at -20 mV (slopes -20, -30 MHz/V);
    # a drift of 1 kHz/ns drops out through the two baselines
    t, v = fm_trace(windows, 3e9, {"a": (1e6, -1.2e6), "b": (-0.4e6, 0.6e6)},
                    drift=1e12)
    s = {x.name: x for x in push.read_staircase(t, v, PUSHES, windows)}
    assert s["a"].slope_plus == pytest.approx(100e6, rel=0.01)
    assert s["a"].slope_minus == pytest.approx(120e6, rel=0.01)
    assert s["a"].k == pytest.approx(110e6, rel=0.01)
    assert s["b"].slope_plus == pytest.approx(-20e6, rel=0.01)
    assert s["b"].slope_minus == pytest.approx(-30e6, rel=0.01)
    # the order of the windows matters: + is read before -
    assert s["a"].f_plus > s["a"].f_minus and s["b"].f_plus < s["b"].f_minus


def test_read_staircase_fails_when_not_settled_or_short():
    _, windows, _ = push.staircase(PUSHES, 10e-9, 3e-9)
    t, v = fm_trace(windows, 3e9, {"a": (1e6, -1e6), "b": (-0.4e6, 0.4e6)},
                    tau=2e-9)                      # settles too slowly
    with pytest.raises(push.PushError, match="still moves"):
        push.read_staircase(t, v, PUSHES, windows)
    t, v = fm_trace(windows, 3e9, {"a": (1e6, -1e6), "b": (-0.4e6, 0.4e6)})
    cut = t < windows[-2].t_from
    with pytest.raises(push.PushError):
        push.read_staircase(t[cut], v[cut], PUSHES, windows)


# ------------------------------------------------------------ known case

CX, VC, RN = 0.5e-12, 0.5, 1e6


def control_tank(rc):
    """The ideal tank of test_isf plus a capacitance CX * v(ctl) across it.
    The control: a source VC behind RN (noisy, 4kT RN), then either a wire
    or a 20 kHz RC (noiseless 9 MOhm with RN, C to ground), then the pushed
    source Ep in series."""
    filt = (f"Rf m ctl0 {10e6 - RN:.6e} noisy=0\n"
            f"Cf ctl0 0 {1 / (2 * math.pi * 20e3 * 10e6):.6e}\n" if rc else
            "Rf m ctl0 1 noisy=0\n")
    return tank_text(f"""* control voltage of a capacitance across the tank
Vb vb 0 dc {VC}
Rn vb m {RN}
{filt}Ep ctl ctl0 psh_c 0 1
Bx tank_p tank_n I = ddt({CX}*v(ctl)*v(tank_p,tank_n))
""")


def test_known_sensitivity_and_filter_credit(tmp_path):
    ps = [push.Push("c", "psh_c", 0.02, 3e-9, 3e-9, [push.Density("ctl0")])]
    c = CD + CX * VC
    f = 1 / (2 * math.pi * math.sqrt(1e-9 * c))
    k = -f * CX / (2 * c)                           # df/dv of the control
    out = {}
    for rc in (False, True):
        pp, cpu = push.estimate(control_tank(rc), ps, str(tmp_path / f"rc{rc}"),
                                f_off=1e6, kick_q=CD * 0.2, t_settle=30e-9,
                                tmax=2e-12, base_read=3e-9)
        p = pp[0]
        out[rc] = p
        assert p.slope.slope_plus == pytest.approx(k, rel=0.01)
        assert p.slope.slope_minus == pytest.approx(k, rel=0.01)
        assert cpu < 30
    # without the RC the density is the resistor's 4kT R
    assert out[False].noise.density == pytest.approx(4 * K * T_KELVIN * RN, rel=1e-3)
    d = 10 * math.log10(out[True].l / out[False].l)
    print(f"\npushing: K {out[False].slope.k / 1e6:.3f} MHz/V (known {k / 1e6:.3f}), "
          f"L {10 * math.log10(out[False].l):.2f} -> {10 * math.log10(out[True].l):.2f} "
          f"dBc/Hz with the RC ({d:+.2f} dB)")
    assert d == pytest.approx(-10 * math.log10(1 + 50 ** 2), abs=0.1)   # -33.98
    assert (tmp_path / "rcTrue" / "push_report.txt").read_text().startswith("Pushing estimate")


def test_density_of_a_device_is_referred_to_its_push(tmp_path):
    # the device's own noise referred to the pushed point: Rn's noise seen at
    # the tank's control through the source Ep: 4kT RN (gain 1)
    ps = [push.Push("c", "psh_c", 0.02, 3e-9, 3e-9,
                    [push.Density("ctl", "rn", "Rn own")])]
    from nyatank import isf
    runner = isf.make_runner(str(tmp_path))
    n = push.densities(runner, isf.split_circuit(control_tank(False)).full,
                       ps, 1e6)
    assert n[0].density == pytest.approx(4 * K * T_KELVIN * RN, rel=1e-3)
    ps[0].densities[0].device = "nosuch"
    with pytest.raises(isf.IsfError, match="nosuch"):
        push.densities(runner, isf.split_circuit(control_tank(False)).full, ps, 1e6)


def _pp(k_at=-200e6, k_b=-50e6, s1=4e-18, s2=1e-18, s3=40e-18):
    sl = lambda n, k: push.Slope(n, 0.01, 0, 0, 0, k, k, k, 0.0)
    at = push.PushPart("tg", sl("tg", k_at), push.PointNoise(
        "tg", s1 + s2, [("v(VGT)", s1), ("own", s2)]), 0.0)
    b = push.PushPart("vbn", sl("vbn", k_b), push.PointNoise(
        "vbn", s3, [("v(VBN)", s3)]), 0.0)
    return [at, b]


def test_one_noise_at_two_points_counted_once_with_both_signs():
    f = 1e6
    # VGT's noise reaches VBN 2.5 times over with the sign turned (h = -2.5):
    # its frequency slopes -200 and -50 MHz/V partly cancel, to -75 MHz/V
    pp = push.shared(_pp(), f, "tg", "v(VGT)", "vbn", -2.5)
    assert [p.name for p in pp] == ["tg", "vbn"]
    assert pp[0].l == pytest.approx(((200e6) ** 2 * 1e-18 + (75e6) ** 2 * 4e-18) / (2 * f * f))
    assert pp[1].l == pytest.approx((50e6) ** 2 * (40e-18 - 6.25 * 4e-18) / (2 * f * f))
    # the same noise with the sign kept adds: -325 MHz/V
    pp = push.shared(_pp(), f, "tg", "v(VGT)", "vbn", 2.5)
    assert pp[0].l == pytest.approx(((200e6) ** 2 * 1e-18 + (325e6) ** 2 * 4e-18) / (2 * f * f))
    # a quadrature transfer adds in power
    pp = push.shared(_pp(), f, "tg", "v(VGT)", "vbn", 2.5j)
    assert pp[0].l == pytest.approx(((200e6) ** 2 * 1e-18 + ((200e6) ** 2 + (125e6) ** 2) * 4e-18) / (2 * f * f))
    # the other way round (the points listed the other way) is the same sum
    rev = list(reversed(_pp()))
    pr = push.shared(rev, f, "tg", "v(VGT)", "vbn", -2.5)
    assert [p.name for p in pr] == ["vbn", "tg"]
    assert sum(p.l for p in pr) == pytest.approx(sum(p.l for p in push.shared(_pp(), f, "tg", "v(VGT)", "vbn", -2.5)))
    # a density smaller than the part it should hold, a missing part or
    # point, one point twice or a transfer that is not a number fail
    for args in ((_pp(s3=10e-18), "tg", "v(VGT)", "vbn", -2.5),
                 (_pp(), "tg", "v(VBN)", "vbn", -2.5),
                 (_pp(), "tg", "v(VGT)", "nope", -2.5),
                 (_pp(), "tg", "v(VGT)", "tg", -2.5),
                 (_pp(), "tg", "v(VGT)", "vbn", float("nan"))):
        with pytest.raises(push.PushError):
            push.shared(args[0], f, *args[1:])


def test_transfer_between_two_nodes_in_ngspice(tmp_path):
    # a - 1 kOhm - b, 159.15 pF at b: at 1 MHz, v(b) / v(a) = 1 / (1 + j)
    circ = "* RC\nR0 a 0 10k\nR1 a b 1k\nC1 b 0 159.1549p\n"
    runner = isf.make_runner(str(tmp_path))
    pushes = [push.Push("x", "psh_x", 0.01, 1e-9, 1e-9)]
    h = push.transfer(runner, circ, pushes, "a", "b", 1e6)
    assert h == pytest.approx(0.5 - 0.5j, abs=1e-4)
    # the other way round: driven at b, a follows through 1 kOhm into 10 kOhm
    h = push.transfer(runner, circ, pushes, "b", "a", 1e6)
    assert h == pytest.approx(10 / 11, abs=1e-4)
    with pytest.raises((push.PushError, isf.IsfError)):
        push.transfer(runner, circ, pushes, "a", "nope", 1e6)
