"""Block simulations for the 64-code model (nyatank/model.py), at one corner.

The model takes every parameter from these runs, made on the netlists that
signoff gives the model bench ($SIGNOFF_NETLIST: the extracted core and bank,
the other blocks as schematics) with the corner's models ($SIGNOFF_HEADER).
Three ngspice runs, each one deck with many copies of a block so that one
analysis serves every point (ngspice can't sweep an .ac or a .tran):

1. core: the IP's analog part without its tank's coil, bank and varactors
   (bias, core, buffer, divider and the wire loads, as nyatank_ana in
   spice/nyatank.spice has them), its tank nodes driven across by a sine of
   differential peak A at frequency f from a floating source (so that the
   core sets its own common mode). The fundamentals of the current and of
   v(TP, TN) over the last whole periods give the core's large-signal
   admittance Y = I1 / V1 = G + j w C: G < 0 is what the core gives the
   tank against its loss (its gm), C its capacitance with the swing. Each
   copy also gives the tank's common mode and the off-bias rail VOB.
2. bank: the extracted bank, .ac at F_AC, with every element out and then
   each element in alone (31 elements): C = Im(Y) / w and G = Re(Y) of each.
   Each control is held at its level (VDD, VOB or 0, from the code map)
   through its driver's output resistance (nyatank.codemap.output_ohms).
3. varactors: the varactor bank with every unit parked and then each unit
   tuning alone, at each VTUNE of the grid, its tank nodes driven by a sine
   of differential peak A on the tank's common mode (from run 1): the
   fundamental gives C and G with the tank's swing. Four amplitudes, so that
   the model can take each code's own swing.

The varactors' well diode gets the kit's fix after the netlist is read (vj =
0.3357 V on dsubw; IHP Open PDK change "Bring svaricap nwell-psub diode vj
parameter in size to allow 125degC").
"""

import math
import os
import re
import subprocess

import numpy as np

from nyatank import codemap, measure, pn

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "spice", "nyatank.spice")

#: Differential peak amplitudes (V) of the core's drive; the model finds each
#: code's swing between them (it fails outside).
CORE_AMPS = (0.15, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.4)
#: Drive frequency of the core (Hz), mid-band.
CORE_FREQ = 2.7e9
#: Frequency of the bank's .ac (Hz), mid-band.
F_AC = 2.7e9
#: VTUNE grid of the varactor runs (V): the rows' 0.2 to 1.0 V.
VTUNES = tuple(round(0.1 * i, 1) for i in range(2, 11))
#: Amplitudes of the varactor drive (V differential peak), bracketing the swings.
VAR_AMPS = (0.15, 0.5, 0.9, 1.4)
F_VAR = 2.7e9
VAR_PERIODS, VAR_READ = 16, 8
#: Periods simulated and periods read (the last ones) in the driven runs.
PERIODS, READ = 24, 8
#: Largest time step of the driven runs (trapezoidal, as the frequency benches).
TSTEP = 8e-12

ELEMENTS = ([f"u{k}" for k in codemap.BANDS]
            + [f"s{k}{j}" for k in codemap.BANDS for j in codemap.LSBS]
            + [f"l{j}" for j in codemap.LSBS])
UNITS = tuple(codemap.BANDS)


class BlockError(RuntimeError):
    """A block run failed or its output can't be read."""


def env(name):
    v = os.environ.get(name, "").strip()
    if not v:
        raise BlockError(f"{name} is not set")
    return v


# ------------------------------------------------------------------ netlist

def subckt_body(text, name):
    """(ports, body lines) of .subckt name in text; exactly one definition
    (nyatank.pn.subckt, which joins continuation lines and drops comments)."""
    try:
        head, body = pn.subckt(text, name)
    except pn.PnError as e:
        raise BlockError(str(e)) from None
    return [p for p in head[2:] if "=" not in p], body


def core_block(top_text):
    """nyatank_ana's body without its coil, bank and varactors: the lines of
    bias, core, buffer, divider and the wire loads. Each of the three tank
    instances must be there, and the tank nets TANK_P / TANK_N."""
    ports, body = subckt_body(top_text, "nyatank_ana")
    kept, dropped = [], set()
    for ln in body:
        w = ln.split()
        last = w[-1].lower()
        if w[0].lower().startswith("x") and last in ("coil", "capbank", "varbank"):
            dropped.add(last)
            continue
        kept.append(ln)
    if dropped != {"coil", "capbank", "varbank"}:
        raise BlockError(f"nyatank_ana: found {sorted(dropped)} of coil, capbank, varbank")
    if not any("tank_p" in ln.lower().split() for ln in kept):
        raise BlockError("nyatank_ana: no TANK_P in what is left")
    return ports, kept


# ------------------------------------------------------------------ decks

def _head(title, header, netlist):
    return [f"* {title} (built by nyatank.blocks; a block run of the model bench)",
            f'.include "{header}"', f'.include "{netlist}"']


def _fix_lines(paths):
    """The kit's varactor well-diode fix on every listed varactor instance."""
    return [f"altermod {p}:dsubw vj=0.3357" for p in paths]


def core_deck(header, netlist, top_text):
    ports, body = core_block(top_text)
    lines = _head("core block: bias, core, buffer, divider, wire loads; tank driven across", header, netlist)
    inner = [p for p in ports if p.lower() not in ("tank_p", "tank_n")]
    lines.append(".subckt nyatank_coreblk TANK_P TANK_N " + " ".join(inner))
    lines += body
    lines.append(".ends nyatank_coreblk")
    names = []
    for ia, a in enumerate(CORE_AMPS):
        n = f"a{ia}"
        names.append(n)
        conn = ["0" if p.lower() == "vss" else f"{p.lower()}_{n}" for p in inner]
        lines += [
            f"VDD_{n} vdd_{n} 0 {{vdd}}",
            f"IB_{n} 0 ibias_{n} 100u",
            f"RIB_{n} ibias_{n} 0 10Meg",
            f"VEN_{n} en_{n} 0 {{vdd}}",
            f"VVT_{n} vtune_{n} 0 0.6",
            f"CLIP_{n} divi_p_{n} 0 50f", f"CLIN_{n} divi_n_{n} 0 50f",
            f"CLQP_{n} divq_p_{n} 0 50f", f"CLQN_{n} divq_n_{n} 0 50f",
            # the 76 controls and VOB are the bank's: not connected here
            f"XC_{n} tp_{n} tn_{n} " + " ".join(conn) + " nyatank_coreblk",
            f"VS_{n} tp_{n} ts_{n} SIN(0 {a} {CORE_FREQ} 0 0 0)",
            f"VI_{n} ts_{n} tn_{n} 0",
        ]
    # the controls left open in the block: give each a path to ground
    ctrl = [p for p in inner if p.lower() not in ("vdd", "vss", "en", "ibias", "vtune", "vob",
                                                 "divi_p", "divi_n", "divq_p", "divq_n")]
    for n in names:
        lines += [f"R{p}_{n} {p.lower()}_{n} 0 1e9" for p in ctrl]
    t_stop = PERIODS / CORE_FREQ
    saves = []
    for n in names:
        saves += [f"tp_{n}", f"tn_{n}", f"i(vi_{n})", f"vob_{n}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves), "option method=trap",
              f"tran {TSTEP:.3g} {t_stop:.4g} {(PERIODS - READ - 0.5) / CORE_FREQ:.4g}",
              "wrdata core_block.txt " + " ".join(
                  f"v(tp_{n}) v(tn_{n}) i(vi_{n}) v(vob_{n})" for n in names),
              ".endc", ".end", ""]
    return "\n".join(lines), names


def _control_levels(on_elements, vdd_name, vob_name):
    """{control name: (node of its level)} for the bank with only on_elements in."""
    out = {}
    for e in ELEMENTS:
        kind, idx = e[0], e[1:]
        on = e in on_elements
        pos = {"u": f"BON{idx}", "s": f"SON{idx}", "l": f"LON{idx}"}[kind]
        neg = {"u": f"BOFF{idx}", "s": f"SOFF{idx}", "l": f"LOFF{idx}"}[kind]
        out[pos] = vdd_name if on else "0"
        out[neg] = "0" if on else vob_name
    return out


def bank_deck(header, netlist, vob, vcm):
    """The extracted bank: every element out, then each in alone; .ac at F_AC."""
    ports, _ = subckt_body(open(netlist).read(), "capbank")
    lines = _head("bank block: every element out, then each in alone", header, netlist)
    lines += ["VDDL vddl 0 {vdd}", f"VOBL vobl 0 {vob:.6g}"]
    cases = ["none"] + ELEMENTS
    for c in cases:
        levels = _control_levels({c}, "vddl", "vobl")
        conn = []
        for p in ports:
            pl = p.upper()
            if pl == "TP":
                conn.append(f"tp_{c}")
            elif pl == "TN":
                conn.append(f"tn_{c}")
            elif pl == "VDD":
                conn.append("vddl")
            elif pl == "VSS":
                conn.append("0")
            elif pl in levels:
                node = f"{pl.lower()}_{c}"
                lines.append(f"R{pl}_{c} {levels[pl]} {node} {codemap.output_ohms(pl):g}")
                conn.append(node)
            else:
                raise BlockError(f"capbank: port {p} is neither tank, supply nor a control")
        lines += [f"XB_{c} " + " ".join(conn) + " capbank",
                  f"VP_{c} sp_{c} 0 DC {vcm:.6g} AC 0.5",
                  f"VN_{c} sn_{c} 0 DC {vcm:.6g} AC -0.5",
                  f"RSP_{c} sp_{c} ts_{c} 10", f"RSN_{c} sn_{c} tn_{c} 10",
                  f"VI_{c} ts_{c} tp_{c} 0"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option sparse",
              f"ac lin 1 {F_AC:.6g} {F_AC:.6g}",
              *[f"let g_{c} = real(i(vi_{c}) / (v(tp_{c}) - v(tn_{c})))" for c in cases],
              *[f"let b_{c} = imag(i(vi_{c}) / (v(tp_{c}) - v(tn_{c})))" for c in cases],
              *[f'echo "bank {c} $&g_{c} $&b_{c}"' for c in cases],
              ".endc", ".end", ""]
    return "\n".join(lines), cases


def var_parts(body):
    """{part: lines} of the varactor bank's body: 'main' (the pair whose well is
    VTUNE) and each unit k (every line on its well node Wk). Every line must
    fall in exactly one part."""
    parts = {"main": []}
    parts.update({k: [] for k in UNITS})
    for ln in body:
        nodes = [t.lower() for t in ln.split()[1:] if "=" not in t]
        hit = [k for k in UNITS if f"w{k}" in nodes]
        is_main = "sg13_hv_svaricap" in nodes and "vtune" in nodes[:4]
        if len(hit) + is_main != 1:
            raise BlockError(f"varbank: line {ln.split()[0]} is in {len(hit) + is_main} parts")
        parts["main" if is_main else hit[0]].append(ln)
    for k, lines in parts.items():
        if not any("sg13_hv_svaricap" in ln.lower().split() for ln in lines):
            raise BlockError(f"varbank: part {k} has no varactor")
    return parts


def var_cases():
    """(name, amplitude, part, tuning, VTUNE) of every varactor copy: the main
    pair and each unit tuning at every VTUNE, each unit parked once (its well
    sits at VDD, so VTUNE does not reach it)."""
    out = []
    for ia, a in enumerate(VAR_AMPS):
        for iv, vt in enumerate(VTUNES):
            out.append((f"a{ia}mv{iv}", a, "main", True, vt))
            out += [(f"a{ia}t{k}v{iv}", a, k, True, vt) for k in UNITS]
        out += [(f"a{ia}p{k}", a, k, False, 0.6) for k in UNITS]
    return out


def var_deck(header, netlist, vcm):
    """The varactor bank's parts (main pair, each unit tuning and parked) at
    each VTUNE and drive amplitude; vcm: {amplitude: tank common mode}."""
    ports, body = subckt_body(open(netlist).read(), "varbank")
    parts = var_parts(body)
    lines = _head("varactor block: the main pair and each unit, tuning and parked", header, netlist)
    for k, plines in parts.items():
        lines += [f".subckt varpart_{k} " + " ".join(ports), *plines, f".ends varpart_{k}"]
    lines.append("VDDL vddl 0 {vdd}")
    fix, cases = [], var_cases()
    for n, a, part, tune, vt in cases:
        conn = []
        for p in ports:
            pu = p.upper()
            if pu in ("TP", "TN"):
                conn.append(f"{pu.lower()}_{n}")
            elif pu == "VTUNE":
                conn.append(f"vt_{n}")
            elif pu == "VDD":
                conn.append("vddl")
            elif pu == "VSS":
                conn.append("0")
            elif pu.startswith(("VON", "VOFF")):
                k = int(pu[-1])
                on = tune and k == part
                high = on if pu.startswith("VON") else not on
                node = f"{pu.lower()}_{n}"
                lines.append(f"R{pu}_{n} {'vddl' if high else '0'} {node} {codemap.output_ohms(pu):g}")
                conn.append(node)
            else:
                raise BlockError(f"varbank: port {p} unknown")
        cm = vcm[a]
        lines += [f"XV_{n} " + " ".join(conn) + f" varpart_{part}",
                  f"VVT_{n} vts_{n} 0 {vt}", f"RVT_{n} vts_{n} vt_{n} 1k",
                  f"VP_{n} sp_{n} 0 SIN({cm:.6g} {a / 2:.6g} {F_VAR:.6g} 0 0 0)",
                  f"VN_{n} sn_{n} 0 SIN({cm:.6g} {a / 2:.6g} {F_VAR:.6g} 0 0 180)",
                  f"RSP_{n} sp_{n} ts_{n} 10", f"RSN_{n} sn_{n} tn_{n} 10",
                  f"VI_{n} ts_{n} tp_{n} 0"]
        fix += _fix_lines([f"xv_{n}.{ln.split()[0].lower()}" for ln in parts[part]
                           if "sg13_hv_svaricap" in ln.lower().split()])
    t_stop = VAR_PERIODS / F_VAR
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(f"tp_{n} tn_{n} i(vi_{n})" for n, *_ in cases),
              *fix, "option method=trap",
              f"tran {TSTEP:.3g} {t_stop:.4g} {(VAR_PERIODS - VAR_READ - 0.5) / F_VAR:.4g}",
              "wrdata var_block.txt " + " ".join(f"v(tp_{n}) v(tn_{n}) i(vi_{n})" for n, *_ in cases),
              ".endc", ".end", ""]
    return "\n".join(lines), cases


# ------------------------------------------------------------------ reading

def fundamental(t, x, f, periods):
    """Complex amplitude X1 of x's component at f over the last `periods`
    whole periods of t: X1 = (2/T) integral x(t) exp(-j w t) dt
    (trapezoidal on the samples, after linear resampling to 200 points a
    period), so that x = Re(X1 exp(j w t)) for a pure sine."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    T = periods / f
    if t[-1] - t[0] < T * (1 - 1e-9):
        raise BlockError(f"the run holds {(t[-1] - t[0]) * f:.2f} periods, fewer than {periods}")
    n = int(200 * periods) + 1
    tt = np.linspace(t[-1] - T, t[-1], n)
    xx = np.interp(tt, t, x)
    w = 2 * math.pi * f
    return 2.0 / T * np.trapezoid(xx * np.exp(-1j * w * tt), tt)


def admittance(t, vp, vn, i, f, periods=READ):
    """Y = I1 / V1 at f, with i the current into the TP side (A)."""
    v1 = fundamental(t, np.asarray(vp) - np.asarray(vn), f, periods)
    i1 = fundamental(t, i, f, periods)
    if abs(v1) < 1e-3:
        raise BlockError(f"drive fundamental {abs(v1):.3g} V: no drive")
    return i1 / v1


PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def spiceinit(folder):
    """The folder's .spiceinit: one thread, the kit's compiled device models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [
        f"osdi '{os.path.join(PDK_ROOT, 'ihp-sg13g2/libs.tech/ngspice/osdi', o)}'" for o in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def run_ngspice(folder, name, text, timeout_s=1800):
    """Run one deck in folder (its .spiceinit written first); return the log."""
    spiceinit(folder)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True,
                       text=True, timeout=timeout_s)
    log = r.stdout + "\n" + r.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    bad = re.search(r"(?im)^\s*error\b.*$|timestep too small|singular matrix", log)
    if r.returncode != 0 or bad:
        raise BlockError(f"{name}: ngspice failed ({bad.group(0).strip() if bad else r.returncode})")
    return log
