# ============================================================================
# test_netlist_to_spice.py  -  gate netlist to SPICE subcircuit
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/netlist"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def convert(name, tmp_path, extracted=("dfrtp_1.spice", "dfstp_1.spice"), own=False):
    output = tmp_path / "out.spice"
    command = [sys.executable, str(ROOT / "scripts/netlist_to_spice.py"), str(CASES / name),
               "--kit-spice", str(KIT_SPICE), "--output", str(output)]
    if own:
        command += ["--flip-flops", "flip_flop.spice"]
    for netlist in extracted:
        command += ["--extracted", str(CASES / netlist)]
    done = subprocess.run(command, capture_output=True, text=True)
    return done, output


def test_pins_follow_the_kit_order(tmp_path):
    assert KIT_SPICE.is_file(), "the PDK's standard-cell SPICE is missing"
    done, output = convert("gates.v", tmp_path)
    assert done.returncode == 0, done.stderr
    lines = output.read_text().splitlines()
    assert ".subckt pair vdd vss a b y" in lines
    assert "x1 a b vss vss vdd vdd n1 sky130_fd_sc_hd__nand2_1" in lines
    assert "x2 n1 vss vss vdd vdd y sky130_fd_sc_hd__clkinv_1" in lines


def test_flip_flops_take_their_extracted_netlists(tmp_path):
    done, output = convert("flops.v", tmp_path)
    assert done.returncode == 0, done.stderr
    lines = output.read_text().splitlines()
    assert "x1 clk d rb vss vss vdd vdd q extracted_dfrtp_1" in lines
    assert "x2 clk q sb vss vss vdd vdd r extracted_dfstp_1" in lines
    assert ".subckt extracted_dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q" in lines
    assert ".ends extracted_dfstp_1" in lines
    assert lines.index(".ends hold") < lines.index(".subckt extracted_dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q")
    assert not any("sky130_fd_sc_hd__df" in line for line in lines if not line.startswith("*"))


def test_flip_flops_take_the_own_netlists(tmp_path):
    done, output = convert("flops.v", tmp_path, extracted=(), own=True)
    assert done.returncode == 0, done.stderr
    lines = output.read_text().splitlines()
    assert lines[1] == ".include flip_flop.spice"
    assert "x1 clk d rb q vdd vss flip_flop_reset" in lines
    assert "x2 clk q sb r vdd vss flip_flop_set" in lines


@pytest.mark.parametrize("extracted", [("dfrtp_1.spice",), ("extracted_garbled.spice", "dfstp_1.spice"),
                                       ("dfrtp_1.spice", "gates.v")])
def test_missing_or_garbled_extraction_fails(extracted, tmp_path):
    done, output = convert("flops.v", tmp_path, extracted)
    assert done.returncode != 0
    assert not output.exists()


def test_next_state_net_takes_the_name_of_q(tmp_path):
    done, output = convert("next_state.v", tmp_path, ("dfrtp_1.spice",))
    assert done.returncode == 0, done.stderr
    lines = output.read_text().splitlines()
    assert "x2 q vss vss vdd vdd q_d sky130_fd_sc_hd__clkinv_1" in lines
    assert "x3 clk q_d rb vss vss vdd vdd q extracted_dfrtp_1" in lines
    assert not any("_1_" in line for line in lines)


@pytest.mark.parametrize("name", ["assign.v", "absent.v", "flop_missing_pin.v"])
def test_bad_netlist_fails(name, tmp_path):
    done, output = convert(name, tmp_path)
    assert done.returncode != 0
    assert not output.exists()
