"""Known-answer tests of nyatank.measure (signals made here, no stored input)."""

import math

import numpy as np
import pytest

from nyatank import measure as m


def sine(f=2.5e9, a=0.5, n_periods=60, pts=97, phase=0.3, t0=0.0):
    """a*sin, sampled pts per period (97: not a divisor of anything)."""
    t = t0 + np.arange(int(n_periods * pts)) / (f * pts)
    return t, a * np.sin(2 * np.pi * f * t + phase)


# ------------------------------------------------------------ frequency

def test_frequency_of_a_sine():
    t, v = sine()
    assert m.frequency(t, v) == pytest.approx(2.5e9, rel=1e-5)


def test_frequency_of_an_off_grid_sine():
    t, v = sine(f=2.4137e9, a=0.3, pts=61.7)
    assert m.frequency(t, v, periods=25) == pytest.approx(2.4137e9, rel=1e-5)


def test_sustained_gives_the_amplitude():
    t, v = sine(a=0.5, pts=400)
    assert m.sustained(t, v) == pytest.approx(0.5, rel=1e-3)


def test_too_few_periods_raise():
    t, v = sine(n_periods=15)
    with pytest.raises(m.NotSustained):
        m.frequency(t, v)
    t, v = sine()
    with pytest.raises(m.MeasureError):
        m.frequency(t, v, periods=10)        # fewer than 20 is refused


def test_small_amplitude_raises():
    t, v = sine(a=0.15)
    with pytest.raises(m.NotSustained, match="amplitude"):
        m.frequency(t, v)


def ringdown(v_kick, q=10.0, f=2.5e9, n_periods=40, pts=100):
    """A kicked Q = 10 tank: v = V exp(-w t / 2Q) sin(w_d t)."""
    w = 2 * np.pi * f
    t = np.arange(n_periods * pts) / (f * pts)
    wd = w * math.sqrt(1 - 1 / (4 * q * q))
    return t, v_kick * np.exp(-w * t / (2 * q)) * np.sin(wd * t)


def test_ringdown_raises():
    t, v = ringdown(1.0)
    with pytest.raises(m.NotSustained):
        m.frequency(t, v)


def test_large_ringdown_raises_on_drift():
    # kicked so hard that the last 20 periods are still above 0.2 V:
    # only the envelope rules can catch it
    t, v = ringdown(2e5)
    assert np.abs(v[-100:]).max() > 0.2
    with pytest.raises(m.NotSustained, match="amplitude varies|drift"):
        m.frequency(t, v)


def test_slow_drift_raises():
    # 6 % growth over the last 20 periods (halves 3 % apart), every period
    # within 5 % of the mean: only the drift rule catches it
    t, v = sine(a=1.0, n_periods=40, pts=100)
    grow = 1 + 0.12 * (t / t[-1])
    with pytest.raises(m.NotSustained, match="drift"):
        m.sustained(t, v * grow)


@pytest.mark.parametrize("sigma", [0.02, 0.5])
def test_noise_only_raises(sigma):
    rng = np.random.default_rng(12345)
    t = np.arange(20000) / 400e9
    v = rng.normal(0.0, sigma, len(t))
    with pytest.raises(m.NotSustained):
        m.frequency(t, v)


def test_filtered_noise_raises():
    # narrow-band noise (a noisy tank's own output) crosses almost regularly
    rng = np.random.default_rng(7)
    f, fs = 2.5e9, 400e9
    n = 40000
    t = np.arange(n) / fs
    x = rng.normal(0.0, 1.0, n)
    spec = np.fft.rfft(x)
    fr = np.fft.rfftfreq(n, 1 / fs)
    spec *= 1 / (1 + 1j * 20 * (fr / f - f / np.maximum(fr, 1.0)))   # Q = 20
    v = np.fft.irfft(spec, n)
    v *= 0.5 / np.std(v)
    with pytest.raises(m.NotSustained):
        m.frequency(t, v)


# ------------------------------------------------------------ ratio, duty

def test_ratio_of_3_and_1p5_ghz():
    t = np.arange(200000) / 1e12                    # 1 ps steps, 200 ns
    fast = 0.4 * np.sin(2 * np.pi * 3e9 * t + 0.1)
    slow = 0.3 * np.sin(2 * np.pi * 1.5e9 * t + 1.0)
    assert m.ratio(t, fast, slow) == pytest.approx(2.0, rel=1e-5)
    # the window is the slow signal's last 20 periods: a swapped pair holds
    # only 10 periods of the "fast" one there, and raises
    with pytest.raises(m.NotSustained):
        m.ratio(t, slow, fast)
    # unequal pair the other way round: 2.4 GHz over 0.8 GHz
    f3 = 0.4 * np.sin(2 * np.pi * 2.4e9 * t)
    f1 = 0.4 * np.sin(2 * np.pi * 0.8e9 * t + 2.0)
    assert m.ratio(t, f3, f1) == pytest.approx(3.0, rel=1e-5)


def test_ratio_needs_both_sustained():
    t = np.arange(200000) / 1e12
    fast = 0.4 * np.sin(2 * np.pi * 3e9 * t)
    dead = 0.05 * np.sin(2 * np.pi * 1.5e9 * t)
    with pytest.raises(m.NotSustained):
        m.ratio(t, fast, dead)
    # the divider's floor may be passed in
    assert m.ratio(t, fast, dead, slow_min_amplitude=0.04) == pytest.approx(2.0, rel=1e-5)


def pulse(duty_frac, f=1.25e9, n_periods=40, pts=200, edge_frac=0.02):
    """A trapezoid pulse 0..1 V, high for duty_frac of each period (at half
    height), edges edge_frac of a period."""
    t = np.arange(n_periods * pts) / (f * pts)
    ph = (t * f) % 1.0
    e = edge_frac
    up = np.clip((ph + e / 2) / e, 0, 1)
    down = np.clip((duty_frac + e / 2 - ph) / e, 0, 1)
    return t, np.minimum(up, down)


def test_duty_of_a_40_percent_pulse():
    t, vp = pulse(0.40)
    vn = np.full_like(vp, 0.5)
    assert m.duty(t, vp, vn) == pytest.approx(40.0, abs=0.05)
    assert m.duty(t, vn, vp) == pytest.approx(60.0, abs=0.05)   # swapped


def test_duty_of_a_complementary_pair():
    t, vp = pulse(0.47)
    assert m.duty(t, vp, 1.0 - vp) == pytest.approx(47.0, abs=0.05)


# ------------------------------------------------------------ envelope, t90

def growing(f=2.5e9, a_seed=30e-6, a_final=0.6, tau=1.0e-9, t_en=5e-9,
            t_end=60e-9, pts=80):
    """Envelope A(t) = A_f / sqrt(1 + (A_f^2/A_s^2 - 1) exp(-2 (t - t_en)/tau))
    after t_en (A_s before): a van der Pol-like growth that settles at A_f.
    Its 90 % time is t_en + (tau/2) ln((A_f^2/A_s^2 - 1) / (1/0.81 - 1))."""
    t = np.arange(int(t_end * f * pts)) / (f * pts)
    k = a_final ** 2 / a_seed ** 2 - 1
    x = np.clip(t - t_en, 0, None)
    a = a_final / np.sqrt(1 + k * np.exp(-2 * x / tau))
    expected = (tau / 2) * math.log(k / (1 / 0.81 - 1))
    return t, a * np.sin(2 * np.pi * f * t), expected


def test_envelope_of_a_sine():
    t, v = sine(a=0.7, pts=300, n_periods=30)
    et, ea = m.envelope(t, v)
    assert len(ea) == 29
    assert np.allclose(ea, 0.7, rtol=1e-3)
    assert np.allclose(np.diff(et), 0.4e-9, rtol=1e-6)


def test_t90_known_answer():
    t, v, expected = growing()
    assert expected == pytest.approx(10.63e-9, rel=1e-3)     # 10.63 ns here
    got = m.t90(t, v, t_enable=5e-9, seed_amplitude=30e-6)
    assert got == pytest.approx(expected, abs=0.05e-9)


def test_t90_scales_with_tau():
    t, v, expected = growing(tau=2.0e-9, t_end=90e-9)
    got = m.t90(t, v, t_enable=5e-9, seed_amplitude=30e-6)
    assert got == pytest.approx(expected, abs=0.05e-9)


def test_t90_needs_40_db():
    t, v, _ = growing(a_seed=0.01)                     # 35.6 dB of growth
    with pytest.raises(m.MeasureError, match="40 dB|1 %"):
        m.t90(t, v, t_enable=5e-9, seed_amplitude=0.01)
    # a seed claimed tiny does not help when the trace starts large
    with pytest.raises(m.MeasureError, match="1 %"):
        m.t90(t, v, t_enable=5e-9, seed_amplitude=1e-6)


def test_t90_against_a_settled_final():
    # the run's own end has settled at 0.6 V; a settled state of 0.66 V moves the 90 % point
    # to 0.594 V, later: the known answer from the same envelope with 0.9 * 0.66 / 0.6
    t, v, _ = growing()
    k = 0.6 ** 2 / 30e-6 ** 2 - 1
    r = 0.9 * 0.66 / 0.6
    expected = (1.0e-9 / 2) * math.log(k / (1 / r ** 2 - 1))
    got = m.t90(t, v, t_enable=5e-9, seed_amplitude=30e-6, final=0.66)
    assert got == pytest.approx(expected, abs=0.05e-9)
    assert got > m.t90(t, v, t_enable=5e-9, seed_amplitude=30e-6) + 1e-9
    # a settled state above what the run reaches: the 90 % point is never met
    with pytest.raises(m.MeasureError):
        m.t90(t, v, t_enable=5e-9, seed_amplitude=30e-6, final=0.8)
    for bad in (0.0, -0.6, float("nan")):
        with pytest.raises(m.MeasureError):
            m.t90(t, v, t_enable=5e-9, seed_amplitude=30e-6, final=bad)


def test_t90_of_a_ringdown_raises():
    t, v = ringdown(1.0)
    with pytest.raises(m.NotSustained):
        m.t90(t, v, t_enable=0.0, seed_amplitude=30e-6)


def test_t90_of_a_trace_still_growing_raises():
    t, v, _ = growing(tau=3e-9, t_end=40e-9)
    with pytest.raises(m.NotSustained):
        m.t90(t, v, t_enable=5e-9, seed_amplitude=30e-6)


# ------------------------------------------------------------ figures

def test_kvco():
    assert m.kvco(2.505e9, 2.500e9, 0.1) == pytest.approx(50e6)
    with pytest.raises(m.MeasureError):
        m.kvco(2.500e9, 2.505e9, 0.1)                  # swapped: negative
    with pytest.raises(m.MeasureError):
        m.kvco(2.505e9, 2.500e9, 0.0)


def test_steps():
    assert list(m.steps([1.0, 3.0, 6.0])) == [2.0, 3.0]
    with pytest.raises(m.MeasureError):
        m.steps([1.0, 3.0, 3.0])
    with pytest.raises(m.MeasureError):
        m.steps([3.0, 1.0])
    assert list(m.steps([3.0, 1.0], allow_nonrising=True)) == [-2.0]
    with pytest.raises(m.MeasureError):
        m.steps([1.0])


def test_max_over_min_both_orders():
    assert m.max_over_min([1, 2, 1.5]) == pytest.approx(2.0)
    assert m.max_over_min([1.5, 2, 1]) == pytest.approx(2.0)
    for bad in ([1.0], [], [1.0, 0.0], [1.0, -2.0], [1.0, float("nan")]):
        with pytest.raises(m.MeasureError):
            m.max_over_min(bad)


# ------------------------------------------------------------ wrdata files

def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_wrdata(tmp_path):
    p = write(tmp_path / "w.txt",
              " time            v(tank_p)       v(TANK_N)\n"
              " 0.0e+00  1.0e-01 -1.0e-01\n"
              " 1.0e-12  2.0e-01 -2.0e-01\n"
              " 2.0e-12  3.0e-01 -3.0e-01\n")
    d = m.read_wrdata(p)
    assert sorted(d) == ["time", "v(tank_n)", "v(tank_p)"]
    assert list(d["time"]) == [0.0, 1e-12, 2e-12]
    assert list(d["v(tank_n)"]) == [-0.1, -0.2, -0.3]


@pytest.mark.parametrize("text", [
    "",                                                        # empty
    "time v(a)\n",                                             # header only
    "0 1\n1 2\n2 3\n",                                         # no header
    "time v(a)\n0 1\n1 2 3\n2 3\n",                            # extra column
    "time v(a)\n0 1\n1\n2 3\n",                                # missing column
    "time v(a)\n0 1\n1 x\n2 3\n",                              # not a number
    "time v(a)\n0 1\n1 nan\n2 3\n",                            # not finite
    "time v(a)\n0 1\n2 2\n1 3\n",                              # time goes back
    "time v(a)\n0 1\n1 2\n1 3\n",                              # time repeats
    "time v(a) v(a)\n0 1 1\n1 2 2\n2 3 3\n",                   # repeated name
])
def test_garbled_wrdata_raises(tmp_path, text):
    p = write(tmp_path / "g.txt", text)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(p)


def test_read_wrdata_drops_exact_repeats(tmp_path):
    # ngspice writes a breakpoint's row again; an exact repeat is dropped
    p = write(tmp_path / "r.txt",
              "time v(a)\n0 1\n1e-12 2\n1e-12 2\n1e-12 2\n2e-12 3\n")
    d = m.read_wrdata(p)
    assert list(d["time"]) == [0.0, 1e-12, 2e-12]
    assert list(d["v(a)"]) == [1.0, 2.0, 3.0]


def test_read_wrdata_drops_near_repeat_at_one_time(tmp_path):
    # trapezoidal runs write their last point twice, the values 1e-10 V apart: dropped;
    # 1e-5 V apart at one time is another value and fails
    p = write(tmp_path / "r.txt",
              "time v(a)\n0 1\n1e-12 0.9026290405\n1e-12 0.9026290404\n")
    d = m.read_wrdata(p)
    assert list(d["time"]) == [0.0, 1e-12]
    p = write(tmp_path / "s.txt", "time v(a)\n0 1\n1e-12 0.90263\n1e-12 0.90264\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(p)


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(tmp_path / "nothing.txt"))


def test_errors_are_value_errors():
    assert issubclass(m.NotSustained, m.MeasureError)
    assert issubclass(m.MeasureError, ValueError)
