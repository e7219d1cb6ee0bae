# ============================================================================
# test_stress.py  -  device stress figures on known waveforms
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/stress"
sys.path.insert(0, str(ROOT / "scripts"))

import stress  # noqa: E402


def figures(netlist="cells.spice", raw="run.rawtext"):
    found = stress.devices(*stress.read_circuit([(CASES / netlist).read_text(), (CASES / "deck.sp").read_text()]))
    return {name: volts for name, (volts, _) in stress.worst_pairs(stress.read_raw(CASES / raw), found).items()}


def test_known_waveform():
    result = figures()
    assert result["gate_stress_v"] == pytest.approx(5.0, abs=1e-9)
    assert result["drain_stress_v"] == pytest.approx(8.0, abs=1e-9)
    assert result["cap_stress_v"] == pytest.approx(9.0, abs=1e-9)


def test_worst_device_named():
    found = stress.devices(*stress.read_circuit([(CASES / "cells.spice").read_text(), (CASES / "deck.sp").read_text()]))
    worst = stress.worst_pairs(stress.read_raw(CASES / "run.rawtext"), found)
    assert worst["gate_stress_v"][1] == "x1.xm1 vgd"
    assert worst["cap_stress_v"][1] == "x1.xc1 c0-c1"


def test_swapped_gate_and_drain_moves_the_figure():
    assert figures("cells_gate_drain_swapped.spice")["gate_stress_v"] == pytest.approx(7.5, abs=1e-9)


def test_device_order_does_not_change_the_worst():
    assert figures("cells_reordered.spice") == figures()


def test_hierarchical_node_names():
    found = stress.devices(*stress.read_circuit([(CASES / "cells.spice").read_text(), (CASES / "deck.sp").read_text()]))
    nodes = {path: nodes for path, _, nodes in found}
    assert nodes["x1.xm2"] == ["n2", "n3", "x1.inner", "0"]


@pytest.mark.parametrize("raw", ["garbled.rawtext", "cut.rawtext", "missing_node.rawtext", "absent.rawtext"])
def test_bad_input_fails(raw):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/stress.py"), "--netlist", str(CASES / "cells.spice"),
                           "--deck", str(CASES / "deck.sp"), "--raw", str(CASES / raw)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "gate_stress_v =" not in done.stdout


def test_netlist_without_rated_devices_fails(tmp_path):
    (tmp_path / "empty.spice").write_text(".subckt block top middle bottom vss\n.ends block\n")
    with pytest.raises(stress.StressError):
        found = stress.devices(*stress.read_circuit([(tmp_path / "empty.spice").read_text(), (CASES / "deck.sp").read_text()]))
        stress.worst_pairs(stress.read_raw(CASES / "run.rawtext"), found)


def run_script(*raws):
    command = [sys.executable, str(ROOT / "scripts/stress.py"), "--netlist", str(CASES / "cells.spice"),
               "--deck", str(CASES / "deck.sp")]
    for raw in raws:
        command += ["--raw", raw]
    return subprocess.run(command, capture_output=True, text=True)


def printed(done):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in done.stdout.splitlines() if " = " in line)}


# Operating points and named cases
def test_operating_point_reads_its_one_point():
    result = figures(raw="settled.rawtext")
    assert result["gate_stress_v"] == pytest.approx(3.0, abs=1e-9)
    assert result["drain_stress_v"] == pytest.approx(4.0, abs=1e-9)
    assert result["cap_stress_v"] == pytest.approx(2.0, abs=1e-9)


def test_cases_keep_their_own_figures():
    result = printed(run_script(f"held={CASES / 'run.rawtext'}", f"held_settled={CASES / 'settled.rawtext'}"))
    assert result["held_gate_stress_v"] == pytest.approx(5.0, abs=1e-9)
    assert result["held_cap_stress_v"] == pytest.approx(9.0, abs=1e-9)
    assert result["held_settled_gate_stress_v"] == pytest.approx(3.0, abs=1e-9)
    assert result["held_settled_cap_stress_v"] == pytest.approx(2.0, abs=1e-9)
    result = printed(run_script(f"held_settled={CASES / 'settled.rawtext'}", f"held={CASES / 'run.rawtext'}"))
    assert result["held_gate_stress_v"] == pytest.approx(5.0, abs=1e-9)
    assert result["held_settled_gate_stress_v"] == pytest.approx(3.0, abs=1e-9)


def test_plain_raw_keeps_the_plain_names():
    result = printed(run_script(str(CASES / "run.rawtext")))
    assert set(result) == {"gate_stress_v", "drain_stress_v", "cap_stress_v"}


@pytest.mark.parametrize("raws", [
    [f"held={CASES / 'one_point.rawtext'}"],
    [f"held={CASES / 'run.rawtext'}", f"cut={CASES / 'cut.rawtext'}"],
    [f"Held case={CASES / 'run.rawtext'}"],
])
def test_bad_case_or_short_transient_fails(raws):
    done = run_script(*raws)
    assert done.returncode != 0
    assert "stress_v =" not in done.stdout
