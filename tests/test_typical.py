"""The main job's reading (nyatank/typical.py) on waveform files written here in
ngspice's wrdata layout, its progress lines, its comparison with the kvco
bench, and its agreement with benches/typical.sp."""
import math
import os
import re
import subprocess

import numpy as np
import pytest

from nyatank import typical as ty

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KVCO = 44e6          # Hz/V of the synthetic tank
STEP_V = ty.VTUNES[1] - ty.VTUNES[0]


def write(path, t, cols):
    rows = np.column_stack([t] + list(cols.values()))
    with open(path, "w") as f:
        f.write(" ".join(["time"] + list(cols)) + "\n")
        np.savetxt(f, rows, fmt="%.12e")


def tank(path, f0, drift=0.0, vob=None, push=0.0, stop=ty.T_READ[-1], dt=4e-12, i_vdd=-6.5e-3,
         vtune_lag=0.0, kvco=KVCO):
    """A tank at f0 (VTUNE 0.55 V) and f0 + kvco x 0.1 V while VTUNE is 0.65 V (between T_READ[0]
    and T_READ[1], reached vtune_lag after the step), plus drift (Hz/s) over the whole run and
    push (Hz/V) times VOB's departure from its value at the end; VOB from vob(t); the divider
    outputs at half the tank frequency, 0.70 to 1.20 V and 0.72 to 1.18 V; IBIAS at 0.55 V."""
    t = np.arange(0, stop + dt, dt)
    up = (t >= ty.T_READ[0] + vtune_lag) & (t < ty.T_READ[1])
    v = vob(t) if vob else 0.82 + 0 * t
    f = f0 + kvco * STEP_V * up + drift * t + push * (v - v[-1])
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(f[:-1] * np.diff(t))))
    s = np.sin(phase)
    d = np.sign(np.sin(phase / 2))
    cols = {"v(xdut.xana.tank_p)": 0.7 + 0.4 * s, "v(xdut.xana.tank_n)": 0.7 - 0.4 * s,
            "v(xdut.vob)": v, "i(vdd)": i_vdd + 0 * t,
            "v(ibias)": 0.55 + 0 * t,
            "v(divi_p)": 0.95 + 0.25 * d, "v(divi_n)": 0.95 - 0.25 * d,
            "v(divq_p)": 0.95 + 0.23 * d, "v(divq_n)": 0.95 - 0.23 * d}
    write(path, t, cols)


def test_known_answer_cancels_a_linear_drift(tmp_path):
    # 10 kHz/ns of drift moves f by 0.35 MHz between readings: read 0.55 then 0.65 V alone,
    # Kvco would be 8 % low (40.5 MHz/V); the mean of the outer readings cancels it
    p = tmp_path / "typical_code63.txt"
    tank(p, 3.12e9, drift=-1e13)
    r = ty.reading(str(p))
    assert r["kvco"] == pytest.approx(KVCO, rel=2e-3)
    assert r["f"][0] / 1e6 == pytest.approx(3120 - 0.01 * 100, abs=0.2)
    assert r["idd"] == pytest.approx(6.6e-3, abs=1e-6)
    assert r["v_ibias"] == pytest.approx(0.55, abs=1e-6)
    assert r["div"]["divi_p"] == pytest.approx((0.70, 1.20), abs=1e-6)
    assert r["div"]["divq_n"] == pytest.approx((0.72, 1.18), abs=1e-6)
    assert r["div_peak"] == pytest.approx(0.5, abs=1e-6)
    # a drift the other way
    tank(p, 3.12e9, drift=1e13)
    assert ty.reading(str(p))["kvco"] == pytest.approx(KVCO, rel=2e-3)


def test_falling_kvco_fails(tmp_path):
    p = tmp_path / "typical_code0.txt"
    tank(p, 2.3e9, kvco=-KVCO)
    with pytest.raises(ty.TypicalError, match="not positive"):
        ty.reading(str(p))


@pytest.mark.parametrize("sign", [1, -1])
def test_vob_bow_through_its_pushing_fails_either_way(tmp_path, sign):
    # a rail still settling with 30 ns (3.9 mV between the first and third readings' means, its
    # bow 1.0 mV) that pushes f by 20 MHz/V: the reading's Kvco is off by 20e6 x 1.0e-3 / 0.1 =
    # 0.2 MHz/V, 0.45 %; at 3 times the rail's move, 1.4 %, over the 1 % limit
    p = tmp_path / "typical_code63.txt"
    tank(p, 3.12e9, vob=lambda t: 0.82 + sign * 0.1 * np.exp(-t / 30e-9), push=20e6)
    r = ty.reading(str(p))
    true_err = abs(r["kvco"] / KVCO - 1) * 100
    assert 0.3 < true_err < 0.6
    assert r["vob_err_pct"] == pytest.approx(true_err, rel=0.15)         # the estimate is the error
    assert 0.8e-3 < -sign * r["vob_bow"] < 1.2e-3
    tank(p, 3.12e9, vob=lambda t: 0.82 + sign * 0.3 * np.exp(-t / 30e-9), push=20e6)
    with pytest.raises(ty.TypicalError, match="had not settled"):
        ty.reading(str(p))


def test_vob_bow_without_pushing_passes(tmp_path):
    # the same rail at a code where it moves nothing (code 0: every unit on)
    p = tmp_path / "typical_code0.txt"
    tank(p, 2.29e9, vob=lambda t: 0.82 + 0.3 * np.exp(-t / 30e-9))
    r = ty.reading(str(p))
    assert r["vob_err_pct"] < 0.05 and r["kvco"] == pytest.approx(KVCO, rel=2e-3)


def test_vob_not_settling_one_way_fails(tmp_path):
    # a rail that rises and falls back: its bow is more than half its drift
    p = tmp_path / "typical_code63.txt"
    tank(p, 3.12e9, vob=lambda t: 0.82 + 0.004 * np.exp(-((t - 130e-9) / 20e-9) ** 2))
    with pytest.raises(ty.TypicalError, match="not settling one way"):
        ty.reading(str(p))


def test_linear_vob_drift_passes(tmp_path):
    p = tmp_path / "typical_code63.txt"
    tank(p, 3.12e9, vob=lambda t: 0.83 - 1e5 * t, push=20e6)     # 0.1 mV/ns, 3.5 mV a reading apart
    r = ty.reading(str(p))
    assert abs(r["vob_bow"]) < 1e-5 and r["kvco"] == pytest.approx(KVCO, rel=2e-3)


def test_reading_before_the_tuning_port_settled_fails(tmp_path):
    # at 1.5 GHz, 20 periods take 13.3 ns: the upper reading would start 21.7 ns after its step
    p = tmp_path / "typical_code0.txt"
    tank(p, 1.5e9)
    with pytest.raises(ty.TypicalError, match="after its VTUNE step"):
        ty.reading(str(p))


def test_missing_short_and_garbled_files_fail(tmp_path):
    p = tmp_path / "typical_code0.txt"
    with pytest.raises(ty.TypicalError, match="no such file"):
        ty.reading(str(p))
    tank(p, 2.3e9, stop=ty.T_READ[-1] - 5e-9)
    with pytest.raises(ty.TypicalError, match="before"):
        ty.reading(str(p))
    tank(p, 2.3e9)
    lines = p.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(ty.TypicalError, match="not a number"):
        ty.reading(str(p))
    tank(p, 2.3e9)
    text = p.read_text().replace("v(xdut.vob)", "v(xdut.vbn)", 1)
    p.write_text(text)
    with pytest.raises(ty.TypicalError, match="vob"):
        ty.reading(str(p))


def test_dead_tank_fails(tmp_path):
    p = tmp_path / "typical_code0.txt"
    t = np.arange(0, ty.T_READ[-1] + 4e-12, 4e-12)
    ring = 0.3 * np.exp(-t / 2e-9) * np.sin(2 * math.pi * 2.3e9 * t)
    cols = {"v(xdut.xana.tank_p)": 0.7 + ring, "v(xdut.xana.tank_n)": 0.7 - ring}
    cols.update({k: 0 * t + v for k, v in (("v(xdut.vob)", 0.82), ("i(vdd)", -1e-3), ("v(ibias)", 0.5),
                                           ("v(divi_p)", 1.0), ("v(divi_n)", 1.0), ("v(divq_p)", 1.0),
                                           ("v(divq_n)", 1.0))})
    write(p, t, cols)
    with pytest.raises(ty.TypicalError):
        ty.reading(str(p))


def test_post_prints_every_code_or_fails(tmp_path, capsys):
    for code, f0 in zip(ty.CODES, (2.29e9, 2.71e9, 3.12e9)):
        tank(tmp_path / f"typical_code{code}.txt", f0)
    assert ty.post(str(tmp_path)) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(out["kvco_mhz_v_code32"]) == pytest.approx(44.0, rel=2e-3)
    assert float(out["f_mhz_code0_vt0p55"]) == pytest.approx(2290.0, abs=0.1)
    assert float(out["f_mhz_code63_vt0p65"]) == pytest.approx(3124.4, abs=0.1)
    assert float(out["idd_ma_code63"]) == pytest.approx(6.6, abs=1e-3)
    assert float(out["divi_p_low_v_code0"]) == pytest.approx(0.70, abs=1e-4)
    os.remove(tmp_path / "typical_code32.txt")
    assert ty.post(str(tmp_path)) == 1


def test_follow_prints_each_written_code_and_stops_when_signoff_ends(tmp_path):
    tank(tmp_path / "typical_code0.txt", 2.29e9)
    tank(tmp_path / "typical_code32.txt", 2.71e9)     # written, but not yet echoed: not read
    (tmp_path / "run.log").write_text("noise\ntypical: wrote typical_code0.txt\n")
    done = subprocess.run(["true"])                    # a process that has ended
    gone = subprocess.Popen(["true"])
    gone.wait()
    lines = []

    class Out:
        def write(self, s):
            lines.append(s)

        def flush(self):
            pass
    code = ty.follow(str(tmp_path), gone.pid, out=Out(), sleep=lambda s: None)
    text = "".join(lines)
    assert done.returncode == 0 and code == 1
    assert re.search(r"code  0: f 2290\.0 MHz at VTUNE 0\.55 V, 2294\.4 MHz at 0\.65 V; Kvco 44\.0 MHz/V; "
                     r"supply 6\.60 mA", text)
    assert "code(s) 32, 63" in text
    # all three echoed: every line printed, exit 0 while signoff still runs (this process)
    tank(tmp_path / "typical_code63.txt", 3.12e9)
    (tmp_path / "run.log").write_text("".join(f"typical: wrote typical_code{c}.txt\n" for c in ty.CODES))
    lines.clear()
    assert ty.follow(str(tmp_path), os.getpid(), out=Out(), sleep=lambda s: None) == 0
    assert len([ln for ln in "".join(lines).splitlines() if "MHz/V" in ln]) == 3
    # a file that does not read: its line says FAILED and the exit is 1
    (tmp_path / "typical_code32.txt").write_text("time v(x)\n1 2\n")
    lines.clear()
    assert ty.follow(str(tmp_path), os.getpid(), out=Out(), sleep=lambda s: None) == 1
    assert "code 32: FAILED" in "".join(lines)


def post_log(path, values):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("".join(f"{k} = {v}\n" for k, v in values.items()))


@pytest.mark.parametrize("main63, ok", [(44.5, True), (43.5, True), (45.1, False), (42.9, False)])
def test_compare_within_two_percent_both_ways(tmp_path, main63, ok):
    post_log(tmp_path / "spec/typical/tt/post.log", {"kvco_mhz_v_code0": 44.0, "kvco_mhz_v_code63": main63})
    post_log(tmp_path / "spec/kvco/tt/post.log", {"kvco_mhz_v_code0": 44.2, "kvco_mhz_v_code63": 44.0})
    lines, agree = ty.compare(str(tmp_path))
    assert agree is ok
    row = next(ln for ln in lines if ln.startswith("| 63 |"))
    assert f"{(main63 / 44.0 - 1) * 100:+.2f}" in row


def test_compare_missing_figure_fails(tmp_path):
    post_log(tmp_path / "spec/typical/tt/post.log", {"kvco_mhz_v_code0": 44.0})
    post_log(tmp_path / "spec/kvco/tt/post.log", {"kvco_mhz_v_code0": 44.2, "kvco_mhz_v_code63": 44.0})
    with pytest.raises(ty.TypicalError, match="kvco_mhz_v_code63"):
        ty.compare(str(tmp_path))
    post_log(tmp_path / "spec/typical/tt/post.log", {"kvco_mhz_v_code0": 44.0, "kvco_mhz_v_code63": 44.0})
    os.remove(tmp_path / "spec/kvco/tt/post.log")
    with pytest.raises(ty.TypicalError, match="no such file"):
        ty.compare(str(tmp_path))


def spice_time(text):
    scale = {"n": 1e-9, "p": 1e-12}
    m = re.fullmatch(r"([\d.]+)([np])", text)
    return float(m.group(1)) * scale[m.group(2)]


def test_deck_agrees_with_the_reading():
    deck = open(os.path.join(ROOT, "benches", "typical.sp")).read()
    params = dict(re.findall(r"(\w+)=(\S+)", re.search(r"(?m)^\.param (.*)$", deck).group(1)))
    assert spice_time(params["t_vt"]) == pytest.approx(ty.T_READ[0])
    assert spice_time(params["t_vt3"]) == pytest.approx(ty.T_READ[1])
    assert (float(params["vtune"]), float(params["vtune2"]), float(params["vtune3"])) == \
        (ty.VTUNES[0], ty.VTUNES[1], ty.VTUNES[0])
    stop = re.search(r"(?m)^\s*tran \S+ (\S+)\s*$", deck).group(1)
    assert spice_time(stop) == pytest.approx(ty.T_READ[2])
    codes = re.search(r"(?m)^foreach code (.*)$", deck).group(1).split()
    assert tuple(map(int, codes)) == ty.CODES
    assert "echo typical: wrote typical_code{$code}.txt" in deck
    m = ty.DONE.search("typical: wrote typical_code63.txt\n")
    assert m and m.group(1) == "63"
