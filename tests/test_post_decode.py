"""The transistor truth table's post script (nyatank/post_decode.py) against the
RTL decode's truth table (nyatank/rtl_truth.py): a wrong RTL output is counted.
(The code-map side has its known answers in tests/test_codemap.py.)"""

from pathlib import Path

import pytest

from nyatank import logic, post_decode, rtl_truth
from nyatank.codemap import OFF_BIAS, OUTPUTS, controls

VDD = 1.2


def good_table():
    """A wrdata-like transistor table that equals the code map at every code."""
    vob = 0.69 * VDD
    names = (["time", "v(vdd)", "v(vob)"] + [f"v(c{b})" for b in range(6)]
             + [f"v({o.lower()})" for o in OUTPUTS])
    lines = [" ".join(names)]
    for n, code in enumerate([0] + list(range(64))):
        want = controls(code)
        row = ([n * 10e-9, VDD, vob] + [VDD * ((code >> b) & 1) for b in range(6)]
               + [(vob if o in OFF_BIAS else VDD) * want[o] for o in OUTPUTS])
        lines.append(" ".join(f"{x:.8e}" for x in row))
    return "\n".join(lines) + "\n"


def map_table():
    return {c: {o: str(v) for o, v in controls(c).items()} for c in range(64)}


def run(tmp_path, monkeypatch, rtl=None):
    """post_decode.main() on the good transistor table; `rtl` replaces the RTL's table."""
    (tmp_path / post_decode.FILE).write_text(good_table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    if rtl is not None:
        monkeypatch.setattr(post_decode.rtl_truth, "table", lambda workdir=None: rtl)
    return post_decode.main()


def figures(out):
    return dict(ln.split(" = ") for ln in out.splitlines() if " = " in ln)


def test_rtl_table_equals_the_code_map():
    assert rtl_truth.table() == map_table()


def test_good_table_and_real_rtl_give_zero(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch) == 0
    assert figures(capsys.readouterr().out) == {"decode_errors": "0", "decode_codes_checked": "64"}
    assert (tmp_path / "decode_table_tb.log").is_file()      # the RTL ran in the run folder


@pytest.mark.parametrize("code,name,bit", [(40, "VOFF5", "0"), (0, "BON1", "0"), (63, "SOFF72", "x"),
                                           (17, "LOFF0", "z")])
def test_one_wrong_rtl_output_gives_one(tmp_path, monkeypatch, capsys, code, name, bit):
    rtl = map_table()
    if bit in "01":
        bit = str(1 - int(rtl[code][name]))
    rtl[code][name] = bit
    assert run(tmp_path, monkeypatch, rtl) == 0
    out = capsys.readouterr().out
    assert figures(out)["decode_errors"] == "1"
    assert f"code {code} {name}" in out and f"{bit} (RTL)" in out


def test_slipped_rtl_is_counted(tmp_path, monkeypatch, capsys):
    # the real RTL with T3 taken as b2 alone: 56 outputs wrong over codes 24..31
    # (tests/test_logic.py derives the 56); the transistor table equals the map
    text = rtl_truth.DECODE.read_text()
    old = "assign nb[3] = ~(b2 | (b1 & b0));"
    assert old in text
    bad = tmp_path / "nyatank_decode.sv"
    bad.write_text(text.replace(old, "assign nb[3] = ~b2;"))
    slipped = rtl_truth.table(decode=bad)
    assert run(tmp_path, monkeypatch, slipped) == 0
    assert figures(capsys.readouterr().out)["decode_errors"] == "56"


def test_rtl_table_missing_a_code_fails(tmp_path, monkeypatch, capsys):
    rtl = map_table()
    del rtl[33]
    assert run(tmp_path, monkeypatch, rtl) != 0
    assert "decode_errors" not in capsys.readouterr().out


def test_no_icarus_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run(tmp_path, monkeypatch) != 0
    assert "decode_errors" not in capsys.readouterr().out


# --- the table bench's log

def table_log(n=64, end=True):
    m = map_table()
    rows = [f"TABLE {c} " + "".join(m[c][o] for o in OUTPUTS) for c in range(n)]
    return "\n".join(rows + (["END decode_table_tb"] if end else [])) + "\n"


def test_parse_table_log():
    assert rtl_truth.parse(table_log()) == map_table()


@pytest.mark.parametrize("log", [
    table_log(end=False),                                  # no end marker
    table_log(n=63),                                       # a code short
    table_log().replace("TABLE 5 ", "TABLE 6 ", 1),        # out of order
    table_log().replace("TABLE 2 1", "TABLE 2 q", 1),      # a bad bit
    table_log().replace("TABLE 2 1", "TABLE 2 ", 1),       # 75 bits
    "garbage\n" + table_log(),
    "",
])
def test_garbled_table_log_fails(log):
    with pytest.raises(rtl_truth.RtlTruthError):
        rtl_truth.parse(log)
