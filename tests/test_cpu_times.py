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
