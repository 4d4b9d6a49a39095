"""Post script of benches/decode_truth.sp: the decode's truth table on transistors.

The deck writes decode_truth.txt (ngspice wrdata, one time column, a header of
vector names): a row at t = 0 (the operating point) and one row at the end of
each of the 64 code holds, with v(vdd), the code pins v(c0)..v(c5) at the
decode and its 76 outputs v(bon1) .. v(voff7).

Each row's code is read from its pins; every output is compared with
nyatank.codemap.controls(code) and with the RTL decode's truth table
(rtl/nyatank_decode.sv, run in Icarus by nyatank.rtl_truth at each call): a 1
must be above 0.9 of its high level, a 0 below 0.1 of it, anything between is
an error. The high level is the row's own v(vdd), or its v(vob) for the
off-bias outputs (nyatank.codemap.OFF_BIAS). An output is one error if it
differs from the code map, from the RTL, or from both.

Prints `decode_errors = N` and `decode_codes_checked = M` (M is 64 when the
table is whole). A missing, truncated or garbled file, a code pin between the
rails, a repeated or missing code, a supply that is not the corner's
($SIGNOFF_VDD), or an RTL truth table that can't be made or read (no
iverilog, a compilation error, a garbled log) exits non-zero with no figures.

Run from the project root: python3 -m nyatank.post_decode
It reads $SIGNOFF_DIR/decode_truth.txt, or ./decode_truth.txt if unset.
"""

import os
import sys

from nyatank import measure, rtl_truth
from nyatank.codemap import OFF_BIAS, OUTPUTS, controls
from nyatank.logic import LogicError

FILE = "decode_truth.txt"
HI, LO = 0.9, 0.1            # share of vdd for a clean 1 and a clean 0
CODE_PINS = [f"v(c{b})" for b in range(6)]


class TableError(Exception):
    """The table can't be read or judged."""


def read_table(path):
    """Return (names, rows) from a wrdata file with a header line; rows are float lists.
    The file is read by nyatank.measure.read_wrdata; its first column must be time."""
    try:
        data = measure.read_wrdata(path)
    except measure.MeasureError as e:
        raise TableError(str(e)) from e
    names = list(data)
    if names[0] != "time":
        raise TableError(f"{path}: header is not 'time' plus distinct vector names")
    columns = [data[n] for n in names]
    return names, [list(map(float, row)) for row in zip(*columns)]


def level(v, vdd):
    """1 above HI*vdd, 0 below LO*vdd, None between."""
    if v > HI * vdd:
        return 1
    if v < LO * vdd:
        return 0
    return None


def judge(names, rows, rtl, vdd_expected=None):
    """Compare every output at every code with the code map and with `rtl`, the
    RTL decode's truth table ({code: {output: '0' | '1' | 'x' | 'z'}},
    nyatank.rtl_truth.table()).

    Returns (errors, codes_checked, notes). Raises TableError where the table
    can't be judged.
    """
    col = {n: i for i, n in enumerate(names)}
    need = ["v(vdd)", "v(vob)"] + CODE_PINS + [f"v({o.lower()})" for o in OUTPUTS]
    missing = [n for n in need if n not in col]
    if missing:
        raise TableError(f"columns missing: {' '.join(missing[:5])}")
    times = [r[0] for r in rows]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise TableError("time does not rise row by row")
    if not rows or times[0] != 0.0:
        raise TableError("no operating-point row at t = 0")
    holds = rows[1:]                       # t = 0 is the operating point, not a hold's end
    if len(holds) != 64:
        raise TableError(f"{len(holds)} hold rows, 64 expected")
    errors, notes, seen = 0, [], set()
    for row in holds:
        vdd = row[col["v(vdd)"]]
        if vdd <= 0:
            raise TableError(f"t = {row[0]:.4g} s: supply {vdd:.4g} V")
        if vdd_expected is not None and abs(vdd - vdd_expected) > 0.01 * vdd_expected:
            raise TableError(f"supply {vdd:.4g} V is not the corner's {vdd_expected:.4g} V")
        bits = [level(row[col[p]], vdd) for p in CODE_PINS]
        if None in bits:
            raise TableError(f"t = {row[0]:.4g} s: a code pin is between the rails")
        code = sum(b << i for i, b in enumerate(bits))
        if code in seen:
            raise TableError(f"code {code} held twice")
        seen.add(code)
        vob = row[col["v(vob)"]]
        if not 0.3 * vdd < vob < vdd:
            raise TableError(f"t = {row[0]:.4g} s: off-bias rail {vob:.4g} V is not between 0.3 VDD and VDD")
        want = controls(code)
        if code not in rtl:
            raise TableError(f"code {code} missing from the RTL truth table")
        for name in OUTPUTS:
            v = row[col[f"v({name.lower()})"]]
            got = level(v, vob if name in OFF_BIAS else vdd)
            r = rtl[code].get(name)
            if got != want[name] or str(got) != r:
                errors += 1
                notes.append(f"decode error: code {code} {name} at {v:.3f} V, "
                             f"expected {want[name]} (code map), {r} (RTL)")
    if seen != set(range(64)):
        raise TableError("not every code 0..63 was held")
    return errors, len(seen), notes


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR") or "."
    path = os.path.join(folder, FILE)
    vdd_env = os.environ.get("SIGNOFF_VDD")
    try:
        vdd_expected = float(vdd_env) if vdd_env else None
        names, rows = read_table(path)
        rtl = rtl_truth.table(workdir=os.environ.get("SIGNOFF_DIR") or None)
        errors, checked, notes = judge(names, rows, rtl, vdd_expected)
    except (TableError, LogicError, ValueError, OSError) as e:
        print(f"post_decode: {e}", file=sys.stderr)
        return 1
    for n in notes[:20]:
        print(n)
    print(f"decode_errors = {errors}")
    print(f"decode_codes_checked = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
