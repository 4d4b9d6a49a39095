"""Known answers for the decode's code map (nyatank/codemap.py) and for the
post script of its truth-table bench (nyatank/post_decode.py)."""

import pytest

from nyatank import post_decode
from nyatank.codemap import OUTPUTS, PORTS, controls


def test_ports_order_and_count():
    assert len(PORTS) == 84 and len(OUTPUTS) == 76 and len(set(PORTS)) == 84
    assert PORTS[:8] == ["CODE0", "CODE1", "CODE2", "CODE3", "CODE4", "CODE5", "VDD", "VSS"]
    assert PORTS[8] == "BON1" and PORTS[15] == "BOFF1" and PORTS[22] == "LON0"
    assert PORTS[28:31] == ["SON10", "SON11", "SON12"]
    assert PORTS[49] == "SOFF10" and PORTS[-7] == "VOFF1"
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


def table(vdd=VDD, order=None, tweak=None):
    """A wrdata-like table: t = 0 row, then one row per code; tweak(code, name, v) -> v."""
    order = list(range(64)) if order is None else order
    names = ["time", "v(vdd)"] + [f"v(c{b})" for b in range(6)] + [f"v({o.lower()})" for o in OUTPUTS]
    lines = [" ".join(names)]
    for n, code in enumerate([order[0]] + order):
        row = [n * 5e-9, vdd] + [vdd * ((code >> b) & 1) for b in range(6)]
        want = controls(code)
        for o in OUTPUTS:
            v = vdd * want[o]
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
    flip = lambda c, o, v: (VDD - v) if (c, o) == (code, name) else v
    assert run(tmp_path, monkeypatch, table(tweak=flip)) == 0
    out = capsys.readouterr().out
    assert figures(out)["decode_errors"] == "1"
    assert f"code {code} {name}" in out


def test_swapped_polarity_pair_gives_two_per_code(tmp_path, monkeypatch, capsys):
    # BON3 and BOFF3 exchanged (a swapped net): wrong at every one of the 64 codes, twice
    swap = lambda c, o, v: (VDD - v) if o in ("BON3", "BOFF3") else v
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
    parts[3] = "6.0e-01"                      # v(c1) at vdd/2
    lines[10] = " ".join(parts)
    assert run(tmp_path, monkeypatch, "\n".join(lines) + "\n") != 0


def test_repeated_code_fails(tmp_path, monkeypatch):
    order = list(range(63)) + [5]
    assert run(tmp_path, monkeypatch, table(order=order)) != 0


def test_missing_output_column_fails(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, table().replace("v(son42)", "v(xyz)")) != 0


def test_wrong_supply_fails(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, table(vdd=1.2), "1.08") != 0
