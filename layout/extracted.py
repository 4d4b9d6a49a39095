"""The project's own extracted netlist of a drawn block (`make extract`):
Magic's extraction (written by `signoff extract`) with each transistor's
parallel fingers written as one device with a multiplier, and the smallest
coupling capacitors of the wiring grounded at both ends.

Magic writes one device a gate finger: the core's 24 sg13_lv devices come out
as 199, the bank's 31 switches as 186, and a bench on the extracted blocks took
four times the CPU of the schematic (range bench at tt: 130 s against 32 s).
Fingers of one width that share their model, length, gate, bulk and the pair
of drain and source nets are one transistor: they are written as one finger
with m = their number, whose junction areas and perimeters are the means of
theirs (a finger written with drain and source the other way round gives its
source figures to the drain's and back), so the totals stay. The kit's model
multiplies the finger by m (its mult), which is exactly the fingers in
parallel. (Written instead as one device of the summed width with ng fingers,
the model took the given junction areas per finger pair and the drains'
capacitance came out 24 % low: a scratch AC run of four 5 um fingers; and as
one finger of the summed width, the core's pairs had 150 um gates and the
oscillation died.) The copies of a multiplied device share one mismatch
draw, which matters only in the divider's mismatch samples, where the drawn
blocks' devices do not enter the figure.
A device whose four terminals are all on one net (a shorted dummy)
carries no current and no signal and is dropped.

A coupling capacitor of the wiring under COUPLING_MIN (0.1 fF) between two
nets that are not ground is grounded at both ends: its value is added to a
capacitor from each of its nets to ground (one a net, named Cgnd<i>), so
every net keeps its whole capacitance, as parasitic extractors do with a
coupling threshold. In the bank 1,596 of Magic's 2,419 capacitors are such
(44 fF of its 1,961 fF); each costs the solver a pair of matrix entries,
and the range bench at tt took about 15 % less CPU with them grounded, with
f at codes 0 and 63 within 0.004 % (doc/failures.md item 38; at a 1 fF
threshold code 63 read 0.34 % high, so coupling of that size stays).
Every other line (the larger coupling capacitors, the capacitors to ground
and resistors of the wiring, the kit's MIMs and resistors) is kept as it is.

    python layout/extracted.py IN OUT

signoff reads OUT through the cell's `extracted` key (it checks that it
matches the schematic and holds at least half of Magic's capacitance).
"""

import re
import sys

COUPLING_MIN = 0.1e-15      # F: coupling under this is grounded at both ends
GROUND = ("vss", "0")       # the blocks' ground net (their VSS port) and node 0
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")    # w: the fingers' own, the rest averaged
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}


class ExtractError(RuntimeError):
    """The netlist can't be read."""


def number(text):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not m:
        raise ExtractError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2) or ""]


def joined(text):
    """Lines with '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise ExtractError("a continuation line with nothing before it")
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: value}, [other words]) of a MOS line, or None."""
    w = line.split()
    if len(w) < 6 or w[0][0] not in "xXmM" or w[5] not in MOS:
        return None
    params, other = {}, []
    for t in w[6:]:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.lower()] = v
        else:
            other.append(t)
    if other:
        raise ExtractError(f"unexpected words in {line!r}")
    return w[0], w[1:5], w[5], params


def merge(text):
    """(merged netlist text, fingers read, devices written, dummies dropped)."""
    lines = joined(text)
    groups, order, out, n_in, dropped = {}, [], [], 0, 0
    slot = None
    for ln in lines:
        dev = parse_mos(ln)
        if dev is None:
            if ln.strip().lower().startswith(".ends") and slot is None:
                slot = len(out)
            out.append(ln)
            continue
        n_in += 1
        name, (d, g, s, b), model, params = dev
        if d == g == s == b:
            dropped += 1
            continue
        if "l" not in params or "w" not in params:
            raise ExtractError(f"{name}: no w or l")
        key = (model, params["w"], params["l"], g, b, tuple(sorted((d, s))))
        swap = (d, s) != key[5]
        vals = {k: number(params[k]) for k in SUMMED if k in params and k != "w"}
        if swap:
            vals = {{"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(k, k): v
                    for k, v in vals.items()}
        rest = {k: v for k, v in params.items() if k not in SUMMED}
        for k in ("ng", "m"):
            if rest.get(k, "1") not in ("1", "1.0"):
                raise ExtractError(f"{name}: a finger with {k} = {rest[k]}")
            rest.pop(k, None)
        if key not in groups:
            groups[key] = {"vals": dict.fromkeys(vals, 0.0), "rest": rest, "n": 0}
            order.append(key)
        grp = groups[key]
        if grp["rest"] != rest or set(grp["vals"]) != set(vals):
            raise ExtractError(f"{name}: fingers of one device with other parameters")
        for k, v in vals.items():
            grp["vals"][k] += v
        grp["n"] += 1
    if slot is None:
        raise ExtractError("no .ends")
    merged = []
    for i, key in enumerate(order):
        model, w_, l_, g, b, (d, s) = key
        grp = groups[key]
        n = grp["n"]
        p = " ".join(f"{k}={v / n:.6g}" for k, v in grp["vals"].items())
        r = " ".join(f"{k}={v}" for k, v in grp["rest"].items() if k not in ("w", "l"))
        merged.append(f"XM{i} {d} {g} {s} {b} {model} w={w_} l={l_} {p} m={n} {r}".rstrip())
    out[slot:slot] = merged
    return "\n".join(out) + "\n", n_in, len(order), dropped


def ground_small_coupling(text, c_min=COUPLING_MIN):
    """(text, capacitors grounded, their sum in F): every capacitor line
    (C name a b value) between two nets that are not ground, of value under
    c_min, taken out, and its value added to one capacitor from each of its
    two nets to VSS, written before the subcircuit's .ends."""
    lines = joined(text)
    ends = [i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".ends")]
    heads = [ln for ln in lines if ln.strip().lower().startswith(".subckt")]
    if len(ends) != 1 or len(heads) != 1:
        raise ExtractError("expected one .subckt and one .ends")
    if "vss" not in [p.lower() for p in heads[0].split()[2:]]:
        raise ExtractError("the subcircuit has no VSS port")
    names = {ln.split()[0].lower() for ln in lines if ln.split()}
    extra, out, n, total = {}, [], 0, 0.0
    for ln in lines:
        w = ln.split()
        if not w or w[0][0] not in "cC":
            out.append(ln)
            continue
        if len(w) != 4:
            raise ExtractError(f"a capacitor line that is not C name a b value: {ln!r}")
        c = number(w[3])
        if not c >= 0:
            raise ExtractError(f"a negative capacitor: {ln!r}")
        a, b = w[1], w[2]
        if c >= c_min or a.lower() in GROUND or b.lower() in GROUND or a == b:
            out.append(ln)
            continue
        for net in (a, b):
            extra[net] = extra.get(net, 0.0) + c
        n += 1
        total += c
    added = []
    for i, (net, c) in enumerate(sorted(extra.items())):
        name = f"Cgnd{i}"
        if name.lower() in names:
            raise ExtractError(f"{name} is already in the netlist")
        added.append(f"{name} {net} VSS {c:.6g}")
    slot = next(i for i, ln in enumerate(out) if ln.strip().lower().startswith(".ends"))
    out[slot:slot] = added
    return "\n".join(out) + "\n", n, total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python layout/extracted.py IN OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as f:
            text, n_in, n_out, dropped = merge(f.read())
        text, n_c, c_sum = ground_small_coupling(text)
    except (OSError, ExtractError) as e:
        print(f"extracted: {e}", file=sys.stderr)
        return 1
    header = (f"* GENERATED by layout/extracted.py from {argv[0]} (Magic, through signoff extract):\n"
              f"* {n_in} transistor fingers merged into {n_out} devices, {dropped} shorted dummies dropped;\n"
              f"* {n_c} coupling capacitors under {COUPLING_MIN * 1e15:g} fF ({c_sum * 1e15:.1f} fF) grounded at both ends.\n")
    with open(argv[1], "w") as f:
        f.write(header + text)
    print(f"{argv[1]}: {n_in} fingers -> {n_out} devices, {dropped} dummies dropped, "
          f"{n_c} coupling capacitors under {COUPLING_MIN * 1e15:g} fF grounded")
    return 0


if __name__ == "__main__":
    sys.exit(main())
