# ============================================================================
# test_cpu_times.py  -  run CPU times from known logs
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/cpu_times"
sys.path.insert(0, str(ROOT / "scripts"))

import cpu_times  # noqa: E402


def test_last_analysis_of_a_run_counts():
    runs = cpu_times.collect(CASES / "two")
    assert runs == {"drive/tt": 300.0, "reset/tt": 60.0}


def test_each_reset_circuit_adds_its_last_total():
    runs = cpu_times.collect(CASES / "restarts")
    assert runs == {"supply_loss/tt": pytest.approx(470.5)}


def test_total_and_longest():
    total, longest, seconds, unfinished = cpu_times.summary(cpu_times.collect(CASES / "two"))
    assert total == pytest.approx(360.0)
    assert (longest, seconds, unfinished) == ("drive/tt", 300.0, [])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_longest_in_either_order(order):
    times = dict(zip(order, (20.0, 90.0)))
    assert cpu_times.summary(times)[1:3] == (order[1], 90.0)


def test_unfinished_run_is_listed():
    runs = cpu_times.collect(CASES / "cut")
    assert runs == {"drive/tt": None}
    assert cpu_times.summary(runs) == (0.0, None, 0.0, ["drive/tt"])


def test_garbled_time_fails():
    with pytest.raises(cpu_times.TimeError):
        cpu_times.collect(CASES / "garbled")


def test_missing_folder_fails():
    assert cpu_times.main([str(CASES / "absent")]) == 1


def test_empty_folder_fails(tmp_path):
    assert cpu_times.main([str(tmp_path)]) == 1


def test_other_tools_logs_are_left_out():
    assert "flow/logs" not in cpu_times.collect(CASES / "two")


# ----------------------------------------------------------------------------
# Bench totals and the 2-core projection
# ----------------------------------------------------------------------------
def test_runs_add_up_by_bench():
    runs = {"spec/drive/tt": 300.0, "spec/drive/sample_2": 100.0, "spec/reset/tt": 60.0,
            "faults/slow_reset/run/spec/reset/tt": 30.0, "spec/model/tt": None}
    assert cpu_times.bench_totals(runs) == {"drive": 400.0, "reset": 60.0, "fault slow_reset: reset": 30.0}


def test_projection_halves_the_ngspice_time_and_adds_the_serial_time(capsys):
    assert cpu_times.main([str(CASES / "two"), "--build-seconds", "60", "--flow"]) == 0
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("total:")][0]
    # 360 s of ngspice over 2 cores, and 30 + 6 + 6 + 120 + 60 s that run alone
    assert "total: 6.0 CPU min" in line
    assert "serial 3.7" in line
    assert line.endswith("= 6.7 min")


def test_serial_parts_are_read_from_the_report_and_the_flow():
    assert cpu_times.serial_seconds(CASES / "two") == {"drc": 30.0, "lvs": 6.0, "pex": 6.0, "flow": 120.0}


@pytest.mark.parametrize("case", ["cut", "flow_garbled"])
def test_projection_without_its_inputs_fails(case):
    assert cpu_times.main([str(CASES / case), "--build-seconds", "60", "--flow"]) == 1


def test_missing_flow_time_fails_when_a_flow_ran(tmp_path):
    (tmp_path / "drive/tt").mkdir(parents=True)
    for name in ("run.log", "run.sp"):
        (tmp_path / "drive/tt" / name).write_text((CASES / "two/drive/tt" / name).read_text())
    (tmp_path / "report.json").write_text('{"checks": {}}')
    assert cpu_times.main([str(tmp_path), "--build-seconds", "60", "--flow"]) == 1
    assert cpu_times.main([str(tmp_path), "--build-seconds", "60"]) == 0
