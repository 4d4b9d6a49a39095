"""Tests of nyatank.pn: the bench circuit it builds (from made-up SIGNOFF_*
files and the project's own blocks), the core's devices found by their
nodes (also under other names, as in an extracted core), the row's figure,
the printed figures, and the inputs that must fail.  One small ngspice run
(an operating point of the bench circuit) checks that the pushed sources sit
in series where they should; a behavioural oscillator whose pushing slopes
are known, behind an RC filter, is read through nyatank.push with and
without the far side held (pn.hold_lines); the whole estimate takes minutes
and is not run here."""

import math
import os
import re
import subprocess

import numpy as np
import pytest

from nyatank import codemap, isf, pn, push

ROOT = pn.ROOT
TOP_TEXT = open(pn.TOP).read()
HELD_TEXT = open(pn.HELD).read()
BLOCKS = ["bias", "core", "capbank", "varbank", "buffer", "divider"]
NETLIST = "\n".join(open(os.path.join(ROOT, "spice", f"{b}.spice")).read()
                    for b in BLOCKS)
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")


@pytest.fixture
def files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt vtune=0.6\n.temp 25\n.param vdd=1.2\n"
                      f'.include "{ROOT}/spice/coil.spice"\n')
    return header, tmp_path / "pn_cells.spice"


def build(files, code=0, vtune=0.6, netlist=NETLIST, top=TOP_TEXT, held=HELD_TEXT):
    header, cells = files
    return pn.bench(str(header), netlist, str(cells), top, held, code, vtune)


def _lines(text):
    return [ln for ln in text.splitlines() if ln and not ln.startswith("*")]


def test_bench_circuit(files):
    b = build(files, 63, 1.0)
    lines = b.text.splitlines()
    assert f'.include "{files[0]}"' in lines and f'.include "{files[1]}"' in lines
    # the resonator is the coil alone, on the tank nets
    i, j = lines.index("* isf: resonator begin"), lines.index("* isf: resonator end")
    assert lines[i + 1:j] == ["Xcoil tank_p tank_n coil"]
    # the analog top without its coil, the decode held at the code
    assert any(ln.startswith("XDUT VDD 0 EN IBIAS VTUNE") and ln.endswith(
        "tank_p tank_n nyatank_pn") for ln in lines)
    assert any(ln.startswith("XDEC CODE0") and " VOBD " in ln
               and ln.endswith("decode_held code=63") for ln in lines)
    top = pn.subckt(b.text, "nyatank_pn")
    assert not any("coil" in ln.lower().split() for ln in top[1])
    assert codemap.held_spice().splitlines()[0] in lines
    # the harness: VTUNE behind its push and 1 kOhm, code pins, loads, latches
    assert "VVT VTS0 0 1.0" in lines and "Epsh_vtune VTS VTS0 psh_vtune 0 1" in lines
    assert "RVT VTS VTUNE 1k" in lines
    assert "Epsh_vob VOBD VOBS psh_vob 0 1" in lines
    # the far sides sensed (design review D5), and held still from a time on:
    # what the push draws through its sense source is given back there
    assert "Vsns_vob VOB VOBS 0" in lines
    assert b.holds == {"tail_gate": "xdut.xcore.vgt", "vob": "VOB"}
    assert b.vbn == "xdut.xcore.vbn"
    assert "Vsns_tail_gate xdut.xcore.vgt xdut.xcore.isf_tgs 0" in lines
    h = pn.hold_lines(b.holds, 9e-8).splitlines()
    u = "u(time-9.000000e-08)"
    assert h[:5] == [
        "Cx_tail_gate x_tail_gate 0 1p",
        "Bx_tail_gate 0 x_tail_gate I=(1e3*i(Vsns_tail_gate)-v(x_tail_gate))*1e-3",
        "Ch_tail_gate h_tail_gate 0 1p",
        f"Bh_tail_gate 0 h_tail_gate I=(v(x_tail_gate)-v(h_tail_gate))*1e-4*(1-{u})",
        f"Bcmp_tail_gate 0 xdut.xcore.vgt I=(v(x_tail_gate)-v(h_tail_gate))*1e-3*{u}"]
    assert h[9] == f"Bcmp_vob 0 VOB I=(v(x_vob)-v(h_vob))*1e-3*{u}" and len(h) == 10
    assert not any(ln.startswith("Bcmp_") for ln in lines)
    assert build(files, 0).holds == {"tail_gate": "xdut.xcore.vgt"}
    for t in (0.0, -1e-9, float("nan")):
        with pytest.raises(pn.PnError):
            pn.hold_lines(b.holds, t)
    assert all(f"VC{k} CS{k} 0 {{vdd*1}}" in lines for k in range(6))
    assert sum(ln.endswith(" 0 50f") and ln.startswith("CL") for ln in lines) == 4
    assert any(ln.startswith(".ic v(divq_p)=") for ln in lines)
    # the estimator accepts it; its parts are apart
    c = isf.split_circuit(b.text)
    assert "Xcoil" not in c.active and "XDUT" in c.active
    assert not any(ln.startswith(("XDUT", "VDD")) for ln in _lines(c.resonator))


def test_code_bits_and_bad_inputs(files, tmp_path):
    lines = build(files, 0).text.splitlines()
    assert all(f"VC{k} CS{k} 0 {{vdd*0}}" in lines for k in range(6))
    b = pn.bench(str(files[0]), NETLIST, str(files[1]), TOP_TEXT, HELD_TEXT, 0, 0.2)
    assert any(ln.endswith("decode_held code=0") for ln in b.text.splitlines())
    with pytest.raises(pn.PnError, match="code"):
        build(files, 64)
    with pytest.raises(pn.PnError, match="tuning voltage"):
        build(files, 0, float("nan"))
    with pytest.raises(pn.PnError, match="SIGNOFF_HEADER"):
        pn.bench(str(tmp_path / "nope"), NETLIST, str(files[1]), TOP_TEXT,
                 HELD_TEXT, 0, 0.6)
    # a held decode that is not the code map's fails
    with pytest.raises(pn.PnError, match="decode_held"):
        build(files, held=HELD_TEXT.replace("RBON1 hBON1 BON1 340", "RBON1 hBON1 BON1 34"))


def test_entry_direct_freeze_and_kit_fix(files):
    b = build(files)
    assert b.entries == ["tank_p", "tank_n", "xdut.xcore.tail"]
    # the direct sources: the pairs and the tail, with their channel nodes
    assert b.direct == {
        "xdut.xcore.xp1": ("tank_p", "vdd"), "xdut.xcore.xp2": ("tank_n", "vdd"),
        "xdut.xcore.xn1": ("tank_p", "xdut.xcore.tail"),
        "xdut.xcore.xn2": ("tank_n", "xdut.xcore.tail"),
        "xdut.xcore.xmt": ("xdut.xcore.tail", "0")}
    assert b.freeze == ["xdut.xcore.gn1", "xdut.xcore.gn2", "xdut.xbuf.gp",
                        "xdut.xbuf.gn"]
    # the core's and the bias block's other devices, with their channel
    # nodes at the top level (a port is its parent's net, VSS is ground)
    assert b.through["xdut.xcore.xmb"] == ("xdut.xcore.vbn", "0")
    assert b.through["xdut.xcore.xrf"] == ("xdut.icore", "xdut.xcore.vgt")
    assert b.through["xdut.xcore.xrb"] == ("vdd", "xdut.xcore.vbn")
    assert b.through["xdut.xbias.xn0"] == ("ibias", "0")
    assert any("vob" in ab for ab in b.through.values())
    assert not set(b.through) & set(b.direct)
    # trapezoidal integration; every varactor instance of the varbank gets
    # the well diode's vj
    assert b.control[0] == "option method=trap"
    assert b.control[1].split()[2:] == ["xvm"] + [f"xv{k}" for k in range(1, 8)]
    assert b.control[2].strip() == "altermod xdut.xvar.$isfv:dsubw vj=0.3357"
    # the pushed points and their densities
    names = [p.name for p in b.pushes]
    # code 0: every off-bias output is low, so VOB reaches nothing
    assert names == ["gp1", "gp2", "gn1", "gn2", "vbn", "tail_gate", "vtune"]
    assert [p.name for p in build(files, 63).pushes][-2:] == ["vtune", "vob"]
    d = {p.name: [(x.output, x.device) for x in p.densities] for p in b.pushes}
    assert d["tail_gate"] == [("v(xdut.xcore.vgt)", None),
                              ("v(xdut.xcore.tail)", "xdut.xcore.xmt")]
    assert d["gn1"] == [("v(xdut.xcore.gn1,xdut.xcore.vbn)", None),
                        ("v(xdut.xcore.tail)", "xdut.xcore.xn1")]
    assert d["vbn"] == [("v(xdut.xcore.vbn)", None)]
    assert d["gp2"] == [("v(tank_n)", "xdut.xcore.xp2")]
    assert d["vtune"] == [("v(vtune)", None)]
    d63 = {p.name: [(x.output, x.device) for x in p.densities] for p in build(files, 63).pushes}
    assert d63["vob"] == [("v(vob)", None)]
    # the series sources: the PMOS gates from the other tank node (a port of
    # the core, so its top-level net), the NMOS gates with the vbn push too
    e = [ln for ln in b.text.splitlines() if ln.startswith("Epsh_")]
    assert "Epsh_gp1 xdut.xcore.isf_p1 tank_n psh_gp1 0 1" in e
    assert "Epsh_tail_gate xdut.xcore.isf_tg xdut.xcore.isf_tgs psh_tail_gate 0 1" in e
    assert "Epsh_gn1 xdut.xcore.isf_g1 xdut.xcore.isf_g1v psh_gn1 0 1" in e
    assert "Epsh_vbn1 xdut.xcore.isf_g1v xdut.xcore.gn1 psh_vbn 0 1" in e


def core_lines():
    head, body = pn.subckt(NETLIST, "core")
    return head, body


def test_core_devices_found_by_their_nodes():
    head, body = core_lines()
    cm = pn.rewrite_core(head, body)
    assert cm.groups == {"tail_gate": ["XMT"], "gn1": ["XN1"], "gn2": ["XN2"],
                         "gp1": ["XP1"], "gp2": ["XP2"]}
    assert sorted(cm.gate_res) == ["XRG1", "XRG2"]
    new = {ln.split()[0]: ln.split()[1:5] for ln in cm.body}
    assert new["XMT"] == ["TAIL", "isf_tg", "VSS", "VSS"]
    assert new["XP1"] == ["TP", "isf_p1", "VDD", "VDD"]
    assert new["XN2"] == ["TN", "isf_g2", "TAIL", "VSS"]
    assert new["XMB"][1] == "VGT"             # the VBN leg keeps its gate


def test_core_found_under_other_names_and_order():
    # an extracted core: devices renamed, fingers apart, lines in another
    # order; net names kept
    head, body = core_lines()
    ren = []
    for k, ln in enumerate(reversed(body)):
        w = ln.split()
        if w[0] in ("XP1", "XMT"):
            ren.append(" ".join([f"X{k}_a"] + w[1:]))
            ren.append(" ".join([f"X{k}_b"] + w[1:]))
        else:
            ren.append(" ".join([f"X{k}"] + w[1:]))
    cm = pn.rewrite_core(head, ren)
    assert len(cm.groups["gp1"]) == 2 and len(cm.groups["tail_gate"]) == 2
    assert all(len(v) == 1 for k, v in cm.groups.items() if k not in ("gp1", "tail_gate"))
    assert set(cm.direct) == {n for v in cm.groups.values() for n in v}


def test_core_without_a_group_or_with_a_taken_name_fails():
    head, body = core_lines()
    with pytest.raises(pn.PnError, match="tail_gate"):
        pn.rewrite_core(head, [ln for ln in body if not ln.startswith("XMT")])
    with pytest.raises(pn.PnError, match="gp2"):
        pn.rewrite_core(head, [ln for ln in body if not ln.startswith("XP2")])
    with pytest.raises(pn.PnError, match="bias resistors"):
        pn.rewrite_core(head, [ln for ln in body if not ln.startswith("XRG")])
    with pytest.raises(pn.PnError, match="already exists"):
        pn.rewrite_core(head, body + ["CX isf_tg VSS 1f"])
    with pytest.raises(pn.PnError, match="TP"):
        pn.rewrite_core([".subckt", "core", "TN", "VDD", "VSS"], body)
    with pytest.raises(pn.PnError, match="core"):
        pn.netlist_with_core(NETLIST.replace(".subckt core", ".subckt kore"))


def test_analog_top():
    t = pn.analog_top(TOP_TEXT)
    assert t.inst["core"] == "xcore" and t.inst["buffer"] == "xbuf"
    assert t.inst["varbank"] == "xvar"
    head, body = pn.subckt(t.text, "nyatank_pn")
    assert head[-2:] == ["TANK_P", "TANK_N"]
    assert not any(ln.lower().startswith("xcoil") for ln in body)
    with pytest.raises(pn.PnError, match="0 coil"):
        pn.analog_top(TOP_TEXT.replace("xcoil TANK_P TANK_N coil\n", ""))
    with pytest.raises(pn.PnError, match="unexpected coil"):
        pn.analog_top(TOP_TEXT.replace("xcoil TANK_P TANK_N coil",
                                       "xcoil TANK_N TANK_P coil"))
    with pytest.raises(pn.PnError, match="nyatank_ana"):
        pn.analog_top(TOP_TEXT.replace(".subckt nyatank_ana", ".subckt nyatank_x"))


def test_row_figure_takes_the_worse_flicker_part():
    assert pn.row_figure(1e-12, 3e-12, 2e-12) == pytest.approx(4e-12)
    assert pn.row_figure(1e-12, 2e-12, 3e-12) == pytest.approx(4e-12)
    assert pn.row_figure(1e-12, 0.0, 0.0) == pytest.approx(1e-12)
    with pytest.raises(pn.PnError):
        pn.row_figure(1e-12, float("nan"), 1e-12)
    with pytest.raises(pn.PnError):
        pn.row_figure(0.0, 1e-12, 1e-12)
    with pytest.raises(pn.PnError):
        pn.row_figure(1e-12, -1e-12, 1e-12)


def test_bench_operating_point_has_its_pushes_in_series(files, tmp_path):
    """ngspice, operating point only (under a second): with every push at 0
    each pushed gate sits on its node; +10 mV on one push moves that gate
    alone by 10 mV; the core is at its symmetric operating point."""
    header = tmp_path / "hdr.spice"
    m = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models"
    header.write_text("\n".join(
        [f".lib {m}/cornerMOSlv.lib mos_tt", f".lib {m}/cornerMOShv.lib mos_tt",
         f".lib {m}/cornerRES.lib res_typ", f".lib {m}/cornerCAP.lib cap_typ",
         ".option reltol=1e-4 method=gear rshunt=1e9", ".temp 25",
         ".param vdd=1.2", f'.include "{ROOT}/spice/coil.spice"',
         f'.include "{ROOT}/spice/sizes.spice"', ""]))
    cells = tmp_path / "pn_cells.spice"
    kit = f"{PDK}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    b = pn.bench(str(header), NETLIST, str(cells), TOP_TEXT, HELD_TEXT, 63, 0.6)
    cells.write_text(f'.include "{kit}"\n' + b.cells)
    from nyatank import push
    probe = ("v(tank_p) v(tank_n) v(xdut.xcore.isf_p1) v(xdut.xcore.isf_tg) "
             "v(xdut.xcore.vgt) v(xdut.xcore.isf_g1) v(xdut.xcore.gn1)")
    deck = "\n".join([b.text, push.quiet_sources(b.pushes), ".control",
                      *b.control, "op", f"print {probe}",
                      "alter vpsh_tail_gate dc = 0.01", "op", f"print {probe}",
                      ".endc", ".end", ""])
    (tmp_path / "op.cir").write_text(deck)
    runner = isf.make_runner(str(tmp_path), "ngspice -b", [
        "set ng_nomodcheck"] + [f"osdi '{PDK}/ihp-sg13g2/libs.tech/ngspice/osdi/{o}'"
                                for o in pn.OSDI])
    log = runner.run("op", deck)
    vals = [dict(re.findall(r"^(v\([^)]*\)) = (\S+)", blk, re.M))
            for blk in log.split("Doing analysis")[1:]]
    a, z = ({k: float(v) for k, v in x.items()} for x in vals)
    assert 0.45 < a["v(tank_p)"] < 0.8 and a["v(tank_p)"] == pytest.approx(a["v(tank_n)"], abs=1e-4)
    assert a["v(xdut.xcore.isf_p1)"] == pytest.approx(a["v(tank_n)"], abs=1e-9)
    assert a["v(xdut.xcore.isf_tg)"] == pytest.approx(a["v(xdut.xcore.vgt)"], abs=1e-9)
    assert a["v(xdut.xcore.isf_g1)"] == pytest.approx(a["v(xdut.xcore.gn1)"], abs=1e-9)
    assert z["v(xdut.xcore.isf_tg)"] - z["v(xdut.xcore.vgt)"] == pytest.approx(0.01, abs=1e-9)
    assert z["v(xdut.xcore.isf_g1)"] == pytest.approx(z["v(xdut.xcore.gn1)"], abs=1e-9)
    # more tail current pulls the tank's common mode down
    assert z["v(tank_p)"] < a["v(tank_p)"] - 1e-3


# ------------------------------------------------------------ the command

@pytest.fixture
def env(files, tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    e = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(files[0]),
         "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VTUNE": "0.6"}
    for k, v in e.items():
        monkeypatch.setenv(k, v)
    return e


@pytest.mark.parametrize("unset", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                   "SIGNOFF_DIR", "SIGNOFF_VTUNE"])
def test_command_fails_without_its_inputs(env, monkeypatch, capsys, unset):
    monkeypatch.delenv(unset)
    assert pn.main(["--code", "0"]) == 1
    out = capsys.readouterr()
    assert unset in out.err and "dbc_hz" not in out.out


def test_command_fails_on_missing_files_and_bad_vtune(env, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    assert pn.main(["--code", "63"]) == 1
    monkeypatch.setenv("SIGNOFF_HEADER", env["SIGNOFF_HEADER"])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert pn.main(["--code", "63"]) == 1
    monkeypatch.setenv("SIGNOFF_NETLIST", env["SIGNOFF_NETLIST"])
    monkeypatch.setenv("SIGNOFF_VTUNE", "0.6 V")
    assert pn.main(["--code", "63"]) == 1
    assert "dbc_hz" not in capsys.readouterr().out
    with pytest.raises(SystemExit):
        pn.main(["--code", "31"])           # the benches are codes 0 and 63


def test_command_prints_labelled_figures(env, monkeypatch, capsys):
    seen = {}

    class FakeIsf:
        linearity, f0_hz, v0, ctank = 1.012, 2.29e9, 0.66, 4.0e-12
        state_diff = {"inj": 2e-7, "inj_half": -3e-7}
        fm_hz = {"tank_p": {"fitted": 1.06e5, "all": 7.2e4, "kept": True},
                 "tank_n": {"fitted": 0.0, "all": -2.8e4, "kept": False}}
        reading = {"tau_periods": 1.8, "residual": 0.27,
                   "settle_left": 0.07, "fm_db": {"tank_p": 0.13, "tank_n": 0.02}}

    def fake_run(code, folder, hdr, net, vtune):
        seen.update(code=code, folder=folder, vtune=vtune)
        return pn.PnResult(FakeIsf(), [], 1e-12, 2e-12, 3e-12,
                           pn.row_figure(1e-12, 2e-12, 3e-12), 100.0)

    monkeypatch.setattr(pn, "run", fake_run)
    assert pn.main(["--code", "0"]) == 0
    assert seen == {"code": 0, "folder": env["SIGNOFF_DIR"], "vtune": 0.6}
    out = capsys.readouterr().out.splitlines()
    figs = {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in out if " = " in ln}
    db = lambda x: round(10 * math.log10(x), 2)
    assert figs == {"dbc_hz": db(4e-12), "dbc_hz_white": -120.0,
                    "dbc_hz_flicker_isf": db(2e-12), "dbc_hz_flicker_push": db(3e-12),
                    "linearity": 1.012, "state_diff_pct": 0.00003,
                    "f0_ghz": 2.29, "v0_v": 0.66, "ctank_pf": 4.0, "cpu_s": 100.0}
    for name in ("dbc_hz", "dbc_hz_white", "dbc_hz_flicker_isf", "dbc_hz_flicker_push"):
        i = next(k for k, ln in enumerate(out) if ln.startswith(name + " = "))
        assert "ESTIMATE" in out[i - 1]
    assert all("=" not in ln for ln in out if ln.startswith("Phase-noise ESTIMATE"))
    notes = [ln for ln in out if ln.startswith("note:")]
    assert any("0.270 of its limit" in ln and "0.070" in ln and "offsets fitted" in ln
               for ln in notes)
    assert any("tank_p +1.06e+05 (+7.2e+04), tank_n out (-2.8e+04)" in ln
               and "at most +0.13 dB" in ln for ln in notes)


def test_coil_values_and_tank_capacitance():
    hdr = open(os.path.join(ROOT, "spice", "coil.spice")).read()
    l_h, rs, rp = pn.coil_values(hdr)
    assert (l_h, rs, rp) == (pytest.approx(1.2e-9), pytest.approx(1.02),
                             pytest.approx(407.0))
    f0 = 2.5e9
    assert pn.ctank_from_f0(f0, 1.2e-9, 0.0) == pytest.approx(
        1 / ((2 * math.pi * f0) ** 2 * 1.2e-9), rel=1e-12)
    ratio = pn.ctank_from_f0(f0, 1.2e-9, 1.02) / pn.ctank_from_f0(f0, 1.2e-9, 0.0)
    wl = 2 * math.pi * f0 * 1.2e-9
    assert ratio == pytest.approx(1 / (1 + (1.02 / wl) ** 2), rel=1e-12)


@pytest.mark.parametrize("text", [
    "* no coil here\n",
    ".subckt coil P N\nL1 P mid 1.2n\nR1 mid N 1.02\n.ends coil\n",          # no Rp
    ".subckt coil P N\nL1 P mid 1.2n\nR1 mid N 1.02\nR2 P N 407\n",         # no .ends
    ".subckt coil P N\nL1 P N 1.2n\nR1 P N 1.02\nR2 P N 407\n.ends coil\n",  # no inner node
    ".subckt coil P N\nL1 P mid 1.2x\nR1 mid N 1.02\nR2 P N 407\n.ends coil\n",
])
def test_garbled_coil_fails(text):
    with pytest.raises(pn.PnError):
        pn.coil_values(text)


# ------------------------------------------------ pushing behind a filter
# A behavioural oscillator whose frequency is known in two nodes (design
# review D5): f = F0 + KA v(a) + KC v(c).  Node b is the far side of an RC
# filter (10 kOhm, 100 pF: 1 us); a hangs behind it through the push source
# and draws 25 uA and 50 pF's charge; c follows b (the "other path", as VBN
# follows VGT).  Pushing a must read KA: with b held (hold_lines) it does;
# with b free, a step's charge and the load's change move b, and c with it.
F0, KA, KC = 1e9, 50e6, -30e6
VCO = f"""* known-answer oscillator behind an RC filter
VS s 0 0.5
RF s b 10k
CF b 0 100p
Vsns_a b bs 0
Epsh_a a bs psh_a 0 1
CA a 0 50p
RA a 0 20k
Ec c0 0 b 0 1
Epsh_c c c0 psh_c 0 1
Bph 0 ph I={F0:g}+{KA:g}*v(a)+{KC:g}*v(c)
Cph ph 0 1
Bo tank_p 0 V=0.5*sin(2*3.141592653589793*v(ph))
Bn tank_n 0 V=-0.5*sin(2*3.141592653589793*v(ph))
.ic v(ph)=0
"""


def _push_run(tmp_path, hold):
    pushes = [push.Push("a", "psh_a", 0.02, 3e-9, 6e-9),
              push.Push("c", "psh_c", 0.02, 3e-9, 6e-9)]
    t0 = 5e-9
    lines, windows, t_end = push.staircase(pushes, t0, 6e-9)
    extra = lines + ("\n" + pn.hold_lines({"a": "b"}, t0) if hold else "")
    runner = isf.make_runner(str(tmp_path), sub="hold" if hold else "free")
    d = isf.read_tran(runner, "vco", isf.tran_deck(
        VCO, ["tank_p", "tank_n", "b"], extra, 5e-12, t_end + 1e-9),
        ["tank_p", "tank_n", "b"], t_end + 1e-9)
    sl = push.read_staircase(d["time"], d["v(tank_p)"] - d["v(tank_n)"],
                             pushes, windows)
    return {s.name: s.k for s in sl}, d


def test_push_behind_a_filter_reads_its_known_slope(tmp_path):
    held, d = _push_run(tmp_path, hold=True)
    assert held["a"] == pytest.approx(KA, rel=0.02)
    assert held["c"] == pytest.approx(KC, rel=0.02)
    # the far side held still: a step's charge comes back within the step's
    # settle (b within 1 % of what it moves free, 6.7 mV, at each window's end)
    t, b = d["time"], d["v(b)"]
    ends = [np.searchsorted(t, (5e-9 + 6e-9) + k * 9e-9) - 1 for k in range(1, 5)]
    assert abs(b[ends] - b[0]).max() < 0.01 * 6.7e-3
    free, d = _push_run(tmp_path, hold=False)
    assert abs(free["a"] / KA - 1) > 0.02       # the case the hold is for
    assert abs(d["v(b)"] - d["v(b)"][0]).max() > 1e-3
