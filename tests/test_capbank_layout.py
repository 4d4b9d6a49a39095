"""Tests of layout/capbank.py's room between a row's edge and its MIM
(mim_margin): a plate wider than Mn.f's 10 um keeps half of Mn.f's 0.6 um
in from the row's edges, a plate of 10 um or less keeps ROW_GAP. The MIM
cells are made-up gdstk cells holding one TopMetal1 box, so the answers are
known: margin = max(gap + 0.6, 0.82 + TopMetal1's overhang)."""

import importlib.util
import os

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location(
    "capbank_layout", os.path.join(ROOT, "layout", "capbank.py"))
capbank = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(capbank)


def mim(c, over=0.0):
    """A MIM cell of side c whose TopMetal1 stands `over` out of it on the right."""
    cell = gdstk.Cell(f"mim_{c}_{over}")
    cell.add(gdstk.rectangle((0, 0), (c + over, c), layer=capbank.TM1[0], datatype=capbank.TM1[1]))
    return cell


def metal5_gap(c_low, c_high):
    """Metal5 space between two rows side by side: each plate stands 0.6 um round its MIM."""
    return (capbank.mim_margin(mim(c_low), c_low) - 0.6) + (capbank.mim_margin(mim(c_high), c_high) - 0.6)


def test_wide_plates_side_by_side_keep_mn_f_space():
    # the fixed MIMs (18.94 um) beside band unit 5's element (17.33 um): plates 20.14 and 18.53 um
    assert capbank.mim_margin(mim(18.94), 18.94) == pytest.approx(0.9)
    assert metal5_gap(17.33, 18.94) == pytest.approx(0.6)
    assert metal5_gap(18.94, 17.33) == pytest.approx(0.6)


def test_plate_of_ten_um_or_less_keeps_row_gap():
    # plate 10.0 um exactly (MIM 8.8 um) is not wider than 10 um; TopMetal1's 0.82 um sets the margin
    assert capbank.mim_margin(mim(8.8), 8.8) == pytest.approx(0.82)
    assert capbank.mim_margin(mim(5.0), 5.0) == pytest.approx(0.82)
    # just over 10 um
    assert capbank.mim_margin(mim(8.85), 8.85) == pytest.approx(0.9)


def test_topmetal1_overhang_still_counts():
    # TopMetal1 0.2 um out of a wide MIM: 0.82 + 0.2 = 1.02 beats 0.9
    assert capbank.mim_margin(mim(12.0, over=0.2), 12.0) == pytest.approx(1.02)
    # and out of a narrow one: 0.82 + 0.035
    assert capbank.mim_margin(mim(3.71, over=0.035), 3.71) == pytest.approx(0.855)


def test_cell_without_topmetal1_fails():
    with pytest.raises(ValueError):
        capbank.mim_margin(gdstk.Cell("empty"), 10.0)
