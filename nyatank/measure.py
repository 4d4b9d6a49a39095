"""Measurements on ngspice waveforms: frequency, ratio, duty, envelope, t90,
Kvco, step and spread.

Waveforms come from ngspice `wrdata` with `set wr_singlescale` and
`set wr_vecnames`: one header row of names, then one row per time point
(time, v1, v2, ...).  Figures derived from an oscillation are given only from
a sustained one (architecture.md section 4, design review R8): at least
`periods` (>= 20) whole periods in the window, a differential amplitude of at
least 0.2 V peak, and an envelope drift of at most 1 % over the last 20
periods.  Anything else raises; no function here returns a default value.

Drift rule (documented choice): the per-period amplitude (max - min) / 2 of
each of the last 20 whole periods is taken; the mean of the second ten is
compared with the mean of the first ten, drift = |second - first| / mean of
both.  Two further rules keep noise from passing: every one of the last
`periods` periods lies within 2 % of their mean period, and every per-period
amplitude within 5 % of their mean amplitude.
"""

import math
import os

import numpy as np


class MeasureError(ValueError):
    """A measurement could not be made from its input."""


class NotSustained(MeasureError):
    """The trace is not a sustained oscillation (the reason is the message)."""


DRIFT_PERIODS = 20          # the envelope drift is judged over this many periods
MIN_AMPLITUDE = 0.2         # V peak, differential
MAX_DRIFT = 0.01            # 1 % between the two halves of the last 20 periods
MAX_PERIOD_SPREAD = 0.02    # a period more than 2 % off the mean: not an oscillation
MAX_AMPLITUDE_SPREAD = 0.05  # a period's amplitude more than 5 % off the mean


# ---------------------------------------------------------------- reading

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


REPEAT_ABS, REPEAT_REL = 1e-9, 1e-6   # a repeated row's values: within these of the row before


def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames).

    Returns {name: array}; names are the header's, in lower case, and the
    first column (the scale) is also under 'time' when it is called that.
    Raises MeasureError for a missing or empty file, a duplicated name, a row
    with the wrong count of columns, a value that is not a finite number, or a
    first column that does not strictly increase. A row that repeats the row
    before it exactly (ngspice writes a breakpoint again) is dropped.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as f:
        lines = [ln.strip() for ln in f if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = [n.lower() for n in lines[0].split()]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated name in header {names}")
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header row (set wr_vecnames)")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        cols = ln.split()
        if len(cols) != len(names):
            raise MeasureError(
                f"{path}:{i}: {len(cols)} columns, header has {len(names)}")
        try:
            vals = [float(c) for c in cols]
        except ValueError:
            raise MeasureError(f"{path}:{i}: not a number: {ln!r}") from None
        if not all(math.isfinite(v) for v in vals):
            raise MeasureError(f"{path}:{i}: not a finite number: {ln!r}")
        rows.append(vals)
    data = np.array(rows)
    # ngspice writes a row again at a breakpoint: drop a row that repeats the
    # one before it, its time exactly and every value within 1 nV + 1 ppm
    # (with trapezoidal integration the run's last point is written twice,
    # the values 1e-10 V apart). A time that repeats with other values fails.
    same_t = data[1:, 0] == data[:-1, 0]
    close = np.all(np.abs(data[1:, 1:] - data[:-1, 1:])
                   <= REPEAT_ABS + REPEAT_REL * np.abs(data[:-1, 1:]), axis=1)
    repeat = same_t & close
    data = data[np.insert(~repeat, 0, True)]
    scale = data[:, 0]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two distinct rows")
    if np.any(np.diff(scale) <= 0):
        k = int(np.argmax(np.diff(scale) <= 0))
        raise MeasureError(
            f"{path}: {names[0]} does not increase after distinct row {k + 1}")
    return {n: data[:, j] for j, n in enumerate(names)}


# ---------------------------------------------------------------- crossings

def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and signal must be 1-D arrays of one length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level=0.0, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples.

    edge "rise": v[i] < level <= v[i+1]; edge "fall": v[i] > level >= v[i+1].
    """
    t, v = _check_trace(t, v)
    a, b = v[:-1] - level, v[1:] - level
    if edge == "rise":
        idx = np.nonzero((a < 0) & (b >= 0))[0]
    elif edge == "fall":
        idx = np.nonzero((a > 0) & (b <= 0))[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    frac = -a[idx] / (b[idx] - a[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def rising_crossings(t, v):
    """Rising zero crossings of v, each placed on the cubic through the two
    samples either side of it (linear where a crossing lacks a neighbour).
    The same crossings, in the same order, as crossings(t, v, 0, "rise"),
    which checks the trace.  Linear interpolation on a grid of
    about 57.5 steps a period gave the phase difference of two runs a
    period-2 pattern of up to 0.4 mrad peak to peak that grows with their
    phase offset (code 63, fast, 2026-12-23: doc/failures.md item 30)."""
    lin = crossings(t, v, 0.0, "rise")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    out = lin.copy()
    ok = (idx >= 1) & (idx + 2 < len(t))
    i = idx[ok]
    if len(i) == 0:
        return out
    # the cubic through (t[i-1..i+2], v[i-1..i+2]) in Newton's form about
    # t[i], all crossings at once; its root in [t[i], t[i+1]] by Newton's
    # steps kept inside a bracket that shrinks (v[i] < 0 <= v[i+1])
    x = [t[i + m] - t[i] for m in (-1, 0, 1, 2)]
    y = [v[i + m] for m in (-1, 0, 1, 2)]
    d1 = [(y[m + 1] - y[m]) / (x[m + 1] - x[m]) for m in range(3)]
    d2 = [(d1[m + 1] - d1[m]) / (x[m + 2] - x[m]) for m in range(2)]
    d3 = (d2[1] - d2[0]) / (x[3] - x[0])

    def cubic(r):
        # p(r) = y0 + d1 (r-x0) + d2 (r-x0)(r-x1) + d3 (r-x0)(r-x1)(r-x2),
        # x1 = 0; and its derivative
        a0, a2 = r - x[0], r - x[2]
        p = y[0] + a0 * (d1[0] + r * (d2[0] + d3 * a2))
        dp = d1[0] + r * (d2[0] + d3 * a2) + a0 * (d2[0] + d3 * a2 + d3 * r)
        return p, dp

    lo, hi = np.zeros(len(i)), x[2].copy()
    r = lin[ok] - t[i]
    for _ in range(60):
        p, dp = cubic(r)
        lo = np.where(p < 0, r, lo)
        hi = np.where(p >= 0, r, hi)
        with np.errstate(divide="ignore", invalid="ignore"):
            rn = r - p / dp
        bad = ~np.isfinite(rn) | (rn < lo) | (rn > hi) | (dp <= 0)
        rn = np.where(bad, (lo + hi) / 2, rn)
        done = np.abs(rn - r) <= 1e-12 * x[2]
        r = rn
        if np.all(done):
            break
    out[ok] = t[i] + r
    return out


# ---------------------------------------------------------------- envelope

def envelope(t, vd):
    """Per-period peak amplitude of vd.

    A period runs from one rising zero crossing to the next; its amplitude is
    (max - min) / 2 of the samples inside it, its time the period's middle
    (for a slowly changing envelope the mean of a peak at T/4 and a trough at
    3T/4 is the envelope at T/2).  Returns (times, amplitudes).
    """
    t, vd = _check_trace(t, vd)
    tc = crossings(t, vd, 0.0, "rise")
    if len(tc) < 2:
        raise NotSustained("fewer than one whole period in the trace")
    idx = np.searchsorted(t, tc)
    times, amps = [], []
    for k in range(len(tc) - 1):
        seg = vd[idx[k]:idx[k + 1]]
        if len(seg) == 0:
            raise MeasureError("a period holds no sample")
        amps.append((seg.max() - seg.min()) / 2)
        times.append((tc[k] + tc[k + 1]) / 2)
    return np.array(times), np.array(amps)


def _last_periods(t, vd, periods):
    """Rising crossings bounding the last `periods` whole periods."""
    if int(periods) != periods or periods < DRIFT_PERIODS:
        raise MeasureError(f"periods must be a whole number >= {DRIFT_PERIODS}")
    tc = crossings(t, vd, 0.0, "rise")
    if len(tc) < periods + 1:
        raise NotSustained(
            f"{max(len(tc) - 1, 0)} whole periods in the window, {periods} needed")
    return tc[-(periods + 1):]


def sustained(t, vd, periods=20, min_amplitude=MIN_AMPLITUDE):
    """Check that vd is a sustained oscillation; return its amplitude (V peak).

    Raises NotSustained, with the reason, unless over the last `periods`
    whole periods (rising zero crossings of vd): every period is within 2 % of
    their mean, every per-period amplitude (max - min)/2 is within 5 % of
    their mean, the mean amplitude is >= min_amplitude, and the envelope drift
    over the last 20 periods (mean amplitude of the second ten against the
    first ten, relative) is <= 1 %.  Returns the mean per-period amplitude.
    """
    t, vd = _check_trace(t, vd)
    tc = _last_periods(t, vd, periods)
    per = np.diff(tc)
    spread = np.max(np.abs(per - per.mean())) / per.mean()
    if spread > MAX_PERIOD_SPREAD:
        raise NotSustained(
            f"periods spread {100 * spread:.1f} % (limit {100 * MAX_PERIOD_SPREAD:.0f} %)")
    et, ea = envelope(t, vd)
    ea = ea[-periods:]
    amp = ea.mean()
    if amp < min_amplitude:
        raise NotSustained(
            f"amplitude {amp:.4g} V peak below {min_amplitude:.4g} V")
    aspread = np.max(np.abs(ea - amp)) / amp
    if aspread > MAX_AMPLITUDE_SPREAD:
        raise NotSustained(
            f"amplitude varies {100 * aspread:.1f} % between periods "
            f"(limit {100 * MAX_AMPLITUDE_SPREAD:.0f} %)")
    last = ea[-DRIFT_PERIODS:]
    half = DRIFT_PERIODS // 2
    a1, a2 = last[:half].mean(), last[half:].mean()
    drift = abs(a2 - a1) / ((a1 + a2) / 2)
    if drift > MAX_DRIFT:
        raise NotSustained(
            f"envelope drift {100 * drift:.2f} % over the last {DRIFT_PERIODS} "
            f"periods (limit {100 * MAX_DRIFT:.0f} %)")
    return float(amp)


# ---------------------------------------------------------------- frequency

def frequency(t, vd, periods=20, min_amplitude=MIN_AMPLITUDE):
    """Frequency (Hz) from the interpolated rising zero crossings of vd over
    its last `periods` (>= 20) whole periods, after `sustained` passes."""
    sustained(t, vd, periods, min_amplitude)
    tc = _last_periods(t, vd, periods)
    return float(periods / (tc[-1] - tc[0]))


def ratio(t, v_fast, v_slow, periods=20, slow_min_amplitude=MIN_AMPLITUDE,
          fast_min_amplitude=MIN_AMPLITUDE):
    """f(v_fast) / f(v_slow) over one window: the last `periods` whole periods
    of v_slow.  Each frequency is from its own rising zero crossings inside
    that window; both signals must be sustained (v_slow's amplitude floor is
    slow_min_amplitude)."""
    t, v_fast = _check_trace(t, v_fast)
    t, v_slow = _check_trace(t, v_slow)
    sustained(t, v_slow, periods, slow_min_amplitude)
    sustained(t, v_fast, periods, fast_min_amplitude)
    ts = _last_periods(t, v_slow, periods)
    f_slow = periods / (ts[-1] - ts[0])
    tf = crossings(t, v_fast, 0.0, "rise")
    tf = tf[(tf >= ts[0]) & (tf <= ts[-1])]
    if len(tf) < periods + 1:
        raise NotSustained(
            f"{len(tf) - 1} fast periods inside the slow window, {periods} needed")
    f_fast = (len(tf) - 1) / (tf[-1] - tf[0])
    return float(f_fast / f_slow)


def duty(t, vp, vn, periods=20, min_amplitude=MIN_AMPLITUDE):
    """Percent of each period that vp > vn, averaged over the last `periods`
    whole periods of vp - vn (period = rising crossing to rising crossing;
    high time = rising crossing to the falling crossing inside it)."""
    t, vp = _check_trace(t, vp)
    t, vn = _check_trace(t, vn)
    d = vp - vn
    sustained(t, d, periods, min_amplitude)
    tr = _last_periods(t, d, periods)
    tf = crossings(t, d, 0.0, "fall")
    fr = []
    for k in range(periods):
        inside = tf[(tf > tr[k]) & (tf < tr[k + 1])]
        if len(inside) != 1:
            raise MeasureError(
                f"period {k}: {len(inside)} falling crossings, one expected")
        fr.append((inside[0] - tr[k]) / (tr[k + 1] - tr[k]))
    return float(100 * np.mean(fr))


def t90(t, vd, t_enable, seed_amplitude, periods=20,
        min_amplitude=MIN_AMPLITUDE, final=None):
    """Time (s) from t_enable until the envelope first reaches 90 % of its
    settled value.

    The trace must end in a sustained oscillation over its last `periods`
    periods (a ring-down, a dead tank or a trace that never settles raises
    there). The settled value is `final` (V peak), the amplitude of the
    settled enabled state taken from a run of its own (design review P1: a
    run's own end may not have settled), or, if final is None, the trace's
    own sustained amplitude.
    It counts only after >= 40 dB of growth: the final amplitude must be at
    least 100 x seed_amplitude, and the envelope after t_enable must start
    at or below 1 % of it.  The crossing of 90 % is linearly interpolated
    between per-period envelope points; one before t_enable raises.
    """
    t, vd = _check_trace(t, vd)
    if not seed_amplitude > 0:
        raise MeasureError("seed_amplitude must be > 0")
    own = sustained(t, vd, periods, min_amplitude)
    if final is None:
        final = own
    elif not (final > 0 and math.isfinite(final)):
        raise MeasureError(f"final amplitude {final!r} is not > 0")
    if final < 100 * seed_amplitude:
        raise MeasureError(
            f"grew {20 * math.log10(final / seed_amplitude):.1f} dB from the "
            "seed, 40 dB needed")
    et, ea = envelope(t, vd)
    after = et >= t_enable
    if not np.any(after):
        raise MeasureError("no envelope point after t_enable")
    if ea[after][0] > 0.01 * final:
        raise MeasureError(
            f"envelope just after enable is {ea[after][0]:.3g} V, more than 1 % "
            f"of the final {final:.3g} V: no 40 dB growth seen")
    level = 0.9 * final
    hit = np.nonzero(ea >= level)[0]
    if not len(hit):
        raise MeasureError(f"the envelope never reaches 90 % of {final:.4g} V")
    k = int(hit[0])
    if et[k] < t_enable or k == 0:
        raise MeasureError("envelope at 90 % before t_enable")
    tx = et[k - 1] + (level - ea[k - 1]) * (et[k] - et[k - 1]) / (ea[k] - ea[k - 1])
    return float(max(tx, t_enable) - t_enable)


# ---------------------------------------------------------------- figures

def kvco(f_hi, f_lo, dv):
    """Kvco in Hz/V: (f_hi - f_lo) / dv; dv and the result must be > 0."""
    if not dv > 0:
        raise MeasureError(f"dv must be > 0, got {dv}")
    k = (f_hi - f_lo) / dv
    if not k > 0:
        raise MeasureError(f"Kvco {k:.4g} Hz/V is not positive")
    return float(k)


def steps(freqs, allow_nonrising=False):
    """Successive differences freqs[i+1] - freqs[i] in code order.  A step
    <= 0 raises, unless allow_nonrising (then all steps are returned for
    reporting)."""
    f = np.asarray(freqs, dtype=float)
    if f.ndim != 1 or len(f) < 2 or not np.all(np.isfinite(f)):
        raise MeasureError("steps need at least two finite frequencies")
    d = np.diff(f)
    if not allow_nonrising and np.any(d <= 0):
        bad = [int(i) for i in np.nonzero(d <= 0)[0]]
        raise MeasureError(f"step <= 0 after index {bad}")
    return d


def max_over_min(values):
    """max / min of at least two values, all finite and > 0."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or len(v) < 2:
        raise MeasureError("max_over_min needs at least two values")
    if not np.all(np.isfinite(v)) or np.any(v <= 0):
        raise MeasureError(f"max_over_min needs values > 0, got {list(v)}")
    return float(v.max() / v.min())
