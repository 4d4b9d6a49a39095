"""The model's 64-code curves at each corner, and VHOLD (architecture section 7).

Three entry points:

  python -m nyatank.curves bench
      the signoff command bench `curves` (no rows, so CI does not run it;
      `make curves` runs it at tt, slow, fast and slow_cold): the model
      (nyatank/model.py) from the block runs at the corner that signoff gives
      (nyatank/modelbench.py's block_runs: the extracted core and bank, the
      other blocks schematic), at every code 0..63 and VTUNE 0.20 to 1.00 V
      in 0.05 V steps, written to curves_<corner>.csv in $SIGNOFF_DIR.
  python -m nyatank.curves collect RUN_DIR DEST
      copies each corner's file from RUN_DIR/spec/curves/<corner>/ to
      DEST/curves_<corner>.csv (tests/cases), after reading it back whole.
  python -m nyatank.curves vhold CASES RESULTS OUT
      the VHOLD table (runs/vhold.md) from the four curve files and the
      range rows of the last sign-off run (RESULTS, runs/results.md).

The curve file: comment lines starting with '#', then the header
`code,vtune_v,f_hz` and 64 x 17 rows, code by code, VTUNE rising; f in Hz
rounded to 1 Hz (10 significant digits; the model solves to TOL_HZ = 1 Hz).

VHOLD. The synthesizer holds VTUNE at VHOLD while the search runs, and does
not know its corner, so VHOLD is one value. For every target t every
TARGET_STEP_HZ from 2.40 to 3.00 GHz, the search calibrates on one corner's
curves (cal) and the loop locks on another's (lock):

  search    exact, with a fine count of COUNT_HZ: each code's frequency at
            VHOLD is read to within one count, so the search may end at any
            code c whose distance |f_cal(c, VHOLD) - t| is within COUNT_HZ
            of the nearest code's; every such code is taken, and the worst
            of them counts (the plan's "half a step plus one fine count")
  margins   on lock's curve of that code, how far the target sits from the
            curve's ends:  low  = t - f_lock(c, 0.2 V)   (room to drift down)
                           high = f_lock(c, 1.0 V) - t   (room to drift up)
            a negative margin is a target that the loop cannot reach there

The worst low and high margins over the targets are printed for each pair
(slow against slow_cold, slow_cold against slow, tt against itself: PAIRS)
at each VHOLD from 0.60 to 0.75 V in 0.01 V steps, and VHOLD is where the
smallest of them is largest (the lowest such VHOLD on a tie). fast against
itself is printed beside them (FAST_PAIR) and takes no part in the choice.
A curve's frequency at VHOLD is interpolated linearly between its 0.05 V
points (the curves bend by about 60 MHz/V^2, so the error is under 0.02 MHz).

The model's drift between slow and slow_cold is compared with the
transistors' at the two points the range rows measure (code 0 at 0.2 V, code
63 at 1.0 V, from RESULTS); the margins are printed again with the model's
drift between the two corners scaled by the transistors' share of it at
code 63, 1.0 V (one factor for all codes and VTUNE, an estimate): the
difference is the part of a margin that the model's excess drift explains.
"""

import os
import re
import shutil
import sys
import time

import numpy as np

from nyatank import blocks, model, modelbench, measure, walk
from nyatank.blocks import BlockError

#: The curves' VTUNE grid (V): 0.20 to 1.00 in 0.05 V steps.
VTUNES = tuple(round(0.20 + 0.05 * i, 2) for i in range(17))
CODES = range(64)
CORNERS = ("tt", "slow", "fast", "slow_cold")
HEADER = "code,vtune_v,f_hz"

#: The search's fine count (Hz of VCO frequency a count: 4 / 3.2 us).
COUNT_HZ = 1.25e6
#: Targets: every 1 MHz from 2.40 to 3.00 GHz.
TARGET_STEP_HZ = 1e6
TARGETS_HZ = tuple(2.40e9 + TARGET_STEP_HZ * i for i in range(601))
#: VHOLD candidates: 0.60 to 0.75 V in 0.01 V steps.
VHOLDS = tuple(round(0.60 + 0.01 * i, 2) for i in range(16))
#: (calibrate on, lock on): the pairs that choose VHOLD.
PAIRS = (("slow", "slow_cold"), ("slow_cold", "slow"), ("tt", "tt"))
FAST_PAIR = ("fast", "fast")
#: The corners whose drift the range rows compare (the two temperatures at ss, 1.08 V).
DRIFT_PAIR = ("slow", "slow_cold")

#: The VTUNE (V) at which the synthesizer holds the tuning port during the
#: search, for every corner: chosen by `make curves` (runs/vhold.md) from the
#: curve files in tests/cases (model, block runs of commit 220e476 at the four
#: corners): 0.62 V, worst margin -0.60 MHz (slow against slow_cold, low side;
#: 2.90 MHz with the model's drift scaled to the transistors', an estimate).
#: tests/test_curves.py checks it against the files.
VHOLD_V = 0.62


class CurveError(ValueError):
    """A curve file, a results table or a curve calculation can't give a figure."""


# ------------------------------------------------------------------ the file

def rows_of(f):
    """[(code, vtune, f_hz)] of a function f(code, v), code by code, VTUNE rising."""
    return [(c, v, f(c, v)) for c in CODES for v in VTUNES]


def format_curves(rows, comments):
    """The file's text: '# ' comment lines, the header, one row a line."""
    out = []
    for c in comments:
        if "\n" in c:
            raise CurveError("a comment line holds a line break")
        out.append("# " + c)
    out.append(HEADER)
    for code, v, f in rows:
        if not (np.isfinite(f) and f > 0):
            raise CurveError(f"code {code} at {v} V: frequency {f!r} is not a positive number")
        out.append(f"{code},{v:.2f},{f:.0f}")
    return "\n".join(out) + "\n"


def parse_curves(text, name="curves"):
    """Array [64, 17] of f in Hz from a curve file's text: exactly the header,
    every code 0..63 at every VTUNE of the grid once, each f a finite number
    above zero. Anything else raises CurveError."""
    lines = [ln.strip() for ln in text.splitlines()]
    lines = [ln for ln in lines if ln and not ln.startswith("#")]
    if not lines or lines[0] != HEADER:
        raise CurveError(f"{name}: the first line after the comments is not {HEADER!r}")
    f = np.full((len(CODES), len(VTUNES)), np.nan)
    for ln in lines[1:]:
        parts = ln.split(",")
        try:
            if len(parts) != 3:
                raise ValueError
            code, v, fr = int(parts[0]), round(float(parts[1]), 6), float(parts[2])
        except ValueError:
            raise CurveError(f"{name}: unparsed line {ln!r}") from None
        if code not in CODES or v not in VTUNES:
            raise CurveError(f"{name}: code {code} or VTUNE {v} V is off the grid")
        if not (np.isfinite(fr) and fr > 0):
            raise CurveError(f"{name}: code {code} at {v} V: f = {parts[2]!r}")
        i = VTUNES.index(v)
        if not np.isnan(f[code, i]):
            raise CurveError(f"{name}: code {code} at {v} V given twice")
        f[code, i] = fr
    missing = np.argwhere(np.isnan(f))
    if len(missing):
        c, i = missing[0]
        raise CurveError(f"{name}: {len(missing)} points missing (first: code {c} at {VTUNES[i]} V)")
    return f


def read_curves(path):
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    with open(path) as fh:
        return parse_curves(fh.read(), path)


def read_corners(folder, corners=CORNERS):
    """{corner: array [64, 17]} from folder/curves_<corner>.csv; every file must be there."""
    return {c: read_curves(os.path.join(folder, f"curves_{c}.csv")) for c in corners}


# ------------------------------------------------------------------ the bench

def comments_for(corner, label, source):
    return [f"The model's 64-code curves at {corner} (GENERATED by nyatank/curves.py from "
            f"`make curves`; do not edit)",
            f"{label}; model: nyatank/model.py from the block runs at {corner} "
            f"(nyatank/modelbench.py block_runs; {source})",
            "f_hz: oscillation frequency at the tank, Hz; vtune_v: VTUNE, V; code: CODE<5:0>"]


def bench():
    """The command bench: block runs, the model, the curve file. Exit 1 on any failure."""
    try:
        folder, header, netlist, corner = (blocks.env(n) for n in (
            "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"))
        b, _ = modelbench.block_runs(folder, header, netlist)
        m = model.Model(b)
        rows = rows_of(m.f)
        label = f"Run of {walk.source_label()}, {time.strftime('%Y-%m-%d', time.gmtime())}"
        text = format_curves(rows, comments_for(
            corner, label, "extracted core and bank, other blocks schematic"))
        parse_curves(text)                       # the file reads back whole
        path = os.path.join(folder, f"curves_{corner}.csv")
        with open(path, "w") as fh:
            fh.write(text)
    except (BlockError, modelbench.BenchError, model.ModelError, measure.MeasureError,
            CurveError, OSError, ValueError) as e:
        print(f"curves: FAILED, no figure: {e}", file=sys.stderr)
        return 1
    f = np.array([r[2] for r in rows]).reshape(len(CODES), len(VTUNES))
    print(f"wrote {path}")
    print(f"curves_f_code0_0v2_ghz = {f[0, 0] / 1e9:.6f}")
    print(f"curves_f_code63_1v0_ghz = {f[63, -1] / 1e9:.6f}")
    print(f"curves_points = {f.size}")
    return 0


def collect(run_dir, dest, corners=CORNERS):
    """Copy each corner's curve file from a `signoff sim` run folder to dest,
    each read back whole first; any missing or garbled file fails them all."""
    found = {}
    for c in corners:
        src = os.path.join(run_dir, "spec", "curves", c, f"curves_{c}.csv")
        read_curves(src)
        found[c] = src
    for c, src in found.items():
        shutil.copyfile(src, os.path.join(dest, f"curves_{c}.csv"))
    return found


# ------------------------------------------------------------------ VHOLD

def at_v(curves, v):
    """f of every code at VTUNE v (linear between the grid's points)."""
    if not VTUNES[0] - 1e-9 <= v <= VTUNES[-1] + 1e-9:
        raise CurveError(f"VTUNE {v} V is outside the curves' {VTUNES[0]} to {VTUNES[-1]} V")
    return np.array([np.interp(v, VTUNES, row) for row in curves])


def candidates(f_hold, targets, count_hz=COUNT_HZ):
    """Boolean [targets, codes]: the codes an exact search with a count of
    count_hz may end at for each target (within one count of the nearest)."""
    d = np.abs(np.asarray(f_hold)[None, :] - np.asarray(targets, float)[:, None])
    return d <= d.min(axis=1, keepdims=True) + count_hz


def margins(cal, lock, vhold, targets=TARGETS_HZ, count_hz=COUNT_HZ):
    """Worst lock margins for a search on cal's curves at vhold and a lock on
    lock's curves: ((low_hz, target, code), (high_hz, target, code)), low to
    VTUNE 0.2 V and high to 1.0 V, each the smallest over the targets and
    over the codes the search may end at."""
    t = np.asarray(targets, float)
    cand = candidates(at_v(cal, vhold), t, count_hz)
    low = np.where(cand, t[:, None] - lock[None, :, 0], np.inf)
    high = np.where(cand, lock[None, :, -1] - t[:, None], np.inf)
    out = []
    for m in (low, high):
        i, c = np.unravel_index(np.argmin(m), m.shape)
        out.append((float(m[i, c]), float(t[i]), int(c)))
    return tuple(out)


def sweep(curves, pairs=PAIRS, vholds=VHOLDS, targets=TARGETS_HZ, count_hz=COUNT_HZ):
    """{vhold: {(cal, lock): margins(...)}} over the pairs and VHOLDs."""
    missing = sorted({c for p in pairs for c in p} - set(curves))
    if missing:
        raise CurveError(f"no curves for {missing}")
    return {v: {p: margins(curves[p[0]], curves[p[1]], v, targets, count_hz) for p in pairs}
            for v in vholds}


def worst_of(row):
    """The smallest margin (Hz) of one VHOLD's pairs, both sides."""
    return min(min(m[0][0], m[1][0]) for m in row.values())


def choose(table):
    """The VHOLD whose worst margin is largest (the lowest VHOLD on a tie)."""
    if not table:
        raise CurveError("no VHOLD in the table")
    return max(sorted(table), key=lambda v: (worst_of(table[v]), -v))


def drift_scaled(cal, lock, share):
    """lock's curves with their drift from cal scaled by share."""
    return cal + share * (lock - cal)


# ------------------------------------------------------------------ range rows

def range_rows(path):
    """{row: {corner: GHz}} of range_low and range_high from a results table
    (runs/results.md, nyatank/results.py); both rows at the four corners, or it fails."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    with open(path) as fh:
        lines = [ln.strip() for ln in fh if ln.strip().startswith("|")]
    head = None
    out = {}
    for ln in lines:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if cells and cells[0] == "row":
            head = cells
            continue
        if head and cells and cells[0] in ("range_low", "range_high"):
            vals = {}
            for corner in CORNERS:
                if corner not in head:
                    raise CurveError(f"{path}: no column {corner}")
                try:
                    vals[corner] = float(cells[head.index(corner)])
                except (ValueError, IndexError):
                    raise CurveError(f"{path}: {cells[0]} at {corner}: "
                                     f"unparsed cell in {ln!r}") from None
            out[cells[0]] = vals
    for r in ("range_low", "range_high"):
        if r not in out:
            raise CurveError(f"{path}: no row {r}")
    return out


def drift_points(curves, rng, pair=DRIFT_PAIR):
    """[(point, model drift Hz, transistor drift Hz)] from pair[0] to pair[1]
    at code 0, 0.2 V and code 63, 1.0 V (the range rows' points)."""
    a, b = pair
    return [("code 0 at 0.2 V", curves[b][0, 0] - curves[a][0, 0],
             (rng["range_low"][b] - rng["range_low"][a]) * 1e9),
            ("code 63 at 1.0 V", curves[b][63, -1] - curves[a][63, -1],
             (rng["range_high"][b] - rng["range_high"][a]) * 1e9)]


# ------------------------------------------------------------------ the record

def _mhz(x):
    return f"{x / 1e6:.2f}"


def _pair(p):
    return f"{p[0]} / {p[1]}"


def report(curves, rng, label=""):
    """runs/vhold.md's text, and the chosen VHOLD."""
    table = sweep(curves)
    best = choose(table)
    fast = {v: margins(curves["fast"], curves["fast"], v) for v in VHOLDS}
    pts = drift_points(curves, rng)
    share = pts[1][2] / pts[1][1]
    if not 0 < share:
        raise CurveError(f"the transistors' drift at code 63 ({pts[1][2] / 1e6:.2f} MHz) and the "
                         f"model's ({pts[1][1] / 1e6:.2f} MHz) do not share a sign")
    a, b = DRIFT_PAIR
    scaled = dict(curves)
    scaled[b] = drift_scaled(curves[a], curves[b], share)
    scaled_a = dict(curves)
    scaled_a[a] = drift_scaled(curves[b], curves[a], share)
    t_scaled = {v: {(a, b): margins(scaled[a], scaled[b], v),
                    (b, a): margins(scaled_a[b], scaled_a[a], v)} for v in VHOLDS}
    best_scaled = choose({v: {**table[v], **t_scaled[v]} for v in VHOLDS})

    out = ["# VHOLD from the model's curves (GENERATED by nyatank/curves.py, "
           "`make curves` or `make vhold`; do not edit)", ""]
    if label:
        out += [label, ""]
    out += ["Curves: tests/cases/curves_<corner>.csv (their first lines name the run). "
            "Range rows: runs/results.md (transistors, the last sign-off run it tables).",
            "",
            f"For every target every {TARGET_STEP_HZ / 1e6:.0f} MHz from 2.40 to 3.00 GHz: an exact "
            f"search on the first corner's curves at VHOLD (every code within one "
            f"{COUNT_HZ / 1e6:.2f} MHz count of the nearest is taken, and the worst of them counts), "
            "the lock on the second corner's curve of that code. Margins in MHz from the target "
            "to the curve at 0.2 V (low) and at 1.0 V (high); the worst over all targets. "
            "VHOLD is where the smallest of the low and high margins of the three pairs is largest; "
            "fast / fast is printed and takes no part in the choice.", "",
            "| VHOLD (V) | " + " | ".join(f"{_pair(p)} low | {_pair(p)} high" for p in PAIRS)
            + " | worst (MHz) | fast / fast low | fast / fast high |",
            "|---|" + "---|---|" * len(PAIRS) + "---|---|---|"]
    for v in VHOLDS:
        cells = " | ".join(f"{_mhz(table[v][p][0][0])} | {_mhz(table[v][p][1][0])}" for p in PAIRS)
        mark = " (chosen)" if v == best else ""
        out.append(f"| {v:.2f}{mark} | {cells} | {_mhz(worst_of(table[v]))} | "
                   f"{_mhz(fast[v][0][0])} | {_mhz(fast[v][1][0])} |")
    out += ["", f"Chosen: VHOLD = {best:.2f} V (nyatank/curves.py VHOLD_V), worst margin "
            f"{_mhz(worst_of(table[best]))} MHz.", "", "Where each worst lies at the chosen VHOLD:", ""]
    for p in PAIRS + (FAST_PAIR,):
        m = table[best][p] if p in table[best] else fast[best]
        for side, (mv, t, c) in zip(("low", "high"), m):
            out.append(f"- {_pair(p)} {side}: {_mhz(mv)} MHz at target {t / 1e6:.0f} MHz, code {c}")
    out += ["", f"## The model's drift from {a} to {b} against the transistors'", "",
            "| point | model (MHz) | transistors, range rows (MHz) | transistors / model |",
            "|---|---|---|---|"]
    for name, dm, dt in pts:
        r = f"{dt / dm:.3f}" if dm != 0 else "-"
        out.append(f"| {name} | {_mhz(dm)} | {_mhz(dt)} | {r} |")
    out += ["", f"With the model's drift between {a} and {b} scaled by {share:.3f} (the transistors' "
            "share at code 63, 1.0 V; one factor for every code and VTUNE, an estimate), "
            "the same margins:", "",
            "| VHOLD (V) | " + " | ".join(f"{_pair(p)} low | {_pair(p)} high" for p in t_scaled[VHOLDS[0]])
            + " | worst with tt / tt (MHz) |",
            "|---|" + "---|---|" * 2 + "---|"]
    for v in VHOLDS:
        cells = " | ".join(f"{_mhz(m[0][0])} | {_mhz(m[1][0])}" for m in t_scaled[v].values())
        w = worst_of({**table[v], **t_scaled[v]})
        out.append(f"| {v:.2f} | {cells} | {_mhz(w)} |")
    w_model = worst_of(table[best])
    w_scaled = worst_of({**table[best], **t_scaled[best]})
    out += ["", f"At VHOLD = {best:.2f} V the worst margin is {_mhz(w_model)} MHz from the model's "
            f"curves and {_mhz(w_scaled)} MHz with the drift scaled: {_mhz(w_scaled - w_model)} MHz "
            f"of it is the model's excess drift (estimate). With the drift scaled, the best VHOLD "
            f"would be {best_scaled:.2f} V.", ""]
    return "\n".join(out), best, table


def vhold_main(cases, results, out_path):
    try:
        curves = read_corners(cases)
        rng = range_rows(results)
        text, best, table = report(curves, rng)
        with open(out_path, "w") as fh:
            fh.write(text)
    except (CurveError, OSError) as e:
        print(f"vhold: FAILED, no figure: {e}", file=sys.stderr)
        return 1
    print(text)
    print(f"vhold_v = {best:.2f}")
    print(f"vhold_worst_margin_mhz = {worst_of(table[best]) / 1e6:.3f}")
    if VHOLD_V is None or abs(VHOLD_V - best) > 1e-9:
        print(f"vhold: nyatank/curves.py has VHOLD_V = {VHOLD_V}, the curves choose {best:.2f} V",
              file=sys.stderr)
        return 1
    return 0


def main(argv):
    if argv[:1] == ["bench"] and len(argv) == 1:
        return bench()
    if argv[:1] == ["collect"] and len(argv) == 3:
        try:
            for c, src in collect(argv[1], argv[2]).items():
                print(f"{c}: {src} -> {argv[2]}")
        except (CurveError, OSError) as e:
            print(f"curves collect: FAILED: {e}", file=sys.stderr)
            return 1
        return 0
    if argv[:1] == ["vhold"] and len(argv) == 4:
        return vhold_main(*argv[1:])
    print(__doc__.split("\n\n")[1], file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
