"""The main job (`make typical`): the whole IP at codes 0, 32 and 63, each from
enable (benches/typical.sp), read after the off-bias rail VOB has settled.

    python3 -m nyatank.typical post                      the typical bench's post (signoff/nyatank.toml)
    python3 -m nyatank.typical follow FOLDER --pid PID   a line with units as each code's run ends
    python3 -m nyatank.typical compare OUT               Kvco beside the kvco bench's, codes 0 and 63

For each code the deck writes typical_codeN.txt (the tank, VOB, the VDD
current, the IBIAS pin and the divider outputs) and then echoes `typical:
wrote typical_codeN.txt` into run.log. VTUNE is 0.55 V, 0.65 V, then 0.55 V
again; each reading is the 20 periods before T_READ[k]. Each code's figures,
from nyatank.measure (a sustained oscillation only, design review R8):
  f at 0.55 V: the mean of the first and third readings; f at 0.65 V: the
      second, which starts T_SETTLE or more after its step;
  Kvco = (f(0.65) - f(0.55)) / 0.1 V: a drift linear in time cancels;
  supply current (VDD plus IBIAS), the IBIAS pin's voltage, each divider
      output's lowest and highest voltage and DIVI's differential peak over
      the last reading;
  VOB's bow: its mean over the middle reading less the mean of its means over
      the outer two, a drift that the reading does not cancel; times the
      rail's pushing (f's drift at 0.55 V over VOB's, same run) it gives the
      error that the rail leaves in Kvco. Over VOB_MAX_ERR_PCT of Kvco the
      reading was taken before the rail settled (design review D3) and fails.

`follow` runs beside `signoff sim` (signoff prints a bench's figures only when
all its runs have ended): it watches the typical bench's run folder and
prints one line a code as soon as the deck has written that code's file,
until every code has its line or the process PID (signoff) has ended.
`compare` reads the main job's and the kvco bench's printed figures from
one `signoff sim ... typical kvco` folder and prints both Kvco values at
codes 0 and 63 with their difference; over KVCO_AGREE_PCT it fails.
Anything missing or garbled fails (exit 1) with its reason.
"""

import argparse
import os
import re
import sys
import time

import numpy as np

from nyatank import measure
from nyatank.post import column, window

CODES = (0, 32, 63)
VTUNES = (0.55, 0.65)    # typical.sp: VTUNE in the outer readings and in the middle one
T_READ = (100e-9, 135e-9, 170e-9)   # typical.sp: the ends of the three readings (t_vt, t_vt3, the
                         # run's end); VTUNE steps at the first two. EN rose at 2 ns.
PERIODS = 20             # each reading: the whole periods before its end
T_SETTLE = 25e-9         # a reading after a step starts 5 tau of the tuning port after it
                         # (tau <= 4.9 ns, tuning_port bench; design review L5)
VOB_MAX_ERR_PCT = 1.0    # % of Kvco: the part of VOB's settling that the reading does not cancel.
                         # A drift linear in time cancels; VOB's bow (its mean in the middle
                         # reading less the mean of the outer two) does not, and moves f by the
                         # rail's pushing, read in the same run as the drift of f at 0.55 V over
                         # VOB's drift between the outer readings (design review D3: about
                         # 19 MHz/V at code 63, none at code 0, where every unit is on)
VOB_FLAT = 0.1e-3        # V: a rail drift under this between the outer readings is read as this
                         # (a settled rail's bow is microvolts; the pushing it divides is then noise)
VOB_NOISE = 0.5e-3       # V: VOB's bow may exceed half its outer drift by this much (a rail that
                         # settles one way bows by at most half of it)
IBIAS_A = 100e-6         # the bench current into IBIAS (benches/ip_sources.spice)
KVCO_CODES = (0, 63)     # codes that both the main job and the kvco bench run
KVCO_AGREE_PCT = 2.0     # the main job's Kvco against the kvco bench's
DIV_OUTS = ("divi_p", "divi_n", "divq_p", "divq_n")
DONE = re.compile(r"^typical: wrote typical_code(\d+)\.txt\s*$", re.M)
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class TypicalError(Exception):
    """An input of the main job is missing, garbled or unsettled."""


def last_periods(t, vd, stop):
    """(start, stop) of the last PERIODS whole periods of vd before stop, a sustained oscillation
    (nyatank.measure: else MeasureError)."""
    tw, vw = window(t, vd, stop=stop)
    measure.sustained(tw, vw, PERIODS)
    tz = measure.crossings(tw, vw)[-(PERIODS + 1):]
    return tz[0], tz[-1]


def mean_over(t, v, span):
    tw, vw = window(t, v, start=span[0], stop=span[1])
    return float(np.trapezoid(vw, tw) / (tw[-1] - tw[0]))


def reading(path):
    """One code's figures from its file: {f (Hz at the three readings), kvco (Hz/V), idd (A),
    vob (V, last reading), vob_bow (V), vob_err_pct (% of Kvco), v_ibias (V), div: {output:
    (low, high) V}, div_peak (V, differential peak of DIVI)}. Raises TypicalError on a missing,
    short or garbled file, a reading that is not a sustained oscillation, a reading that starts
    before its settle time, a rail that does not settle one way, or a rail whose bow moves Kvco
    by more than VOB_MAX_ERR_PCT."""
    name = os.path.basename(path)
    try:
        data = measure.read_wrdata(path)
        t = data["time"]
        if t[-1] < T_READ[-1] - 50e-12:
            raise TypicalError(f"{name} ends at {t[-1] * 1e9:.2f} ns, before {T_READ[-1] * 1e9:.1f} ns")
        vd = column(data, "tank_p") - column(data, "tank_n")
        vob = column(data, "vob")
        supply = [k for k in data if k in ("i(vdd)", "vdd#branch")]
        if len(supply) != 1:
            raise TypicalError(f"{name}: no single VDD current column in {list(data)}")
        spans = [last_periods(t, vd, stop) for stop in T_READ]
        for k in (1, 2):
            if spans[k][0] < T_READ[k - 1] + T_SETTLE:
                raise TypicalError(f"{name}: reading {k + 1} starts {(spans[k][0] - T_READ[k - 1]) * 1e9:.1f} ns "
                                   f"after its VTUNE step, under {T_SETTLE * 1e9:g} ns")
        f = [PERIODS / (b - a) for a, b in spans]
        vobs = [mean_over(t, vob, s) for s in spans]
        last = spans[-1]
        idd = -mean_over(t, data[supply[0]], last) + IBIAS_A
        v_ibias = mean_over(t, column(data, "ibias"), last)
        div = {}
        for out in DIV_OUTS:
            v = window(t, column(data, out), start=last[0], stop=last[1])[1]
            div[out] = (float(v.min()), float(v.max()))
        tw, di = window(t, column(data, "divi_p") - column(data, "divi_n"), start=last[0], stop=last[1])
        kvco = measure.kvco(f[1], (f[0] + f[2]) / 2, VTUNES[1] - VTUNES[0])
    except measure.MeasureError as e:
        raise TypicalError(f"{name}: {e}") from None
    bow = vobs[1] - (vobs[0] + vobs[2]) / 2
    drift = vobs[2] - vobs[0]
    where = f"(VOB {vobs[0]:.4f}, {vobs[1]:.4f}, {vobs[2]:.4f} V in the three readings)"
    if abs(bow) > abs(drift) / 2 + VOB_NOISE:
        raise TypicalError(f"{name}: VOB bows {bow * 1e3:+.2f} mV against {drift * 1e3:+.2f} mV of drift: "
                           f"the rail is not settling one way {where}")
    err = abs((f[2] - f[0]) * bow) / max(abs(drift), VOB_FLAT)
    err_pct = err / (kvco * (VTUNES[1] - VTUNES[0])) * 100
    if err_pct > VOB_MAX_ERR_PCT:
        raise TypicalError(f"{name}: VOB's bow ({bow * 1e3:+.2f} mV, through f's {(f[2] - f[0]) / 1e6:+.3f} MHz "
                           f"over its {drift * 1e3:+.2f} mV of drift) moves Kvco by about {err_pct:.1f} % "
                           f"(at most {VOB_MAX_ERR_PCT:g}): the rail had not settled {where}")
    return {"f": f, "kvco": kvco, "idd": idd, "vob": vobs[-1], "vob_bow": bow, "vob_err_pct": err_pct,
            "v_ibias": v_ibias,
            "div": div, "div_peak": float(np.max(np.abs(di)))}


def post_lines(code, r):
    """signoff's `name = number` lines of one code."""
    f_lo = (r["f"][0] + r["f"][2]) / 2
    lines = [f"f_mhz_code{code}_vt0p55 = {f_lo / 1e6:.6g}",
             f"f_mhz_code{code}_vt0p65 = {r['f'][1] / 1e6:.6g}",
             f"kvco_mhz_v_code{code} = {r['kvco'] / 1e6:.6g}",
             f"idd_ma_code{code} = {r['idd'] * 1e3:.6g}",
             f"vob_v_code{code} = {r['vob']:.6g}",
             f"vob_bow_mv_code{code} = {r['vob_bow'] * 1e3:.4g}",
             f"vob_kvco_err_pct_code{code} = {r['vob_err_pct']:.3g}",
             f"v_ibias_v_code{code} = {r['v_ibias']:.6g}",
             f"divi_peak_v_code{code} = {r['div_peak']:.6g}"]
    for out, (low, high) in r["div"].items():
        lines += [f"{out}_low_v_code{code} = {low:.6g}", f"{out}_high_v_code{code} = {high:.6g}"]
    return lines


def human_line(code, r):
    """One line with units for a person watching the main job."""
    f_lo = (r["f"][0] + r["f"][2]) / 2
    low = min(lo for lo, _ in r["div"].values())
    high = max(hi for _, hi in r["div"].values())
    return (f"code {code:2d}: f {f_lo / 1e6:.1f} MHz at VTUNE {VTUNES[0]:g} V, {r['f'][1] / 1e6:.1f} MHz at "
            f"{VTUNES[1]:g} V; Kvco {r['kvco'] / 1e6:.1f} MHz/V; supply {r['idd'] * 1e3:.2f} mA (VDD and IBIAS); "
            f"divider outputs {low:.2f} to {high:.2f} V; VOB {r['vob']:.3f} V")


def post(folder):
    """The typical bench's post script: every code's figures, or exit 1."""
    try:
        for code in CODES:
            print("\n".join(post_lines(code, reading(os.path.join(folder, f"typical_code{code}.txt")))))
    except TypicalError as e:
        print(f"error: typical: {e}", file=sys.stderr)
        return 1
    return 0


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def written(folder):
    """Codes whose file the deck has finished (its echo in run.log)."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        return set()
    with open(path, errors="replace") as f:
        return {int(c) for c in DONE.findall(f.read())}


def follow(folder, pid, poll=2.0, out=sys.stdout, clock=time.monotonic, sleep=time.sleep):
    """Print a line for each code as its file is written, until all have one or pid ends.
    Returns 0 when every code printed its line, 1 otherwise."""
    start, done, failed = clock(), set(), False
    while True:
        running = alive(pid)           # read before the folder, so that a last file is not missed
        for code in CODES:
            if code in done or code not in written(folder):
                continue
            done.add(code)
            minutes = (clock() - start) / 60
            try:
                text = human_line(code, reading(os.path.join(folder, f"typical_code{code}.txt")))
            except TypicalError as e:
                text, failed = f"code {code:2d}: FAILED: {e}", True
            print(f"[{minutes:5.1f} min] {text}", file=out, flush=True)
        if len(done) == len(CODES):
            return 1 if failed else 0
        if not running:
            missing = [c for c in CODES if c not in done]
            print(f"main job: no reading of code(s) {', '.join(map(str, missing))}: the run ended "
                  f"without writing them (see {os.path.join(folder, 'run.log')})", file=out, flush=True)
            return 1
        sleep(poll)


def printed(path, keys):
    """{key: float} of the `key = number` lines of a bench's post.log; every key must be there."""
    if not os.path.isfile(path):
        raise TypicalError(f"{path}: no such file")
    vals = {}
    with open(path) as f:
        for ln in f:
            m = LINE.match(ln)
            if m and m.group(1) in keys:
                try:
                    vals[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise TypicalError(f"{path}: {m.group(1)} = {m.group(2)!r} is not a number") from None
    missing = [k for k in keys if k not in vals]
    if missing:
        raise TypicalError(f"{path}: no value of {', '.join(missing)}")
    return vals


def compare(out_dir, corner="tt"):
    """Lines of the main job's Kvco beside the kvco bench's at KVCO_CODES, and whether all agree
    within KVCO_AGREE_PCT."""
    keys = [f"kvco_mhz_v_code{c}" for c in KVCO_CODES]
    main = printed(os.path.join(out_dir, "spec", "typical", corner, "post.log"), keys)
    bench = printed(os.path.join(out_dir, "spec", "kvco", corner, "post.log"), keys)
    lines = [f"Kvco at {corner}, the main job (from enable, VTUNE {VTUNES[0]:g} and {VTUNES[1]:g} V) "
             f"against the kvco bench (settled, the same VTUNEs), same tree and netlists:",
             "| code | main job (MHz/V) | kvco bench (MHz/V) | difference (%) |",
             "|---|---|---|---|"]
    ok = True
    for c, k in zip(KVCO_CODES, keys):
        diff = (main[k] / bench[k] - 1) * 100
        ok &= abs(diff) <= KVCO_AGREE_PCT
        lines.append(f"| {c} | {main[k]:.2f} | {bench[k]:.2f} | {diff:+.2f} |")
    lines.append(f"{'Within' if ok else 'NOT within'} {KVCO_AGREE_PCT:g} % at every code.")
    return lines, ok


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m nyatank.typical", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="what", required=True)
    sub.add_parser("post", help="the typical bench's post script (folder: $SIGNOFF_DIR)")
    f = sub.add_parser("follow", help="a line as each code's run ends")
    f.add_argument("folder", help="the typical bench's run folder (OUT/spec/typical/tt)")
    f.add_argument("--pid", type=int, required=True, help="signoff's process: stop when it ends")
    c = sub.add_parser("compare", help="Kvco beside the kvco bench's")
    c.add_argument("out", help="the folder of `signoff sim ... typical kvco --out OUT`")
    a = ap.parse_args(argv)
    if a.what == "post":
        return post(os.environ.get("SIGNOFF_DIR", "."))
    if a.what == "follow":
        return follow(a.folder, a.pid)
    try:
        lines, ok = compare(a.out)
    except TypicalError as e:
        print(f"main job: FAILED: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
