"""CPU of each bench and corner of a sign-off run, read from /proc.

    python -m nyatank.cpuwatch OUT.md -- COMMAND ...

runs COMMAND (for example `make test`) and, every half second, reads the
user + system CPU time of it and each of its descendant processes from
/proc/PID/stat, with the process's working folder.  A process working in
build/signoff/NAME/spec/BENCH/FOLDER (or below it) counts to BENCH and to the
corner named by FOLDER without its '_vtune_X' suffix (mismatch samples,
CORNER_sample_N, to 'CORNER samples'); any other process counts
to 'other' (signoff itself, the builds, DRC, LVS and extraction, pytest).  A
process's figure is its last reading, so up to half a second of a process's
end is missed; the whole run's CPU is taken exactly from the operating
system's account of COMMAND's children (resource.getrusage) and printed
beside the sum of the readings.

OUT.md gets a table of CPU-seconds: one row a bench, one column a corner, the
row's sum and the wall time.  The exit code is COMMAND's.  Only processes
that COMMAND started are read; none is changed.
"""

import os
import re
import resource
import subprocess
import sys
import time

from nyatank.results import corner_of

SPEC = re.compile(r"/build/signoff/[^/]+/spec/([^/]+)/([^/]+)")
TICK = os.sysconf("SC_CLK_TCK")


class CpuWatchError(Exception):
    pass


def parse_stat(text):
    """(ppid, cpu seconds) from the text of /proc/PID/stat.  The command
    name (field 2) is in parentheses and may hold spaces, so the fields are
    counted from the last ')'."""
    end = text.rfind(")")
    if end < 0:
        raise CpuWatchError(f"not a /proc stat line: {text[:60]!r}")
    rest = text[end + 1:].split()
    if len(rest) < 13:
        raise CpuWatchError(f"stat line too short: {text[:60]!r}")
    try:
        ppid = int(rest[1])
        utime, stime = int(rest[11]), int(rest[12])
    except ValueError:
        raise CpuWatchError(f"stat fields not numbers: {text[:60]!r}") from None
    return ppid, (utime + stime) / TICK


def bench_corner(path):
    """(bench, corner) of a working folder, or ('other', '') outside the
    spec folders."""
    m = SPEC.search(path)
    if not m:
        return "other", ""
    return m.group(1), corner_of(m.group(2))


def snapshot(root_pid):
    """{pid: (cpu seconds, working folder)} of root_pid and its descendants."""
    parents, info = {}, {}
    for d in os.listdir("/proc"):
        if not d.isdigit():
            continue
        try:
            with open(f"/proc/{d}/stat") as f:
                ppid, cpu = parse_stat(f.read())
            cwd = os.readlink(f"/proc/{d}/cwd")
        except (OSError, CpuWatchError):
            continue                       # gone between listing and reading
        parents[int(d)] = ppid
        info[int(d)] = (cpu, cwd)
    out = {}
    for pid in info:
        p, seen = pid, 0
        while p in parents and p != root_pid and seen < 64:
            p, seen = parents[p], seen + 1
        if p == root_pid:
            out[pid] = info[pid]
    return out


def table(readings, total_cpu, wall):
    """Markdown table from {key: (cpu, cwd)}, key unique per process."""
    cells, corners = {}, []
    for cpu, cwd in readings.values():
        b, c = bench_corner(cwd)
        cells[(b, c)] = cells.get((b, c), 0.0) + cpu
        if c and c not in corners:
            corners.append(c)
    order = [c for c in ("tt", "slow", "fast", "slow_cold", "tt samples")
             if c in corners]
    order += sorted(c for c in corners if c not in order)
    benches = sorted({b for b, _ in cells if b != "other"}) + ["other"]
    lines = ["| bench | " + " | ".join(order) + " | sum |",
             "|---" * (len(order) + 2) + "|"]
    summed = 0.0
    for b in benches:
        row = [cells.get((b, c), 0.0) for c in order]
        s = sum(row) + cells.get((b, ""), 0.0)
        summed += s
        lines.append(f"| {b} | " + " | ".join(f"{v:.0f}" for v in row)
                     + f" | {s:.0f} |")
    lines += ["", f"Sum of the readings: {summed:.0f} CPU-s "
              f"({summed / 60:.1f} CPU-min). The run's CPU (user + system of "
              f"all its processes, from the operating system): {total_cpu:.0f}"
              f" CPU-s ({total_cpu / 60:.1f} CPU-min); wall {wall:.0f} s "
              f"({wall / 60:.1f} min)."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[1] != "--":
        raise SystemExit("usage: python -m nyatank.cpuwatch OUT.md -- COMMAND ...")
    out, cmd = argv[0], argv[2:]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    proc = subprocess.Popen(cmd)
    seen = {}
    while proc.poll() is None:
        for pid, (cpu, cwd) in snapshot(proc.pid).items():
            old = seen.get(pid)
            # a pid used again by a new process starts a new entry
            if old and (cpu < old[0] or old[1] != cwd):
                seen[(pid, time.monotonic())] = seen.pop(pid)
            seen[pid] = (cpu, cwd)
        time.sleep(0.5)
    wall = time.monotonic() - t0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = table(seen, total, wall)
    with open(out, "w") as f:
        f.write(f"Generated by nyatank/cpuwatch.py while running `{' '.join(cmd)}`"
                f" (exit {proc.returncode}).\n\n" + text)
    print(text, end="")
    return proc.returncode


if __name__ == "__main__":
    sys.exit(main())
