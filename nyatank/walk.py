"""The full 64-code walk (`make walk`; a signoff command bench run by
`signoff sim signoff/nyatank.toml walk --corner tt`, outside CI).

Every one of the 64 codes on transistors at VTUNE = 0.2, 0.6 and 1.0 V (the
whole IP with the decode's outputs held at the code map's levels, each a
frequency-only run from a kick, as the model bench's), against the model
(nyatank/model.py) made from the block runs at the same corner. The 192
runs are split over WALK_JOBS ngspice processes (default 4), each in its
own folder with one thread. A run that fails is recorded as failed, with its
reason, and counted; it is never left out.

Writes walk.md in the run folder ($SIGNOFF_DIR), in the form that
nyatank/datasheet.py reads (make walk copies it to runs/walk.md), and prints
walk_max_error_pct (largest |f_model / f_transistors - 1| over the runs that
worked), walk_failed_runs and walk_runs, and the 64-code spreads at 0.2, 0.6
and 1.0 V (design review D1), each also a note line of walk.md:
  walk_step_spread_<v>   max/min of the 63 steps f(n+1) - f(n), transistors
                         (no figure where a run at that VTUNE failed or a
                         step is zero or less: the line says why)
  walk_kvco_spread_<v>   max/min of the 64 Kvco values, model (the
                         transistor runs are at three VTUNE points only):
                         the slope over v +- KVCO_DV, one-sided at the
                         window's ends (0.2 to 0.25 V, 0.95 to 1.0 V).
"""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from nyatank import blocks, measure, model, modelbench
from nyatank.blocks import BlockError

VTUNES = (0.2, 0.6, 1.0)
CURVE = tuple(round(0.1 * i, 1) for i in range(2, 11))
KVCO_DV = 0.05     # V, half the span of the model's Kvco difference (model.DV_KVCO)


def tag(v):
    return f"{v:.1f}".replace(".", "v")


def kvco_model(m, code, v):
    """Kvco (Hz/V) of the model at code and v: central over v +- KVCO_DV, one-sided at the ends
    of the rows' window (the block runs' VTUNE grid is 0.2 to 1.0 V)."""
    lo, hi = max(v - KVCO_DV, VTUNES[0]), min(v + KVCO_DV, VTUNES[-1])
    return (m.f(code, hi) - m.f(code, lo)) / (hi - lo)


def spreads(tr, kvco):
    """{v: (step max/min or None, why, Kvco max/min)} from the transistor runs tr {(code, v): Hz
    or 'failed: ...'} and kvco(code, v) in Hz/V. A step spread needs all 64 runs at v and every
    step > 0; otherwise it is None and why says what stopped it."""
    out = {}
    for v in VTUNES:
        f = [tr.get((c, v)) for c in range(64)]
        failed = sum(1 for x in f if x is None or isinstance(x, str))
        spread, why = None, ""
        if failed:
            why = f"{failed} of the 64 runs at {v} V failed"
        else:
            steps = measure.steps(f, allow_nonrising=True)
            bad = [c for c, s in enumerate(steps) if s <= 0]
            if bad:
                why = f"steps <= 0 after codes {bad}"
            else:
                spread = measure.max_over_min(steps)
                why = (f"steps {min(steps) / 1e6:.2f} to {max(steps) / 1e6:.2f} MHz; band boundaries "
                       f"{min(steps[8 * k - 1] for k in range(1, 8)) / 1e6:.2f} to "
                       f"{max(steps[8 * k - 1] for k in range(1, 8)) / 1e6:.2f} MHz")
        k = [kvco(c, v) for c in range(64)]
        out[v] = (spread, why, measure.max_over_min(k), min(k), max(k))
    return out


def spread_lines(sp):
    """Note lines of walk.md (free text, none starting with '#' or '|')."""
    lines = []
    for v, (step, why, ks, kmin, kmax) in sp.items():
        s = f"{step:.4f} ({why})" if step is not None else f"no figure ({why})"
        lines.append(f"Spreads at {v} V over the 64 codes: steps max/min {s}, transistors; Kvco max/min "
                     f"{ks:.4f} ({kmin / 1e6:.2f} to {kmax / 1e6:.2f} MHz/V), model.")
    return lines


def source_label():
    """The commit that the walk ran on (and whether the tree had changes)."""
    try:
        rev = subprocess.run(["git", "-C", blocks.ROOT, "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True, timeout=30).stdout.strip()
        dirty = subprocess.run(["git", "-C", blocks.ROOT, "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, timeout=30).stdout.strip()
    except (OSError, subprocess.TimeoutExpired):
        return "commit unknown (git did not answer)"
    if not rev:
        return "commit unknown (not a git checkout)"
    return f"commit {rev}" + (" with uncommitted changes" if dirty else "")


def chunks(items, n):
    return [items[i::n] for i in range(n) if items[i::n]]


def run_chunk(folder, header, netlist, runs, i):
    sub = os.path.join(folder, f"walk{i}")
    os.makedirs(sub, exist_ok=True)
    out = {}
    try:
        blocks.run_ngspice(sub, "transistors", modelbench.transistor_deck(header, netlist, runs))
    except (BlockError, subprocess.TimeoutExpired) as e:
        return {r: f"failed: {e}" for r in runs}
    for c, v in runs:
        try:
            d = measure.read_wrdata(os.path.join(sub, f"tr_code{c}_v{v}.txt"))
            vd = d["v(xdut.tank_p)"] - d["v(xdut.tank_n)"]
            out[(c, v)] = measure.frequency(d["time"], vd)
        except measure.MeasureError as e:
            out[(c, v)] = f"failed: {e}"
    return out


def table(m, tr, label, notes=()):
    rows = ["# The 64-code walk at tt (GENERATED by `make walk`, nyatank/walk.py)",
            label, *notes, ""]
    errs, failed = [], 0
    body = []
    for c in range(64):
        for v in VTUNES:
            fm = m.f(c, v)
            t = tr[(c, v)]
            if isinstance(t, str):
                failed += 1
                body.append(f"| {c} | {v} | {t.replace('|', '/')} | {fm / 1e9:.5f} | - |")
            else:
                e = 100.0 * (fm / t - 1.0)
                errs.append((abs(e), c, v))
                body.append(f"| {c} | {v} | {t / 1e9:.5f} | {fm / 1e9:.5f} | {e:.3f} |")
    worst = max(errs) if errs else None
    if worst:
        rows.append(f"Worst disagreement: {worst[0]:.3f} % at code {worst[1]}, {worst[2]} V; "
                    f"{failed} of {64 * len(VTUNES)} transistor runs failed.")
    else:
        rows.append(f"No transistor run worked ({failed} failed).")
    rows += ["", "## Transistors against the model",
             "| code | vtune_v | f_transistors_ghz | f_model_ghz | error_pct |",
             "|---|---|---|---|---|", *body, "", "## Model curves",
             "| code | " + " | ".join(f"f_{str(v).replace('.', 'v')}_ghz" for v in CURVE)
             + " | kvco_0v6_mhz_v | step_0v6_mhz |",
             "|---|" + "---|" * (len(CURVE) + 2)]
    for c in range(64):
        fs = " | ".join(f"{m.f(c, v) / 1e9:.5f}" for v in CURVE)
        step = f"{m.step(c) / 1e6:.3f}" if c < 63 else "-"
        rows.append(f"| {c} | {fs} | {m.kvco(c) / 1e6:.3f} | {step} |")
    return "\n".join(rows) + "\n", worst, failed


def main():
    try:
        folder, header, netlist = (blocks.env(n) for n in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        jobs = int(os.environ.get("WALK_JOBS", "4"))
        if jobs < 1:
            raise BlockError("WALK_JOBS must be 1 or more")
        b, _ = modelbench.block_runs(folder, header, netlist)
        m = model.Model(b)
        runs = [(c, v) for c in range(64) for v in VTUNES]
        tr = {}
        with ThreadPoolExecutor(jobs) as ex:
            for part in ex.map(lambda a: run_chunk(folder, header, netlist, *a),
                               [(ch, i) for i, ch in enumerate(chunks(runs, jobs))]):
                tr.update(part)
        label = (f"Run of {source_label()}, {time.strftime('%Y-%m-%d', time.gmtime())}; corner "
                 f"{os.environ.get('SIGNOFF_CORNER', '?')}; transistors: extracted core and bank, "
                 f"other blocks schematic; the model from the block runs in the same folder.")
        sp = spreads(tr, lambda c, v: kvco_model(m, c, v))
        text, worst, failed = table(m, tr, label, spread_lines(sp))
        with open(os.path.join(folder, "walk.md"), "w") as f:
            f.write(text)
    except (BlockError, model.ModelError, modelbench.BenchError, measure.MeasureError,
            OSError, ValueError) as e:
        print(f"walk: FAILED, no figure: {e}", file=sys.stderr)
        return 1
    if worst is None:
        print("walk: FAILED, no transistor run worked", file=sys.stderr)
        return 1
    print(f"walk_max_error_pct = {worst[0]:.4f}")
    print(f"walk_failed_runs = {failed}")
    print(f"walk_runs = {len(runs)}")
    for v, (step, why, ks, _, _) in sp.items():
        if step is not None:
            print(f"walk_step_spread_{tag(v)} = {step:.5g}")
        else:
            print(f"walk: no step spread at {v} V: {why}", file=sys.stderr)
        print(f"walk_kvco_spread_{tag(v)} = {ks:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
