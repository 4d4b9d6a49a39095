"""Phase-noise bench of the whole IP: the signoff command of the benches
pn_code0 and pn_code63 (`python3 -m nyatank.pn --code 0` or `--code 63`).

It prints an ESTIMATE, not a simulated spectrum: the impulse sensitivity
function (ISF) comes from charge injection in transient (nyatank.isf's
sequential mode: one reference run, one run with 12 injections one after
another, one with every injection halved), and the noise from .noise at 12
frozen operating points of the schematic (see nyatank/isf.py).

signoff runs it from the project's root, once per corner and VTUNE point,
with SIGNOFF_DIR (its run folder; everything is written there),
SIGNOFF_HEADER (the corner's models, .temp, .param vdd, the [spice]
includes: coil and sizes), SIGNOFF_NETLIST (the listed cells' subcircuits)
and SIGNOFF_VTUNE (the row's tuning voltage, V).

The circuit handed to the estimator:
  * .include of $SIGNOFF_HEADER and $SIGNOFF_NETLIST;
  * the top, spice/nyatank.spice, read and written out once more as the
    subcircuit nyatank_isf: the same text but for its coil instance (xcoil
    TANK_P TANK_N coil), which is taken out, and the tank nets, which become
    two more ports.  The coil is instantiated at the deck's top level between
    the estimator's resonator markers, on the same two nets.  The estimator
    needs the coil apart: in the frozen-point .noise runs the tank nodes are
    forced through noiseless sense resistors with the resonator taken out,
    and the resonator (the coil with its two noisy loss resistors) is run
    alone the same way at f0 and counted white;
  * a harness like benches/ip_harness.spice: VDD from {vdd}; IBIAS 100 uA
    with 10 MOhm across; VTUNE from $SIGNOFF_VTUNE behind 1 kOhm; code pins
    static at the code behind 1 kOhm with 20 fF; EN static high behind 1 kOhm
    with 20 fF (enabled from the start: no edge, so no driver cell; the
    netlist of the bench holds only the listed cells); 50 fF on each divider
    output; .ic on divq_p / divq_n for the divider's latches (design review
    M1).  The oscillation starts from the estimator's differential kick.

Frozen nodes (held at their sampled transient voltage at DC in the .noise
runs, free at the noise frequencies), besides the tank: the core's NMOS gates
xdut.xcore.gn1/gn2 and the buffer's gates xdut.xbuf.gp/gn, which are all
coupled to the tank through cap_cmim, so their DC at a frozen point is not
their instantaneous value.

The tank capacitance for q_max is measured: C = L / (Rs^2 + (w0 L)^2), the
capacitance that resonates at the reference run's f0 with the coil's L and
series loss Rs (read from the coil's subcircuit in the header's includes).

Printed figures (each estimate after a line that says it is one):
dbc_hz (white + flicker through Gamma's dc term: the row's figure, the
plan's method), dbc_hz_flicker_bound (flicker at its upper bound for any sign
of each source's modulation), dbc_hz_white, linearity (rms of Gamma at
dq over that at dq/2), f0_ghz, v0_v (differential peak), ctank_pf, cpu_s.
Any failure exits non-zero with no figure.
"""

import argparse
import math
import os
import re
import sys

from nyatank import isf, measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "spice", "nyatank.spice")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

OFFSET_HZ = 1e6
FREEZE = ["xdut.xcore.gn1", "xdut.xcore.gn2", "xdut.xbuf.gp", "xdut.xbuf.gn"]
# Per code: the lowest frequency the reference run is sized for (its length
# is t_settle + (12 n_gap + 3) / f_min; a slower oscillation fails rather
# than reading short), and the kick's charge (C * V0 from the range bench at
# tt: 4.0 pF * 0.66 V at code 0, 2.1 pF * 0.88 V at code 63).
F_MIN_HZ = {0: 2.0e9, 63: 2.65e9}
KICK_Q = {0: 2.6e-12, 63: 1.9e-12}
T_SETTLE = 15e-9      # s: 5x the core gates' 3 ns coupling time constant
TMAX = 4e-12          # s: largest time step: ~110 steps a period at code 0,
                      # ~80 at code 63 (the known-answer tank at 80 steps a
                      # period reads 0.08 dB off; at code 0, tt, 0.6 V, 4 ps
                      # and 2.5 ps gave the same dbc_hz, Gamma within 0.02,
                      # at 65 % of the CPU)


class PnError(RuntimeError):
    """The bench could not run (a missing or garbled input)."""


# ------------------------------------------------------------------ inputs

def _logical_lines(text):
    """SPICE lines with '+' continuations joined (comments dropped)."""
    out = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        s = s.split(" $ ")[0].split(";")[0].rstrip()
        if s.startswith("+"):
            if not out:
                raise PnError("continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _value(text):
    """A SPICE number with an optional scale suffix and unit (h or ohm);
    other trailing letters, which ngspice would drop silently, fail."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
                     r"(meg|t|g|k|m|u|n|p|f)?(?:h|ohm)?", text.strip().lower())
    if not m:
        raise PnError(f"not a number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15, None: 1.0}[m.group(2)]
    return float(m.group(1)) * scale


def coil_values(text):
    """(L, Rs, Rp) of `.subckt coil P N` in text: an inductor from P to an
    inner node, a resistor from it to N (series loss) and one from P to N."""
    lines = _logical_lines(text)
    try:
        i = next(k for k, ln in enumerate(lines)
                 if ln.lower().split()[:1] == [".subckt"]
                 and ln.lower().split()[1:2] == ["coil"])
    except StopIteration:
        raise PnError("no .subckt coil") from None
    head = lines[i].lower().split()
    if len(head) < 4:
        raise PnError(f"coil: ports not P N: {lines[i]!r}")
    p, n = head[2], head[3]
    body = []
    for ln in lines[i + 1:]:
        if ln.lower().startswith(".ends"):
            break
        body.append(ln.lower().split())
    else:
        raise PnError("coil: no .ends")
    ind = [b for b in body if b[0].startswith("l")]
    res = [b for b in body if b[0].startswith("r")]
    if len(ind) != 1 or len(res) != 2 or len(body) != 3:
        raise PnError("coil: expected one inductor and two resistors")
    l_el = ind[0]
    mid = l_el[2] if l_el[1] == p else l_el[1]
    if p not in l_el[1:3] or mid in (p, n):
        raise PnError("coil: the inductor does not run from P to an inner node")
    rs = [r for r in res if set(r[1:3]) == {mid, n}]
    rp = [r for r in res if set(r[1:3]) == {p, n}]
    if len(rs) != 1 or len(rp) != 1:
        raise PnError("coil: expected a series resistor (inner node to N) "
                      "and one across (P to N)")
    vals = (_value(l_el[3]), _value(rs[0][3]), _value(rp[0][3]))
    if not all(v > 0 for v in vals):
        raise PnError("coil: values must be > 0")
    return vals


def ctank_from_f0(f0, l_h, rs_ohm):
    """The capacitance that resonates with L in series with Rs at f0:
    Im(jwC + 1/(Rs + jwL)) = 0 gives C = L / (Rs^2 + (w L)^2).  (A resistor
    across the tank adds no reactance.)"""
    if not (f0 > 0 and l_h > 0 and rs_ohm >= 0):
        raise PnError("f0 and L must be > 0, Rs >= 0")
    w = 2 * math.pi * f0
    return l_h / (rs_ohm ** 2 + (w * l_h) ** 2)


def top_without_coil(text):
    """spice/nyatank.spice as subckt nyatank_isf: its coil instance (one line,
    `xcoil TANK_P TANK_N coil`) taken out and TANK_P TANK_N added as its last
    two ports.  Anything else than exactly one such coil line, or a top that
    is not one `.subckt nyatank ... .ends` block, raises."""
    lines = text.splitlines()
    out, in_sub, seen_sub, seen_end, n_coil = [], False, False, False, 0
    for ln in lines:
        s = ln.strip()
        low = s.lower()
        words = low.split()
        if words[:1] == [".subckt"]:
            if seen_sub or words[1:2] != ["nyatank"]:
                raise PnError("top: not one .subckt nyatank")
            in_sub = seen_sub = True
            out.append(re.sub(r"(?i)^(\s*\.subckt\s+)nyatank\b", r"\1nyatank_isf", ln))
            continue
        if words[:1] == [".ends"]:
            if not in_sub:
                raise PnError("top: .ends without .subckt")
            in_sub, seen_end = False, True
            out.append(ln)
            continue
        if in_sub and words and not low.startswith("*") and not low.startswith("+"):
            if "coil" in words[1:]:
                if words != ["xcoil", "tank_p", "tank_n", "coil"]:
                    raise PnError(f"top: unexpected coil line {s!r}")
                n_coil += 1
                out.append("* (coil instance taken out by nyatank.pn: "
                           "instantiated at the top level between the "
                           "resonator markers)")
                continue
        out.append(ln)
    if not (seen_sub and seen_end):
        raise PnError("top: no complete .subckt nyatank block")
    if n_coil != 1:
        raise PnError(f"top: {n_coil} coil instances, expected one")
    # add the tank ports after the last line of the .subckt header
    k = next(i for i, ln in enumerate(out) if ln.strip().lower().startswith(".subckt"))
    while k + 1 < len(out) and out[k + 1].strip().startswith("+"):
        k += 1
    out.insert(k + 1, "+ TANK_P TANK_N")
    return "\n".join(out) + "\n"


def _code_bits(code):
    if not (isinstance(code, int) and 0 <= code <= 63):
        raise PnError(f"code must be an integer 0 .. 63, not {code!r}")
    return [(code >> b) & 1 for b in range(6)]


def circuit_text(header, netlist, top_text, code, vtune):
    """The circuit text for isf (see the module's docstring)."""
    bits = _code_bits(code)
    if not (isinstance(vtune, float) and math.isfinite(vtune) and -0.5 <= vtune <= 2.0):
        raise PnError(f"vtune {vtune!r} V is not a tuning voltage")
    for p, what in ((header, "SIGNOFF_HEADER"), (netlist, "SIGNOFF_NETLIST")):
        if not p or not os.path.isfile(p):
            raise PnError(f"{what}: no such file {p!r}")
    lines = [
        f"* nyatank phase-noise bench circuit, code {code}, VTUNE {vtune} V "
        "(built by nyatank.pn)",
        f'.include "{os.path.abspath(header)}"',
        f'.include "{os.path.abspath(netlist)}"',
        "* the top without its coil (tank nets as ports)",
        top_without_coil(top_text).rstrip("\n"),
        "* the resonator: the coil on the tank nets",
        "* isf: resonator begin",
        "Xcoil tank_p tank_n coil",
        "* isf: resonator end",
        "* the IP and its bench-side sources (as benches/ip_harness.spice)",
        "XDUT VDD 0 EN IBIAS VTUNE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0",
        "+ DIVI_P DIVI_N DIVQ_P DIVQ_N tank_p tank_n nyatank_isf",
        "VDD VDD 0 {vdd}",
        "IB 0 IBIAS 100u",
        "RIB IBIAS 0 10Meg",
        f"VVT VTS 0 {vtune!r}",
        "RVT VTS VTUNE 1k",
        "VEN ENS 0 {vdd}",
        "REN ENS EN 1k",
        "CEN EN 0 20f",
    ]
    for b in range(6):
        lines += [f"VC{b} CS{b} 0 {{vdd*{bits[b]}}}",
                  f"RC{b} CS{b} CODE{b} 1k",
                  f"CP{b} CODE{b} 0 20f"]
    lines += ["CLIP DIVI_P 0 50f", "CLIN DIVI_N 0 50f",
              "CLQP DIVQ_P 0 50f", "CLQN DIVQ_N 0 50f",
              "* divider latches: a defined start (design review M1)",
              ".ic v(divq_p)={vdd} v(divq_n)={0.66*vdd}", ""]
    return "\n".join(lines)


def _env(name):
    v = os.environ.get(name)
    if v is None or not v.strip():
        raise PnError(f"{name} is not set")
    return v.strip()


def _includes_of(header):
    """Text of the header and of the files it .includes (for the coil)."""
    with open(header) as f:
        text = f.read()
    parts = [text]
    for m in re.finditer(r'(?im)^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?', text):
        p = m.group(1)
        if not os.path.isabs(p):
            p = os.path.join(os.path.dirname(header), p)
        if os.path.isfile(p) and not p.endswith(".lib"):
            with open(p) as f:
                parts.append(f.read())
    return "\n".join(parts)


def run(code, folder, header, netlist, vtune, timeout_s=1800):
    """Build the circuit and run the estimate; returns the IsfResult."""
    with open(TOP) as f:
        top = f.read()
    text = circuit_text(header, netlist, top, code, vtune)
    l_h, rs, _ = coil_values(_includes_of(header))
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "pn_circuit.cir"), "w") as f:
        f.write(text)
    init = ["set ng_nomodcheck", "set norefvalue"] + [
        f"osdi '{os.path.join(PDK_ROOT, 'ihp-sg13g2/libs.tech/ngspice/osdi', o)}'"
        for o in OSDI]
    return isf.estimate_sequential(
        text, lambda f0: ctank_from_f0(f0, l_h, rs), OFFSET_HZ, folder,
        f_min_hz=F_MIN_HZ[code], kick_q=KICK_Q[code], t_settle=T_SETTLE,
        tmax=TMAX, freeze_nodes=FREEZE, spiceinit_lines=init,
        timeout_s=timeout_s)


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m nyatank.pn",
        description="Phase-noise ISF estimate of the whole IP at one code "
                    "(signoff command bench; reads SIGNOFF_* from the "
                    "environment).")
    ap.add_argument("--code", required=True, type=int, choices=sorted(F_MIN_HZ))
    a = ap.parse_args(argv)
    try:
        folder = _env("SIGNOFF_DIR")
        header = _env("SIGNOFF_HEADER")
        netlist = _env("SIGNOFF_NETLIST")
        try:
            vtune = float(_env("SIGNOFF_VTUNE"))
        except ValueError:
            raise PnError("SIGNOFF_VTUNE is not a number") from None
        r = run(a.code, folder, header, netlist, vtune)
    except (PnError, isf.IsfError, measure.MeasureError, OSError) as e:
        print(f"pn: FAILED, no estimate: {e}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    where = f"code {a.code}, VTUNE {vtune} V, corner {corner}, schematic"
    print(f"report: {os.path.join(os.path.abspath(folder), 'isf_report.txt')}")
    # The row's figure takes flicker through Gamma's dc term, as the plan's
    # budget does (architecture section 3). It is right when each noise
    # current keeps one sign into the tank over the cycle, as a core device's
    # does (its drain is on a tank node); the tail's, which changes sides,
    # carries no dc term for a symmetric core in either reading. The bound
    # (any signs) is printed beside it.
    print(f"ISF estimate, not a simulated spectrum ({where}): phase noise at "
          "1 MHz offset, white plus flicker through the dc term of Gamma, dBc/Hz")
    print(f"dbc_hz = {r.dbc_hz_flicker_dc:.2f}")
    print("ISF estimate, not a simulated spectrum: white plus flicker at its "
          "upper bound (any sign of each source's modulation), dBc/Hz")
    print(f"dbc_hz_flicker_bound = {r.dbc_hz:.2f}")
    print("ISF estimate, not a simulated spectrum: white part alone, dBc/Hz")
    print(f"dbc_hz_white = {r.dbc_hz_white:.2f}")
    print("ISF linearity: rms of Gamma at dq over rms at dq/2 (0.9 to 1.1)")
    print(f"linearity = {r.linearity:.4f}")
    print("Oscillation of the estimator's reference run (schematic):")
    print(f"f0_ghz = {r.f0_hz / 1e9:.5f}")
    print(f"v0_v = {r.v0:.4f}")
    print(f"ctank_pf = {r.ctank * 1e12:.4f}")
    print("CPU seconds of the ngspice runs:")
    print(f"cpu_s = {r.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
