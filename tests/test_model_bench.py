# ============================================================================
# test_model_bench.py  -  model bench's reading and fits
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/model"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))

import bench  # noqa: E402
from test_state_changes import write_raw  # noqa: E402


def figures(case, deck=None):
    return bench.read_figures((CASES / f"{case}.log").read_text(), bench.FIGURES[deck or case])


# ----------------------------------------------------------------------------
# Reading real runs
# ----------------------------------------------------------------------------
def test_high_pump_run():
    found = figures("high_pump")
    assert found["out_v"] == pytest.approx(7.518999)
    assert found["node2_top"] == pytest.approx(7.949361)
    assert found["plate_a_low"] == pytest.approx(1.03386e-4)
    assert found["edge_tau_us"] == pytest.approx(2.9360065083)


def test_mid_pump_run():
    found = figures("mid_pump")
    assert (found["current_low_ua"], found["current_high_ua"]) == pytest.approx((138.822, 107.2272))
    assert found["reservoir_pf"] == pytest.approx(502.04236132)


def test_comparator_run():
    assert figures("comparator")["trip_v"] == pytest.approx(3.031833)


def test_macro_run():
    found = figures("macro")
    assert found["out_v"] == pytest.approx(7.605871)
    assert found["out_drift_mv"] == pytest.approx(1.655)


def test_measure_echo_is_not_taken_for_a_figure():
    text = "out_v               =  9.9e+00 from=  5.0e-05 to=  5.2e-05\n"
    with pytest.raises(bench.BenchError, match="no value"):
        bench.read_figures(text, ["out_v"])


def test_failed_measure_fails():
    with pytest.raises(bench.BenchError, match="failure"):
        bench.read_figures((CASES / "failed_measure.log").read_text(), ["good_v"])


def test_garbled_value_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        figures("high_pump_garbled", "high_pump")


def test_cut_run_fails():
    with pytest.raises(bench.BenchError, match="no value"):
        figures("high_pump_cut", "high_pump")


def test_empty_log_fails():
    with pytest.raises(bench.BenchError):
        bench.read_figures("", ["out_v"])


@pytest.mark.parametrize("written", ["nan", "inf"])
def test_value_that_is_not_finite_fails(written):
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.read_figures(f"out_v = {written}\n", ["out_v"])


def test_two_different_values_fail():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.read_figures("out_v = 7.5\nout_v = 7.6\n", ["out_v"])


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def high_pump_levels(vmid, alpha, drop, out=None):
    """Node levels of an ideal two-stage pump with equal drops, plates swinging vmid."""
    node1_low = vmid - drop
    node1_top = node1_low + alpha * vmid
    node2_low = node1_top - drop
    node2_top = node2_low + alpha * vmid
    return {
        "feed_v": vmid, "plate_a_top": vmid, "plate_a_low": 0.0, "plate_b_top": vmid, "plate_b_low": 0.0,
        "node1_low": node1_low, "node1_top": node1_top, "node2_low": node2_low, "node2_top": node2_top,
        "out_v": node2_top - drop if out is None else out,
    }


def test_high_pump_fit_of_known_levels():
    alpha, drop = bench.high_pump_fit(high_pump_levels(3.0, 0.97, 0.45))
    assert (alpha, drop) == pytest.approx((0.97, 0.45))


def test_high_pump_fit_of_the_real_run():
    alpha, drop = bench.high_pump_fit(figures("high_pump"))
    assert alpha == pytest.approx(0.9742, abs=1e-4)
    assert drop == pytest.approx(0.4420, abs=1e-4)


def test_high_pump_fit_fails_on_a_reversed_diode():
    levels = high_pump_levels(3.0, 0.97, 0.45, out=8.0)
    with pytest.raises(bench.BenchError, match="forward"):
        bench.high_pump_fit(levels)


def test_high_pump_fit_fails_on_swapped_plate_levels():
    levels = high_pump_levels(3.0, 0.97, 0.45)
    levels["plate_a_top"], levels["plate_a_low"] = levels["plate_a_low"], levels["plate_a_top"]
    with pytest.raises(bench.BenchError):
        bench.high_pump_fit(levels)


def test_mid_pump_fit_of_the_real_run():
    open_level, resistance, reservoir = bench.mid_pump_fit(figures("mid_pump"))
    assert resistance == pytest.approx(0.4 / 31.595e-6, rel=1e-3)
    assert open_level == pytest.approx(4.5575, abs=1e-3)
    assert reservoir == pytest.approx(502.04e-12, rel=1e-4)


def test_mid_pump_fit_with_swapped_currents_fails():
    found = figures("mid_pump")
    found["current_low_ua"], found["current_high_ua"] = found["current_high_ua"], found["current_low_ua"]
    with pytest.raises(bench.BenchError):
        bench.mid_pump_fit(found)


def test_trip_needs_skip_low_at_the_start():
    assert bench.trip_fit({"skip_start_v": 0.0, "trip_v": 2.97}, 1.8) == 2.97
    with pytest.raises(bench.BenchError):
        bench.trip_fit({"skip_start_v": 1.8, "trip_v": 2.97}, 1.8)


def test_output_that_never_rose_fails():
    assert bench.settled_output({"out_v": 7.6, "out_drift_mv": 2.0}) == 7.6
    with pytest.raises(bench.BenchError, match="output"):
        bench.settled_output({"out_v": -0.01, "out_drift_mv": 0.0})


@pytest.mark.parametrize("model, transistors, error", [(8.0, 7.5, 6.6667), (7.0, 7.5, 6.6667), (7.5, 7.5, 0.0)])
def test_error_in_either_direction(model, transistors, error):
    assert bench.error_pct(model, transistors) == pytest.approx(error, abs=1e-4)


def test_error_is_taken_against_the_transistors():
    assert bench.error_pct(8.0, 4.0) == pytest.approx(100.0)
    assert bench.error_pct(4.0, 8.0) == pytest.approx(50.0)


def test_top_level_has_no_includes():
    text = bench.top_level()
    assert text.startswith(".subckt gaylift_pump ")
    assert text.rstrip().endswith(".ends gaylift_pump")
    assert ".include" not in text


def test_missing_setting_fails_and_prints_nothing(capsys):
    assert bench.main({}) == 1
    assert capsys.readouterr().out == ""


def test_missing_netlist_fails(tmp_path, capsys):
    environment = {
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_VDD": "1.8",
    }
    (tmp_path / "header.spice").write_text("* header\n")
    assert bench.main(environment) == 1
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------------
# State count of the macro run
# ----------------------------------------------------------------------------
STATE_CASES = ROOT / "tests/cases/state_changes"
MACRO_TIME = np.arange(0, 44e-6, 5e-9)
HIGH = 1.8


def square(begin=0.0, drops=(), level=HIGH):
    wave = np.where((MACRO_TIME % 500e-9) < 250e-9, level, 0.0)
    wave[MACRO_TIME < begin] = 0.0
    for cycle in drops:
        wave[(MACRO_TIME >= cycle * 500e-9) & (MACRO_TIME < (cycle + 1) * 500e-9)] = 0.0
    return wave


def macro_folder(tmp_path, flips=(), drops=()):
    """A macro run whose flip-flop holds Q high from 1 us, flipping low at each of flips."""
    q = np.where(MACRO_TIME >= 1.001e-6, HIGH, 0.0)
    for at in flips:
        q[MACRO_TIME >= at] = HIGH - q[MACRO_TIME >= at]
    vectors = {"time": MACRO_TIME, "vdd": np.full(len(MACRO_TIME), HIGH), "clk": square(),
               "d": np.full(len(MACRO_TIME), HIGH), "rb": np.full(len(MACRO_TIME), HIGH), "q": q,
               "xdut.vmid": np.full(len(MACRO_TIME), 3.0),
               "xdut.xcore.xside_p_plate_a": square(12e-6, drops, 3.0),
               "xdut.xcore.xside_p_plate_b": square(12e-6, (), 3.0)}
    write_raw(tmp_path / "macro.raw", vectors)
    (tmp_path / "run.sp").write_text("macro state count test\nxdut clk d rb q vdd 0 block\n.end\n")
    (tmp_path / "top.spice").write_text("* top level\n")
    return tmp_path


def test_clean_macro_run_counts_nothing(tmp_path):
    folder = macro_folder(tmp_path)
    assert bench.macro_state(folder, STATE_CASES / "cells.spice", folder / "top.spice") == (0, 0)


def test_macro_flip_and_dropped_cycles_count(tmp_path):
    folder = macro_folder(tmp_path, flips=(20.1e-6,), drops=(50, 70))
    assert bench.macro_state(folder, STATE_CASES / "cells.spice", folder / "top.spice") == (1, 2)


def test_macro_run_without_its_raw_fails(tmp_path):
    folder = macro_folder(tmp_path)
    (folder / "macro.raw").unlink()
    with pytest.raises(bench.BenchError):
        bench.macro_state(folder, STATE_CASES / "cells.spice", folder / "top.spice")
