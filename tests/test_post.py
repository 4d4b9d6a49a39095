"""Known answers for the whole-IP benches' post scripts (nyatank/post.py), on
waveform files written here in ngspice's wrdata layout."""
import math

import numpy as np
import pytest

from nyatank import post


def write(path, t, **cols):
    names = ["time"] + list(cols)
    rows = np.column_stack([t] + [cols[n] for n in cols])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for r in rows:
            f.write(" ".join(f"{v:.12e}" for v in r) + "\n")


def tank_file(path, freq, t_stop=22e-9, amp=0.3, cm=0.7, f2=None, t_switch=None, extra=None,
              f3=None, t_switch3=None, prefix="xdut"):
    t = np.arange(0, t_stop, 2e-12)
    f = np.full_like(t, freq)
    if f2 is not None:      # frequency freq until t_switch, f2 after (and f3 after t_switch3)
        f[t >= t_switch] = f2
    if f3 is not None:
        f[t >= t_switch3] = f3
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(f[:-1] * np.diff(t))))
    cols = {f"v({prefix}.tank_p)": cm + amp * np.sin(phase), f"v({prefix}.tank_n)": cm - amp * np.sin(phase)}
    cols.update(extra(t, phase) if extra else {})
    write(path, t, **cols)


def run(monkeypatch, tmp_path, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main([bench])
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return code, values


def test_range_known_answer(monkeypatch, tmp_path, capsys):
    tank_file(tmp_path / "range_code0.txt", 2.3e9)
    tank_file(tmp_path / "range_code63.txt", 3.1e9)
    code, v = run(monkeypatch, tmp_path, capsys, "range")
    assert code == 0
    assert v["f_code0_ghz"] == pytest.approx(2.3, abs=1e-4)
    assert v["f_code63_ghz"] == pytest.approx(3.1, abs=1e-4)


def test_range_ring_down_fails(monkeypatch, tmp_path, capsys):
    t = np.arange(0, 22e-9, 2e-12)
    decay = 0.3 * np.exp(-t / 2e-9) * np.sin(2 * math.pi * 2.3e9 * t)
    write(tmp_path / "range_code0.txt", t, **{"v(xdut.tank_p)": 0.7 + decay, "v(xdut.tank_n)": 0.7 - decay})
    tank_file(tmp_path / "range_code63.txt", 3.1e9)
    code, v = run(monkeypatch, tmp_path, capsys, "range")
    assert code != 0 and "f_code0_ghz" not in v


def test_missing_file_fails(monkeypatch, tmp_path, capsys):
    tank_file(tmp_path / "range_code0.txt", 2.3e9)
    code, v = run(monkeypatch, tmp_path, capsys, "range")
    assert code != 0 and "f_code63_ghz" not in v


def test_unknown_bench_fails():
    assert post.main(["nothing"]) == 2


def kvco_files(folder, kv, f_base=2.3e9, late=None):
    """The two runs of each code (kvco.sp): f(0.55) = f_base + 13 MHz a code, f(0.65) that
    plus 0.1 V x kv[code]; late = (code, Hz): at that code the 0.65 V run moves by Hz
    just after the first reading ends and stays there."""
    for c in post.KVCO_CODES:
        f_lo = f_base + c * 13e6
        t_stop = post.KVCO_READ_LATER + 0.1e-9 if c in post.KVCO_LATER else post.KVCO_READ + 0.1e-9
        tank_file(folder / f"kvco_code{c}_v0.55.txt", f_lo, t_stop=t_stop)
        f_hi = f_lo + 0.1 * kv[c]
        if late and late[0] == c:
            tank_file(folder / f"kvco_code{c}_v0.65.txt", f_hi, t_stop=t_stop, f2=f_hi + late[1],
                      t_switch=post.KVCO_READ + 0.2e-9)
        else:
            tank_file(folder / f"kvco_code{c}_v0.65.txt", f_hi, t_stop=t_stop)


@pytest.mark.parametrize("order", [1, -1])
def test_kvco_known_answer_both_orders(monkeypatch, tmp_path, capsys, order):
    # Kvco = (f(0.65) - f(0.55)) / 0.1 V; code k gets 40 + k/63 * 20 MHz/V (or the reverse)
    kv = {c: 40e6 + (c / 63 if order > 0 else 1 - c / 63) * 20e6 for c in post.KVCO_CODES}
    kvco_files(tmp_path, kv)
    code, v = run(monkeypatch, tmp_path, capsys, "kvco")
    assert code == 0
    assert v["max_over_min"] == pytest.approx(60 / 40, rel=1e-3)
    assert v["kvco_mhz_v_code63"] == pytest.approx(kv[63] / 1e6, rel=1e-3)
    assert v["kvco_mhz_v_code0"] == pytest.approx(kv[0] / 1e6, rel=1e-3)
    assert v["vcm_v_code0"] == pytest.approx(0.7, abs=1e-6)
    assert v["settle_diff_pct"] == pytest.approx(0.0, abs=0.02)


def test_kvco_swapped_runs_read_negative(monkeypatch, tmp_path, capsys):
    # the 0.55 and 0.65 V runs swapped: Kvco reads negative, and the bench gives no figure
    kvco_files(tmp_path, {c: 40e6 for c in post.KVCO_CODES})
    for c in post.KVCO_CODES:
        a, b = tmp_path / f"kvco_code{c}_v0.55.txt", tmp_path / f"kvco_code{c}_v0.65.txt"
        a.rename(tmp_path / "swap.txt"); b.rename(a); (tmp_path / "swap.txt").rename(b)
    code, v = run(monkeypatch, tmp_path, capsys, "kvco")
    assert code != 0 or v["kvco_mhz_v_code0"] < 0


@pytest.mark.parametrize("late_code,other", [(0, 63), (63, 0)])
def test_kvco_unsettled_reading_shows(monkeypatch, tmp_path, capsys, late_code, other):
    # at one of codes 0 and 63 the 0.65 V run still moves by 40 kHz just after the first
    # reading (1 % of 4 MHz of Kvco x 0.1 V): the later reading is 1 % higher there
    kvco_files(tmp_path, {c: 40e6 for c in post.KVCO_CODES}, late=(late_code, 40e3))
    code, v = run(monkeypatch, tmp_path, capsys, "kvco")
    assert code == 0
    assert v["settle_diff_pct"] == pytest.approx(1.0, abs=0.1)
    assert v[f"kvco_later_mhz_v_code{late_code}"] == pytest.approx(40.4, abs=0.02)
    assert v[f"kvco_later_mhz_v_code{other}"] == pytest.approx(40.0, abs=0.02)


def test_kvco_short_or_missing_run_fails(monkeypatch, tmp_path, capsys):
    kvco_files(tmp_path, {c: 40e6 for c in post.KVCO_CODES})
    tank_file(tmp_path / "kvco_code63_v0.65.txt", 3.1e9, t_stop=post.KVCO_READ + 0.1e-9)
    code, v = run(monkeypatch, tmp_path, capsys, "kvco")
    assert code != 0 and "max_over_min" not in v
    kvco_files(tmp_path, {c: 40e6 for c in post.KVCO_CODES})
    (tmp_path / "kvco_code27_v0.55.txt").unlink()
    code, v = run(monkeypatch, tmp_path, capsys, "kvco")
    assert code != 0 and "max_over_min" not in v


def step_files(path, boundary_short=0.0, eight_short=0.0):
    """step.sp's runs: 13 MHz a code, the boundary steps boundary_short (Hz) smaller and the
    eight-code step 27 -> 28 eight_short smaller."""
    for c in post.STEP_CODES:
        f = 2.3e9 + c * 13e6 - (c // 8) * boundary_short
        if c >= 28:
            f -= eight_short
        tank_file(path / f"step_code{c}.txt", f)


def test_step_nonrising_fails(monkeypatch, tmp_path, capsys):
    step_files(tmp_path)
    code, v = run(monkeypatch, tmp_path, capsys, "step")
    assert code == 0 and v["max_over_min"] == pytest.approx(1.0, abs=1e-3)
    assert v["step_mhz_code9"] == pytest.approx(13.0, abs=0.01)
    tank_file(tmp_path / "step_code10.txt", 2.3e9 + 9 * 13e6 - 1e6)   # step 9 -> 10 falls
    code, v = run(monkeypatch, tmp_path, capsys, "step")
    assert code != 0 and "max_over_min" not in v


def test_step_boundary_falling_fails(monkeypatch, tmp_path, capsys):
    step_files(tmp_path)
    tank_file(tmp_path / "step_code32.txt", 2.3e9 + 31 * 13e6 - 1e6)  # boundary 31 -> 32 falls
    code, v = run(monkeypatch, tmp_path, capsys, "step")
    assert code != 0 and "all_max_over_min" not in v


def test_step_missing_boundary_run_fails(monkeypatch, tmp_path, capsys):
    step_files(tmp_path)
    (tmp_path / "step_code47.txt").unlink()
    code, v = run(monkeypatch, tmp_path, capsys, "step")
    assert code != 0 and "all_max_over_min" not in v


@pytest.mark.parametrize("boundary_short, eight_short, want_all, want_eight", [
    (6.5e6, 0.0, 13.0 / 6.5, 1.0),          # the boundary steps set the worst: half a step
    (0.0, 6.5e6, 13.0 / 6.5, 13.0 / 6.5),   # an eight-code step sets it
])
def test_step_all_fifteen_together(monkeypatch, tmp_path, capsys, boundary_short, eight_short, want_all, want_eight):
    step_files(tmp_path, boundary_short, eight_short)
    code, v = run(monkeypatch, tmp_path, capsys, "step")
    assert code == 0
    assert v["step_mhz_boundary4"] == pytest.approx((13e6 - boundary_short) / 1e6, abs=0.01)
    assert v["step_mhz_code27"] == pytest.approx((13e6 - eight_short) / 1e6, abs=0.01)
    assert v["max_over_min"] == pytest.approx(want_eight, rel=2e-3)
    assert v["all_max_over_min"] == pytest.approx(want_all, rel=2e-3)
    assert v["boundary_max_over_min"] == pytest.approx(1.0, rel=2e-3)


def test_current_sign_and_ibias(monkeypatch, tmp_path, capsys):
    # ngspice's source current is negative when the source delivers: 6 mA delivered, plus IBIAS
    for c, i in ((0, 6e-3), (63, 5e-3)):
        tank_file(tmp_path / f"current_code{c}.txt", 2.5e9,
                  extra=lambda t, ph, i=i: {"i(vdd)": -i + 1e-3 * np.sin(ph)})
    code, v = run(monkeypatch, tmp_path, capsys, "current")
    assert code == 0
    assert v["idd_code0_ma"] == pytest.approx(6.1, abs=1e-3)
    assert v["idd_ma"] == pytest.approx(6.1, abs=1e-3)


def divider_file(path, f_tank, ratio, duty=0.5):
    def outs(t, ph):
        f_div = f_tank / ratio
        x = (t * f_div) % 1.0
        i = np.where(x < duty, 0.4, -0.4)
        q = np.where(((t * f_div + 0.25) % 1.0) < duty, 0.4, -0.4)
        return {"v(divi_p)": 0.9 + i / 2, "v(divi_n)": 0.9 - i / 2, "v(divq_p)": 0.9 + q / 2, "v(divq_n)": 0.9 - q / 2}
    tank_file(path, f_tank, t_stop=30e-9, extra=outs)


def test_divider_duty_only_when_dividing(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "17")
    divider_file(tmp_path / "divider_code63.txt", 3.2e9, 2.0, duty=0.48)
    code, v = run(monkeypatch, tmp_path, capsys, "divider")
    assert v["seed"] == 17 and (tmp_path / "seed.txt").read_text() == "17\n"
    assert code == 0
    assert v["ratio_code63"] == pytest.approx(2.0, abs=1e-3)
    assert v["duty_i_pct"] == pytest.approx(48.0, abs=0.2)
    # a free-running divider (ratio 1.1) prints no duty and fails
    divider_file(tmp_path / "divider_code63.txt", 3.2e9, 1.1)
    code, v = run(monkeypatch, tmp_path, capsys, "divider")
    assert code != 0 and "duty_pct" not in v


def test_divider_low_ratio(monkeypatch, tmp_path, capsys):
    divider_file(tmp_path / "divider_code0.txt", 2.3e9, 2.0)
    code, v = run(monkeypatch, tmp_path, capsys, "divider_low")
    assert code == 0 and v["ratio_code0"] == pytest.approx(2.0, abs=1e-3)
    divider_file(tmp_path / "divider_code0.txt", 2.3e9, 1.0)     # running at the tank's frequency
    code, v = run(monkeypatch, tmp_path, capsys, "divider_low")
    assert code != 0


def test_settling_tau_known_answer():
    t = np.arange(0, 50e-9, 5e-12)
    f = 2.5e9
    tau = 4e-9
    v = np.where(t < 20e-9, 0.0, 1.2 * (1 - np.exp(-(t - 20e-9) / tau))) + 0.3 * np.sin(2 * math.pi * f * t)
    got = post.settling_tau(t, v, 20e-9, 1 / f, 50e-9)
    assert got == pytest.approx(tau, rel=0.1)


def band_walk_files(folder, tau, falling=None, stop=None):
    """The seven runs of band_walk.sp: codes 8k-1 (20 ns) then 8k (50 ns); the
    frequency rises 13 MHz a code over the fourteen in order (or falls at
    index `falling`); four switch nodes step at 20 ns with time constant tau."""
    t = np.arange(0, stop or post.WALK_FIRST + post.WALK_HOLD, 10e-12)
    for k, low in enumerate(post.WALK_CODES[::2]):
        seg = 2 * k + (t >= post.WALK_FIRST).astype(int)
        f = 2.38e9 + 13e6 * seg
        if falling is not None:
            f = np.where(seg == falling, 2.38e9 + 13e6 * (falling - 2), f)
        phase = 2 * math.pi * np.cumsum(f) * 10e-12
        vd = 0.3 * np.sin(phase)
        step = np.where(t < post.WALK_FIRST, 0.0, 1.2 * (1 - np.exp(-(t - post.WALK_FIRST) / tau)))
        cols = {"v(xdut.tank_p)": 0.7 + vd, "v(xdut.tank_n)": 0.7 - vd}
        for node in post.WALK_NODES:
            cols[f"v(xdut.xcap.{node})"] = step + 0.2 * np.sin(phase)
        write(folder / f"band_walk_code{low}.txt", t, **cols)


def test_band_walk_counts_and_hold(monkeypatch, tmp_path, capsys):
    band_walk_files(tmp_path, 4e-9)
    code, v = run(monkeypatch, tmp_path, capsys, "band_walk")
    assert code == 0 and v["nonrising_steps"] == 0
    assert v["f_mhz_code8"] - v["f_mhz_code7"] == pytest.approx(13, abs=0.5)
    assert v["f_mhz_code15"] - v["f_mhz_code8"] == pytest.approx(13, abs=0.5)
    assert v["tau_slowest_ns"] == pytest.approx(4.0, rel=0.1)
    # a fall inside one run (code 24, after 23) and one between runs (code 31, after 24)
    for falling in (5, 6):
        band_walk_files(tmp_path, 4e-9, falling=falling)
        code, v = run(monkeypatch, tmp_path, capsys, "band_walk")
        assert code == 0 and v["nonrising_steps"] == 1
    # a switch node slower than the hold allows (5 tau + 20 periods > 50 ns) fails the walk
    band_walk_files(tmp_path, 9e-9)
    code, v = run(monkeypatch, tmp_path, capsys, "band_walk")
    assert code != 0
    # a run that stopped before the end of its hold fails, as does a missing run
    band_walk_files(tmp_path, 4e-9, stop=60e-9)
    code, v = run(monkeypatch, tmp_path, capsys, "band_walk")
    assert code != 0
    band_walk_files(tmp_path, 4e-9)
    (tmp_path / "band_walk_code31.txt").unlink()
    code, v = run(monkeypatch, tmp_path, capsys, "band_walk")
    assert code != 0


def test_divider_seed_must_be_known(monkeypatch, tmp_path, capsys):
    divider_file(tmp_path / "divider_code63.txt", 3.2e9, 2.0)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    code, v = run(monkeypatch, tmp_path, capsys, "divider")
    assert code != 0 and "duty_pct" not in v                 # no seed anywhere
    (tmp_path / "run.sp").write_text("* run\n.option seed=5 reltol=1e-4\n")
    code, v = run(monkeypatch, tmp_path, capsys, "divider")
    assert code == 0 and v["seed"] == 5                      # the deck's
    monkeypatch.setenv("SIGNOFF_SEED", "6")
    code, v = run(monkeypatch, tmp_path, capsys, "divider")
    assert code != 0                                         # the two disagree
    monkeypatch.setenv("SIGNOFF_SEED", "")
    code, v = run(monkeypatch, tmp_path, capsys, "divider")
    assert code == 0 and v["seed"] == 5                      # empty: the deck's
    monkeypatch.setenv("SIGNOFF_SEED", "six")
    code, v = run(monkeypatch, tmp_path, capsys, "divider")
    assert code != 0


def startup_files(tmp_path, vgt_err, f=2.5e9, a_final=0.6, a_seed=30e-6, tau=1e-9, f_err=((0, 0), (0, 0)),
                  t_stop=85e-9):
    """A settled run (sine at a_final and f, VGT 0.5 V) and a run from enable at 2 ns growing as
    in test_measure.growing to a_final, its VGT 0.5 V + vgt_err before 60 ns (and 0.5 V + 10 x
    vgt_err after 60.5 ns, which the reading must not see); its frequency f + f_err[code][0]
    from 30 to 70 ns and f + f_err[code][1] from 70 ns on."""
    for code, err, (e60, e100) in zip((0, 63), vgt_err, f_err):
        t = np.arange(0, 35e-9, 1 / (f * 80))
        write(tmp_path / f"startup_settled_code{code}.txt", t,
              **{"v(xdut.tank_p)": 0.7 + a_final / 2 * np.sin(2 * np.pi * f * t),
                 "v(xdut.tank_n)": 0.7 - a_final / 2 * np.sin(2 * np.pi * f * t),
                 "v(xdut.xcore.vgt)": np.full_like(t, 0.5)})
        t = np.arange(0, t_stop, 1 / (f * 80))
        k = a_final ** 2 / a_seed ** 2 - 1
        a = a_final / np.sqrt(1 + k * np.exp(-2 * np.clip(t - 2e-9, 0, None) / tau))
        fr = np.where(t < 30e-9, f, np.where(t < 70e-9, f + e60, f + e100))
        phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(fr[:-1] * np.diff(t))))
        write(tmp_path / f"startup_code{code}.txt", t,
              **{"v(xdut.tank_p)": 0.7 + a / 2 * np.sin(phase),
                 "v(xdut.tank_n)": 0.7 - a / 2 * np.sin(phase),
                 "v(xdut.xcore.vgt)": np.where(t < 60.5e-9, 0.5 + err, 0.5 + 10 * err)})
    (tmp_path / "run.log").write_text(f"vn_tank = {a_seed / math.sqrt(2):.6e}\n")
    return (tau / 2) * math.log(k / (1 / 0.81 - 1))


@pytest.mark.parametrize("errs,worst", [((-3e-3, 1e-3), 3.0), ((1e-3, 6e-3), 6.0)])
def test_startup_known_answer(monkeypatch, tmp_path, capsys, errs, worst):
    expected = startup_files(tmp_path, errs)
    monkeypatch.setenv("SIGNOFF_VTUNE", "0.2")
    code, v = run(monkeypatch, tmp_path, capsys, "startup")
    assert code == 0
    assert v["t90_code0_ns"] == pytest.approx(expected * 1e9, abs=0.05)
    assert v["amp_settled_code63_v"] == pytest.approx(0.6, rel=1e-3)
    assert v["vgt_err_mv_code0"] == pytest.approx(errs[0] * 1e3, abs=1e-6)
    assert v["slow_node_err_mv"] == pytest.approx(worst, abs=1e-6)
    assert "settle_err_100ns_mhz" not in v          # read at VTUNE = 1.0 V alone


# frequency errors (Hz) of codes 0 and 63 at 60 and 100 ns, unequal, the worst in both orders
@pytest.mark.parametrize("f_err,worst60,worst100", [
    (((0.8e6, 0.1e6), (-1.5e6, 0.3e6)), 1.5, 0.3),
    (((-0.2e6, -0.6e6), (0.4e6, 0.05e6)), 0.4, 0.6)])
def test_startup_settle_known_answer(monkeypatch, tmp_path, capsys, f_err, worst60, worst100):
    startup_files(tmp_path, (1e-3, -2e-3), f_err=f_err, t_stop=105e-9)
    monkeypatch.setenv("SIGNOFF_VTUNE", "1.0")
    code, v = run(monkeypatch, tmp_path, capsys, "startup")
    assert code == 0
    assert v["f_settled_mhz_code0"] == pytest.approx(2500, abs=1e-3)
    assert v["f_err_60ns_mhz_code0"] == pytest.approx(f_err[0][0] / 1e6, abs=2e-3)
    assert v["f_err_100ns_mhz_code63"] == pytest.approx(f_err[1][1] / 1e6, abs=2e-3)
    assert v["settle_err_60ns_mhz"] == pytest.approx(worst60, abs=2e-3)
    assert v["settle_err_100ns_mhz"] == pytest.approx(worst100, abs=2e-3)
    assert v["slow_node_err_mv"] == pytest.approx(2.0, abs=1e-6)   # read before 60 ns


def test_startup_settle_short_run_fails(monkeypatch, tmp_path, capsys):
    startup_files(tmp_path, (0.0, 0.0))             # runs end at 85 ns, short of 102 ns
    monkeypatch.setenv("SIGNOFF_VTUNE", "1.0")
    code, v = run(monkeypatch, tmp_path, capsys, "startup")
    assert code != 0 and "settle_err_100ns_mhz" not in v


def test_startup_without_vtune_fails(monkeypatch, tmp_path, capsys):
    startup_files(tmp_path, (0.0, 0.0))
    monkeypatch.delenv("SIGNOFF_VTUNE", raising=False)
    code, v = run(monkeypatch, tmp_path, capsys, "startup")
    assert code != 0 and "slow_node_err_mv" not in v


def test_startup_missing_settled_run_fails(monkeypatch, tmp_path, capsys):
    startup_files(tmp_path, (0.0, 0.0))
    (tmp_path / "startup_settled_code63.txt").unlink()
    monkeypatch.setenv("SIGNOFF_VTUNE", "0.2")
    code, v = run(monkeypatch, tmp_path, capsys, "startup")
    assert code != 0 and "slow_node_err_mv" not in v


def held_files(tmp_path, diffs):
    for code, d in zip(post.HELD_CODES, diffs):
        f = 2.3e9 + code * 13e6
        t = np.arange(0, 22e-9, 2e-12)
        ph_a, ph_b = 2 * np.pi * f * t, 2 * np.pi * f * (1 + d / 100) * t
        write(tmp_path / f"held_code{code}.txt", t,
              **{"v(xdut.xana.tank_p)": 0.7 + 0.3 * np.sin(ph_a), "v(xdut.xana.tank_n)": 0.7 - 0.3 * np.sin(ph_a),
                 "v(xhld.tank_p)": 0.7 + 0.3 * np.sin(ph_b), "v(xhld.tank_n)": 0.7 - 0.3 * np.sin(ph_b)})


@pytest.mark.parametrize("diffs,worst", [((0.01, -0.2, 0.03), 0.2), ((-0.3, 0.02, 0.01), 0.3)])
def test_held_check_known_answer(monkeypatch, tmp_path, capsys, diffs, worst):
    held_files(tmp_path, diffs)
    code, v = run(monkeypatch, tmp_path, capsys, "held_check")
    assert code == 0
    assert v["max_diff_pct"] == pytest.approx(worst, rel=1e-3)


def test_held_check_missing_copy_fails(monkeypatch, tmp_path, capsys):
    held_files(tmp_path, (0, 0, 0))
    t = np.arange(0, 22e-9, 2e-12)
    write(tmp_path / "held_code27.txt", t, **{"v(xdut.xana.tank_p)": 0.7 + 0.3 * np.sin(1e10 * t),
                                              "v(xdut.xana.tank_n)": 0.7 - 0.3 * np.sin(1e10 * t)})
    code, v = run(monkeypatch, tmp_path, capsys, "held_check")
    assert code != 0 and "max_diff_pct" not in v
