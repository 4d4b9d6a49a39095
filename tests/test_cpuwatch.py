"""nyatank.cpuwatch: /proc stat parsing, folder to bench and corner, the
table's sums, and a busy child whose CPU is known."""

import os
import sys

import pytest

from nyatank import cpuwatch as cw


def stat_line(utime, stime, ppid=45, name="ng spice"):
    # pid (comm) state ppid pgrp session tty tpgid flags minflt cminflt
    # majflt cmajflt utime stime ...
    return (f"123 ({name}) S {ppid} 1 1 0 -1 0 0 0 0 0 {utime} {stime} 0 0 20 0 1 0")


def test_parse_stat_user_plus_system():
    ppid, cpu = cw.parse_stat(stat_line(250, 50))
    assert ppid == 45
    assert cpu == pytest.approx(300 / cw.TICK)
    # a name with ')' and spaces, counted from the last ')'
    ppid, cpu = cw.parse_stat(stat_line(10, 0, ppid=7, name="a) b"))
    assert (ppid, cpu) == (7, pytest.approx(10 / cw.TICK))


@pytest.mark.parametrize("bad", ["", "123 (x S 1", "123 (x) S 1 2 3",
                                 stat_line("u", 1)])
def test_parse_stat_garbled_fails(bad):
    with pytest.raises(cw.CpuWatchError):
        cw.parse_stat(bad)


def test_bench_corner():
    root = "/w/build/signoff/nyatank/spec"
    assert cw.bench_corner(f"{root}/pn_code0/slow_cold_vtune_0.2/isf_runs") == \
        ("pn_code0", "slow_cold")
    assert cw.bench_corner(f"{root}/range/fast") == ("range", "fast")
    assert cw.bench_corner(f"{root}/divider/tt_sample_12") == ("divider", "tt samples")
    assert cw.bench_corner("/w/build/signoff/nyatank/drc") == ("other", "")


def test_table_sums_in_both_orders():
    root = "/w/build/signoff/n/spec"
    a = (30.0, f"{root}/kvco/tt")
    b = (10.0, f"{root}/kvco/tt_vtune_1.0")
    c = (5.0, f"{root}/range/slow")
    for readings in ({1: a, 2: b, 3: c}, {1: c, 2: b, 3: a}):
        t = cw.table(readings, 50.0, 60.0)
        assert "| kvco | 40 | 0 | 40 |" in t
        assert "| range | 0 | 5 | 5 |" in t
        assert "Sum of the readings: 45 CPU-s" in t
        assert "from the operating system): 50 CPU-s" in t


def test_busy_child_counted(tmp_path):
    folder = tmp_path / "build/signoff/n/spec/cpuwatch_test/tt"
    folder.mkdir(parents=True)
    out = tmp_path / "cpu.md"
    code = ("import os, time\nos.chdir(%r)\nt = time.process_time()\n"
            "while time.process_time() - t < 1.5: pass\n" % str(folder))
    rc = cw.main([str(out), "--", sys.executable, "-c", code])
    assert rc == 0
    text = out.read_text()
    row = [l for l in text.splitlines() if l.startswith("| cpuwatch_test |")][0]
    cpu = float(row.split("|")[2])
    assert 1.0 <= cpu <= 2.5          # 1.5 s less at most one sampling gap


def test_usage_error():
    with pytest.raises(SystemExit):
        cw.main(["out.md", "make"])
