"""The logic's benches (nyatank/logic.py): the reference map, the log parser
with known answers, and real Icarus runs of the RTL and of slipped copies."""

import re
from pathlib import Path

import pytest

from nyatank import logic, search
from nyatank.codemap import OUTPUTS, controls

ROOT = Path(__file__).resolve().parent.parent


# --- the reference map

def test_committed_map_is_the_generators():
    assert (ROOT / "tests" / "cases" / "decode_map.txt").read_text() == logic.map_text()


def test_map_has_64_words_of_82_bits_in_code_order():
    words = [ln for ln in logic.map_text().splitlines() if not ln.startswith("//")]
    assert len(words) == 64
    for c, w in enumerate(words):
        bits = w.replace("_", "")
        assert re.fullmatch(r"[01]{82}", bits)
        assert int(bits[:6], 2) == c
        assert [int(b) for b in bits[6:]] == [controls(c)[o] for o in OUTPUTS]


def test_map_known_lines():
    # code 0: every band, slice and LSB unit in; code 45 (band 5, x = 101):
    # T1..T5 = 1, T6 = T7 = 0; slices of bands 6, 7 on where x_j = 0 (j = 1)
    assert logic.map_line(0) == ("000000_1111111_0000000_111_000_" + "1" * 21 + "_" + "0" * 21
                                 + "_1111111_0000000")
    assert logic.map_line(45) == ("101101_0000011_1111100_010_101_" + "000" * 5 + "010010_"
                                  + "111" * 5 + "101101_0000011_1111100")


def test_write_map(tmp_path):
    assert logic.main(["--write-map", str(tmp_path / "m.txt")]) == 0
    assert (tmp_path / "m.txt").read_text() == logic.map_text()


# --- the parser, with known-answer logs

MAIN_OK = "RESULT nyatank_tb checks 5121 failures 0\nEND nyatank_tb\n"


def reset_log(failures=0, unknown=0, checks=312):
    fails = "".join(f"FAIL: reset sample 1: thing {i}\n" for i in range(min(failures, 20)))
    return (fails + f"RESULT nyatank_reset_tb checks {checks} failures {failures} unknown {unknown}\n"
            "END nyatank_reset_tb\n")


def test_parse_clean_main_log():
    r = logic.parse(MAIN_OK, "nyatank_tb")
    assert (r["checks"], r["failures"], r["notes"]) == (5121, 0, [])
    assert "unknown" not in r


def test_parse_counts_failures():
    log = "FAIL: a\nFAIL: b\nFAIL: c\nRESULT nyatank_tb checks 5121 failures 3\nEND nyatank_tb\n"
    r = logic.parse(log, "nyatank_tb")
    assert r["failures"] == 3 and r["notes"] == ["a", "b", "c"]


def test_parse_more_failures_than_shown():
    log = "FAIL: x\n" * 20 + "RESULT nyatank_tb checks 5121 failures 437\nEND nyatank_tb\n"
    assert logic.parse(log, "nyatank_tb")["failures"] == 437


@pytest.mark.parametrize("failures,unknown", [(2, 82), (82, 2), (0, 7)])
def test_parse_reset_log_keeps_failures_and_unknown_apart(failures, unknown):
    r = logic.parse(reset_log(failures, unknown), "nyatank_reset_tb")
    assert (r["failures"], r["unknown"]) == (failures, unknown)


@pytest.mark.parametrize("log", [
    "",                                                             # nothing
    "RESULT nyatank_tb checks 5121 failures 0\n",                   # no end marker
    "END nyatank_tb\n",                                             # no RESULT line
    "RESULT nyatank_tb checks 5121 failures 0\nEND nyatank_reset_tb\n",   # another bench's marker
    "RESULT nyatank_tb checks 5121 failures zero\nEND nyatank_tb\n",     # unparsed number
    "RESULT nyatank_tb checks 5121 failures 0\nEND nyatank_tb\nextra\n",  # after the marker
    "ERROR: t.sv:1: $readmemb: Unable to open m.txt\n" + MAIN_OK,         # a tool's message
    "RESULT nyatank_tb checks 5121 failures 0\nRESULT nyatank_tb checks 5121 failures 0\nEND nyatank_tb\n",
    "RESULT nyatank_tb checks 5120 failures 0\nEND nyatank_tb\n",   # a check short
    "RESULT nyatank_tb checks 0 failures 0\nEND nyatank_tb\n",      # a bench that checks nothing
    "RESULT nyatank_tb checks 5121 failures 2\nEND nyatank_tb\n",   # failures without their FAIL lines
    "FAIL: a\nRESULT nyatank_tb checks 5121 failures 0\nEND nyatank_tb\n",   # a FAIL line not counted
    "RESULT nyatank_tb checks 5121 failures 0\nFAIL: a\nEND nyatank_tb\n",   # FAIL after RESULT
    "RESULT nyatank_tb checks 5121 fail",                          # cut short
])
def test_parse_garbled_or_truncated_log_fails(log):
    with pytest.raises(logic.LogicError):
        logic.parse(log, "nyatank_tb")


def test_parse_reset_log_needs_its_unknown_count():
    with pytest.raises(logic.LogicError):
        logic.parse("RESULT nyatank_reset_tb checks 312 failures 0\nEND nyatank_reset_tb\n",
                    "nyatank_reset_tb")
    with pytest.raises(logic.LogicError):
        logic.parse(reset_log(checks=311), "nyatank_reset_tb")


# --- real runs (Icarus; under a second each)

def figures(out):
    return {k: int(v) for k, v in (ln.split(" = ") for ln in out.splitlines() if " = " in ln)}


def test_real_run_of_the_rtl(tmp_path, monkeypatch, capsys):
    # the search's bench on the project's curves and VHOLD, two targets only
    monkeypatch.setattr(search, "FIRST_MHZ", 2700)
    monkeypatch.setattr(search, "LAST_MHZ", 2701)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([]) == 0
    out = capsys.readouterr().out
    lines = out.splitlines()
    assert lines[-6:-4] == ["failures = 0", "unknown_after_reset = 0"]
    assert [ln.split(" = ")[0] for ln in lines[-4:]] == [
        "search_margin_low_mhz", "search_margin_high_mhz", "search_longest_us", "search_not_nearest"]
    assert all(ln.startswith("logic: ") for ln in lines[:-6])
    assert "RESULT nyatank_tb checks 5121 failures 0" in (tmp_path / "nyatank_tb.log").read_text()
    assert "unknown 0" in (tmp_path / "nyatank_reset_tb.log").read_text()
    assert (tmp_path / "nyatank_search_tb_tt_40000000.log").is_file()
    longest = float(lines[-2].split(" = ")[1])
    assert 9.0 < longest <= 13.35


def slipped(tmp_path, which, old, new):
    """The two RTL sources with one text replaced in `which` (0 ctrl, 1 decode)."""
    srcs = list(logic.RTL)
    text = srcs[which].read_text()
    assert old in text
    p = tmp_path / srcs[which].name
    p.write_text(text.replace(old, new))
    srcs[which] = p
    return srcs


def test_thermometer_slip_is_counted(tmp_path):
    # T3 taken as b2 alone (B >= 4): wrong at band 3 (codes 24..31) only; at each
    # code BON3 BOFF3 VON3 VOFF3 (4) and SON3j, SOFF3j where x_j = 0 (2 a zero
    # bit; 12 zero bits over x = 0..7): 8 * 4 + 2 * 12 = 56
    srcs = slipped(tmp_path, 1, "assign nb[3] = ~(b2 | (b1 & b0));", "assign nb[3] = ~b2;")
    fig, notes = logic.run(tmp_path, rtl=srcs, search_args=False)
    assert fig == {"failures": 56, "unknown_after_reset": 0}
    assert notes[0] == "nyatank_tb: code 24 output BON3: 1, expected 0"


def test_synchronous_reset_leaves_unknowns(tmp_path):
    # reset only on a clock edge: with clk idle the power-up X stays, all 6 code
    # bits and all 76 outputs at the first sample; the held reset with edges clears it
    srcs = slipped(tmp_path, 0, "@(posedge clk or negedge rst_n)", "@(posedge clk)")
    fig, _ = logic.run(tmp_path, rtl=srcs, search_args=False)
    assert fig["unknown_after_reset"] == 82
    assert fig["failures"] > 0


def test_load_strobe_ignored_is_counted(tmp_path):
    # loads on every edge: each of the 64 hold checks fails
    srcs = slipped(tmp_path, 0, "else if (load)", "else")
    fig, _ = logic.run(tmp_path, rtl=srcs, search_args=False)
    assert fig == {"failures": 64, "unknown_after_reset": 0}


def test_wrong_reset_value_is_counted(tmp_path):
    srcs = slipped(tmp_path, 0, "6'b100000;", "6'b000001;")
    fig, notes = logic.run(tmp_path, rtl=srcs, search_args=False)
    assert fig["failures"] > 0 and fig["unknown_after_reset"] == 0
    assert "reset: code 000001, expected 100000" in notes[0]


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    srcs = slipped(tmp_path, 1, "endmodule", "")
    with pytest.raises(logic.LogicError):
        logic.run(tmp_path, rtl=srcs, search_args=False)
    monkeypatch.setattr(logic, "RTL", srcs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([]) != 0
    assert " = " not in capsys.readouterr().out


def test_missing_icarus_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))           # no iverilog, no vvp
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) != 0
    assert " = " not in capsys.readouterr().out


def test_stale_or_missing_map_fails(tmp_path):
    stale = tmp_path / "map.txt"
    stale.write_text(logic.map_text().replace("000000_1111111", "000000_0111111"))
    with pytest.raises(logic.LogicError):
        logic.run(tmp_path, map_path=stale, search_args=False)
    with pytest.raises(logic.LogicError):
        logic.run(tmp_path, map_path=tmp_path / "none.txt", search_args=False)
