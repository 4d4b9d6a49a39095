"""The search's bench reader (nyatank/search.py): curve files, the stub's
words, the log parser and the figures with known answers, real Icarus runs on
a synthetic curve set whose margins are known, and a slipped RTL counted."""

from pathlib import Path

import pytest

from nyatank import search

ROOT = Path(__file__).resolve().parent.parent


# --- a synthetic curve set: f = F0 + STEP * code + SLOPE * (v - 0.2), in MHz

F0, STEP, SLOPE = 2300.0, 13.0, 30.0


def f_mhz(code, v, shift=0.0):
    return F0 + STEP * code + SLOPE * (v - 0.2) + shift


def curve_text(shift=0.0, drop=None, extra=None, header="code,vtune_v,f_hz"):
    lines = ["# synthetic curves for tests/test_search.py", header]
    for c in range(64):
        for v in search.V_GRID:
            if (c, v) == drop:
                continue
            lines.append(f"{c},{v:.2f},{f_mhz(c, v, shift) * 1e6:.1f}")
    if extra:
        lines.append(extra)
    return "\n".join(lines) + "\n"


def curve_dir(tmp_path, shifts=None):
    shifts = shifts or {}
    for corner in ("tt", "slow", "slow_cold"):
        (tmp_path / f"curves_{corner}.csv").write_text(curve_text(shifts.get(corner, 0.0)))
    return tmp_path


def test_read_and_interpolate_known_curve(tmp_path):
    p = tmp_path / "c.csv"
    p.write_text(curve_text())
    cur = search.read_curves(p)
    assert search.f_at(cur, 10, 0.20) == pytest.approx(f_mhz(10, 0.2) * 1e6)
    assert search.f_at(cur, 10, 0.62) == pytest.approx(f_mhz(10, 0.62) * 1e6, abs=1.0)   # between grid points
    assert search.f_at(cur, 63, 1.00) == pytest.approx(f_mhz(63, 1.0) * 1e6)
    with pytest.raises(search.SearchError):
        search.f_at(cur, 10, 1.05)
    words = search.stub_words(cur, 0.6)
    assert len(words) == 64 and words[0] == round(f_mhz(0, 0.6) * 1e6) and words[63] == round(f_mhz(63, 0.6) * 1e6)
    text = search.stub_text(cur, 0.6, "c.csv")
    assert [ln for ln in text.splitlines() if not ln.startswith("//")][5] == f"{words[5]:08x}"


def test_interpolation_is_linear_on_a_bent_curve(tmp_path):
    # f rising by 1 MHz from 0.60 to 0.65 V only: 0.62 V reads 0.4 MHz up
    lines = ["code,vtune_v,f_hz"]
    for c in range(64):
        for v in search.V_GRID:
            lines.append(f"{c},{v:.2f},{(2500e6 + (1e6 if v >= 0.65 else 0.0))}")
    p = tmp_path / "b.csv"
    p.write_text("\n".join(lines) + "\n")
    assert search.f_at(search.read_curves(p), 7, 0.62) == pytest.approx(2500.4e6)


@pytest.mark.parametrize("text", [
    curve_text(header="code,v,f"),                                   # wrong header
    curve_text(drop=(12, 0.55)),                                     # a point missing
    curve_text(extra="12,0.55,2500000000"),                          # a point twice
    curve_text(extra="64,0.55,2500000000"),                          # no code 64
    curve_text(extra="12,0.57,2500000000"),                          # off the grid
    curve_text(extra="12,0.55,-1"),                                  # not a frequency
    curve_text(extra="12,0.55,nan"),
    curve_text(extra="12,0.55"),                                     # short line
    curve_text(extra="twelve,0.55,2500000000"),                      # garbled
    "",                                                              # empty
])
def test_garbled_curve_file_fails(tmp_path, text):
    p = tmp_path / "c.csv"
    p.write_text(text)
    with pytest.raises(search.SearchError):
        search.read_curves(p)


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(search.SearchError):
        search.read_curves(tmp_path / "none.csv")
    with pytest.raises(search.SearchError):
        search.run(tmp_path, curves_dir=tmp_path, vhold=0.6, first=2500, last=2500)


# --- the log parser

def log(searches, corner="tt", ref=40000000, failures=0, unknown=0, cases=True, fails=None, checks=None):
    lines = [f"FAIL: {f}" for f in (fails or [])]
    lines += [f"SEARCH {corner} {ref} {t} {s} {code} {t_ns:.1f} {fine}" for t, s, code, t_ns, fine in searches]
    if checks is None:
        checks = search.SEARCH_CHECKS * len(searches) + (search.CASE_CHECKS if cases else 0)
    lines.append(f"RESULT nyatank_search_tb checks {checks} failures {failures} unknown {unknown} "
                 f"searches {len(searches)}")
    lines.append("END nyatank_search_tb")
    return "\n".join(lines) + "\n"


GOOD = [(2500, 2, 15, 9800.0, 2), (2501, 2, 15, 13125.0, 3)]


def test_parse_known_log():
    r = search.parse(log(GOOD), "tt", 40000000, 2500, 2501, [2], 1)
    assert r["searches"] == GOOD
    assert (r["failures"], r["unknown"], r["notes"]) == (0, 0, [])


def test_parse_keeps_failures_and_unknown_apart():
    r = search.parse(log(GOOD, failures=2, unknown=7, fails=["a", "b"]), "tt", 40000000, 2500, 2501, [2], 1)
    assert (r["failures"], r["unknown"], r["notes"]) == (2, 7, ["a", "b"])
    r = search.parse(log(GOOD, failures=7, unknown=2, fails=list("abcdefg")), "tt", 40000000, 2500, 2501, [2], 1)
    assert (r["failures"], r["unknown"]) == (7, 2)


@pytest.mark.parametrize("text", [
    "",                                                                      # nothing
    log(GOOD).replace("END nyatank_search_tb\n", ""),                        # no end marker
    log(GOOD).replace("RESULT", "RESULTS"),                                  # garbled RESULT
    log(GOOD[:1]),                                                           # a search missing
    log(list(reversed(GOOD))),                                               # out of order
    log(GOOD + [(2502, 2, 16, 9800.0, 2)]),                                  # one not asked for
    log(GOOD, corner="slow"),                                                # another run's
    log(GOOD, ref=20000000),
    log(GOOD, checks=5),                                                     # checks missing
    log(GOOD, cases=False),                                                  # the cases not run
    log(GOOD, failures=1),                                                   # a failure without its line
    log(GOOD, fails=["a"]),                                                  # a FAIL line not counted
    log(GOOD).replace("SEARCH tt 40000000 2500 2 15", "SEARCH tt 40000000 2500 2 64"),   # no code 64
    log(GOOD).replace("9800.0", "9800"),                                     # unparsed time
    "FATAL: no end after 1000 ns\n" + log(GOOD),                             # the watchdog
    log(GOOD).replace("END nyatank_search_tb\n", "END nyatank_search_tb\nextra\n"),
    log(GOOD).replace("RESULT", "SEARCH tt 40000000 2502 2 16 9800.0 2\nRESULT"),
])
def test_garbled_log_fails(text):
    with pytest.raises(search.SearchError):
        search.parse(text, "tt", 40000000, 2500, 2501, [2], 1)


# --- the figures

def synthetic_curves(shift=0.0):
    return {c: {v: f_mhz(c, v, shift) * 1e6 for v in search.V_GRID} for c in range(64)}


def test_figures_known_margins_both_orders():
    lock = synthetic_curves(shift=-2.0)           # the lock corner 2 MHz below the calibration corner
    stub = search.stub_words(synthetic_curves(), 0.6)
    # target 2507 at code 15 (2300 + 195 = 2495 at 0.2 V, 2519 at 1.0 V, 2 MHz lower when locked):
    #   low 2507 - 2493 = 14, high 2517 - 2507 = 10;
    # target 2514 at code 16: low 2514 - 2506 = 8, high 2530 - 2514 = 16
    a = {"searches": [(2507, 1, 15, 9000.0, 2)]}
    b = {"searches": [(2514, 1, 16, 13000.0, 3)]}
    for order in ([("tt", 20e6, a), ("tt", 40e6, b)], [("tt", 40e6, b), ("tt", 20e6, a)]):
        found, notes = search.figures(order, {"tt": lock}, {"tt": stub})
        assert found["search_margin_low_mhz"] == pytest.approx(8.0)
        assert found["search_margin_high_mhz"] == pytest.approx(10.0)
        assert found["search_longest_us"] == pytest.approx(13.0)
        assert found["search_not_nearest"] == 0
    assert "worst margins 8.000 MHz low (target 2514 MHz, code 16, seed 1)" in "\n".join(notes)


def test_figures_negative_margin_and_not_nearest():
    lock = synthetic_curves(shift=-20.0)           # locked 20 MHz lower
    stub = search.stub_words(synthetic_curves(), 0.6)
    # target 2507, code 16 (2520 at VHOLD; the nearest is code 15 at 2507):
    #   low 2507 - (2300 + 208 - 20) = 19, high (2300 + 208 + 24 - 20) - 2507 = 5
    # target 2481, code 13 (2481 at VHOLD, the nearest):
    #   low 2481 - (2300 + 169 - 20) = 32, high (2300 + 169 + 24 - 20) - 2481 = -8
    r = {"searches": [(2507, 3, 16, 9000.0, 2), (2481, 3, 13, 9000.0, 2)]}
    found, notes = search.figures([("slow", 52e6, r)], {"slow": lock}, {"slow": stub})
    assert found["search_not_nearest"] == 1
    assert found["search_margin_low_mhz"] == pytest.approx(19.0)
    assert found["search_margin_high_mhz"] == pytest.approx(-8.0)
    assert "search not at the nearest code: slow 52 MHz target 2507 MHz seed 3: code 16, nearest 15" in notes


def test_no_search_fails():
    with pytest.raises(search.SearchError):
        search.figures([], {}, {})


def test_plan():
    assert search.plan() == [(20_000_000, [1]), (40_000_000, [2]), (52_000_000, [3])]
    assert search.plan(full=True) == [(r, [1, 2, 3]) for r in search.REFS_HZ]


# --- real Icarus runs on the synthetic set (a few seconds)

def test_real_run_known_margins(tmp_path):
    # calibrate on tt (f at 0.6 V: 2312 + 13 code), lock on slow, 3 MHz lower.
    # Targets 2507 and 2520 lie on codes 15 and 16 at VHOLD: low margin
    # 2507 - (2495 - 3) = 15, high (2519 - 3) - 2507 = 9, the same at 2520.
    (tmp_path / "c").mkdir()
    d = curve_dir(tmp_path / "c", {"slow": -3.0})
    found, failures, unknown, notes = search.run(tmp_path, curves_dir=d, vhold=0.6, first=2507, last=2507,
                                                 pairs=(("tt", "slow"),))
    assert (failures, unknown) == (0, 0), notes
    assert found["search_margin_low_mhz"] == pytest.approx(15.0, abs=0.01)
    assert found["search_margin_high_mhz"] == pytest.approx(9.0, abs=0.01)
    assert found["search_not_nearest"] == 0
    assert 9.0 < found["search_longest_us"] <= 13.35
    assert len(list(tmp_path.glob("nyatank_search_tb_tt_*.log"))) == 3


def test_slipped_rtl_is_counted(tmp_path):
    # the walk's edge test dropped at the re-measure: from code 63 it steps to 0 (a wrap)
    src = search.RTL[1].read_text()
    old = "if (e == 0 || (e_neg ? code == 6'd63 : code == 6'd0) || MAX_FINE < 2) begin"
    assert old in src
    p = tmp_path / "nyatank_search.sv"
    p.write_text(src.replace(old, "if (e == 0 || MAX_FINE < 2) begin"))
    (tmp_path / "c").mkdir()
    d = curve_dir(tmp_path / "c")
    found, failures, unknown, notes = search.run(tmp_path, curves_dir=d, vhold=0.6, first=2507, last=2507,
                                                 pairs=(("tt", "tt"),), rtl=[search.RTL[0], p])
    assert failures >= 3                            # at each reference: the 3400 MHz case
    assert any("walk moves not by one (a wrap)" in n for n in notes)


def test_compile_error_and_missing_tool_fail(tmp_path, monkeypatch):
    (tmp_path / "c").mkdir()
    d = curve_dir(tmp_path / "c")
    p = tmp_path / "nyatank_search.sv"
    p.write_text(search.RTL[1].read_text().replace("endmodule", ""))
    with pytest.raises(search.SearchError):
        search.run(tmp_path, curves_dir=d, vhold=0.6, first=2507, last=2507, rtl=[search.RTL[0], p])
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(search.SearchError):
        search.run(tmp_path, curves_dir=d, vhold=0.6, first=2507, last=2507)
