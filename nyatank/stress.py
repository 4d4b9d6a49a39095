"""Device voltage stress of the whole IP (design review L3): the signoff command
of the bench `stress` (`python3 -m nyatank.stress`).

The thin-oxide devices (sg13_lv_nmos, sg13_lv_pmos) may see at most 1.65 V
between gate and source, gate and drain, and drain and source (process
specification, section 2.1). signoff does not check device voltages, so this
bench does: it runs the whole IP, transistor decode and all, in a settled
oscillation at the codes and tuning voltages that swing most (code 63 at
VTUNE = 1.0 V, the highest frequency and the largest swing, every bank switch
off; and code 0 at 0.2 V, every switch on), and prints the largest |V_GS|,
|V_GD| and |V_DS| of every such device over the run's last 10 ns.

The device list comes from the netlists that ngspice is given (signoff's
$SIGNOFF_NETLIST, extracted where a block is drawn, and spice/nyatank.spice),
flattened here from the IP's instance XDUT down to each sg13_lv instance,
whose four nodes (d g s b) become ngspice's hierarchical net names. ngspice
computes each device's peaks itself (vecmax over the recorded window) and
prints one line a device; a device without its line, an unparsed line or a
run that is not a sustained oscillation fails the bench.

Printed: for each run, amp_v_codeN (differential tank peak), then
vgs_max_v, vgd_max_v, vds_max_v, max_v (the largest of the three over both
runs and every device) and n_devices; the worst device is named in a line of
text.
"""

import os
import re
import subprocess
import sys

from nyatank import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "spice", "nyatank.spice")
SOURCES = os.path.join(ROOT, "benches", "ip_sources.spice")
LEAVES = ("sg13_lv_nmos", "sg13_lv_pmos")
RUNS = ((63, 1.0), (0, 0.2))
T_STOP, T_WINDOW = 25e-9, 10e-9


class StressError(RuntimeError):
    """The bench could not run or read its result."""


def logical_lines(text):
    """SPICE lines, lower case, '+' continuations joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = re.split(r"\s\$\s|;", s)[0].strip()
        if s.startswith("+"):
            if not out:
                raise StressError("a continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return [ln.lower() for ln in out]


def subcircuits(text):
    """{name: (ports, [instance lines])} of every .subckt in text."""
    subs, cur = {}, None
    for ln in logical_lines(text):
        w = ln.split()
        if w[0] == ".subckt":
            if cur is not None:
                raise StressError(f"nested .subckt {w[1]}")
            ports = [t for t in w[2:] if "=" not in t and t != "params:"]
            cur = (w[1], ports, [])
        elif w[0] == ".ends":
            if cur is None:
                raise StressError(".ends without .subckt")
            subs[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None and w[0][0] in "xm":
            cur[2].append(w)
    if cur is not None:
        raise StressError(f".subckt {cur[0]} without .ends")
    return subs


def _instance(words):
    """(name, nodes, model) of an X or M line: nodes are the words before the
    first parameter (a word with '='), the model is the last of those."""
    head = []
    for t in words[1:]:
        if "=" in t:
            break
        head.append(t)
    if len(head) < 2:
        raise StressError(f"unparsed instance {' '.join(words)!r}")
    return words[0], head[:-1], head[-1]


def devices(subs, top, prefix, nets):
    """Every sg13_lv device under subckt `top` instantiated as `prefix` with its
    ports on `nets`: a list of (path, d, g, s) with ngspice's net names."""
    if top not in subs:
        raise StressError(f"no .subckt {top}")
    ports, body = subs[top]
    if len(ports) != len(nets):
        raise StressError(f"{top}: {len(nets)} nets for {len(ports)} ports")
    net = dict(zip(ports, nets))

    def name(n):
        if n in net:
            return net[n]
        return n if n == "0" else f"{prefix}.{n}"

    found = []
    for words in body:
        inst, nodes, model = _instance(words)
        path = f"{prefix}.{inst}"
        if model in LEAVES:
            if len(nodes) != 4:
                raise StressError(f"{path}: {model} with {len(nodes)} nodes")
            d, g, s, _ = (name(n) for n in nodes)
            found.append((path, d, g, s))
        elif model in subs:
            found += devices(subs, model, path, [name(n) for n in nodes])
        elif words[0].startswith("x"):
            # a kit element (cap_cmim, rppd, rhigh, sg13_hv_svaricap, ...): no sg13_lv inside
            continue
        else:
            raise StressError(f"{path}: unknown model {model}")
    return found


def control_lines(devs):
    """ngspice control lines that print, for each device, its peaks over the run."""
    def v(n):
        return "0" if n == "0" else f"v({n})"

    lines = []
    for path, d, g, s in devs:
        lines += [f"let vgs = vecmax(abs({v(g)} - {v(s)}))",
                  f"let vgd = vecmax(abs({v(g)} - {v(d)}))",
                  f"let vds = vecmax(abs({v(d)} - {v(s)}))",
                  f"echo \"stress {path} $&vgs $&vgd $&vds\""]
    return lines


def deck(header, netlist, devs, code, vtune):
    """The run's deck: the IP with its transistor decode and the bench's sources."""
    nets = sorted({n for _, d, g, s in devs for n in (d, g, s) if n != "0"})
    fix = ["foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7",
           "  altermod xdut.xana.xvar.$v:dsubw vj=0.3357", "end"]
    return "\n".join([
        f"* stress: code {code}, VTUNE {vtune} V (built by nyatank.stress)",
        f'.include "{header}"', f'.include "{netlist}"', f'.include "{TOP}"',
        f'.include "{SOURCES}"',
        *[f"VC{b} CS{b} 0 {{vdd*{(code >> b) & 1}}}\nRC{b} CS{b} CODE{b} 1k" for b in range(6)],
        "XDUT VDD 0 EN IBIAS VTUNE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 "
        "DIVI_P DIVI_N DIVQ_P DIVQ_N nyatank",
        ".ic v(xdut.xana.tank_p)={vdd-0.3} v(xdut.xana.tank_n)={vdd-0.8} v(divq_p)={vdd} v(divq_n)={0.66*vdd}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save " + " ".join(nets + ["xdut.xana.tank_p", "xdut.xana.tank_n"]),
        f"alterparam vtune={vtune}", "reset",
        # the kit's fix of the varactor's well diode (IHP Open PDK change "Bring
        # svaricap nwell-psub diode vj parameter in size to allow 125degC")
        *fix,
        # trapezoidal at 8 ps, as the frequency benches (doc/failures.md item 36)
        "option method=trap",
        f"tran 8p {T_STOP:.4g} {T_STOP - T_WINDOW:.4g}",
        "wrdata tank.txt v(xdut.xana.tank_p) v(xdut.xana.tank_n)",
        *control_lines(devs), ".endc", ".end", ""])


def read_peaks(log, devs):
    """{path: (vgs, vgd, vds)} from the run's log; every device must have its line."""
    peaks = {}
    for m in re.finditer(r"(?m)^stress (\S+) (\S+) (\S+) (\S+)\s*$", log):
        try:
            peaks[m.group(1)] = tuple(float(x) for x in m.group(2, 3, 4))
        except ValueError:
            raise StressError(f"unparsed line {m.group(0)!r}") from None
    missing = [p for p, *_ in devs if p not in peaks]
    if missing:
        raise StressError(f"{len(missing)} devices without a figure, e.g. {missing[0]}")
    return peaks


def worst(peaks):
    """(kind, device, value) of the largest figure; kind is vgs, vgd or vds."""
    best = None
    for path, vals in peaks.items():
        for kind, v in zip(("vgs", "vgd", "vds"), vals):
            if best is None or v > best[2]:
                best = (kind, path, v)
    if best is None:
        raise StressError("no device")
    return best


def _env(name):
    v = os.environ.get(name, "").strip()
    if not v:
        raise StressError(f"{name} is not set")
    return v


def main():
    try:
        folder, header, netlist = (_env(n) for n in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        text = ""
        for p in (netlist, TOP):
            with open(p) as f:
                text += f.read() + "\n"
        subs = subcircuits(text)
        top_ports = subs.get("nyatank", (None,))[0]
        if top_ports is None:
            raise StressError("no .subckt nyatank")
        pins = ("vdd 0 en ibias vtune code5 code4 code3 code2 code1 code0 "
                "divi_p divi_n divq_p divq_n").split()
        devs = devices(subs, "nyatank", "xdut", pins)
        if not devs:
            raise StressError("no sg13_lv device found")
        all_peaks = {}
        for code, vtune in RUNS:
            name = f"stress_code{code}"
            with open(os.path.join(folder, name + ".sp"), "w") as f:
                f.write(deck(header, netlist, devs, code, vtune))
            r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                               capture_output=True, text=True, timeout=1800)
            with open(os.path.join(folder, name + ".log"), "w") as f:
                f.write(r.stdout + "\n" + r.stderr)
            bad = re.search(r"(?im)^\s*error\b.*$|timestep too small", r.stdout + r.stderr)
            if r.returncode != 0 or bad:
                raise StressError(f"{name}: ngspice failed ({bad.group(0) if bad else r.returncode})")
            d = measure.read_wrdata(os.path.join(folder, "tank.txt"))
            os.replace(os.path.join(folder, "tank.txt"), os.path.join(folder, name + "_tank.txt"))
            amp = measure.sustained(d["time"], d["v(xdut.xana.tank_p)"] - d["v(xdut.xana.tank_n)"])
            print(f"amp_v_code{code} = {amp:.4f}")
            peaks = read_peaks(r.stdout, devs)
            kind, path, v = worst(peaks)
            print(f"worst at code {code}, VTUNE {vtune} V: |{kind}| {v:.3f} V at {path}")
            for p, vals in peaks.items():
                old = all_peaks.get(p, (0.0, 0.0, 0.0))
                all_peaks[p] = tuple(max(a, b) for a, b in zip(old, vals))
    except (StressError, measure.MeasureError, OSError, subprocess.TimeoutExpired) as e:
        print(f"stress: FAILED, no figure: {e}", file=sys.stderr)
        return 1
    for i, kind in enumerate(("vgs", "vgd", "vds")):
        print(f"{kind}_max_v = {max(v[i] for v in all_peaks.values()):.4f}")
    kind, path, v = worst(all_peaks)
    print(f"worst over both runs: |{kind}| at {path}")
    print(f"max_v = {v:.4f}")
    print(f"n_devices = {len(all_peaks)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
