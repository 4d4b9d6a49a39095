"""Known answers for the decode's code map (nyatank/codemap.py) and for the
post script of its truth-table bench (nyatank/post_decode.py)."""

import pytest

from nyatank import post_decode
import re
from pathlib import Path

from nyatank import codemap
from nyatank.codemap import OFF_BIAS, OUTPUTS, PORTS, controls

ROOT = Path(__file__).resolve().parent.parent


def test_ports_order_and_count():
    assert len(PORTS) == 85 and len(OUTPUTS) == 76 and len(set(PORTS)) == 85
    assert PORTS[:9] == ["CODE0", "CODE1", "CODE2", "CODE3", "CODE4", "CODE5", "VDD", "VSS", "VOB"]
    assert PORTS[9] == "BON1" and PORTS[16] == "BOFF1" and PORTS[23] == "LON0"
    assert PORTS[29:32] == ["SON10", "SON11", "SON12"]
    assert PORTS[50] == "SOFF10" and PORTS[-7] == "VOFF1"
    assert PORTS[-1] == "VOFF7" and PORTS[-14] == "VON1"


def test_code0_everything_in():
    c = controls(0)
    assert list(c) == OUTPUTS
    for name, v in c.items():
        assert v == (1 if "ON" in name and "OFF" not in name else 0), name


def test_code63_everything_out():
    for name, v in controls(63).items():
        assert v == (0 if "ON" in name and "OFF" not in name else 1), name


def test_code8_band1():
    c = controls(8)                      # B = 1, x = 0
    assert c["BON1"] == 0 and c["BOFF1"] == 1 and c["VON1"] == 0
    assert all(c[f"BON{k}"] == 1 for k in range(2, 8))
    assert all(c[f"SON1{j}"] == 0 and c[f"SOFF1{j}"] == 1 for j in range(3))
    assert all(c[f"SON{k}{j}"] == 1 for k in range(2, 8) for j in range(3))
    assert all(c[f"LON{j}"] == 1 for j in range(3))


def test_code_45_band5_x5():
    c = controls(45)                     # B = 5, x = 0b101
    assert [c[f"BON{k}"] for k in range(1, 8)] == [0, 0, 0, 0, 0, 1, 1]
    assert [c[f"LON{j}"] for j in range(3)] == [0, 1, 0]
    assert [c[f"SON6{j}"] for j in range(3)] == [0, 1, 0]
    assert [c[f"SON5{j}"] for j in range(3)] == [0, 0, 0]
    assert [c[f"VOFF{k}"] for k in range(1, 8)] == [1, 1, 1, 1, 1, 0, 0]


def test_thermometer_counts_bands():
    for code in range(64):
        c = controls(code)
        assert sum(c[f"BON{k}"] for k in range(1, 8)) == 7 - (code >> 3)


def test_complements():
    for code in range(64):
        c = controls(code)
        for k in range(1, 8):
            assert c[f"BON{k}"] + c[f"BOFF{k}"] == 1
            assert c[f"VON{k}"] == c[f"BON{k}"] and c[f"VOFF{k}"] == c[f"BOFF{k}"]
            for j in range(3):
                assert c[f"SON{k}{j}"] + c[f"SOFF{k}{j}"] == 1
        for j in range(3):
            assert c[f"LON{j}"] + c[f"LOFF{j}"] == 1


@pytest.mark.parametrize("bad", [-1, 64, 1.0, "3", None, True, False])
def test_garbled_code_raises(bad):
    with pytest.raises(ValueError):
        controls(bad)


# --- post_decode: synthetic tables with known answers

VDD = 1.2


def table(vdd=VDD, order=None, tweak=None, vob=None):
    """A wrdata-like table: t = 0 row, then one row per code; tweak(code, name, v) -> v.
    The off-bias outputs' 1 is at vob (0.69 vdd unless given)."""
    order = list(range(64)) if order is None else order
    vob = 0.69 * vdd if vob is None else vob
    names = (["time", "v(vdd)", "v(vob)"] + [f"v(c{b})" for b in range(6)]
             + [f"v({o.lower()})" for o in OUTPUTS])
    lines = [" ".join(names)]
    for n, code in enumerate([order[0]] + order):
        row = [n * 5e-9, vdd, vob] + [vdd * ((code >> b) & 1) for b in range(6)]
        want = controls(code)
        for o in OUTPUTS:
            v = (vob if o in OFF_BIAS else vdd) * want[o]
            row.append(tweak(code, o, v) if tweak else v)
        lines.append(" ".join(f"{x:.8e}" for x in row))
    return "\n".join(lines) + "\n"


def run(tmp_path, monkeypatch, text, vdd_env=None):
    if text is not None:
        (tmp_path / post_decode.FILE).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if vdd_env is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd_env)
    return post_decode.main()


def figures(out):
    return dict(ln.split(" = ") for ln in out.splitlines() if " = " in ln)


def test_good_table_gives_zero(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, table(), "1.2") == 0
    assert figures(capsys.readouterr().out) == {"decode_errors": "0", "decode_codes_checked": "64"}


def test_good_table_in_the_bench_order(tmp_path, monkeypatch, capsys):
    order = [c for i in range(32) for c in (i, 63 - i)]
    assert run(tmp_path, monkeypatch, table(order=order)) == 0
    assert figures(capsys.readouterr().out)["decode_errors"] == "0"


@pytest.mark.parametrize("code,name", [(0, "BON1"), (63, "SOFF72"), (40, "VOFF5"), (17, "LOFF0")])
def test_one_flipped_bit_gives_one(tmp_path, monkeypatch, capsys, code, name):
    top = 0.69 * VDD if name in OFF_BIAS else VDD
    flip = lambda c, o, v: (top - v) if (c, o) == (code, name) else v
    assert run(tmp_path, monkeypatch, table(tweak=flip)) == 0
    out = capsys.readouterr().out
    assert figures(out)["decode_errors"] == "1"
    assert f"code {code} {name}" in out


def test_swapped_polarity_pair_gives_two_per_code(tmp_path, monkeypatch, capsys):
    # BON3 and BOFF3 exchanged (a swapped net): wrong at every one of the 64 codes, twice
    swap = lambda c, o, v: ((0.69 * VDD if o == "BOFF3" else VDD) - v) if o in ("BON3", "BOFF3") else v
    run(tmp_path, monkeypatch, table(tweak=swap))
    assert figures(capsys.readouterr().out)["decode_errors"] == "128"


@pytest.mark.parametrize("frac,ok", [(0.95, True), (0.85, False), (0.5, False)])
def test_threshold_for_a_one(tmp_path, monkeypatch, capsys, frac, ok):
    weak = lambda c, o, v: frac * VDD if (c, o) == (9, "BON2") else v
    run(tmp_path, monkeypatch, table(tweak=weak))
    assert figures(capsys.readouterr().out)["decode_errors"] == ("0" if ok else "1")


@pytest.mark.parametrize("frac,ok", [(0.05, True), (0.15, False)])
def test_threshold_for_a_zero(tmp_path, monkeypatch, capsys, frac, ok):
    weak = lambda c, o, v: frac * VDD if (c, o) == (63, "BON2") else v
    run(tmp_path, monkeypatch, table(tweak=weak))
    assert figures(capsys.readouterr().out)["decode_errors"] == ("0" if ok else "1")


def test_thresholds_follow_the_supply(tmp_path, monkeypatch, capsys):
    # 1.0 V is a clean 1 at 1.08 V but not at 1.32 V
    high = lambda c, o, v: 1.0 if v > 0 else v
    assert run(tmp_path, monkeypatch, table(vdd=1.08, tweak=high)) == 0
    assert figures(capsys.readouterr().out)["decode_errors"] == "0"
    assert run(tmp_path, monkeypatch, table(vdd=1.32, tweak=high)) == 0
    assert int(figures(capsys.readouterr().out)["decode_errors"]) > 1000


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, None) != 0
    assert "decode_errors" not in capsys.readouterr().out


def test_truncated_file_fails(tmp_path, monkeypatch, capsys):
    lines = table().splitlines()
    assert run(tmp_path, monkeypatch, "\n".join(lines[:40]) + "\n") != 0       # rows missing
    assert run(tmp_path, monkeypatch, "\n".join(lines)[:-300]) != 0             # last row cut short
    assert "decode_errors" not in capsys.readouterr().out


@pytest.mark.parametrize("bad", ["", "time v(vdd)\n", "nonsense\n1 2 3\n"])
def test_garbled_file_fails(tmp_path, monkeypatch, bad):
    assert run(tmp_path, monkeypatch, bad) != 0


def test_unparsed_number_fails(tmp_path, monkeypatch):
    text = table().replace("1.20000000e+00", "1.2O", 1)
    assert run(tmp_path, monkeypatch, text) != 0


def test_nan_fails(tmp_path, monkeypatch):
    lines = table().splitlines()
    parts = lines[5].split()
    parts[20] = "nan"
    lines[5] = " ".join(parts)
    assert run(tmp_path, monkeypatch, "\n".join(lines) + "\n") != 0


def test_code_pin_between_rails_fails(tmp_path, monkeypatch):
    lines = table().splitlines()
    parts = lines[10].split()
    parts[4] = "6.0e-01"                      # v(c1) at vdd/2
    lines[10] = " ".join(parts)
    assert run(tmp_path, monkeypatch, "\n".join(lines) + "\n") != 0


def test_repeated_code_fails(tmp_path, monkeypatch):
    order = list(range(63)) + [5]
    assert run(tmp_path, monkeypatch, table(order=order)) != 0


def test_missing_output_column_fails(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, table().replace("v(son42)", "v(xyz)")) != 0


def test_wrong_supply_fails(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, table(vdd=1.2), "1.08") != 0


# --- off-bias outputs (design review L3)

def test_off_bias_outputs_are_the_bias_controls():
    assert set(OFF_BIAS) == {o for o in OUTPUTS if o.startswith(("BOFF", "LOFF", "SOFF"))}
    assert len(OFF_BIAS) == 7 + 3 + 21


def test_off_bias_one_is_judged_against_vob(tmp_path, monkeypatch, capsys):
    # an off-bias output at VDD (its driver on the wrong rail) is a 1 against VOB too,
    # but one at 0.5 VOB is not; a plain output at VOB (0.69 VDD) is not a 1
    at_vdd = lambda c, o, v: VDD if (o in OFF_BIAS and v > 0) else v
    assert run(tmp_path, monkeypatch, table(tweak=at_vdd)) == 0
    assert figures(capsys.readouterr().out)["decode_errors"] == "0"
    half = lambda c, o, v: 0.5 * v if (c, o) == (63, "SOFF72") else v
    run(tmp_path, monkeypatch, table(tweak=half))
    assert figures(capsys.readouterr().out)["decode_errors"] == "1"
    low = lambda c, o, v: 0.69 * VDD if (c, o) == (63, "VOFF7") else v
    run(tmp_path, monkeypatch, table(tweak=low))
    assert figures(capsys.readouterr().out)["decode_errors"] == "1"


@pytest.mark.parametrize("vob", [0.2, 1.3])
def test_off_bias_rail_out_of_range_fails(tmp_path, monkeypatch, vob):
    assert run(tmp_path, monkeypatch, table(vob=vob)) != 0


def test_missing_vob_column_fails(tmp_path, monkeypatch):
    text = "\n".join(" ".join(w for i, w in enumerate(ln.split()) if i != 2)
                     for ln in table().splitlines()) + "\n"
    assert run(tmp_path, monkeypatch, text) != 0


# --- the held-decode stand-in (design review L6, P4)

def test_masks_give_every_code_both_halves():
    for name in ("BON1", "SON52", "LOFF2", "VOFF7"):
        lo, hi = codemap.masks(name)
        for code in range(64):
            word, bit = (lo, code) if code < 32 else (hi, code - 32)
            assert (word >> bit) & 1 == controls(code)[name], (name, code)


def test_masks_known_values():
    assert codemap.masks("BON1") == (0xFF, 0)              # in at band 0 only
    assert codemap.masks("BOFF7") == (0, 0xFF000000)       # off at band 7 only
    assert codemap.masks("LON0") == (0x55555555, 0x55555555)


def test_driver_resistance():
    assert codemap.output_ohms("BON1") < codemap.output_ohms("BON4") < codemap.output_ohms("BON7")
    assert codemap.driver("SOFF11") == "inv_1_vob" and codemap.driver("SON12") == "nor2_2"
    with pytest.raises(ValueError):
        codemap.driver("VOB")


def _held_gain(text, name, code):
    """Evaluate the generated gain expression of output `name` at `code`."""
    m = re.search(rf"(?m)^E{name} h{name} VSS (\w+) VSS {{(.*)}}$", text)
    assert m, name
    expr = m.group(2).replace("floor", "math.floor").replace("pow", "math.pow")
    cond, rest = expr.split("?", 1)
    a, b = rest.split(" : ")
    import math
    env = {"math": math, "code": code}
    return m.group(1), eval(a if eval(cond, env) else b, env)


@pytest.mark.parametrize("name", ["BON1", "BOFF3", "SON21", "SOFF72", "LON2", "VON5", "VOFF1"])
def test_held_text_follows_the_map(name):
    text = codemap.held_spice()
    for code in range(64):
        rail, gain = _held_gain(text, name, code)
        assert gain == controls(code)[name], (name, code)
        assert rail == ("VOB" if name in OFF_BIAS else "VDD")


def test_committed_held_file_is_the_generators():
    assert (ROOT / "benches" / "decode_held.spice").read_text() == codemap.held_spice()
