"""Tests of nyatank.pn: the circuit it hands the estimator (from made-up
SIGNOFF_* files), the coil and tank-capacitance arithmetic, and the inputs
that must fail.  No ngspice run here (the whole IP takes minutes)."""

import math
import os

import pytest

from nyatank import isf, pn

TOP_TEXT = open(pn.TOP).read()


@pytest.fixture
def signoff_files(tmp_path):
    header = tmp_path / "header.spice"
    coil = tmp_path / "coil.spice"
    coil.write_text(".subckt coil P N\nL1 P mid 1.2n\nR1 mid N 1.02\n"
                    "R2 P N 407\n.ends coil\n")
    header.write_text("* tt vtune=0.6\n.temp 25\n.param vdd=1.2\n"
                      f'.include "{coil}"\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt core TP TN VDD VSS IREF EN\n.ends core\n")
    return header, netlist


def _code_lines(text):
    return [ln for ln in text.splitlines() if not ln.startswith("*")]


def test_circuit_text_holds_includes_markers_and_harness(signoff_files):
    header, netlist = signoff_files
    text = pn.circuit_text(str(header), str(netlist), TOP_TEXT, 0, 0.6)
    lines = text.splitlines()
    assert f'.include "{header}"' in lines and f'.include "{netlist}"' in lines
    # the resonator is the coil alone, on the tank nets
    b = lines.index("* isf: resonator begin")
    e = lines.index("* isf: resonator end")
    assert lines[b + 1:e] == ["Xcoil tank_p tank_n coil"]
    # the top without its coil, tank nets as its last ports
    assert ".subckt nyatank_isf VDD VSS EN IBIAS VTUNE" in text
    assert "+ TANK_P TANK_N" in lines
    i = next(k for k, ln in enumerate(lines) if ln.startswith(".subckt nyatank_isf"))
    j = next(k for k in range(i, len(lines)) if lines[k].startswith(".ends"))
    assert not any("coil" in ln.lower().split() for ln in lines[i:j]
                   if not ln.startswith("*"))
    assert "+ DIVI_P DIVI_N DIVQ_P DIVQ_N tank_p tank_n nyatank_isf" in lines
    # the harness: VTUNE at the point, EN and IBIAS, 50 fF loads, latches' start
    assert "VVT VTS 0 0.6" in lines and "RVT VTS VTUNE 1k" in lines
    assert "VEN ENS 0 {vdd}" in lines and "IB 0 IBIAS 100u" in lines
    for n in ("DIVI_P", "DIVI_N", "DIVQ_P", "DIVQ_N"):
        assert any(ln.split()[1:] == [n, "0", "50f"] for ln in lines)
    assert any(ln.startswith(".ic v(divq_p)=") and "v(divq_n)=" in ln for ln in lines)
    # code 0: every code pin low
    for b in range(6):
        assert f"VC{b} CS{b} 0 {{vdd*0}}" in lines
    # the estimator accepts it, and its parts are apart
    c = isf.split_circuit(text)
    assert "Xcoil tank_p tank_n coil" in c.full
    assert "Xcoil" not in c.active and "XDUT" in c.active
    reso = _code_lines(c.resonator)
    assert "Xcoil tank_p tank_n coil" in reso and not any(
        ln.startswith(("XDUT", "VDD", "VVT", "IB ")) for ln in reso)


def test_circuit_text_code_bits_in_order(signoff_files):
    header, netlist = signoff_files
    lines = pn.circuit_text(str(header), str(netlist), TOP_TEXT, 63, 1.0).splitlines()
    assert all(f"VC{b} CS{b} 0 {{vdd*1}}" in lines for b in range(6))
    assert "VVT VTS 0 1.0" in lines
    # code 5 = CODE0 and CODE2 high: not the reversed order (CODE5, CODE3)
    lines = pn.circuit_text(str(header), str(netlist), TOP_TEXT, 5, 0.2).splitlines()
    high = [b for b in range(6) if f"VC{b} CS{b} 0 {{vdd*1}}" in lines]
    assert high == [0, 2]
    assert "RC0 CS0 CODE0 1k" in lines


def test_frozen_nodes_are_in_the_circuit(signoff_files, tmp_path):
    header, netlist = signoff_files
    text = pn.circuit_text(str(header), str(netlist), TOP_TEXT, 0, 0.6)
    # each frozen node is xdut.<instance of the top>.<node of that block>
    blocks = {"xcore": "core.spice", "xbuf": "buffer.spice"}
    assert sorted(pn.FREEZE) == ["xdut.xbuf.gn", "xdut.xbuf.gp",
                                 "xdut.xcore.gn1", "xdut.xcore.gn2"]
    for n in pn.FREEZE:
        top, inst, node = n.split(".")
        assert top == "xdut"
        assert any(ln.lower().startswith(inst + " ") for ln in TOP_TEXT.splitlines())
        block = open(os.path.join(pn.ROOT, "spice", blocks[inst])).read().lower()
        assert any(node in ln.split()[1:3] for ln in block.splitlines()
                   if ln.startswith("x"))
    assert any(ln.startswith("XDUT ") for ln in text.splitlines())
    # the estimator's own check of the names passes
    isf._setup(text, str(tmp_path / "run"), ("ngspice", "-b"), pn.FREEZE, (), None)


def test_missing_signoff_files_fail(signoff_files, tmp_path):
    header, netlist = signoff_files
    with pytest.raises(pn.PnError, match="SIGNOFF_HEADER"):
        pn.circuit_text(str(tmp_path / "nope.spice"), str(netlist), TOP_TEXT, 0, 0.6)
    with pytest.raises(pn.PnError, match="SIGNOFF_NETLIST"):
        pn.circuit_text(str(header), str(tmp_path / "nope.spice"), TOP_TEXT, 0, 0.6)
    with pytest.raises(pn.PnError, match="code"):
        pn.circuit_text(str(header), str(netlist), TOP_TEXT, 64, 0.6)
    with pytest.raises(pn.PnError, match="tuning voltage"):
        pn.circuit_text(str(header), str(netlist), TOP_TEXT, 0, float("nan"))


@pytest.mark.parametrize("unset, match", [
    ("SIGNOFF_HEADER", "SIGNOFF_HEADER"), ("SIGNOFF_NETLIST", "SIGNOFF_NETLIST"),
    ("SIGNOFF_DIR", "SIGNOFF_DIR"), ("SIGNOFF_VTUNE", "SIGNOFF_VTUNE")])
def test_command_fails_without_its_inputs(signoff_files, tmp_path, monkeypatch,
                                          capsys, unset, match):
    header, netlist = signoff_files
    env = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VTUNE": "0.6"}
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    monkeypatch.delenv(unset)
    assert pn.main(["--code", "0"]) == 1
    out = capsys.readouterr()
    assert match in out.err and "dbc_hz" not in out.out


def test_command_fails_on_missing_files_and_bad_vtune(signoff_files, tmp_path,
                                                      monkeypatch, capsys):
    header, netlist = signoff_files
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VTUNE", "0.6")
    assert pn.main(["--code", "63"]) == 1
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert pn.main(["--code", "63"]) == 1
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VTUNE", "0.6 V")
    assert pn.main(["--code", "63"]) == 1
    assert "dbc_hz" not in capsys.readouterr().out
    with pytest.raises(SystemExit):
        pn.main(["--code", "31"])           # the benches are codes 0 and 63


def test_command_prints_labelled_figures(signoff_files, tmp_path, monkeypatch,
                                         capsys):
    header, netlist = signoff_files
    for k, v in {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
                 "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VTUNE": "0.2"}.items():
        monkeypatch.setenv(k, v)
    seen = {}

    class Fake:
        dbc_hz, dbc_hz_flicker_dc, dbc_hz_white = -110.5, -113.25, -115.0
        linearity, f0_hz, v0, ctank, cpu_s = 1.012, 2.29e9, 0.66, 4.0e-12, 400.0

    def fake_run(code, folder, hdr, net, vtune):
        seen.update(code=code, folder=folder, header=hdr, netlist=net, vtune=vtune)
        return Fake()

    monkeypatch.setattr(pn, "run", fake_run)
    assert pn.main(["--code", "0"]) == 0
    assert seen == {"code": 0, "folder": str(tmp_path / "run"), "header": str(header),
                    "netlist": str(netlist), "vtune": 0.2}
    out = capsys.readouterr().out.splitlines()
    figs = {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in out if " = " in ln}
    # the row's figure (dbc_hz) is the flicker-through-dc estimate; the bound is beside it
    assert figs == {"dbc_hz": -113.25, "dbc_hz_flicker_bound": -110.5,
                    "dbc_hz_white": -115.0, "linearity": 1.012, "f0_ghz": 2.29,
                    "v0_v": 0.66, "ctank_pf": 4.0, "cpu_s": 400.0}
    for name in ("dbc_hz", "dbc_hz_flicker_bound", "dbc_hz_white"):
        i = next(k for k, ln in enumerate(out) if ln.startswith(name + " = "))
        assert "ISF estimate, not a simulated spectrum" in out[i - 1]
    # the label lines carry no 'name = number' of their own
    assert all("=" not in ln for ln in out if ln.startswith("ISF"))


def test_coil_values_and_tank_capacitance():
    hdr = open(os.path.join(pn.ROOT, "spice", "coil.spice")).read()
    l_h, rs, rp = pn.coil_values(hdr)
    assert (l_h, rs, rp) == (pytest.approx(1.2e-9), pytest.approx(1.02),
                             pytest.approx(407.0))
    # no series loss: C = 1 / (w0^2 L) (w0 = 2 pi f0, not f0)
    f0 = 2.5e9
    assert pn.ctank_from_f0(f0, 1.2e-9, 0.0) == pytest.approx(
        1 / ((2 * math.pi * f0) ** 2 * 1.2e-9), rel=1e-12)
    assert pn.ctank_from_f0(f0, 1.2e-9, 0.0) == pytest.approx(3.3774e-12, rel=1e-4)
    # 1.02 Ohm in series lowers it by 1 / (1 + (Rs / wL)^2): 0.27 % here
    ratio = pn.ctank_from_f0(f0, 1.2e-9, 1.02) / pn.ctank_from_f0(f0, 1.2e-9, 0.0)
    wl = 2 * math.pi * f0 * 1.2e-9
    assert ratio == pytest.approx(1 / (1 + (1.02 / wl) ** 2), rel=1e-12)
    assert 0.99 < ratio < 0.999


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


def test_top_without_coil():
    out = pn.top_without_coil(TOP_TEXT)
    assert ".subckt nyatank_isf" in out and "coil\n" not in out.lower().replace(
        "coil instance", "")
    lines = out.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(".subckt"))
    j = lines.index("+ TANK_P TANK_N")
    assert all(ln.startswith("+") for ln in lines[i + 1:j + 1])    # in the header
    assert sum(1 for ln in lines if ln.lower().startswith("xcore tank_p tank_n")) == 1
    with pytest.raises(pn.PnError, match="0 coil"):
        pn.top_without_coil(TOP_TEXT.replace("xcoil TANK_P TANK_N coil\n", ""))
    with pytest.raises(pn.PnError, match="2 coil"):
        pn.top_without_coil(TOP_TEXT.replace(
            "xcoil TANK_P TANK_N coil\n",
            "xcoil TANK_P TANK_N coil\nxcoil TANK_P TANK_N coil\n"))
    with pytest.raises(pn.PnError, match="unexpected coil"):
        pn.top_without_coil(TOP_TEXT.replace("xcoil TANK_P TANK_N coil",
                                             "xcoil TANK_N TANK_P coil"))
    with pytest.raises(pn.PnError, match="nyatank"):
        pn.top_without_coil(TOP_TEXT.replace(".ends nyatank", ""))
