"""The band-select search's bench in Icarus: rtl/nyatank_search.sv against a VCO stub.

Called by nyatank/logic.py (`python3 -m nyatank.logic`). From the 64-code curve
files tests/cases/curves_<corner>.csv (nyatank/curves.py, `make curves`) it
writes, for each corner the stub stands for, the tank frequency of each code at
VTUNE = VHOLD (nyatank.curves.VHOLD_V; linear between the files' 0.05 V points)
as 64 hex words in Hz, then compiles rtl/tb/nyatank_search_tb.sv once a reference
frequency and runs it once a reference and stub corner, and reads every line.

The sweep: targets every 1 MHz from 2400 to 3000 MHz. The stub's corner is the
corner the search calibrates on; the margins are read on the curves of the
corner it then locks on (PAIRS: slow against slow_cold, the reverse, tt
against itself). By default each target gets three seeds, one at each
reference (seed 1 at 20 MHz, 2 at 40 MHz, 3 at 52 MHz): 601 x 3 searches a
pair, 5409 in all, within CI's time for this bench. `full=True` (`python3 -m
nyatank.logic --full`) runs every seed at every reference (16227 searches).

Figures (worst over every search):
  search_margin_low_mhz    target - f_lock(code, 0.2 V): room below the lock point
  search_margin_high_mhz   f_lock(code, 1.0 V) - target: room above it
  search_longest_us        start to done
  search_not_nearest       searches whose code is not the nearest code to the
                           target at VHOLD on the stub's curve (listed in the notes)
and the bench's own failed checks and unknown output bits, which logic.py adds to
its `failures` and `unknown_after_reset`.

A missing curve file or tool, a garbled line, a count of searches or checks
other than expected, or a search missing from the log raises SearchError.
"""

import concurrent.futures
import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "nyatank_ctrl.sv", ROOT / "rtl" / "nyatank_search.sv"]
TB = ROOT / "rtl" / "tb" / "nyatank_search_tb.sv"
CURVES_DIR = ROOT / "tests" / "cases"

REFS_HZ = (20_000_000, 40_000_000, 52_000_000)
PAIRS = (("slow", "slow_cold"), ("slow_cold", "slow"), ("tt", "tt"))   # (calibrate on, lock on)
SEEDS = 3
FIRST_MHZ, LAST_MHZ = 2400, 3000
V_LOW, V_HIGH = 0.20, 1.00
V_GRID = tuple(round(0.20 + 0.05 * k, 2) for k in range(17))

#: Checks of the bench (rtl/tb/nyatank_search_tb.sv: CASE_CHECKS, SEARCH_CHECKS).
CASE_CHECKS = 30
SEARCH_CHECKS = 11
SHOWN_FAILS = 20
WORKERS = 2                  # vvp processes at once


class SearchError(Exception):
    """The search's bench could not be built, run or read."""


# --- the curves

def read_curves(path):
    """{code: {vtune_v: f_hz}} from a curve file: '#' lines, the header
    'code,vtune_v,f_hz', then one row for each of 64 codes x 17 VTUNE points
    (0.20 to 1.00 V by 0.05 V), f in Hz. Anything else raises SearchError."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"curve file missing: {path}")
    lines = path.read_text().splitlines()
    k = 0
    while k < len(lines) and lines[k].startswith("#"):
        k += 1
    if k >= len(lines) or lines[k].strip() != "code,vtune_v,f_hz":
        raise SearchError(f"{path}: no header 'code,vtune_v,f_hz' after the comment lines")
    curves = {}
    for n, line in enumerate(lines[k + 1:], start=k + 2):
        parts = line.strip().split(",")
        if len(parts) != 3:
            raise SearchError(f"{path}:{n}: not 'code,vtune_v,f_hz': {line!r}")
        try:
            code, v, f = int(parts[0]), float(parts[1]), float(parts[2])
        except ValueError:
            raise SearchError(f"{path}:{n}: not numbers: {line!r}") from None
        v = round(v, 2)
        if not 0 <= code <= 63 or v not in V_GRID or abs(float(parts[1]) - v) > 1e-6:
            raise SearchError(f"{path}:{n}: code or VTUNE off the grid: {line!r}")
        if not math.isfinite(f) or f <= 0:
            raise SearchError(f"{path}:{n}: not a frequency: {line!r}")
        if v in curves.setdefault(code, {}):
            raise SearchError(f"{path}:{n}: code {code} at {v} V twice")
        curves[code][v] = f
    missing = [(c, v) for c in range(64) for v in V_GRID if v not in curves.get(c, {})]
    if missing:
        raise SearchError(f"{path}: {len(missing)} points missing, the first code {missing[0][0]} at {missing[0][1]} V")
    return curves


def f_at(curves, code, v):
    """Frequency (Hz) of a code at VTUNE v, linear between grid points."""
    if not V_LOW - 1e-9 <= v <= V_HIGH + 1e-9:
        raise SearchError(f"VTUNE {v} V outside {V_LOW} to {V_HIGH} V")
    k = min(int((v - V_LOW) / 0.05 + 1e-9), len(V_GRID) - 2)
    v0, v1 = V_GRID[k], V_GRID[k + 1]
    f0, f1 = curves[code][v0], curves[code][v1]
    return f0 + (f1 - f0) * (v - v0) / (v1 - v0)


def stub_words(curves, vhold):
    """The stub's 64 frequencies at VHOLD, in whole Hz (the bench reads these)."""
    words = [int(round(f_at(curves, c, vhold))) for c in range(64)]
    if any(not 0 < w < 2 ** 32 for w in words):
        raise SearchError("a frequency at VHOLD does not fit 32 bits")
    return words


def stub_text(curves, vhold, source):
    head = [f"// VCO stub of nyatank_search_tb: GENERATED by nyatank/search.py from {source}",
            f"// at VTUNE = VHOLD = {vhold} V; one word a code (code 0 first), the tank frequency in Hz, hex."]
    return "\n".join(head + [f"{w:08x}" for w in stub_words(curves, vhold)]) + "\n"


def vhold_v():
    """VHOLD, the one value for every corner (nyatank/curves.py)."""
    try:
        from nyatank.curves import VHOLD_V
    except ImportError as e:
        raise SearchError(f"no VHOLD_V in nyatank/curves.py ({e})") from None
    return float(VHOLD_V)


# --- Icarus

def _tool(name):
    path = shutil.which(name)
    if not path:
        raise SearchError(f"{name} is not on PATH")
    return path


def compile_tb(workdir, ref_hz, rtl=None):
    rtl = RTL if rtl is None else [Path(p) for p in rtl]
    for s in rtl + [TB]:
        if not Path(s).is_file():
            raise SearchError(f"source missing: {s}")
    out = Path(workdir) / f"nyatank_search_tb_{ref_hz}.vvp"
    comp = subprocess.run([_tool("iverilog"), "-g2012", "-o", str(out), "-s", "nyatank_search_tb",
                           f"-Pnyatank_search_tb.F_REF_HZ={ref_hz}"] + [str(s) for s in rtl + [TB]],
                          capture_output=True, text=True)
    if comp.returncode != 0 or not out.is_file():
        raise SearchError(f"iverilog failed on the search bench: {(comp.stderr or comp.stdout).strip()[:2000]}")
    if comp.stderr.strip():
        raise SearchError(f"iverilog warned on the search bench: {comp.stderr.strip()[:2000]}")
    return out


def run_tb(vvp_file, log_path, plusargs, timeout=1200):
    try:
        run = subprocess.run([_tool("vvp"), "-n", str(vvp_file)] + plusargs,
                             capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SearchError(f"{vvp_file.name} {' '.join(plusargs)}: no end after {timeout} s") from None
    Path(log_path).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SearchError(f"vvp exited {run.returncode}: {run.stderr.strip()[:2000]}")
    if run.stderr.strip():
        raise SearchError(f"vvp wrote to stderr: {run.stderr.strip()[:2000]}")
    return run.stdout


_SEARCH = re.compile(r"SEARCH (\S+) (\d+) (\d+) (\d+) (\d+) (\d+\.\d) ([1-4])")
_RESULT = re.compile(r"RESULT nyatank_search_tb checks (\d+) failures (\d+) unknown (\d+) searches (\d+)")


def parse(log, corner, ref_hz, first, last, seeds, cases):
    """Read one run's log. `seeds` is the list of seeds the run was given.

    Returns {'checks', 'failures', 'unknown', 'notes', 'searches': [(target_mhz,
    seed, code, time_ns, fine_windows)]}. Raises SearchError on any line it does
    not know, a missing or repeated search, a missing RESULT or end marker, or
    counts of searches or checks other than the run's."""
    lines = [ln.rstrip() for ln in log.splitlines() if ln.strip()]
    if not lines or lines[-1] != "END nyatank_search_tb":
        raise SearchError(f"{corner} at {ref_hz} Hz: the log lacks its end marker 'END nyatank_search_tb'")
    expected = [(t, s) for t in range(first, last + 1) for s in seeds]
    found, notes, result = [], [], None
    for ln in lines[:-1]:
        if result is not None:
            raise SearchError(f"{corner} at {ref_hz} Hz: a line after the RESULT line: {ln[:200]!r}")
        if ln.startswith("FAIL: "):
            notes.append(ln[6:])
            continue
        m = _SEARCH.fullmatch(ln)
        if m:
            if m.group(1) != corner or int(m.group(2)) != ref_hz:
                raise SearchError(f"{corner} at {ref_hz} Hz: a search of another run: {ln!r}")
            t, s, code, t_ns, fine = (int(m.group(3)), int(m.group(4)), int(m.group(5)),
                                      float(m.group(6)), int(m.group(7)))
            if len(found) >= len(expected) or (t, s) != expected[len(found)]:
                raise SearchError(f"{corner} at {ref_hz} Hz: search out of order or not asked for: {ln!r}")
            if not 0 <= code <= 63 or not t_ns > 0:
                raise SearchError(f"{corner} at {ref_hz} Hz: impossible search line: {ln!r}")
            found.append((t, s, code, t_ns, fine))
            continue
        m = _RESULT.fullmatch(ln)
        if m:
            result = [int(g) for g in m.groups()]
            continue
        raise SearchError(f"{corner} at {ref_hz} Hz: line not understood: {ln[:200]!r}")
    if result is None:
        raise SearchError(f"{corner} at {ref_hz} Hz: no RESULT line")
    checks, failures, unknown, searches = result
    if searches != len(expected) or len(found) != len(expected):
        raise SearchError(f"{corner} at {ref_hz} Hz: {len(found)} search lines and {searches} counted, "
                          f"{len(expected)} asked for")
    want = SEARCH_CHECKS * len(expected) + (CASE_CHECKS if cases else 0)
    if checks != want:
        raise SearchError(f"{corner} at {ref_hz} Hz: {checks} checks made, {want} expected")
    if failures > checks or len(notes) != min(failures, SHOWN_FAILS):
        raise SearchError(f"{corner} at {ref_hz} Hz: {len(notes)} FAIL lines for {failures} failures")
    return {"checks": checks, "failures": failures, "unknown": unknown, "notes": notes, "searches": found}


# --- the figures

def nearest_code(words, target_mhz):
    """The code whose frequency at VHOLD lies nearest the target (the lower on a tie)."""
    errors = [abs(w / 1e6 - target_mhz) for w in words]
    return errors.index(min(errors))


def figures(results, lock_curves, stub):
    """The figures from parsed runs. `results`: [(cal_corner, ref_hz, parsed)];
    `lock_curves`: {cal_corner: the lock corner's curves}; `stub`: {cal_corner:
    stub words}. Returns (figures, notes): a note for each calibration corner and
    reference (its worst margins, where they lie, and its longest search), then
    one for each search not at the nearest code."""
    worst = {}                       # (cal, ref) -> [low, high, longest], each (value, target, code, seed)
    not_nearest = []
    for cal, ref, parsed in results:
        lock = lock_curves[cal]
        for t, s, code, t_ns, _ in parsed["searches"]:
            here = [(t - f_at(lock, code, V_LOW) / 1e6, t, code, s),
                    (f_at(lock, code, V_HIGH) / 1e6 - t, t, code, s),
                    (-t_ns, t, code, s)]
            w = worst.setdefault((cal, ref), here)
            for k in range(3):
                w[k] = min(w[k], here[k])
            near = nearest_code(stub[cal], t)
            if code != near:
                not_nearest.append(f"{cal} {ref / 1e6:g} MHz target {t} MHz seed {s}: code {code}, nearest {near}")
    if not worst:
        raise SearchError("no search was run")
    found = {"search_margin_low_mhz": min(w[0][0] for w in worst.values()),
             "search_margin_high_mhz": min(w[1][0] for w in worst.values()),
             "search_longest_us": max(-w[2][0] for w in worst.values()) / 1000.0,
             "search_not_nearest": len(not_nearest)}

    def at(x):
        return f"(target {x[1]} MHz, code {x[2]}, seed {x[3]})"

    notes = [f"search {cal} at {ref / 1e6:g} MHz: worst margins {w[0][0]:.3f} MHz low {at(w[0])}, "
             f"{w[1][0]:.3f} MHz high {at(w[1])}; longest {-w[2][0] / 1000:.3f} us"
             for (cal, ref), w in sorted(worst.items())]
    notes += [f"search not at the nearest code: {n}" for n in not_nearest]
    return found, notes


def plan(full=False):
    """[(ref_hz, [seeds])]: by default seed k + 1 at REFS_HZ[k]; full: every seed at every reference."""
    if full:
        return [(ref, list(range(1, SEEDS + 1))) for ref in REFS_HZ]
    return [(ref, [k + 1]) for k, ref in enumerate(REFS_HZ)]


def run(workdir, curves_dir=None, vhold=None, full=False, first=None, last=None, rtl=None, pairs=None):
    """Run the search's bench in `workdir`; return (figures, failures, unknown, notes).
    Defaults: tests/cases, VHOLD_V, FIRST_MHZ to LAST_MHZ, PAIRS (read at the call)."""
    workdir = Path(workdir)
    first = FIRST_MHZ if first is None else first
    last = LAST_MHZ if last is None else last
    pairs = PAIRS if pairs is None else pairs
    curves_dir = CURVES_DIR if curves_dir is None else Path(curves_dir)
    vhold = vhold_v() if vhold is None else float(vhold)
    corners = sorted({c for pair in pairs for c in pair})
    curves = {c: read_curves(curves_dir / f"curves_{c}.csv") for c in corners}
    stub, stub_files = {}, {}
    for cal, _ in pairs:
        stub[cal] = stub_words(curves[cal], vhold)
        stub_files[cal] = workdir / f"stub_{cal}.hex"
        stub_files[cal].write_text(stub_text(curves[cal], vhold, f"curves_{cal}.csv"))
    jobs = []
    for ref, seeds in plan(full):
        vvp_file = compile_tb(workdir, ref, rtl)
        for cal, _ in pairs:
            jobs.append((cal, ref, seeds, 1, vvp_file))      # the cases in every run

    def one(job):
        cal, ref, seeds, cases, vvp_file = job
        args = [f"+freq={stub_files[cal]}", f"+corner={cal}", f"+first={first}", f"+last={last}",
                f"+seed={seeds[0]}", f"+seeds={len(seeds)}", f"+cases={cases}"]
        log = run_tb(vvp_file, workdir / f"nyatank_search_tb_{cal}_{ref}.log", args)
        return cal, ref, parse(log, cal, ref, first, last, seeds, cases)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, jobs))
    found, notes = figures(results, {cal: curves[lock] for cal, lock in pairs}, stub)
    failures = sum(r[2]["failures"] for r in results)
    unknown = sum(r[2]["unknown"] for r in results)
    fails = [f"nyatank_search_tb {cal} {ref / 1e6:g} MHz: {n}" for cal, ref, r in results for n in r["notes"]]
    return found, failures, unknown, fails + notes
