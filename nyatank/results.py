"""The table of every row's figure at each corner, from a sign-off run.

    python -m nyatank.results build/signoff/nyatank runs/results.md [LABEL]

LABEL names the run in the file's first line (for example the commit and the
machine); without it the run folder is named.

Reads the rows ([[spec]]: name, figure = "bench.key", min and/or max,
corners) from signoff/nyatank.limits.toml and signoff/nyatank.toml, and each
bench's printed figures ("key = value" lines of post.log, or of command.log
for a command bench) from RUN/spec/BENCH/FOLDER, where FOLDER is a corner
name, or a corner with '_vtune_V' or '_sample_N'.  A cell holds the row's
worst value over that corner's folders (the largest for a row with a max
only, the smallest for a row with a min only; a row with both gives its
range), over the folders of the VTUNE values that the row names in its
`at` (its bench may run at others for other rows).  A folder that printed no value of the figure shows 'no value'; a
corner the row does not run at is left empty.  The verdict and each row's
status are signoff's own (RUN/report.json); a value at a corner that the
row does not name (its bench ran there for another row) is marked '(not
judged)'; a failed row that
signoff/pending lists shows its status with ', pending'.  Mismatch samples
(CORNER_sample_N) have a column of their own, 'CORNER samples'.
"""

import json
import os
import re
import sys

import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "slow", "fast", "slow_cold", "tt samples"]
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class ResultsError(Exception):
    pass


def rows(config_paths):
    """[(name, bench, key, min, max, corners, vtunes)] of the [[spec]] rows
    (vtunes: the row's `at = {vtune = [...]}`, or None)."""
    out = []
    for p in config_paths:
        with open(p, "rb") as f:
            cfg = tomllib.load(f)
        for r in cfg.get("spec", []):
            fig = r.get("figure", "")
            if fig.count(".") != 1:
                raise ResultsError(f"{p}: row {r.get('name')}: figure {fig!r} "
                                   "is not bench.key")
            bench, key = fig.split(".")
            out.append((r["name"], bench, key, r.get("min"), r.get("max"),
                        r.get("corners"), r.get("at", {}).get("vtune")))
    return out


def printed(path):
    """{key: float} of the 'key = value' lines of a log."""
    vals = {}
    with open(path) as f:
        for ln in f:
            m = LINE.match(ln.strip())
            if m:
                try:
                    vals[m.group(1)] = float(m.group(2))
                except ValueError:
                    continue           # a word, not a figure (e.g. 'seed = x')
    return vals


def corner_of(folder):
    """The corner of a bench's run folder: 'slow' of slow_vtune_0.2; mismatch
    samples (tt_sample_7) go to a column of their own ('tt samples')."""
    c = re.sub(r"_vtune_[0-9.]+$", "", folder)
    return re.sub(r"_sample_[0-9]+$", " samples", c)


def worst(values, lo, hi):
    """The cell's text: the worst value (or the range for a two-sided row)."""
    if lo is not None and hi is not None:
        a, b = min(values), max(values)
        return f"{a:.6g}" if a == b else f"{a:.6g} to {b:.6g}"
    if hi is not None:
        return f"{max(values):.6g}"
    if lo is not None:
        return f"{min(values):.6g}"
    raise ResultsError("a row with neither min nor max")


def cells(run, row):
    """{corner: text} of one row."""
    name, bench, key, lo, hi, _, vtunes = row
    base = os.path.join(run, "spec", bench)
    if not os.path.isdir(base):
        return {}
    by = {}
    for folder in sorted(os.listdir(base)):
        d = os.path.join(base, folder)
        log = None
        for f in ("post.log", "command.log", "run.log"):
            if os.path.isfile(os.path.join(d, f)):
                log = os.path.join(d, f)
                break
        if log is None:
            continue
        m = re.search(r"_vtune_([0-9.]+)$", folder)
        if vtunes and m and not any(abs(float(m.group(1)) - v) < 1e-9 for v in vtunes):
            continue                  # the bench ran there for another row
        v = printed(log).get(key)
        by.setdefault(corner_of(folder), []).append(v)
    out = {}
    for c, vs in by.items():
        if any(v is None for v in vs):
            out[c] = "no value"
        else:
            out[c] = worst(vs, lo, hi)
    return out


def table(run, config_paths, label=None):
    with open(os.path.join(run, "report.json")) as f:
        rep = json.load(f)
    spec = rep.get("checks", {}).get("spec")
    if spec is None:
        raise ResultsError(f"{run}/report.json has no spec check")
    # a failed item that signoff/pending lists carries its reason ('pending')
    status = {i["name"]: (f"{i['status']}, pending" if i.get("pending")
                          else i["status"]) for i in spec.get("items", [])}
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | signoff |",
             "|---" * (len(CORNERS) + 3) + "|"]
    for r in rows(config_paths):
        name, _, _, lo, hi, only, _ = r
        lim = " and ".join(x for x in (
            f">= {lo:g}" if lo is not None else "",
            f"<= {hi:g}" if hi is not None else "") if x)
        c = cells(run, r)
        for k in c:                   # printed there for another row
            if only and k not in only and k.split(" ")[0] not in only:
                c[k] += " (not judged)"
        lines.append(f"| {name} | {lim} | " + " | ".join(
            c.get(k, "") for k in CORNERS) + f" | {status.get(name, 'not listed')} |")
    return (f"Generated by nyatank/results.py from {label or run} (verdict "
            f"{rep.get('verdict')}). Worst value at each corner over its VTUNE "
            "points and samples; a two-sided row gives its range.\n\n"
            + "\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        raise SystemExit("usage: python -m nyatank.results RUN_FOLDER OUT.md [LABEL]")
    cfgs = [os.path.join(ROOT, "signoff", "nyatank.limits.toml"),
            os.path.join(ROOT, "signoff", "nyatank.toml")]
    try:
        text = table(argv[0], cfgs, argv[2] if len(argv) == 3 else None)
    except (OSError, ValueError, KeyError, ResultsError) as e:
        print(f"results: FAILED: {e}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as f:
        f.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
