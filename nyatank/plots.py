"""The datasheet's plots (matplotlib, Agg): small PNGs, 700 x 450 px at dpi 100,
each under MAX_BYTES.  nyatank/datasheet.py reads the runs and calls these;
each function draws one plot from the figures it is given and writes it to
`path`, and raises PlotError if there is nothing to draw or the file comes
out larger than MAX_BYTES.  This module imports nothing of the datasheet's:
every figure, the curves' VTUNE points too, comes in its arguments.

  tuning_curves  (a) the model's 64 tuning curves, the walk's transistor points
  kvco_step      (b) Kvco and step at 0.6 V against code: model lines,
                     transistor points
  phase_noise    (c) the phase-noise estimate's parts at both codes and every
                     corner, and the limit
  startup        (d) differential tank voltage and its envelope from enable
  divider        (e) the divider's I and Q outputs over its last periods
"""

import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE_IN = (7.0, 4.5)
DPI = 100
MAX_BYTES = 100_000
DIVIDER_PERIODS = 4     # DIVI periods shown
T_ENABLE = 2e-9         # startup.sp: EN's source edge (nyatank/post.py)


class PlotError(Exception):
    pass


def _figure(ncols=1, nrows=1, **kw):
    fig, ax = plt.subplots(nrows, ncols, figsize=SIZE_IN, dpi=DPI, **kw)
    return fig, ax


def _save(fig, path):
    """Write the figure as a 256-colour PNG (a third of the size of matplotlib's
    RGBA file for these line plots)."""
    from PIL import Image
    fig.tight_layout()
    fig.canvas.draw()
    image = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB")
    plt.close(fig)
    image.quantize(256).save(path, format="PNG", optimize=True)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {MAX_BYTES}")


def tuning_curves(walk, path):
    """(a) f against VTUNE for every model curve (at walk["vtunes"]); the walk's measured points."""
    curves, points = walk["curves"], [p for p in walk["points"] if p["f_tr"] is not None]
    if not curves:
        raise PlotError("no model curve")
    vtunes = walk["vtunes"]
    fig, ax = _figure()
    colors = plt.get_cmap("tab10").colors
    for code in sorted(curves):
        band = code // 8
        ax.plot(vtunes, curves[code]["f"], lw=0.7, color=colors[band],
                label=f"band {band} (codes {8 * band} to {8 * band + 7})" if code % 8 == 0 else None)
    if points:
        ax.plot([p["vtune"] for p in points], [p["f_tr"] for p in points], "k.", ms=3,
                label="transistors (walk)")
    for f, text in ((2.4, "2.4 GHz"), (3.0, "3.0 GHz")):
        ax.axhline(f, color="grey", ls="--", lw=0.6)
        ax.annotate(text, (1.0, f), xytext=(2, 2), textcoords="offset points", fontsize=7,
                    color="grey", ha="right", va="bottom")
    ax.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    ax.set_xlabel("VTUNE (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title("Tuning curves at tt: model (lines), transistors (points)", fontsize=10)
    ax.grid(lw=0.3)
    _save(fig, path)


def kvco_step(walk, kvco_points, step_points, path):
    """(b) Kvco and step at 0.6 V against code: the model's lines; the kvco and step
    benches' transistor points ({code: MHz/V}, {code: MHz}; the step bench's
    code-63 step is f(63) - f(62), drawn at code 62 as the model's is), and the
    walk's steps at 0.6 V where it has both neighbours."""
    curves = walk["curves"]
    if not curves or not kvco_points or not step_points:
        raise PlotError("no model curve or no transistor point")
    codes = sorted(curves)
    fig, (a1, a2) = _figure(ncols=2)
    a1.plot(codes, [curves[c]["kvco"] for c in codes], "-", lw=1, label="model")
    a1.plot(list(kvco_points), list(kvco_points.values()), "ko", ms=4, label="transistors (kvco bench)")
    a1.set_xlabel("code")
    a1.set_ylabel("Kvco at 0.6 V (MHz/V)")
    sc = [c for c in codes if curves[c]["step"] is not None]
    a2.plot(sc, [curves[c]["step"] for c in sc], "-", lw=1, label="model")
    a2.plot([62 if c == 63 else c for c in step_points], list(step_points.values()), "ko", ms=4,
            label="transistors (step bench)")
    f06 = {p["code"]: p["f_tr"] for p in walk["points"] if p["vtune"] == 0.6 and p["f_tr"] is not None}
    ws = [(c, (f06[c + 1] - f06[c]) * 1e3) for c in sorted(f06) if c + 1 in f06]
    if ws:
        a2.plot(*zip(*ws), "x", color="tab:red", ms=3, label="transistors (walk)")
    a2.set_xlabel("code")
    a2.set_ylabel("step at 0.6 V (MHz)")
    for a in (a1, a2):
        a.set_xlim(-2, 65)
        a.grid(lw=0.3)
        a.legend(fontsize=7, loc="best")
        lo, hi = a.get_ylim()
        a.set_ylim(min(0, lo), hi * 1.15)
    fig.suptitle("Kvco and step against code at tt", fontsize=10)
    _save(fig, path)


PN_PARTS = (("white", "white", "o"), ("isf", "ISF flicker", "s"),
            ("push", "pushing flicker", "^"), ("row", "row's figure", "D"))


def phase_noise(parts, corners, limit, path):
    """(c) Each part at every VTUNE point, grouped by code and corner; the limit.
    parts: {code: [{corner, vtune, white, isf, push, row}]}."""
    groups = [(code, c) for code in sorted(parts) for c in corners
              if any(p["corner"] == c for p in parts[code])]
    if not groups:
        raise PlotError("no phase-noise figure")
    fig, ax = _figure()
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for g, (code, c) in enumerate(groups):
        pts = sorted((p for p in parts[code] if p["corner"] == c), key=lambda p: p["vtune"])
        for k, (key, name, marker) in enumerate(PN_PARTS):
            x = g + (k - 1.5) * 0.18 + np.linspace(-0.05, 0.05, len(pts))
            ax.plot(x, [p[key] for p in pts], marker, ms=4, ls="none", color=colors[k],
                    label=name if g == 0 else None)
    ax.axhline(limit, color="red", lw=1, ls="--", label=f"limit {limit:g} dBc/Hz")
    ax.set_xticks(range(len(groups)))
    ax.set_xticklabels([f"code {code}\n{c}" for code, c in groups], fontsize=8)
    ax.set_ylabel("dBc/Hz at 1 MHz (estimate)")
    ax.set_title("Phase-noise ESTIMATE and its parts (each VTUNE point, left to right)", fontsize=10)
    ax.grid(axis="y", lw=0.3)
    ax.legend(fontsize=7, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.16))
    _save(fig, path)


BAND_S = 0.5e-9         # startup: the tank voltage drawn as its range in bins of this width (over a period)


def _band(t, v, width=BAND_S):
    """(bin starts, min, max) of v in bins of `width` (a dense waveform drawn as
    the range it covers in each bin: at 700 px a 60 ns run has 2 periods a pixel, and
    a bin of over a period shows the whole swing)."""
    k = np.floor((t - t[0]) / width).astype(int)
    starts = np.unique(k)
    lo = np.minimum.reduceat(v, np.searchsorted(k, starts))
    hi = np.maximum.reduceat(v, np.searchsorted(k, starts))
    return t[0] + starts * width, lo, hi


def startup(traces, vtune, path):
    """(d) traces: [(code, t (s), differential tank voltage (V), t90 (ns))]."""
    from nyatank import measure
    if not traces:
        raise PlotError("no start-up trace")
    fig, axes = _figure(nrows=len(traces), sharex=True)
    axes = np.atleast_1d(axes)
    for ax, (code, t, vd, t90) in zip(axes, traces):
        et, ea = measure.envelope(t, vd)
        tb, lo, hi = _band(t, vd)
        ax.fill_between(tb * 1e9, lo, hi, color="tab:blue", lw=0, step="post",
                        label=f"V(TANK_P) - V(TANK_N), its range in each {BAND_S * 1e9:g} ns")
        ax.plot(et * 1e9, ea, lw=1.2, color="tab:orange", label="envelope")
        ax.plot(et * 1e9, -ea, lw=1.2, color="tab:orange")
        ax.axvline(T_ENABLE * 1e9, color="grey", lw=0.8, ls=":", label="EN edge")
        ax.axvline((T_ENABLE + t90 * 1e-9) * 1e9, color="red", lw=0.8, ls="--",
                   label=f"90 % ({t90:.1f} ns)")
        ax.set_ylabel(f"code {code} (V)")
        ax.grid(lw=0.3)
        ax.legend(fontsize=7, loc="upper left", ncol=2)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"Start-up from enable at tt, VTUNE {vtune:g} V", fontsize=10)
    _save(fig, path)


def divider(div, path):
    """(e) div: (t, tank, DIVI, DIVQ), each differential; the last DIVIDER_PERIODS
    periods of DIVI."""
    from nyatank import measure
    t, tank, di, dq = div
    tc = measure.crossings(t, di, 0.0, "rise")
    if len(tc) < DIVIDER_PERIODS + 1:
        raise PlotError(f"{len(tc) - 1} DIVI periods, {DIVIDER_PERIODS} needed")
    keep = t >= tc[-(DIVIDER_PERIODS + 1)]
    fig, ax = _figure()
    tn = t[keep] * 1e9
    ax.plot(tn, tank[keep], lw=0.6, color="grey", label="tank (differential)")
    ax.plot(tn, di[keep], lw=1.2, label="DIVI_P - DIVI_N")
    ax.plot(tn, dq[keep], lw=1.2, label="DIVQ_P - DIVQ_N")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title("Divider outputs at code 63, VTUNE 1.0 V, tt (50 fF each)", fontsize=10)
    ax.grid(lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    _save(fig, path)
