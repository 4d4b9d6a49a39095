"""Post scripts of the whole-IP benches: read the waveforms a deck wrote in
its run folder and print the bench's figures as `name = number` lines.

Run from the project's root as `python3 -m nyatank.post BENCH`; the folder is
$SIGNOFF_DIR (or the current folder). Every figure comes from nyatank.measure,
which refuses anything but a sustained oscillation (design review R8). A
missing file or a failed measurement prints no figure and exits non-zero.
"""

import math
import os
import re
import sys

import numpy as np

from nyatank import measure

KVCO_CODES = (0, 9, 18, 27, 36, 45, 54, 63)
BOUNDARY_CODES = tuple(c for k in range(1, 8) for c in (8 * k - 1, 8 * k))


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def tank(name):
    """(time, differential tank voltage, common mode) from a wrdata file."""
    data = measure.read_wrdata(os.path.join(folder(), name))
    p, n = column(data, "tank_p"), column(data, "tank_n")
    return data["time"], p - n, (p + n) / 2


def column(data, suffix):
    """The one column whose name ends in suffix (optionally inside v())."""
    found = [k for k in data if k.rstrip(")").endswith(suffix)]
    if len(found) != 1:
        raise measure.MeasureError(f"expected one column ending in {suffix}, found {found}")
    return data[found[0]]


def freq(name):
    t, vd, _ = tank(name)
    return measure.frequency(t, vd)


def say(name, value, fmt="{:.6g}"):
    print(f"{name} = {fmt.format(value)}")


def bench_range():
    say("f_code0_ghz", freq("range_code0.txt") / 1e9)
    say("f_code63_ghz", freq("range_code63.txt") / 1e9)


def reaches(t, stop, what):
    """Fail unless the run's time points reach stop (within a 50 ps last step)."""
    if t[-1] < stop - 50e-12:
        raise measure.MeasureError(f"{what} ends at {t[-1] * 1e9:.2f} ns, before {stop * 1e9:.1f} ns")


def window(t, *signals, start=None, stop=None):
    """The samples of t (and signals) with start <= t <= stop."""
    keep = np.ones(len(t), bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    return (t[keep],) + tuple(s[keep] for s in signals)


KVCO_VTUNES = (0.55, 0.65)  # kvco.sp: one run at each, Kvco = (f(0.65) - f(0.55)) / 0.1 V
KVCO_READ = 25e-9    # both runs read over the 20 periods before this (kvco.sp: within 0.4 % of
                     # the reading before 50 ns, tt to slow_cold, where before 15 ns it was up
                     # to 1.1 % high while the bank's switch nodes settle)
KVCO_LATER = (0, 63) # codes whose runs go on to a second reading
KVCO_READ_LATER = 35e-9


def kvco_reading(runs, stop):
    """Kvco (Hz/V) from the two runs {vtune: (t, vd)}, each read over the 20 periods before stop."""
    lo, hi = KVCO_VTUNES
    f = {}
    for v in KVCO_VTUNES:
        t, vd = runs[v]
        reaches(t, stop, f"the run at {v} V")
        f[v] = measure.frequency(*window(t, vd, stop=stop))
    return measure.kvco(f[hi], f[lo], hi - lo)


def bench_kvco():
    """Kvco at 0.6 V from one run at each VTUNE (kvco.sp); at codes 0 and 63 also read 10 ns
    later: the difference shows that the reading was settled (design review L5)."""
    values, settle = [], []
    for code in KVCO_CODES:
        runs, cms = {}, []
        for v in KVCO_VTUNES:
            t, vd, cm = tank(f"kvco_code{code}_v{v:.2f}.txt")
            runs[v] = (t, vd)
            cms.append(float(np.mean(window(t, cm, start=10e-9)[1])))
        k = kvco_reading(runs, KVCO_READ)
        values.append(k)
        say(f"kvco_mhz_v_code{code}", k / 1e6)
        if code in KVCO_LATER:
            k2 = kvco_reading(runs, KVCO_READ_LATER)
            say(f"kvco_later_mhz_v_code{code}", k2 / 1e6)
            settle.append(abs(k2 - k) / k * 100)
        say(f"vcm_v_code{code}", float(np.mean(cms)))
        # span over 0.2 to 1.0 V estimated from the slope at 0.6 V (design review R6)
        say(f"span_est_mhz_code{code}", 0.8 * k / 1e6)
    say("max_over_min", measure.max_over_min(values))
    say("settle_diff_pct", max(settle))


STEP_PAIRS = tuple((c, c + 1) for c in KVCO_CODES[:-1]) + ((62, 63),)
BOUNDARY_PAIRS = tuple((8 * k - 1, 8 * k) for k in range(1, 8))
STEP_CODES = tuple(sorted({c for pair in STEP_PAIRS + BOUNDARY_PAIRS for c in pair}))  # step.sp's runs


def bench_step():
    """Steps at 0.6 V (step.sp), each f(high) - f(low) of two held-code runs: at the eight codes
    f(n+1) - f(n) (code 63: f(63) - f(62)) and their max/min (row step_ratio); the seven
    band-boundary steps f(8k) - f(8k-1); and the max/min over all fifteen together (row
    boundary_step_ratio, design review D1). A step of zero or less gives no figure."""
    f = {code: freq(f"step_code{code}.txt") for code in STEP_CODES}
    steps = []
    for low, high in STEP_PAIRS:
        step = measure.steps([f[low], f[high]])[0]
        steps.append(step)
        say(f"step_mhz_code{high if high == 63 else low}", step / 1e6)
    boundary = []
    for k, (low, high) in enumerate(BOUNDARY_PAIRS, start=1):
        step = measure.steps([f[low], f[high]])[0]
        boundary.append(step)
        say(f"step_mhz_boundary{k}", step / 1e6)
    say("max_over_min", measure.max_over_min(steps))
    say("boundary_max_over_min", measure.max_over_min(boundary))
    say("all_max_over_min", measure.max_over_min(steps + boundary))


def log_value(name):
    """A value that the deck printed as 'name = number' in run.log."""
    path = os.path.join(folder(), "run.log")
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no such file")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", open(path).read())
    if not found:
        raise measure.MeasureError(f"run.log: no value of {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise measure.MeasureError(f"run.log: {name} = {found[-1]!r} is not a number") from None
    if not value > 0:
        raise measure.MeasureError(f"run.log: {name} = {value} is not positive")
    return value


T_ENABLE = 2e-9   # startup.sp and chain.sp: EN's source edge


def last_periods_mean(t, vd, v, periods=20):
    """Mean of v over the last `periods` whole periods of the sustained vd."""
    measure.sustained(t, vd, periods)
    tz = measure.crossings(t, vd)[-(periods + 1):]
    tw, vw = window(t, v, start=tz[0], stop=tz[-1])
    return float(np.trapezoid(vw, tw) / (tw[-1] - tw[0]))


SLOW_NODE_READ = 60e-9   # startup.sp: VGT is read over the 20 periods before this in the run from enable
SETTLE_VTUNE = 1.0       # startup.sp: at this VTUNE alone the run from enable goes on to T_ENABLE + 100 ns
SETTLE_READS = (60e-9, 100e-9)   # the frequency is read over the 20 periods before these times after EN's edge


def run_vtune():
    """The run's VTUNE (V), from SIGNOFF_VTUNE, which signoff sets for every run of a bench
    whose rows give `at = {vtune = [...]}`."""
    text = os.environ.get("SIGNOFF_VTUNE", "").strip()
    try:
        return float(text)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_VTUNE = {text!r}: the run's VTUNE is not known") from None


def bench_startup():
    """t90 from enable against the settled enabled state's amplitude, the slow
    node VGT's error before 60 ns in the run from enable, and at VTUNE = 1.0 V
    the frequency's error 60 and 100 ns after EN's edge against the settled
    run's frequency (startup.sp; design review D3)."""
    seed = log_value("vn_tank") * math.sqrt(2)   # rms to peak of the seeded noise
    say("seed_peak_uv", seed * 1e6)
    settle = abs(run_vtune() - SETTLE_VTUNE) < 1e-6
    errors, f_errors = [], {read: [] for read in SETTLE_READS}
    for code in (0, 63):
        data = measure.read_wrdata(os.path.join(folder(), f"startup_settled_code{code}.txt"))
        ts, vds = data["time"], column(data, "tank_p") - column(data, "tank_n")
        final = measure.sustained(ts, vds)
        f_settled = measure.frequency(ts, vds)
        vgt_settled = last_periods_mean(ts, vds, column(data, "vgt"))
        data = measure.read_wrdata(os.path.join(folder(), f"startup_code{code}.txt"))
        t, vd = data["time"], column(data, "tank_p") - column(data, "tank_n")
        say(f"amp_settled_code{code}_v", final)
        say(f"t90_code{code}_ns", measure.t90(t, vd, T_ENABLE, seed, final=final) * 1e9)
        reaches(t, SLOW_NODE_READ, f"startup_code{code}.txt")
        tw, vdw, vgt = window(t, vd, column(data, "vgt"), stop=SLOW_NODE_READ)
        err = last_periods_mean(tw, vdw, vgt) - vgt_settled
        say(f"vgt_err_mv_code{code}", err * 1e3)
        errors.append(abs(err))
        if settle:
            say(f"f_settled_mhz_code{code}", f_settled / 1e6)
            for read in SETTLE_READS:
                stop = T_ENABLE + read
                reaches(t, stop, f"startup_code{code}.txt")
                f_err = measure.frequency(*window(t, vd, stop=stop)) - f_settled
                say(f"f_err_{read * 1e9:.0f}ns_mhz_code{code}", f_err / 1e6)
                f_errors[read].append(abs(f_err))
    say("slow_node_err_mv", max(errors) * 1e3)
    if settle:
        for read in SETTLE_READS:
            say(f"settle_err_{read * 1e9:.0f}ns_mhz", max(f_errors[read]) / 1e6)


def divider_ratios(code):
    """(t, tank, I and Q outputs) of divider_codeN.txt, after checking that both outputs run at
    exactly half the tank's frequency (1.99 to 2.01) over the same window."""
    data = measure.read_wrdata(os.path.join(folder(), f"divider_code{code}.txt"))
    t = data["time"]
    tp, tn = column(data, "tank_p"), column(data, "tank_n")
    ip, in_ = column(data, "divi_p"), column(data, "divi_n")
    qp, qn = column(data, "divq_p"), column(data, "divq_n")
    r_i = measure.ratio(t, tp - tn, ip - in_)
    r_q = measure.ratio(t, tp - tn, qp - qn)
    say(f"ratio_code{code}", r_i)
    say(f"ratio_q_code{code}", r_q)
    for name, r in (("DIVI", r_i), ("DIVQ", r_q)):
        if not 1.99 <= r <= 2.01:
            raise measure.MeasureError(f"code {code}: f_tank/f_{name} = {r:.4f}: the divider does not divide by 2")
    return t, tp, tn, ip, in_, qp, qn


def run_seed():
    """The run's random seed: SIGNOFF_SEED (empty counts as unset), which must agree with the deck's `.option seed=`
    (run.sp in the run folder) where the deck gives one. Written to seed.txt in the run folder
    so that each mismatch sample names its seed beside its waveforms."""
    env = os.environ.get("SIGNOFF_SEED", "").strip() or None     # set but empty: not given
    deck = os.path.join(folder(), "run.sp")
    found = []
    if os.path.isfile(deck):
        found = re.findall(r"(?im)^\s*\.options?\b.*\bseed\s*=\s*(\d+)", open(deck).read())
    if env is None and not found:
        raise measure.MeasureError("no seed: SIGNOFF_SEED is unset and run.sp gives none")
    if env is not None and not env.strip().isdigit():
        raise measure.MeasureError(f"SIGNOFF_SEED = {env!r} is not a whole number")
    seed = int(env) if env is not None else int(found[-1])
    if found and int(found[-1]) != seed:
        raise measure.MeasureError(f"SIGNOFF_SEED {seed} but run.sp has seed={found[-1]}")
    with open(os.path.join(folder(), "seed.txt"), "w") as f:
        f.write(f"{seed}\n")
    return seed


def bench_divider():
    """Duty of DIVI and DIVQ at code 63, printed only when the divider divides by 2; the tank's
    asymmetry and the run's seed (each mismatch sample's, in seed.txt too)."""
    say("seed", run_seed(), "{:d}")
    t, tp, tn, ip, in_, qp, qn = divider_ratios(63)
    duty_i, duty_q = measure.duty(t, ip, in_), measure.duty(t, qp, qn)
    say("duty_i_pct", duty_i)
    say("duty_q_pct", duty_q)
    say("duty_pct", max((duty_i, duty_q), key=lambda d: abs(d - 50)))
    say("tank_asym_pct", tank_asymmetry(t, tp, tn))


def bench_divider_low():
    """The ratio at code 0, VTUNE = 0.2 V (divider_low.sp)."""
    divider_ratios(0)


def tank_asymmetry(t, vp, vn):
    """Amplitude of TANK_P less that of TANK_N over the last 20 periods, % of their mean."""
    measure.sustained(t, vp - vn)
    tz = measure.crossings(t, vp - vn)[-21:]
    t, vp, vn = window(t, vp, vn, start=tz[0], stop=tz[-1])
    amp_p, amp_n = (vp.max() - vp.min()) / 2, (vn.max() - vn.min()) / 2
    return 100 * (amp_p - amp_n) / ((amp_p + amp_n) / 2)


IBIAS_A = 100e-6  # the bench current into IBIAS (ip_harness.spice)


def bench_current():
    """VDD current plus IBIAS, averaged over the last 20 whole tank periods; worst of codes 0, 63."""
    worst = []
    for code in (0, 63):
        data = measure.read_wrdata(os.path.join(folder(), f"current_code{code}.txt"))
        t = data["time"]
        vd = column(data, "tank_p") - column(data, "tank_n")
        idd = supply_current(t, vd, vdd_column(data, f"current_code{code}.txt"))
        say(f"idd_code{code}_ma", idd * 1e3)
        worst.append(idd)
    say("idd_ma", max(worst) * 1e3)


CHAIN_READ = 55e-9   # chain.sp: the code steps at 35 ns; the bank has settled 20 ns later


def bench_chain():
    """f_tank / f_DIVI after the code step 31 -> 32 at 35 ns and 20 ns of settling."""
    data = measure.read_wrdata(os.path.join(folder(), "chain.txt"))
    t = data["time"]
    vd = column(data, "tank_p") - column(data, "tank_n")
    vdiv = column(data, "divi_p") - column(data, "divi_n")
    t, vd, vdiv = window(t, vd, vdiv, start=CHAIN_READ)
    say("f_tank_ghz", measure.frequency(t, vd) / 1e9)
    say("division_ratio", measure.ratio(t, vd, vdiv))


WALK_CODES = BOUNDARY_CODES
WALK_FIRST, WALK_HOLD = 20e-9, 50e-9       # band_walk.sp: each run's code step, and the hold after it
WALK_NODES = ("u1_a", "l2_a", "s20_a", "s70_a")


def bench_band_walk():
    """The fourteen codes 7 8 15 16 ... 55 56 in order, one run a boundary
    (band_walk.sp): code 8k-1 read over its last 11 ns before the step at 20
    ns, code 8k over the last 11 ns of its 50 ns hold; the steps counted over
    the fourteen in order. The switch nodes' time constants at 7 -> 8."""
    freqs, first = [], None
    for low in WALK_CODES[::2]:
        data = measure.read_wrdata(os.path.join(folder(), f"band_walk_code{low}.txt"))
        t = data["time"]
        vd = column(data, "tank_p") - column(data, "tank_n")
        for code, end in ((low, WALK_FIRST), (low + 1, WALK_FIRST + WALK_HOLD)):
            reaches(t, end, f"band_walk_code{low}.txt")
            f = measure.frequency(*window(t, vd, start=end - 11e-9, stop=end))
            freqs.append(f)
            say(f"f_mhz_code{code}", f / 1e6)
        first = first or data
    steps = measure.steps(freqs, allow_nonrising=True)
    say("nonrising_steps", sum(1 for s in steps if s <= 0))
    # switch-node time constants at the 7 -> 8 change (at 20 ns)
    t = first["time"]
    period = 1 / freqs[0]
    taus = []
    for node in WALK_NODES:
        tau = settling_tau(t, column(first, node), WALK_FIRST + 0.1e-9, period, WALK_FIRST + WALK_HOLD)
        say(f"tau_{node[:-2]}_ns", tau * 1e9)
        taus.append(tau)
    say("tau_slowest_ns", max(taus) * 1e9)
    # design review R2: each code is held >= 5 tau of the slowest switch node plus 20 periods
    needed = 5 * max(taus) + 20 / min(freqs)
    if WALK_HOLD < needed:
        raise measure.MeasureError(f"each code is held {WALK_HOLD * 1e9:.1f} ns, under 5 tau + 20 periods = "
                                   f"{needed * 1e9:.1f} ns: the walk reads unsettled codes")


def settling_tau(t, v, t_step, period, t_end):
    """Time from t_step until the node's mean over one tank period has made 63.2% of its change
    from its mean over the period before t_step to its mean over the last 5 ns before t_end."""
    grid = np.arange(t_step - 2 * period, t_end, period / 20)
    vg = np.interp(grid, t, v)
    n = 20
    mean = np.convolve(vg, np.ones(n) / n, mode="valid")   # mean over one period, ending at grid[n-1:]
    tm = grid[n - 1:]
    before = float(np.interp(t_step, tm, mean))
    after = float(np.mean(mean[tm >= t_end - 5e-9]))
    if abs(after - before) < 0.2:
        raise measure.MeasureError(f"switch node moved only {after - before:.3f} V: it did not switch")
    target = before + 0.632 * (after - before)
    crossed = np.nonzero((mean - target) * np.sign(after - before) >= 0)[0]
    crossed = crossed[tm[crossed] > t_step]
    if not len(crossed):
        raise measure.MeasureError("switch node never reached 63% of its change")
    return float(tm[crossed[0]] - t_step)


def supply_current(t, vd, i_vdd):
    """VDD current plus IBIAS (A), averaged over the last 20 whole tank periods of a sustained run."""
    measure.sustained(t, vd)
    tz = measure.crossings(t, vd)[-21:]
    tw, i = window(t, i_vdd, start=tz[0], stop=tz[-1])
    return -np.trapezoid(i, tw) / (tw[-1] - tw[0]) + IBIAS_A


def vdd_column(data, name):
    supply = [k for k in data if k in ("i(vdd)", "vdd#branch")]
    if len(supply) != 1:
        raise measure.MeasureError(f"{name}: no single VDD current column in {list(data)}")
    return data[supply[0]]


HELD_CODES = (0, 27, 63)    # held_check.sp


def bench_held_check():
    """Frequency with the transistor decode and with the held decode, side by side in one run,
    at codes 0, 27 and 63; the largest difference in percent (design review L6, P4)."""
    worst = []
    for code in HELD_CODES:
        data = measure.read_wrdata(os.path.join(folder(), f"held_code{code}.txt"))
        t = data["time"]
        full = [k for k in data if "xdut" in k]
        held = [k for k in data if "xhld" in k]
        if len(full) != 2 or len(held) != 2:
            raise measure.MeasureError(f"held_code{code}.txt: columns {list(data)}")
        f_full = measure.frequency(t, data["v(xdut.xana.tank_p)"] - data["v(xdut.xana.tank_n)"])
        f_held = measure.frequency(t, data["v(xhld.tank_p)"] - data["v(xhld.tank_n)"])
        say(f"f_mhz_code{code}_decode", f_full / 1e6)
        say(f"f_mhz_code{code}_held", f_held / 1e6)
        worst.append(abs(f_held - f_full) / f_full * 100)
    say("max_diff_pct", max(worst))


BENCHES = {"range": bench_range, "kvco": bench_kvco, "step": bench_step,
           "startup": bench_startup,
           "divider": bench_divider, "divider_low": bench_divider_low, "current": bench_current, "chain": bench_chain,
           "band_walk": bench_band_walk, "held_check": bench_held_check}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m nyatank.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except measure.MeasureError as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
