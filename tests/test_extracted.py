"""Tests of layout/extracted.py's grounding of small coupling capacitors:
a made-up extracted netlist with a known answer, the threshold's edge, and
garbled inputs that must fail."""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location(
    "extracted", os.path.join(ROOT, "layout", "extracted.py"))
extracted = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(extracted)

NET = """* made up
.subckt blk A B VSS
C1 A B 0.05e-15
C2 A B 0.5e-15
C3 A VSS 1e-15
C4 B n1 2e-17
C5 n1 0 3e-17
X1 A B VSS rhigh w=0.5u l=2u b=0
.ends
"""


def caps(text):
    """{(a, b): value} of the capacitor lines, and each net's whole
    capacitance (a coupling capacitor counted at both of its nets)."""
    lines = [ln.split() for ln in text.splitlines() if ln[:1] in ("C", "c")]
    per_net = {}
    for _, a, b, v in lines:
        for n in (a, b):
            if n not in ("VSS", "0"):
                per_net[n] = per_net.get(n, 0.0) + float(v)
    return lines, per_net


def test_small_coupling_grounded_and_every_net_keeps_its_capacitance():
    out, n, total = extracted.ground_small_coupling(NET)
    assert n == 2 and total == pytest.approx(7e-17)
    lines, per_net = caps(out)
    names = [ln[0] for ln in lines]
    assert "C1" not in names and "C4" not in names
    assert {"C2", "C3", "C5"} <= set(names)          # large, or to ground
    gnd = {ln[1]: float(ln[3]) for ln in lines if ln[0].startswith("Cgnd")}
    assert gnd == pytest.approx({"A": 5e-17, "B": 7e-17, "n1": 2e-17})
    assert all(ln[2] == "VSS" for ln in lines if ln[0].startswith("Cgnd"))
    assert per_net == pytest.approx(caps(NET)[1])
    assert out.rstrip().endswith(".ends")
    assert "X1 A B VSS rhigh" in out


def test_threshold_edge_keeps_a_capacitor_of_exactly_c_min():
    text = NET.replace("C1 A B 0.05e-15", "C1 A B 1e-16")
    out, n, _ = extracted.ground_small_coupling(text, c_min=1e-16)
    assert n == 1 and "C1 A B 1e-16" in out


@pytest.mark.parametrize("change", [
    ("C1 A B 0.05e-15", "C1 A B 0.05e-15 m=2"),     # not C name a b value
    ("C1 A B 0.05e-15", "C1 A B -0.05e-15"),        # negative
    ("C1 A B 0.05e-15", "C1 A B 0.05x"),            # not a number
    (".subckt blk A B VSS", ".subckt blk A B GND"),  # no VSS port
    (".ends\n", ""),                                # no .ends
    ("C3 A VSS 1e-15", "Cgnd0 A VSS 1e-15"),        # name taken
])
def test_garbled_netlists_fail(change):
    with pytest.raises(extracted.ExtractError):
        extracted.ground_small_coupling(NET.replace(*change))
