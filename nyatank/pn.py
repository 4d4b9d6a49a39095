"""Phase-noise bench of the whole IP: the signoff command of the benches
pn_code0 and pn_code63 (`python3 -m nyatank.pn --code 0` or `--code 63`).

It prints ESTIMATES, not a simulated spectrum (ngspice has no periodic noise
analysis):
  * dbc_hz_white: the white part, through the ISFs (nyatank.isf);
  * dbc_hz_flicker_isf: the flicker part through the dc term of each
    source's ISF times its modulation (nyatank.isf: direct sources signed,
    the others at their bound);
  * dbc_hz_flicker_push: the flicker part by pushing (nyatank.push);
  * dbc_hz, the row's figure: white plus the worse of the two flicker parts.

signoff runs it from the project's root, once per corner and VTUNE point,
with SIGNOFF_DIR (its run folder; everything is written there),
SIGNOFF_HEADER (the corner's models, .temp, .param vdd, the [spice]
includes: coil and sizes), SIGNOFF_NETLIST (the listed cells' subcircuits)
and SIGNOFF_VTUNE (the row's tuning voltage, V).

The circuit (written to the run folder as pn_circuit.cir and pn_cells.spice):
  * the header; the netlist with the core's subcircuit rewritten for the
    pushed points (below); the analog top nyatank_ana of spice/nyatank.spice
    as nyatank_pn, without its coil instance and with the tank nets as two
    more ports; the held decode benches/decode_held.spice (its code the
    bench's; it must be the text nyatank.codemap generates);
  * the coil at the top level on tank_p, tank_n, between the estimator's
    resonator markers (the frozen-point noise runs take it out);
  * the bench-side sources of benches/ip_sources.spice, static: VDD from
    {vdd}; IBIAS 100 uA with 10 MOhm across; VTUNE behind 1 kOhm; EN high
    behind 1 kOhm with 20 fF (enabled from the start); code pins at the code;
    50 fF on each divider output; .ic on divq_p / divq_n for the divider's
    latches (design review M1).  The oscillation starts from the estimator's
    differential kick.
  * every .control block selects trapezoidal integration (TMAX) and applies
    the kit's fix of the varactor's well diode
    (altermod <varactor>:dsubw vj=0.3357, IHP Open PDK change "Bring
    svaricap nwell-psub diode vj parameter in size to allow 125degC") to
    every sg13_hv_svaricap instance of the varbank, before its first analysis.

Nothing here depends on a device's name inside the core: its devices are
found by their nodes (TP, TN, TAIL, VGT, GN1, GN2, VBN, VDD, VSS), as in the
extracted core, whose net names are the schematic's.

Entry nodes of the ISF: tank_p, tank_n and the core's tail node (its
injected charge a quarter of the tank's: the node holds about 0.2 pF).
Direct sources (their noise current flows between entry nodes or rails):
the PMOS pair (tank node to VDD), the NMOS pair (tank node to the tail), the
tail (tail to VSS), every finger of them.  Everything else reaches the
entry nodes through the circuit and is taken at its bound (any sign of its
modulation over the cycle), except those whose bound lies within SIGN_DB
of the largest flicker part: their dc term is signed by their AC phase at
the frozen points (nyatank.isf, `through`).  Without it (the full run of
2026-12-23) the VBN leg's device, taken at its bound, set the ISF flicker
part at code 63, tt (-112.5 dBc/Hz against -118.8 by pushing), and the row
takes the worse of the two.
Freeze nodes (coupled to the tank through capacitors): the core's NMOS gates
and the buffer's gates.

Pushed points, each a voltage source in series after the last filter on its
path, and the densities of the noise entering there (.noise at the enabled
DC operating point, every filter in place):
  tail_gate  in the gate of every device with gate VGT and drain TAIL (after
             the 330 kOhm / 8 pF filter): v(VGT), and the tail's own noise;
  vbn        in the gates of both NMOS pair devices at once (VBN reaches them
             through their 10 kOhm / 300 fF bias, no filter at 1 MHz, so a DC
             push there moves them as VBN does and settles at once): v(VBN);
  gn1, gn2   in the gate of each NMOS pair device: v(GN1) - v(VBN) (its bias
             resistor) and the device's own noise;
  gp1, gp2   in the gate of each PMOS pair device: the device's own noise;
  vob        between the off-bias rail VOB (after its 16 pF) and the decode's
             off-bias drivers: v(VOB) (left out at a code whose off-bias
             outputs are all low, as at code 0: there it reaches nothing);
  vtune      in series with the bench's VTUNE source (before its 1 kOhm):
             v(VTUNE).
The staircase follows the ISF's injection window in its reference run.
From the window's end, the current that a push draws from the far side of
a filter (VGT behind its 330 kOhm / 8 pF; the off-bias rail VOB behind its
16 pF and divider) is given back to that node (hold_lines), so the far
side holds still and the pushed gate takes the whole
offset at once (design review D5: the tail's gate took 93 % of it after
5 ns, the rest following with VGT's 2.6 us).

The tank capacitance for q_max is C = L / (Rs^2 + (w0 L)^2), the capacitance
that resonates at f0 with the coil's L and series loss Rs (read from the
coil's subcircuit in the header's includes).

The ISF reading (nyatank.isf, read_runs and pick_reading): the phase of
each injected run against the reference at every rising crossing, the full
and the halved run fitted together by a settled step for each injection
and a settle with one time constant (the amplitude's return, about 2
periods); only where that refuses, also a lasting frequency offset per unit
charge at the entry nodes where the data ask for it and both runs agree.
The shift is the settled step.  The estimate refuses (isf.WindowMoving)
where the fit leaves more than the limit in a reading window or the settle
still to come after a gap is over it; the estimate then runs once more at
N_GAP_RETRY periods between injections.  The frequency offsets, and what they would add at 1 MHz if
they lasted, are printed as a note and in isf_report.txt (not a figure).

Printed figures (each estimate after a line that says it is one):
dbc_hz, dbc_hz_white, dbc_hz_flicker_isf, dbc_hz_flicker_push, linearity,
state_diff_pct (largest frequency difference of the injected runs against
the reference before the first injection; over 0.01 % fails), f0_ghz, v0_v,
ctank_pf, cpu_s.  Any failure exits non-zero with no figure.
"""

import argparse
import math
import os
import resource
import re
import sys
from dataclasses import dataclass, field

from nyatank import codemap, isf, measure, push

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "spice", "nyatank.spice")
HELD = os.path.join(ROOT, "benches", "decode_held.spice")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
VJ_FIX = 0.3357               # V, dsubw vj (the kit's later value)

OFFSET_HZ = 1e6
# Per code: the lowest frequency the schedule is sized for (a slower
# oscillation fails rather than reading short: code 0 at VTUNE 0.2 V, slow
# corner, about 2.2 GHz; code 63 about 3.0 GHz), and the kick's charge (C *
# V0 at tt: 4.0 pF * 0.66 V at code 0, 2.1 pF * 0.88 V at code 63).
F_MIN_HZ = {0: 2.1e9, 63: 2.85e9}
KICK_Q = {0: 2.6e-12, 63: 1.9e-12}
T_SETTLE = {0: 20e-9, 63: 30e-9}  # s: the kick's state settles before the
                      # pilot reads the frequency that times the injections.
                      # After the kick the NMOS gates' DC level, and with it
                      # the frequency, moves with about 13 ns (the core of
                      # issue 12, 24 x 24 um coupling caps): code 63 at slow_cold, 0.6 V, read 3042.1 MHz at
                      # 12 ns, 3044.4 at 30 ns and 3045.1 at 80 ns, and at 12 ns
                      # its injections landed 37 to 39 deg off (tt 22 deg,
                      # over the 15 allowed; clean-clone CI run of 88dcdc4).
                      # Code 0 at 20 ns: amplitude and envelope settled
                      # at the four corners in the same run.
TMAX = {0: 10e-12, 63: 7.5e-12}  # trapezoidal integration (`option method=trap`
                      # before every analysis): 42 to 46 and 42 to 44 steps a
                      # period over the corners (at least MIN_STEPS: checked);
                      # both injected runs and the reference share the grid, so
                      # its error is common to the phase readings.  Against gear
                      # at 7 and 5.5 ps (the CI run of bb282a5; extracted core
                      # and bank, the other blocks schematic) every row's
                      # figure at tt moved 0.02 dB or less, the ISF reading left
                      # less of its limit (code 63, fast, 0.6 V: 0.14 against
                      # 0.84, so no second estimate), and an injected run took
                      # 19 % less CPU (doc/failures.md item 38)
MIN_STEPS = 40        # steps a period at least (checked with the pilot's
                      # frequency)
N_GAP = 6             # reference periods between injections (n_read + 3; at 9
                      # the phase moved 0.7 % of a reading's limit inside a window)
N_GAP_RETRY = 9       # where the phase still moves inside a reading window at
                      # N_GAP (seen at the fast corner, 0.06 to 0.35 of the
                      # limit's charge), the estimate runs once more at this gap
SIGN_DB = 10.0        # sources through the circuit whose flicker bound lies
                      # within this of the largest flicker part are signed by
                      # their AC phase at the frozen points (one AC run a
                      # phase for their nodes); the rest stay at their bound
DQ_TAIL = 0.25        # the tail's charge, of 1e-2 q_max: its node holds about
                      # 0.2 pF, and the full charge read 7 % low against the
                      # half (linearity 0.926 at code 63, tt)
N_READ = 3            # crossings a reading (the phase reads carry a
                      # 3-crossing pattern of +-1 % from the 4 ps grid)
# Pushed points: offset (V), settle (s) at codes 0 and 63, read (s), in the
# staircase's order: shorter settle first (at each code), so that a point's return to zero
# has settled before the next point's first reading.  From a staircase run at
# code 63, tt (schematic): the pair gates, VBN (pushed at the NMOS gates) and
# the tail gate settle within 3 to 4 ns; at code 0 the tail gate's + and -
# slopes differed by 44 % after 5 ns.  VTUNE reaches the tuning units' wells
# through the bench's 1 kOhm with tau 4.3 ns at code 0 (staircase run of the
# CI run of bcd98d8, tt, 0.6 V; design review D5 asks for 5 tau); none tune
# at code 63.  The tail's gate and the off drivers' supply are pushed with
# the far side of their filters held still (VGT's 330 kOhm / 8 pF; VOB's
# 16 pF and divider: hold_lines); VOB then reaches the off switch nodes
# through their rhigh [settle measured].
PUSHES = [  # name, offset, {code: settle}, read
    ("gp1", 0.01, {0: 3e-9, 63: 3e-9}, 2e-9),
    ("gp2", 0.01, {0: 3e-9, 63: 3e-9}, 2e-9),
    ("gn1", 0.02, {0: 3e-9, 63: 3e-9}, 2e-9),
    ("gn2", 0.02, {0: 3e-9, 63: 3e-9}, 2e-9),
    ("vbn", 0.02, {0: 4e-9, 63: 4e-9}, 2e-9),
    ("tail_gate", 0.01, {0: 8e-9, 63: 5e-9}, 2e-9),
    ("vtune", 0.02, {0: 22e-9, 63: 6e-9}, 2e-9),
    ("vob", 0.05, {0: 10e-9, 63: 10e-9}, 2e-9)]
BASE_READ = 2e-9
READ_PERIODS = 6.5    # a reading window holds at least this many periods


class PnError(RuntimeError):
    """The bench could not run (a missing or garbled input)."""


# ------------------------------------------------------------------ text

def logical_lines(text):
    """SPICE lines with '+' continuations joined (comments and ' $ ' tails
    dropped)."""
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


def subckt(text, name):
    """(header words, body lines) of `.subckt name` in text (logical lines)."""
    lines = logical_lines(text)
    hits = [i for i, ln in enumerate(lines)
            if ln.lower().split()[:2] == [".subckt", name.lower()]]
    if len(hits) != 1:
        raise PnError(f"{len(hits)} definitions of .subckt {name}")
    i = hits[0]
    for j in range(i + 1, len(lines)):
        w = lines[j].lower().split()
        if w[:1] == [".subckt"]:
            raise PnError(f".subckt {name}: a .subckt inside it")
        if w[:1] == [".ends"]:
            return lines[i].split(), lines[i + 1:j]
    raise PnError(f".subckt {name}: no .ends")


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
    try:
        head, body = subckt(text, "coil")
    except PnError as e:
        raise PnError(f"coil: {e}") from None
    head = [h.lower() for h in head]
    if len(head) < 4:
        raise PnError(f"coil: ports not P N: {head!r}")
    p, n = head[2], head[3]
    body = [b.lower().split() for b in body]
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


# ------------------------------------------------------------------ core

_MOS = re.compile(r"sg13_lv_[np]mos$", re.I)
# The core's new nets (gates behind the pushed sources) and its nodes.
PUSH_NET = {"tail_gate": "isf_tg", "gn1": "isf_g1", "gn2": "isf_g2",
            "gp1": "isf_p1", "gp2": "isf_p2"}
PUSH_FROM = {"tail_gate": "vgt", "gn1": "gn1", "gn2": "gn2", "gp1": "tn",
             "gp2": "tp"}


@dataclass
class CoreMap:
    """The core found by its nodes (see rewrite_core)."""
    body: list                    # the rewritten body lines
    ports: list                   # the core's ports, lower case
    groups: dict                  # push name -> device names pushed at the gate
    gate_res: list                # the NMOS gates' bias resistors (found, not changed)
    direct: dict                  # device name -> (a, b) local channel nodes


def rewrite_core(head, body):
    """Find the core's devices by their nodes and put each pushed point's
    new net in their gates: every MOS with gate VGT and channel TAIL to VSS
    (the tail); each MOS with gate GN1 (GN2) and channel TP (TN) to TAIL
    (the NMOS pair); each MOS with gate TN (TP) and channel TP (TN) to VDD
    (the PMOS pair).  Also finds the NMOS gates' bias resistors (a device
    between GN1 or GN2 and VBN).  Raises if a group is empty or a new net's
    name is taken."""
    ports = [p.lower() for p in head[2:] if "=" not in p]
    for n in ("tp", "tn", "vdd", "vss"):
        if n not in ports:
            raise PnError(f"core: no port {n.upper()}")
    used = {w.lower() for ln in body for w in ln.split()[1:]}
    for n in list(PUSH_NET.values()) + ["isf_g1v", "isf_g2v", "isf_tgs"]:
        if n in used:
            raise PnError(f"core: net {n} already exists")
    groups = {k: [] for k in PUSH_NET}
    gate_res, direct, out = [], {}, []
    for ln in body:
        w = ln.split()
        lw = [x.lower() for x in w]
        if (lw[0][0] in "xm" and len(w) > 5 and _MOS.match(lw[5])):
            d, g, s, b = lw[1:5]
            ch = {d, s}
            hit = None
            if g == "vgt" and ch == {"tail", "vss"}:
                hit = "tail_gate"
            elif g == "gn1" and ch == {"tp", "tail"}:
                hit = "gn1"
            elif g == "gn2" and ch == {"tn", "tail"}:
                hit = "gn2"
            elif g == "tn" and ch == {"tp", "vdd"}:
                hit = "gp1"
            elif g == "tp" and ch == {"tn", "vdd"}:
                hit = "gp2"
            if hit:
                w[2] = PUSH_NET[hit]
                groups[hit].append(w[0])
                direct[w[0]] = (d, s)
            out.append(" ".join(w))
            continue
        if (lw[0][0] in "xr" and len(w) > 3
                and set(lw[1:3]) in ({"gn1", "vbn"}, {"gn2", "vbn"})):
            gate_res.append(w[0])
        out.append(ln)
    for k, v in groups.items():
        if not v:
            raise PnError(f"core: no device for the pushed point {k} "
                          "(found by its nodes)")
    if len(gate_res) < 2:
        raise PnError("core: no bias resistors from GN1 and GN2 to VBN")
    return CoreMap(out, ports, groups, gate_res, direct)


def netlist_with_core(netlist_text):
    """The netlist text with its .subckt core rewritten (rewrite_core);
    returns (text, CoreMap)."""
    raw = netlist_text.splitlines()
    starts = [i for i, ln in enumerate(raw)
              if ln.lower().split()[:2] == [".subckt", "core"]]
    if len(starts) != 1:
        raise PnError(f"netlist: {len(starts)} definitions of .subckt core")
    i = starts[0]
    j = next((k for k in range(i + 1, len(raw))
              if raw[k].lower().split()[:1] == [".ends"]), None)
    if j is None:
        raise PnError("netlist: .subckt core has no .ends")
    head, body = subckt("\n".join(raw[i:j + 1]), "core")
    cm = rewrite_core(head, body)
    block = [" ".join(head)] + cm.body + [raw[j]]
    return "\n".join(raw[:i] + block + raw[j + 1:]) + "\n", cm


# ------------------------------------------------------------------ top

@dataclass
class Top:
    text: str                     # nyatank_pn
    ports: list                   # nyatank_ana's ports (as written)
    inst: dict                    # subckt name -> instance name in nyatank_ana
    inst_nodes: dict              # instance name -> its nodes


def analog_top(top_text):
    """nyatank_ana of spice/nyatank.spice as nyatank_pn: its coil instance
    (the one instance of subckt coil, on TANK_P TANK_N) taken out, and
    TANK_P TANK_N added as its last two ports."""
    head, body = subckt(top_text, "nyatank_ana")
    ports = [p for p in head[2:] if "=" not in p]
    out, inst, nodes, n_coil = [], {}, {}, 0
    for ln in body:
        w = ln.split()
        if w[0][0].lower() == "x":
            sub = [x for x in w[1:] if "=" not in x][-1].lower()
            nd = [x for x in w[1:] if "=" not in x][:-1]
            if sub == "coil":
                if [x.lower() for x in nd] != ["tank_p", "tank_n"]:
                    raise PnError(f"top: unexpected coil line {ln!r}")
                n_coil += 1
                continue
            if sub in inst:
                raise PnError(f"top: two instances of {sub}")
            inst[sub] = w[0].lower()
            nodes[w[0].lower()] = [x.lower() for x in nd]
        out.append(ln)
    if n_coil != 1:
        raise PnError(f"top: {n_coil} coil instances, expected one")
    for need in ("core", "varbank", "buffer"):
        if need not in inst:
            raise PnError(f"top: no instance of {need}")
    text = "\n".join(
        [".subckt nyatank_pn " + " ".join(ports + ["TANK_P", "TANK_N"]),
         "* nyatank_ana without its coil (nyatank.pn)"] + out
        + [".ends nyatank_pn"]) + "\n"
    return Top(text, ports, inst, nodes)


def varactors(netlist_text):
    """Instance names of the sg13_hv_svaricap devices of .subckt varbank."""
    _, body = subckt(netlist_text, "varbank")
    out = [ln.split()[0].lower() for ln in body
           if ln.split()[0][0].lower() == "x"
           and [x for x in ln.split()[1:] if "=" not in x][-1].lower()
           == "sg13_hv_svaricap"]
    if not out:
        raise PnError("varbank: no sg13_hv_svaricap instance")
    return out


def _code_bits(code):
    if not (isinstance(code, int) and 0 <= code <= 63):
        raise PnError(f"code must be an integer 0 .. 63, not {code!r}")
    return [(code >> b) & 1 for b in range(6)]


@dataclass
class Bench:
    text: str                     # the circuit text for nyatank.isf
    cells: str                    # the rewritten netlist (written beside it)
    entries: list
    direct: dict                  # device path -> (a, b) top-level nodes
    through: dict                 # device path -> (a, b): may be AC-signed
    freeze: list
    pushes: list                  # nyatank.push.Push
    control: list                 # .control lines before every analysis
    vdd_net: str
    holds: dict = field(default_factory=dict)  # push name -> its far-side
                                  # node, sensed by Vsns_<name> (hold_lines)
    vbn: str = ""                 # the core's VBN node at the top level


def hold_lines(holds, t_on):
    """From t_on on, give each far-side node (holds: push name -> node) the
    change of the current that its push draws through Vsns_<name> since
    t_on: the far side of the filter then holds still while the push steps
    (design review D5).  The current is read through a 1 ns low-pass (x_*,
    1 V a mA): the tank's ripple that comes through a push's path stays on
    that path (given back whole, it moved code 63 by 90 ppm at tt); the
    current before t_on is x's average over 10 ns, held from t_on (h_*), so
    what a node draws at rest (the off drivers take tens of uA from VOB at
    code 63) still comes through its own path.  Before t_on, and in every
    DC, AC and noise analysis (time 0), the sources give nothing."""
    if not (t_on > 0 and math.isfinite(t_on)):
        raise PnError("hold_lines: t_on must be a time > 0")
    u = f"u(time-{t_on:.6e})"
    out = []
    for k, n in holds.items():
        out += [f"Cx_{k} x_{k} 0 1p",
                f"Bx_{k} 0 x_{k} I=(1e3*i(Vsns_{k})-v(x_{k}))*1e-3",
                f"Ch_{k} h_{k} 0 1p",
                f"Bh_{k} 0 h_{k} I=(v(x_{k})-v(h_{k}))*1e-4*(1-{u})",
                f"Bcmp_{k} 0 {n} I=(v(x_{k})-v(h_{k}))*1e-3*{u}"]
    return "\n".join(out)


def net_of(n, local, inst, xdut):
    """A block's node at the top level: a port is its parent's net
    (nyatank_pn's port, so XDUT's net; else xdut.<net>), an inner node
    xdut.<inst>.<node>; VSS is ground."""
    if n not in local:
        return f"xdut.{inst}.{n}"
    up = local[n]
    if up == "vss":
        return "0"
    return xdut.get(up, f"xdut.{up}")


def bench(header, netlist_text, cells_path, top_text, held_text, code, vtune):
    """The bench circuit and its lists (see the module's docstring)."""
    bits = _code_bits(code)
    if not (isinstance(vtune, float) and math.isfinite(vtune)
            and -0.5 <= vtune <= 2.0):
        raise PnError(f"vtune {vtune!r} V is not a tuning voltage")
    if not header or not os.path.isfile(header):
        raise PnError(f"SIGNOFF_HEADER: no such file {header!r}")
    if held_text != codemap.held_spice():
        raise PnError("benches/decode_held.spice is not what nyatank.codemap "
                      "generates (run python -m nyatank.codemap)")
    cells, cm = netlist_with_core(netlist_text)
    top = analog_top(top_text)
    core = top.inst["core"]
    cnodes = top.inst_nodes[core]
    if len(cnodes) != len(cm.ports):
        raise PnError(f"top: {core} has {len(cnodes)} nodes, core "
                      f"{len(cm.ports)} ports")
    local = dict(zip(cm.ports, cnodes))
    vdd_top = local["vdd"]
    if local["vss"] != "vss" or local["tp"] != "tank_p" or local["tn"] != "tank_n":
        raise PnError("top: the core's TP TN VSS are not TANK_P TANK_N VSS")
    hdr = top.ports
    if [p.upper() for p in hdr[:10]] != ["VDD", "VSS", "EN", "IBIAS", "VTUNE",
                                         "DIVI_P", "DIVI_N", "DIVQ_P",
                                         "DIVQ_N", "VOB"]:
        raise PnError(f"top: nyatank_ana's first ports are {hdr[:10]}")
    controls = [p.upper() for p in hdr[10:]]
    if controls != list(codemap.OUTPUTS):
        raise PnError("top: nyatank_ana's controls are not the decode's outputs")
    pre = f"xdut.{core}."
    xdut = {p.lower(): n for p, n in zip(
        hdr + ["tank_p", "tank_n"],
        ["vdd", "0", "en", "ibias", "vtune", "divi_p", "divi_n", "divq_p",
         "divq_n", "vob"] + [c.lower() for c in controls] + ["tank_p", "tank_n"])}


    def top_node(n):
        if n == "tail":
            return pre + "tail"
        m = {"tp": "tank_p", "tn": "tank_n", "vss": "0"}
        if n in m:
            return m[n]
        if n == "vdd" and vdd_top == "vdd":
            return "vdd"
        raise PnError(f"core: channel node {n} is not an entry node or rail")

    direct = {pre + d.lower(): (top_node(a), top_node(b))
              for d, (a, b) in cm.direct.items()}
    # sources through the circuit whose dc term may be signed by an AC run:
    # the other devices of the core and of the bias block (the bias chain,
    # the VBN leg, the filter, the gate resistors)
    through = {}
    for blk in ("core", "bias"):
        inst = top.inst.get(blk)
        if inst is None:
            raise PnError(f"top: no instance of {blk}")
        bh, bb = (subckt(cells, blk) if blk == "core"
                  else subckt(netlist_text, blk))
        bports = [p.lower() for p in bh[2:] if "=" not in p]
        bnodes = top.inst_nodes[inst]
        if len(bnodes) != len(bports):
            raise PnError(f"top: {inst} has {len(bnodes)} nodes, {blk} "
                          f"{len(bports)} ports")
        bl = dict(zip(bports, bnodes))
        for ln in bb:
            w = [x.lower() for x in ln.split()]
            if w[0][0] not in "xmr" or len(w) < 4:
                continue
            model = [x for x in w[1:] if "=" not in x][-1]
            if _MOS.match(model) and len(w) > 5:
                a, b = w[1], w[3]
            elif w[0][0] == "r" or re.match(r"(rppd|rhigh|rsil)$", model):
                a, b = w[1], w[2]
            else:
                continue
            path = f"xdut.{inst}.{w[0]}"
            if a == b or path in direct:
                continue
            through[path] = (net_of(a, bl, inst, xdut),
                             net_of(b, bl, inst, xdut))
    buf = top.inst["buffer"]
    freeze = [pre + "gn1", pre + "gn2", f"xdut.{buf}.gp", f"xdut.{buf}.gn"]
    var = top.inst["varbank"]
    control = ["option method=trap",
               "foreach isfv " + " ".join(varactors(netlist_text)),
               f"  altermod xdut.{var}.$isfv:dsubw vj={VJ_FIX}", "end"]
    ctl = " ".join(controls)
    lines = [
        f"* nyatank phase-noise bench circuit, code {code}, VTUNE {vtune} V "
        "(built by nyatank.pn)",
        f'.include "{os.path.abspath(header)}"',
        f'.include "{os.path.abspath(cells_path)}"',
        "* spice/nyatank.spice's nyatank_ana, rewritten as nyatank_pn",
        top.text.rstrip("\n"),
        held_text.rstrip("\n"),
        "* the resonator: the coil on the tank nets",
        "* isf: resonator begin",
        "Xcoil tank_p tank_n coil",
        "* isf: resonator end",
        "* the analog IP with its decode held (benches/ip_held.spice)",
        f"XDUT VDD 0 EN IBIAS VTUNE DIVI_P DIVI_N DIVQ_P DIVQ_N VOB {ctl} "
        "tank_p tank_n nyatank_pn",
        f"XDEC CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VDD 0 VOBD {ctl} "
        f"decode_held code={code}",
        "* pushed points: voltage sources in series, set by the nets psh_*",
    ]
    holds = {}
    for k, net in PUSH_NET.items():
        if k in ("gn1", "gn2"):
            # the NMOS gates also carry the vbn push: VBN reaches them through
            # their bias resistors (10 kOhm, 300 fF: 53 MHz, no filter at
            # 1 MHz), so a DC push at the gates moves them as VBN does, and
            # settles at once instead of with that 3 ns time constant
            mid = f"{pre}{net}v"
            lines += [f"Epsh_{k} {pre}{net} {mid} psh_{k} 0 1",
                      f"Epsh_vbn{k[-1]} {mid} {net_of(PUSH_FROM[k], local, core, xdut)} psh_vbn 0 1"]
        elif k == "tail_gate":
            # a sense source on the far side of the 330 kOhm / 8 pF filter:
            # the staircase's lines give the current that the push draws
            # from VGT back to VGT (hold_lines)
            vgt = net_of(PUSH_FROM[k], local, core, xdut)
            lines += [f"Vsns_{k} {vgt} {pre}{net}s 0",
                      f"Epsh_{k} {pre}{net} {pre}{net}s psh_{k} 0 1"]
            holds[k] = vgt
        else:
            lines.append(f"Epsh_{k} {pre}{net} {net_of(PUSH_FROM[k], local, core, xdut)} psh_{k} 0 1")
    holds["vob"] = "VOB"
    lines += ["* the off-bias rail VOB (its 16 pF and divider) sensed likewise",
              "Vsns_vob VOB VOBS 0", "Epsh_vob VOBD VOBS psh_vob 0 1",
              "* the bench-side sources (benches/ip_sources.spice), static",
              "VDD VDD 0 {vdd}", "IB 0 IBIAS 100u", "RIB IBIAS 0 10Meg",
              f"VVT VTS0 0 {vtune!r}", "Epsh_vtune VTS VTS0 psh_vtune 0 1",
              "RVT VTS VTUNE 1k", "VEN ENS 0 {vdd}", "REN ENS EN 1k",
              "CEN EN 0 20f"]
    for b in range(6):
        lines += [f"VC{b} CS{b} 0 {{vdd*{bits[b]}}}", f"RC{b} CS{b} CODE{b} 1k",
                  f"CP{b} CODE{b} 0 20f"]
    lines += ["CLIP DIVI_P 0 50f", "CLIN DIVI_N 0 50f",
              "CLQP DIVQ_P 0 50f", "CLQN DIVQ_N 0 50f",
              "* divider latches: a defined start (design review M1)",
              ".ic v(divq_p)={vdd} v(divq_n)={0.66*vdd}", ""]
    pushes = []
    off_high = any(codemap.controls(code)[o] for o in codemap.OFF_BIAS)
    for name, a, settle, rd in PUSHES:
        if name == "vob" and not off_high:
            continue            # no off-bias output is high: VOB reaches nothing
        st = settle[code] if code in settle else max(settle.values())
        rd = max(rd, READ_PERIODS / F_MIN_HZ[code])
        dens = []
        if name == "tail_gate":
            dens.append(push.Density(f"v({pre}vgt)", label="v(VGT)"))
            dens += [push.Density(f"v({pre}tail)", pre + d.lower(),
                                  f"{d} own, gate-referred")
                     for d in cm.groups[name]]
        elif name == "vbn":
            dens.append(push.Density(f"v({pre}vbn)", label="v(VBN)"))
        elif name in ("gn1", "gn2"):
            dens.append(push.Density(f"v({pre}{name},{pre}vbn)",
                                     label=f"v({name.upper()}) - v(VBN)"))
            dens += [push.Density(f"v({pre}tail)", pre + d.lower(),
                                  f"{d} own, gate-referred")
                     for d in cm.groups[name]]
        elif name in ("gp1", "gp2"):
            out = "tank_p" if name == "gp1" else "tank_n"
            dens += [push.Density(f"v({out})", pre + d.lower(),
                                  f"{d} own, gate-referred")
                     for d in cm.groups[name]]
        elif name == "vob":
            dens.append(push.Density("v(vob)", label="v(VOB)"))
        elif name == "vtune":
            dens.append(push.Density("v(vtune)", label="v(VTUNE)"))
        pushes.append(push.Push(name, f"psh_{name}", a, st, rd, dens))
    return Bench("\n".join(lines), cells,
                 ["tank_p", "tank_n", pre + "tail"], direct, through, freeze,
                 pushes, control, vdd_top,
                 {k: v for k, v in holds.items() if k in [p.name for p in pushes]},
                 pre + "vbn")


# ------------------------------------------------------------------ run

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


@dataclass
class PnResult:
    isf: object
    push: list
    l_white: float
    l_flicker_isf: float
    l_flicker_push: float
    l_row: float
    cpu_s: float
    retried: str = ""           # why the estimate ran a second time, if it did

    @property
    def dbc(self):
        f = lambda x: 10 * math.log10(x) if x > 0 else -math.inf
        return {"white": f(self.l_white), "flicker_isf": f(self.l_flicker_isf),
                "flicker_push": f(self.l_flicker_push), "row": f(self.l_row)}


def source_of(netlist_path):
    """Which blocks of the netlist are extracted (signoff writes each drawn
    block's extracted netlist under a '* NAME, extracted' comment)."""
    with open(netlist_path) as f:
        text = f.read()
    drawn = re.findall(r"^\* (\w+), extracted", text, re.M)
    if not drawn:
        return "schematic"
    return "extracted " + " and ".join(drawn) + ", the other blocks schematic"


def row_figure(l_white, l_flicker_isf, l_flicker_push):
    """The row's figure (linear): white plus the worse flicker part."""
    for x in (l_white, l_flicker_isf, l_flicker_push):
        if not (x >= 0 and math.isfinite(x)):
            raise PnError("a part of the estimate is not a number")
    if not l_white > 0:
        raise PnError("no white noise: the estimate is not a number")
    return l_white + max(l_flicker_isf, l_flicker_push)


def run(code, folder, header, netlist, vtune, timeout_s=1800):
    """Build the circuit, run the ISF estimate with the pushing staircase in
    its window (read from the reference run), and the pushing densities; returns a PnResult."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for p, what in ((header, "SIGNOFF_HEADER"), (netlist, "SIGNOFF_NETLIST")):
        if not p or not os.path.isfile(p):
            raise PnError(f"{what}: no such file {p!r}")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    with open(TOP) as f:
        top = f.read()
    with open(HELD) as f:
        held = f.read()
    with open(netlist) as f:
        net = f.read()
    cells_path = os.path.join(folder, "pn_cells.spice")
    b = bench(header, net, cells_path, top, held, code, vtune)
    with open(cells_path, "w") as f:
        f.write(b.cells)
    with open(os.path.join(folder, "pn_circuit.cir"), "w") as f:
        f.write(b.text)
    l_h, rs, _ = coil_values(_includes_of(header))
    init = ["set ng_nomodcheck", "set norefvalue"] + [
        f"osdi '{os.path.join(PDK_ROOT, 'ihp-sg13g2/libs.tech/ngspice/osdi', o)}'"
        for o in OSDI]
    def estimate(n_gap):
        t_win = isf.window_end(T_SETTLE[code], len(b.entries), n_gap,
                               F_MIN_HZ[code])
        lines, windows, t_end = push.staircase(
            b.pushes, t_win, max(BASE_READ, READ_PERIODS / F_MIN_HZ[code]))
        r = isf.estimate(
            b.text, b.entries, lambda f0: ctank_from_f0(f0, l_h, rs), OFFSET_HZ,
            folder, f_min_hz=F_MIN_HZ[code], kick_q=KICK_Q[code],
            direct=b.direct, through=b.through, sign_db=SIGN_DB,
            dq_scale={b.entries[2]: DQ_TAIL},
            freeze_nodes=b.freeze, control_lines=b.control,
            spiceinit_lines=init, t_settle=T_SETTLE[code], tmax=TMAX[code],
            n_gap=n_gap, n_read=N_READ, min_steps=MIN_STEPS,
            extra_lines=lines + "\n" + hold_lines(b.holds, t_win),
            t_extra=t_end - t_win + 2 / F_MIN_HZ[code],
            timeout_s=timeout_s)
        return r, windows

    retried = ""
    try:
        r, windows = estimate(N_GAP)
    except isf.WindowMoving as e:
        retried = (f"at n_gap {N_GAP}: {e}; run again at n_gap {N_GAP_RETRY}")
        r, windows = estimate(N_GAP_RETRY)
    vd = r.ref["v(tank_p)"] - r.ref["v(tank_n)"]
    slopes = push.read_staircase(r.ref["time"], vd, b.pushes, windows)
    runner = isf.make_runner(folder, "ngspice -b", init, timeout_s)
    noises = push.densities(runner, isf.split_circuit(b.text).full, b.pushes,
                            OFFSET_HZ, b.control)
    pp = push.parts(slopes, noises, OFFSET_HZ)
    # VGT's noise reaches the tail's gate and, through the VBN leg's device,
    # VBN (design review D5): one term with both paths' signs
    names = [p.name for p in b.pushes]
    if "tail_gate" in names and "vbn" in names:
        h = push.transfer(runner, isf.split_circuit(b.text).full, b.pushes,
                          b.holds["tail_gate"], b.vbn, OFFSET_HZ, b.control)
        pp = push.shared(pp, OFFSET_HZ, "tail_gate", "v(VGT)", "vbn", h)
    l_push = sum(p.l for p in pp)
    l_row = row_figure(r.l_white, r.l_flicker, l_push)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(os.path.join(folder, "push_report.txt"), "w") as f:
        f.write(push.report(pp, OFFSET_HZ))
    return PnResult(r, pp, r.l_white, r.l_flicker, l_push, l_row, cpu, retried)


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m nyatank.pn",
        description="Phase-noise estimate of the whole IP at one code "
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
        res = run(a.code, folder, header, netlist, vtune)
    except (PnError, isf.IsfError, push.PushError, measure.MeasureError,
            OSError) as e:
        print(f"pn: FAILED, no estimate: {e}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    where = f"code {a.code}, VTUNE {vtune} V, corner {corner}, {source_of(netlist)}"
    r = res.isf
    d = res.dbc
    print(f"reports: {os.path.join(os.path.abspath(folder), 'isf_report.txt')}, "
          "push_report.txt")
    est = f"Phase-noise ESTIMATE, not a simulated spectrum ({where}), 1 MHz offset, dBc/Hz:"
    print(f"{est} white plus the worse of the two flicker parts (the row's figure)")
    print(f"dbc_hz = {d['row']:.2f}")
    print(f"{est} white part (ISFs at the tank and tail, .noise at frozen points)")
    print(f"dbc_hz_white = {d['white']:.2f}")
    print(f"{est} flicker part through each source's ISF dc term (sources "
          f"through the circuit signed by their AC phase where within {SIGN_DB:g} dB "
          "of the largest, the rest at their bound)")
    print(f"dbc_hz_flicker_isf = {d['flicker_isf']:.2f}")
    print(f"{est} flicker part by pushing (after each filter, densities from .noise)")
    print(f"dbc_hz_flicker_push = {d['flicker_push']:.2f}")
    print("ISF linearity: rms of Gamma at dq over rms at dq/2 (0.9 to 1.1)")
    print(f"linearity = {r.linearity:.4f}")
    print("Two-run state check: largest frequency difference of the injected "
          "runs against the reference before the first injection, % (limit 0.01)")
    print(f"state_diff_pct = {100 * max(abs(v) for v in r.state_diff.values()):.5f}")
    rd, fm = r.reading, r.fm_hz
    print(f"note: the ISF reading (step, settle of {rd['tau_periods']:.2f} "
          f"periods, offsets {'fitted' if any(v['kept'] for v in fm.values()) else 'not fitted'}) "
          f"left {rd['residual']:.3f} "
          f"of its limit in a reading window and {rd['settle_left']:.3f} of it "
          "still to settle after a gap (over 1 refuses)")
    print("note: frequency offset of the injected runs per unit dq/q_max, Hz "
          "(fitted, or out; read with every node's fitted): " + ", ".join(
              f"{e} " + (f"{v['fitted']:+.3g}" if v["kept"] else "out")
              + f" ({v['all']:+.3g})" for e, v in fm.items())
          + f"; if it lasted beyond 1/(2 pi f_off) it would add at most "
          f"{max(rd['fm_db'].values()):+.2f} dB to the white noise entering "
          "at one node (isf_report.txt)")
    if res.retried:
        print(f"note: the estimate ran twice: {res.retried}")
    print(f"Oscillation of the estimator's reference run ({source_of(netlist)}):")
    print(f"f0_ghz = {r.f0_hz / 1e9:.5f}")
    print(f"v0_v = {r.v0:.4f}")
    print(f"ctank_pf = {r.ctank * 1e12:.4f}")
    print("CPU seconds of the ngspice runs:")
    print(f"cpu_s = {res.cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
