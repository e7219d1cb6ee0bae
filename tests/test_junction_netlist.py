# ============================================================================
# test_junction_netlist.py  -  junction parameters of the simulated netlist
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/junction_netlist"
sys.path.insert(0, str(ROOT / "scripts"))

import junction_netlist  # noqa: E402


def test_each_junction_keeps_its_area():
    text, count = junction_netlist.convert((CASES / "two.spice").read_text())
    assert count == 2
    lines = text.splitlines()
    assert "X0 a b sky130_fd_pr__diode_pw2nd_11v0 area=9.9856 perim=0 rs_int=0" in lines
    assert "X2 b c sky130_fd_pr__diode_pw2nd_11v0 area=4 perim=0 rs_int=0" in lines


def test_terminals_keep_their_order():
    text, _ = junction_netlist.convert((CASES / "two.spice").read_text())
    assert "X2 c b" not in text
    assert "X0 a b " in text


def test_other_lines_unchanged():
    text, _ = junction_netlist.convert((CASES / "two.spice").read_text())
    assert "X1 b c sky130_fd_pr__cap_mim_m3_1 l=45 w=45" in text
    assert "C0 a vss 7.6f" in text


def test_garbled_area_fails():
    with pytest.raises(junction_netlist.NetlistError):
        junction_netlist.convert((CASES / "garbled.spice").read_text())


def test_netlist_without_junction_fails():
    with pytest.raises(junction_netlist.NetlistError):
        junction_netlist.convert((CASES / "none.spice").read_text())


def test_missing_file_fails(tmp_path):
    assert junction_netlist.main([str(CASES / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
