"""The model bench (`python3 -m nyatank.modelbench`, a signoff command bench).

At the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST: the
extracted core and bank, the other blocks as schematics; $SIGNOFF_DIR):

1. the block runs of nyatank/blocks.py (core, bank, varactors), which give
   the model (nyatank/model.py) its parameters;
2. its own transistor runs of the whole IP: the eight codes 0 9 18 27 36 45
   54 63 and the upper neighbour of each (1 10 19 28 37 46 55), at VTUNE =
   0.2 and 1.0 V, with the decode's outputs held at the code map's levels
   (benches/ip_held.spice, as the range and step benches), each a
   frequency-only run from a kick (15 ns, the last 20 periods, which must
   be a sustained oscillation);
3. the model at all 64 codes.

Printed (every figure from the model is marked so in its line of text):
  max_freq_error_pct   largest |f_model / f_transistors - 1| over the eight
                       codes at 0.2 and 1.0 V, in %
  neighbour_error_pct  the same over their upper neighbours
  model_overlap_pct    smallest overlap of the model's 63 adjacent pairs
  transistor_overlap_pct  smallest overlap of the seven measured pairs
  min_overlap_pct      the smaller of the two (second review of the plan, case 1)
  model_step_min_mhz, model_step_max_mhz, model_kvco_min_mhz_v,
  model_kvco_max_mhz_v  at 0.6 V over the 64 codes
A step of zero or less (model or transistors) fails the bench, as does any
failed run. The model's 64-code table is written to model_table.csv in the
run folder.
"""

import math
import os
import re
import subprocess
import sys

from nyatank import blocks, measure, model
from nyatank.blocks import BlockError

ROOT = blocks.ROOT
HELD = os.path.join(ROOT, "benches", "ip_held.spice")
CODES = (0, 9, 18, 27, 36, 45, 54, 63)
NEIGHBOURS = tuple(c + 1 for c in CODES[:-1])
VTUNES = (model.VTUNE_LO, model.VTUNE_HI)
T_STOP = 15e-9


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------ block runs

def coil_of(header):
    """(L, Rs, Rp) of the coil in the files the header includes."""
    from nyatank.pn import _includes_of, coil_values, PnError
    try:
        return model.Coil(*coil_values(_includes_of(header)))
    except PnError as e:
        raise BenchError(str(e)) from None


def run_core(folder, header, netlist):
    with open(blocks.TOP) as f:
        text, names = blocks.core_deck(header, netlist, f.read())
    blocks.run_ngspice(folder, "core_block", text)
    d = measure.read_wrdata(os.path.join(folder, "core_block.txt"))
    f0 = blocks.CORE_FREQ
    g, c, cm, vob = [], [], [], []
    for ia, a in enumerate(blocks.CORE_AMPS):
        n = f"a{ia}"
        vp, vn, i = d[f"v(tp_{n})"], d[f"v(tn_{n})"], d[f"i(vi_{n})"]
        # the source's current flows out of TP into the source: the block takes -i
        y = blocks.admittance(d["time"], vp, vn, -i, f0)
        drive = abs(blocks.fundamental(d["time"], vp - vn, f0, blocks.READ))
        if abs(drive / a - 1) > 0.02:
            raise BenchError(f"core run {n}: drive {drive:.4f} V, not {a} V")
        g.append(y.real)
        c.append(y.imag / (2 * math.pi * f0))
        k = d["time"] >= d["time"][-1] - blocks.READ / f0
        cm.append(float(((vp + vn)[k]).mean() / 2))
        vob.append(float(d[f"v(vob_{n})"][k].mean()))
    return g, c, cm, vob


def run_bank(folder, header, netlist, vob, vcm):
    text, cases = blocks.bank_deck(header, netlist, vob, vcm)
    log = blocks.run_ngspice(folder, "bank_block", text)
    w = 2 * math.pi * blocks.F_AC
    vals = {}
    for m in re.finditer(r"(?m)^bank (\S+) (\S+) (\S+)\s*$", log):
        try:
            vals[m.group(1)] = (float(m.group(2)), float(m.group(3)) / w)
        except ValueError:
            raise BenchError(f"bank run: unparsed line {m.group(0)!r}") from None
    missing = [c for c in cases if c not in vals]
    if missing:
        raise BenchError(f"bank run: no figure for {missing}")
    g0, c0 = vals["none"]
    return (c0, g0, {e: vals[e][1] - c0 for e in blocks.ELEMENTS},
            {e: vals[e][0] - g0 for e in blocks.ELEMENTS})


def run_var(folder, header, netlist, vcm):
    text, cases = blocks.var_deck(header, netlist, vcm)
    blocks.run_ngspice(folder, "var_block", text)
    d = measure.read_wrdata(os.path.join(folder, "var_block.txt"))
    out = {}
    for n, a, part, tune, vt in cases:
        y = blocks.admittance(d["time"], d[f"v(tp_{n})"], d[f"v(tn_{n})"], d[f"i(vi_{n})"],
                              blocks.F_VAR, periods=blocks.VAR_READ)
        out[(a, part, tune, vt)] = (y.imag / (2 * math.pi * blocks.F_VAR), y.real)
    amps, vts = blocks.VAR_AMPS, blocks.VTUNES

    def grid(part, idx):
        return model.Table(amps, [[out[(a, part, True, v)][idx] for v in vts] for a in amps], vts)

    def park(k, idx):
        return model.Table(amps, [out[(a, k, False, 0.6)][idx] for a in amps])

    units = blocks.UNITS
    return (grid("main", 0), grid("main", 1), {k: grid(k, 0) for k in units},
            {k: grid(k, 1) for k in units}, {k: park(k, 0) for k in units},
            {k: park(k, 1) for k in units})


def block_runs(folder, header, netlist):
    """Blocks for the model from the three block runs at this corner."""
    coil = coil_of(header)
    g, c, cm, vob = run_core(folder, header, netlist)
    amps = blocks.CORE_AMPS
    core_c, core_g = model.Table(amps, c), model.Table(amps, g)
    vob_v = sum(vob) / len(vob)
    # the bank's tank common mode: the core runs' at their middle amplitude
    vcm_mid = cm[len(cm) // 2]
    bank_c, bank_g, dc, dg = run_bank(folder, header, netlist, vob_v, vcm_mid)
    cm_table = model.Table(amps, cm)
    vcm = {a: cm_table.at(a) for a in blocks.VAR_AMPS}
    main_c, main_g, tune_c, tune_g, park_c, park_g = run_var(folder, header, netlist, vcm)
    b = model.Blocks(coil, core_c, core_g, bank_c, bank_g, dc, dg, main_c, main_g,
                     tune_c, tune_g, park_c, park_g, source=netlist)
    return b, {"vob_v": vob_v, "cm": cm}


# ------------------------------------------------------------------ transistor runs

def transistor_deck(header, netlist, runs):
    lines = [f"* model bench: the whole IP at held codes (built by nyatank.modelbench)",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{HELD}"',
             f'.include "{os.path.join(ROOT, "benches", "ip_codes.spice")}"',
             # the range bench's start: with the divider's master at {vdd} and
             # {0.66*vdd} the operating point at fast met a singular matrix
             # (doc/failures.md item 46)
             ".ic v(xdut.tank_p)={vdd-0.3} v(xdut.tank_n)={vdd-0.8} v(divq_p)=1.2 v(divq_n)=0.8",
             ".control", "set wr_singlescale", "set wr_vecnames", "save xdut.tank_p xdut.tank_n"]
    for code, v in runs:
        lines += [f"alterparam code={code}", f"alterparam vtune={v}", "reset",
                  "foreach v xvm xv1 xv2 xv3 xv4 xv5 xv6 xv7",
                  "  altermod xdut.xvar.$v:dsubw vj=0.3357", "end",
                  # noopiter: the operating point goes straight to gmin stepping, where every
                  # run's ended anyway; the direct iteration met a singular matrix at a bank
                  # switch's noise node at fast (doc/failures.md item 48)
                  "option method=trap noopiter", f"tran 8p {T_STOP:.3g}",
                  f"wrdata tr_code{code}_v{v}.txt v(xdut.tank_p) v(xdut.tank_n)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def transistor_runs(folder, header, netlist, codes, vtunes):
    runs = [(c, v) for c in codes for v in vtunes]
    blocks.run_ngspice(folder, "transistors", transistor_deck(header, netlist, runs))
    out = {}
    for c, v in runs:
        d = measure.read_wrdata(os.path.join(folder, f"tr_code{c}_v{v}.txt"))
        vd = d["v(xdut.tank_p)"] - d["v(xdut.tank_n)"]
        amp = measure.sustained(d["time"], vd)
        out[(c, v)] = (measure.frequency(d["time"], vd), amp)
    return out


# ------------------------------------------------------------------ figures

def compare(m, tr, codes, vtunes):
    """Largest |f_model / f_transistors - 1| in % over codes x vtunes, and where."""
    worst = None
    for c in codes:
        for v in vtunes:
            e = 100.0 * (m.f(c, v) / tr[(c, v)][0] - 1.0)
            if worst is None or abs(e) > abs(worst[0]):
                worst = (e, c, v)
    return worst


def main():
    try:
        folder, header, netlist = (blocks.env(n) for n in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        b, extra = block_runs(folder, header, netlist)
        m = model.Model(b)
        tr = transistor_runs(folder, header, netlist, CODES + NEIGHBOURS, VTUNES)
        report(m, tr, folder)
    except (BenchError, BlockError, model.ModelError, measure.MeasureError, OSError,
            subprocess.TimeoutExpired) as e:
        print(f"model: FAILED, no figure: {e}", file=sys.stderr)
        return 1
    return 0


def report(m, tr, folder):
    e, c, v = compare(m, tr, CODES, VTUNES)
    en, cn, vn = compare(m, tr, NEIGHBOURS, VTUNES)
    for code in CODES + NEIGHBOURS:
        for vt in VTUNES:
            p = m.solve(code, vt)
            print(f"code {code} at {vt} V: transistors {tr[(code, vt)][0] / 1e9:.5f} GHz "
                  f"(swing {tr[(code, vt)][1]:.3f} V), model {p.f_hz / 1e9:.5f} GHz "
                  f"(swing {p.amp_v:.3f} V)")
    m_ov = {n: m.overlap_pct(n) for n in range(63)}
    n_m = min(m_ov, key=m_ov.get)

    def f_tr(code, vt):
        return tr[(code, vt)][0]

    t_ov = {n: model.overlap_pct(*model.pair_freqs(f_tr, n)) for n in CODES[:-1]}
    n_t = min(t_ov, key=t_ov.get)
    steps = [m.step(n) for n in range(63)]
    kv = [m.kvco(n) for n in range(64)]
    with open(os.path.join(folder, "model_table.csv"), "w") as f:
        f.write("# the model's 64 codes at this corner (nyatank.modelbench)\n")
        f.write("code,f_0v2_hz,f_0v6_hz,f_1v0_hz,kvco_0v6_hz_per_v,step_0v6_hz,overlap_pct,amp_0v6_v\n")
        for n in range(64):
            f.write(f"{n},{m.f(n, 0.2):.6e},{m.f(n, 0.6):.6e},{m.f(n, 1.0):.6e},{kv[n]:.6e},"
                    f"{steps[n] if n < 63 else float('nan'):.6e},"
                    f"{m_ov[n] if n < 63 else float('nan'):.4f},{m.solve(n, 0.6).amp_v:.4f}\n")
    print(f"worst model error: code {c} at {v} V; neighbours: code {cn} at {vn} V")
    print(f"max_freq_error_pct = {abs(e):.4f}")
    print(f"neighbour_error_pct = {abs(en):.4f}")
    print(f"smallest overlap: model pair {n_m}/{n_m + 1}; transistors pair {n_t}/{n_t + 1}")
    print(f"model_overlap_pct = {m_ov[n_m]:.3f}")
    print(f"transistor_overlap_pct = {t_ov[n_t]:.3f}")
    print(f"min_overlap_pct = {min(m_ov[n_m], t_ov[n_t]):.3f}")
    print(f"model_step_min_mhz = {min(steps) / 1e6:.4f}")
    print(f"model_step_max_mhz = {max(steps) / 1e6:.4f}")
    print(f"model_kvco_min_mhz_v = {min(kv) / 1e6:.4f}")
    print(f"model_kvco_max_mhz_v = {max(kv) / 1e6:.4f}")


if __name__ == "__main__":
    sys.exit(main())
