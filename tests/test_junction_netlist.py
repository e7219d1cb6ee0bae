# ============================================================================
# test_junction_netlist.py  -  corrections of the simulated extraction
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


# ----------------------------------------------------------------------------
# MIM overlap term
# ----------------------------------------------------------------------------
# 63 x 63 um MIM at the kit's typical 2.00 fF/um2 and 0.19 fF/um
MIM_63 = 7979.6e-15


def plate_coupling(text, first, second):
    total = 0.0
    count = 0
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("C") and {fields[1], fields[2]} == {first, second}:
            total += junction_netlist.value(fields[3])
            count += 1
    return total, count


def test_overlap_removed_from_split_coupling():
    text, rows = junction_netlist.drop_mim_overlap((CASES / "mim.spice").read_text())
    left, count = plate_coupling(text, "node2", "middle")
    assert count == 1
    assert left == pytest.approx(343.28e-15 - 3969 * 84.03e-18, abs=1e-18)
    assert left < 0.01 * MIM_63
    assert rows[0][0] == "X1"
    assert rows[0][5] == pytest.approx(333.515e-15, abs=1e-18)


def test_other_couplings_kept():
    text, _ = junction_netlist.drop_mim_overlap((CASES / "mim.spice").read_text())
    assert "C2 node1 vss 36.85f" in text
    assert "C4 node1 node2 3.9f" in text


def test_coupling_below_overlap_fails():
    with pytest.raises(junction_netlist.NetlistError, match="less than"):
        junction_netlist.drop_mim_overlap((CASES / "mim_short.spice").read_text())


def test_netlist_without_mim_fails(tmp_path):
    with pytest.raises(junction_netlist.NetlistError, match="no sky130_fd_pr__cap_mim_m3_1"):
        junction_netlist.drop_mim_overlap((CASES / "no_mim.spice").read_text())
    assert junction_netlist.main([str(CASES / "no_mim.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_garbled_mim_fails():
    with pytest.raises(junction_netlist.NetlistError, match="not a number"):
        junction_netlist.drop_mim_overlap((CASES / "mim_garbled.spice").read_text())


# ----------------------------------------------------------------------------
# Deep n-well capacitance
# ----------------------------------------------------------------------------
def test_well_capacitance_on_anode_only():
    text, _, _, wells = junction_netlist.simulated_copy((CASES / "mim.spice").read_text())
    node1, _ = plate_coupling(text, "node1", "vss")
    node2, _ = plate_coupling(text, "node2", "vss")
    assert node1 == pytest.approx(36.85e-15 - 13.43e-15 + 35.76e-15, abs=0.01e-15)
    assert node2 == pytest.approx(26.77e-15, abs=1e-18)
    assert "Cdnwell_X0 node1 vss 35.7611f" in text
    assert wells == [("node1", 1, pytest.approx(13.43e-15), pytest.approx(35.7611e-15, abs=1e-19))]


def test_anode_below_magic_term_fails():
    with pytest.raises(junction_netlist.NetlistError, match="deep n-well on node1"):
        junction_netlist.simulated_copy((CASES / "thin_well.spice").read_text())


def test_written_copy(tmp_path):
    output = tmp_path / "out.spice"
    assert junction_netlist.main([str(CASES / "mim.spice"), str(output)]) == 0
    text = output.read_text()
    assert "X0 node1 node2 sky130_fd_pr__diode_pw2nd_11v0 area=9.9856 perim=0 rs_int=0" in text
    assert "Cdnwell_X0 node1 vss" in text
