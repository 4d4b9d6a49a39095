"""Tests of the 64-code curve files and the VHOLD calculation (nyatank/curves.py):
a known tank, curves whose margins and best VHOLD are written here by hand,
and missing or garbled inputs, which must fail."""

import math
import os

import numpy as np
import pytest

from nyatank import blocks, codemap, curves, model

L = 1.2e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")


# ------------------------------------------------------------------ a known tank

def lossless_blocks(slope=50e-15):
    """A lossless tank: core 1 pF, bank 500 fF with every element out and 10 fF
    for each element in, main varactor 200 fF falling by `slope` per volt."""
    amps, vts = (0.5, 1.5), (0.2, 0.6, 1.0)
    t1 = lambda v: model.Table(amps, [v, v])                           # noqa: E731
    t2 = lambda v: model.Table(amps, [[v] * 3, [v] * 3], vts)          # noqa: E731
    return model.Blocks(
        coil=model.Coil(L, 0.0, 1e12), core_c=t1(1e-12),
        core_g=model.Table(amps, [-4e-3, 6e-3]),
        bank_c_out=500e-15, bank_g_out=0.0,
        elem_dc={e: 10e-15 for e in blocks.ELEMENTS}, elem_dg={e: 0.0 for e in blocks.ELEMENTS},
        main_c=model.Table(amps, [[200e-15 - slope * v for v in vts]] * 2, vts), main_g=t2(0.0),
        tune_c={k: t2(0.0) for k in codemap.BANDS}, tune_g={k: t2(0.0) for k in codemap.BANDS},
        park_c={k: t1(0.0) for k in codemap.BANDS}, park_g={k: t1(0.0) for k in codemap.BANDS})


def thomson(c_f):
    return 1 / (2 * math.pi * math.sqrt(L * c_f))


def test_known_tank_gives_its_curve():
    m = model.Model(lossless_blocks())
    text = curves.format_curves(curves.rows_of(m.f), ["a test tank"])
    lines = text.splitlines()
    assert lines[0] == "# a test tank" and lines[1] == "code,vtune_v,f_hz"
    assert len(lines) == 2 + 64 * 17
    assert lines[2].startswith("0,0.20,") and lines[-1].startswith("63,1.00,")
    f = curves.parse_curves(text)
    assert f.shape == (64, 17)
    # code 63 (every element out) at 0.25 V; code 0 (31 elements in) at 0.95 V
    assert f[63, 1] == pytest.approx(thomson(1.7e-12 - 50e-15 * 0.25), abs=1.0)
    assert f[0, 15] == pytest.approx(thomson(1.7e-12 + 310e-15 - 50e-15 * 0.95), abs=1.0)
    # rising with VTUNE; code 0 (every element in) lowest, 63 highest
    assert np.all(np.diff(f, axis=1) > 0)
    assert f[:, 8].argmin() == 0 and f[:, 8].argmax() == 63


def test_curves_keep_seven_significant_digits():
    text = curves.format_curves([(0, 0.2, 2.4012345678e9)], [])
    assert text.splitlines()[1] == "0,0.20,2401234568"


# ------------------------------------------------------------------ the bench's failures

def bench_env(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f'.include "{os.path.join(blocks.ROOT, "spice", "coil.spice")}"\n')
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def test_missing_block_run_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    # ngspice "runs" but leaves no output: the core block run's data is missing
    monkeypatch.setattr(blocks, "run_ngspice", lambda folder, name, text, timeout_s=0: "")
    assert curves.bench() == 1
    assert "FAILED" in capsys.readouterr().err
    assert not (tmp_path / "curves_tt.csv").exists()


def test_failed_ngspice_or_missing_env_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)

    def broken(folder, name, text, timeout_s=0):
        raise blocks.BlockError(f"{name}: ngspice failed (1)")
    monkeypatch.setattr(blocks, "run_ngspice", broken)
    assert curves.bench() == 1
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert curves.bench() == 1
    assert capsys.readouterr().err.count("FAILED") == 2


# ------------------------------------------------------------------ garbled files

def good_text():
    return curves.format_curves(
        curves.rows_of(lambda c, v: 2.3e9 + 10e6 * c + 30e6 * v), ["test"])


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("code,vtune_v,f_hz", "code,vtune,f"), "first line"),
    (lambda t: "\n".join(t.splitlines()[:-1]) + "\n", "missing"),
    (lambda t: t + "63,1.00,3000000000\n", "twice"),
    (lambda t: t.replace("\n5,0.40,", "\n5,0.40,x", 1), "unparsed"),
    (lambda t: t.replace("\n5,0.40,", "\n5,0.42,", 1), "off the grid"),
    (lambda t: t.replace("\n5,0.40,", "\n64,0.40,", 1), "off the grid"),
    (lambda t: t.replace("\n5,0.40,", "\n5,0.40,-", 1), "f = "),
    (lambda t: t.replace("\n5,0.40,", "\n5,0.40,1,", 1), "unparsed"),
    (lambda t: "", "first line"),
])
def test_garbled_file_fails(edit, match):
    curves.parse_curves(good_text())
    with pytest.raises(curves.CurveError, match=match):
        curves.parse_curves(edit(good_text()))


def test_missing_file_or_corner_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="no such file"):
        curves.read_curves(str(tmp_path / "curves_tt.csv"))
    run = tmp_path / "run"
    for c in ("tt", "slow", "fast"):           # slow_cold missing
        d = run / "spec" / "curves" / c
        d.mkdir(parents=True)
        (d / f"curves_{c}.csv").write_text(good_text())
    dest = tmp_path / "dest"
    dest.mkdir()
    with pytest.raises(curves.CurveError, match="slow_cold"):
        curves.collect(str(run), str(dest))
    assert not list(dest.iterdir())            # nothing copied when one is missing


# ------------------------------------------------------------------ margins

def ramp(base_mhz=2379.5, drift_mhz=0.0, power=1.0):
    """Curves [64, 17]: f = base + 10 MHz a code + 30 MHz over the window, rising
    as ((V - 0.2) / 0.8)^power, plus a drift."""
    v = (np.asarray(curves.VTUNES) - 0.2) / 0.8
    return 1e6 * (base_mhz + drift_mhz + 10.0 * np.arange(64)[:, None] + 30.0 * v[None, :] ** power)


def test_margins_known_answer_with_and_without_the_count():
    # at 0.6 V each code sits at base + 10 c + 15 MHz = ... .5 MHz, targets on whole MHz:
    # a search without a count ends within 4.5 MHz of the target, with one within 5.5
    cal = ramp()
    (lo, t_lo, c_lo), (hi, t_hi, c_hi) = curves.margins(cal, cal, 0.6, count_hz=0.0)
    assert (lo / 1e6, hi / 1e6) == pytest.approx((10.5, 10.5))
    (lo, _, _), (hi, _, _) = curves.margins(cal, cal, 0.6)
    assert (lo / 1e6, hi / 1e6) == pytest.approx((9.5, 9.5))
    # the lock's curves 2 MHz higher: less room below, more above; and the reverse
    (lo, _, _), (hi, _, _) = curves.margins(cal, ramp(drift_mhz=2.0), 0.6)
    assert (lo / 1e6, hi / 1e6) == pytest.approx((7.5, 11.5))
    (lo, _, _), (hi, _, _) = curves.margins(cal, ramp(drift_mhz=-2.0), 0.6)
    assert (lo / 1e6, hi / 1e6) == pytest.approx((11.5, 7.5))


def test_margins_say_where():
    cal = ramp()
    (lo, t, c), _ = curves.margins(cal, ramp(drift_mhz=2.0), 0.6, count_hz=0.0)
    # worst low: a target 4.5 MHz under code c's 0.6 V point, 15 - 4.5 - 2 = 8.5 MHz
    assert lo / 1e6 == pytest.approx(8.5)
    assert t == pytest.approx(1e6 * (2379.5 + 10 * c + 15 - 4.5))


def test_candidates_within_one_count():
    f_hold = np.array([100.0, 110.0, 121.0]) * 1e6
    cand = curves.candidates(f_hold, [104e6, 115e6, 116.5e6], count_hz=1.25e6)
    assert cand.tolist() == [[True, False, False],      # 4 against 6: beyond a count
                             [False, True, True],       # 5 against 6: within
                             [False, False, True]]      # 4.5 against 6.5


def test_vhold_off_the_curves_fails():
    with pytest.raises(curves.CurveError, match="outside"):
        curves.at_v(ramp(), 1.05)


# ------------------------------------------------------------------ the choice

def centred(v_mid):
    """Curves whose frequency centre (half of the 30 MHz span) lies at v_mid."""
    power = math.log(0.5) / math.log((v_mid - 0.2) / 0.8)
    return ramp(power=power)


@pytest.mark.parametrize("v_mid", [0.65, 0.70])
def test_choice_is_the_curves_centre(v_mid):
    # targets every 0.1 MHz, so that their grid moves no margin by more than
    # the 0.45 MHz that 0.01 V of VHOLD moves it
    c = centred(v_mid)
    targets = 2.40e9 + 0.1e6 * np.arange(6001)
    table = curves.sweep({k: c for k in curves.CORNERS}, targets=targets)
    assert curves.choose(table) == pytest.approx(v_mid)


def test_choice_takes_the_worst_pair_in_either_order():
    def row(a, b):
        return {("slow", "slow_cold"): ((a, 0, 0), (9e6, 0, 0)),
                ("tt", "tt"): ((9e6, 0, 0), (b, 0, 0))}
    # at 0.6 the worst is -1 MHz, at 0.7 it is 2 MHz: 0.7; swapped, 0.6
    t = {0.6: row(-1e6, 5e6), 0.7: row(5e6, 2e6)}
    assert curves.choose(t) == 0.7
    t = {0.6: row(5e6, 2e6), 0.7: row(-1e6, 5e6)}
    assert curves.choose(t) == 0.6
    # a tie goes to the lower VHOLD
    assert curves.choose({0.7: row(3e6, 3e6), 0.6: row(3e6, 3e6)}) == 0.6
    with pytest.raises(curves.CurveError):
        curves.choose({})


def test_sweep_needs_every_corner():
    with pytest.raises(curves.CurveError, match="slow_cold"):
        curves.sweep({"tt": ramp(), "slow": ramp()})


# ------------------------------------------------------------------ range rows and the record

RESULTS = """Generated by nyatank/results.py (test case).

| row | limit | tt | slow | fast | slow_cold | tt samples | signoff |
|---|---|---|---|---|---|---|---|
| range_low | <= 2.4 | 2.28412 | 2.20479 | 2.36699 | 2.20531 |  | pass |
| range_high | >= 3 | 3.14027 | 3.07478 | 3.20272 | 3.08057 |  | pass |
"""


def test_range_rows_and_drift(tmp_path):
    p = tmp_path / "results.md"
    p.write_text(RESULTS)
    r = curves.range_rows(str(p))
    assert r["range_high"]["slow_cold"] == 3.08057 and r["range_low"]["slow"] == 2.20479
    cv = {"slow": ramp(), "slow_cold": ramp(drift_mhz=10.0)}
    (n0, m0, t0), (n63, m63, t63) = curves.drift_points(cv, r)
    assert "code 0" in n0 and "code 63" in n63
    assert m0 / 1e6 == pytest.approx(10.0) and m63 / 1e6 == pytest.approx(10.0)
    assert t0 / 1e6 == pytest.approx(0.52) and t63 / 1e6 == pytest.approx(5.79)
    scaled = curves.drift_scaled(cv["slow"], cv["slow_cold"], 0.5)
    assert (scaled - cv["slow"])[5, 5] / 1e6 == pytest.approx(5.0)


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("| range_high", "| range_hi"), "no row range_high"),
    (lambda t: t.replace("3.07478", "fail"), "unparsed"),
    (lambda t: t.replace("| slow_cold |", "| cold |"), "no column"),
])
def test_garbled_results_fail(tmp_path, edit, match):
    p = tmp_path / "results.md"
    p.write_text(edit(RESULTS))
    with pytest.raises(curves.CurveError, match=match):
        curves.range_rows(str(p))
    with pytest.raises(curves.CurveError, match="no such file"):
        curves.range_rows(str(tmp_path / "none.md"))


def test_report_names_the_choice(tmp_path):
    p = tmp_path / "results.md"
    p.write_text(RESULTS)
    c = centred(0.65)
    cv = {"tt": c, "fast": c, "slow": c, "slow_cold": c + 10e6}
    text, best, table = curves.report(cv, curves.range_rows(str(p)))
    assert text.startswith("# VHOLD") and "GENERATED" in text.splitlines()[0]
    assert f"Chosen: VHOLD = {best:.2f} V" in text
    assert "| code 63 at 1.0 V | 10.00 | 5.79 | 0.579 |" in text


# ------------------------------------------------------------------ the committed curves

def test_committed_curves_read_and_choose_vhold():
    cv = curves.read_corners(CASES)
    for c in curves.CORNERS:
        with open(os.path.join(CASES, f"curves_{c}.csv")) as fh:
            first = fh.readline()
        assert first.startswith("# ") and "GENERATED" in first and c in first
        assert np.all(np.diff(cv[c], axis=1) > 0), f"{c}: a curve does not rise with VTUNE"
    assert curves.VHOLD_V is not None
    assert curves.choose(curves.sweep(cv)) == pytest.approx(curves.VHOLD_V)
