# ============================================================================
# test_model.py  -  pump model against known answers
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import pump  # noqa: E402
import sweeps  # noqa: E402

# ----------------------------------------------------------------------------
# Reference design figures
# ----------------------------------------------------------------------------
# The two-stage pump of "Fully Integrated Charge Pump for High Voltage
# Excitation of a Bulk Micromachined Gyroscope", section III.A: 5 V supply,
# 0.66 V diode drop, x = 0.015, N1 = 1 and N2 = 2. Section IV gives 23.3 V for
# equation 6 with these values.
PAPER_SUPPLY = 5.0
PAPER_DROP = 0.66
PAPER_LOADING = 0.015


def test_paper_two_stage_output():
    level = pump.paper_two_stage(PAPER_SUPPLY, PAPER_DROP, 1, 2, PAPER_LOADING)
    assert level == pytest.approx(23.3, abs=0.05)


def test_paper_mid_level():
    vmid = pump.paper_mid_level(PAPER_SUPPLY, PAPER_DROP, 1, 2, PAPER_LOADING)
    assert vmid == pytest.approx(8.43, abs=0.01)


def test_paper_optimal_first_stages_is_one():
    stages = pump.paper_optimal_first_stages(20.0, PAPER_SUPPLY, PAPER_DROP, PAPER_LOADING)
    assert stages == pytest.approx(1.15, abs=0.01)
    assert round(stages) == 1


def test_paper_loading_is_stray_over_stage_capacitance():
    # x = I / (C N2 f Vmid): 2 uA into 2 stages of 10 pF at 1 MHz from 10 V
    assert pump.paper_loading(2e-6, 10e-12, 2, 1e6, 10.0) == pytest.approx(0.01)


def test_more_loading_lowers_the_paper_output():
    assert pump.paper_two_stage(5.0, 0.66, 1, 2, 0.03) < pump.paper_two_stage(5.0, 0.66, 1, 2, 0.015)


def test_single_stage_equation_is_the_stray_free_dickson():
    assert pump.paper_single_stage(5.0, 0.66, 4) == pytest.approx(21.7)
    assert pump.dickson_level(5.0, 5.0, 4, 1.0, 0.66) == pytest.approx(21.7)


# ----------------------------------------------------------------------------
# Rising edge and fundamental
# ----------------------------------------------------------------------------
def test_specification_loss_at_fourteen():
    assert pump.rise_loss(14) == pytest.approx(0.088, abs=0.0005)


def test_loss_falls_as_the_edge_gets_faster():
    assert pump.rise_loss(28) < pump.rise_loss(14) < pump.rise_loss(7)


@pytest.mark.parametrize("t_over_tau, loss", [(10, 0.1425), (14, 0.0839)])
def test_equation_12_closed_form(t_over_tau, loss):
    assert 1 - pump.paper_fundamental(1.0, t_over_tau) / (2 / math.pi) == pytest.approx(loss, abs=0.0005)


@pytest.mark.parametrize("t_over_tau", [4, 10, 14, 30])
def test_equation_12_matches_equation_11(t_over_tau):
    assert pump.paper_fundamental(7.0, t_over_tau) == pytest.approx(pump.fourier_in_phase(7.0, t_over_tau), rel=1e-6)


def test_paper_quoted_loss_is_not_equation_12():
    # Section III.B quotes 9.1 % at T/tau = 10, which its own equation 12 does not give.
    loss = 1 - pump.paper_fundamental(1.0, 10) / (2 / math.pi)
    assert loss != pytest.approx(0.091, abs=0.01)


def test_differential_fundamental_of_a_sharp_square_wave():
    assert pump.differential_fundamental(6.0, 1e9) == pytest.approx(4 * 6.0 / math.pi)


def test_differential_fundamental_at_the_specification_limit():
    # 6.0 V per side at T/tau = 14 gives the specification's 6.97 V
    assert pump.differential_fundamental(6.0, 14) == pytest.approx(6.97, abs=0.01)


def test_level_after_one_time_constant():
    assert pump.level_after(7.0, 3e-6, 3e-6) == pytest.approx(7.0 * (1 - math.exp(-1)))


# ----------------------------------------------------------------------------
# Dickson pump with strays and load
# ----------------------------------------------------------------------------
def test_stray_ratio():
    assert pump.stray_ratio(4e-12, 0.1e-12) == pytest.approx(4 / 4.1)


def test_output_resistance_of_the_high_pump():
    assert pump.output_resistance(2, 2e6, 4e-12) == pytest.approx(250e3)


def test_output_resistance_of_the_mid_pump():
    assert pump.output_resistance(3, 2e6, 100e-12) == pytest.approx(15e3)


def test_stray_and_load_lower_the_level():
    ideal = pump.dickson_level(1.8, 1.8, 3, 1.0, 0.3)
    strayed = pump.dickson_level(1.8, 1.8, 3, 0.99, 0.3)
    loaded = pump.dickson_level(1.8, 1.8, 3, 0.99, 0.3, load_current=100e-6, resistance=15e3)
    assert ideal == pytest.approx(6.0)
    assert strayed == pytest.approx(6.0 - 3 * 0.01 * 1.8)
    assert loaded == pytest.approx(strayed - 1.5)


def test_fitted_drop_returns_the_level():
    drop = pump.fitted_diode_drop(4.5, 1.8, 1.8, 3, 0.99)
    assert pump.dickson_level(1.8, 1.8, 3, 0.99, drop) == pytest.approx(4.5)


def test_boosted_level_of_the_first_circuit():
    # 9.03 V held from a 3.57 V Vmid peak with alpha 0.97 and 0.49 V drops
    assert pump.boosted_level(3.57, 2, 0.97, 0.49) == pytest.approx(9.03, abs=0.005)


def test_boosted_level_moves_with_vmid_by_its_gain():
    gain = pump.boosted_level(3.1, 2, 0.97, 0.45) - pump.boosted_level(3.0, 2, 0.97, 0.45)
    assert gain == pytest.approx(0.1 * (1 + 2 * 0.97))


# ----------------------------------------------------------------------------
# Pulse-skipping Vmid
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [0, 1])
def test_load_line_in_either_order(order):
    points = [(2.8, 137.5e-6), (3.2, 105.5e-6)]
    if order:
        points.reverse()
    open_level, resistance = pump.load_line(*points[0], *points[1])
    assert resistance == pytest.approx(12.5e3)
    assert open_level == pytest.approx(2.8 + 137.5e-6 * 12.5e3)


def test_load_line_with_rising_current_fails():
    with pytest.raises(ValueError):
        pump.load_line(2.8, 100e-6, 3.2, 120e-6)


def test_load_line_at_one_level_fails():
    with pytest.raises(ValueError):
        pump.load_line(3.0, 100e-6, 3.0, 90e-6)


def test_one_cycle_step_at_tt():
    # 120 uA for one 500 ns cycle into 500 pF
    step = pump.skip_step(4.5, 12.5e3, 3.0, 500e-9, 500e-12)
    assert step == pytest.approx(0.12)


def test_step_fails_when_the_pump_cannot_reach_the_trip():
    with pytest.raises(ValueError):
        pump.skip_step(2.9, 12.5e3, 3.0, 500e-9, 500e-12)


def test_peak_lies_one_step_above_the_trip():
    assert pump.vmid_peak(2.97, 0.12) == pytest.approx(3.09)


def test_vmid_ripple_adds_one_cycle_of_droop():
    assert pump.vmid_ripple(0.12, 5e-6, 500e-9, 500e-12) == pytest.approx(0.125)


def test_output_ripple():
    assert pump.output_ripple(1e-6, 2e6, 10e-12) == pytest.approx(0.05)


# ----------------------------------------------------------------------------
# Stepped edge
# ----------------------------------------------------------------------------
def test_stepped_edge_settles_at_the_boosted_level():
    levels = pump.stepped_edge(3.0, 2, 0.97, 0.45, 4e-12, 10e-12, 400)
    assert levels[-1] == pytest.approx(pump.boosted_level(3.0, 2, 0.97, 0.45), abs=1e-4)
    assert all(later >= earlier for earlier, later in zip(levels, levels[1:]))


def test_stepped_edge_of_a_single_stage_is_first_order():
    # One stage into a load much larger than its capacitor: the output moves by
    # C / (C + CL) of its remaining gap each cycle, so tau is (C + CL) / (f C).
    levels = pump.stepped_edge(3.0, 1, 1.0, 0.0, 1e-12, 99e-12, 2000)
    tau = pump.area_time_constant(levels, 250e-9)
    assert tau == pytest.approx(100 * 500e-9, rel=0.02)


def test_area_time_constant_of_a_known_exponential():
    step = 10e-9
    time = [k * step for k in range(20000)]
    levels = [pump.level_after(7.0, t, 3e-6) for t in time]
    assert pump.area_time_constant(levels, step) == pytest.approx(3e-6, rel=0.01)


def test_area_time_constant_of_a_flat_edge_fails():
    with pytest.raises(ValueError):
        pump.area_time_constant([0.0, 0.0, 0.0], 1e-9)


def test_load_slows_the_stepped_edge():
    light = pump.area_time_constant(pump.stepped_edge(3.0, 2, 0.97, 0.45, 4e-12, 5e-12, 100), 250e-9)
    heavy = pump.area_time_constant(pump.stepped_edge(3.0, 2, 0.97, 0.45, 4e-12, 20e-12, 100), 250e-9)
    assert heavy > 2 * light


# ----------------------------------------------------------------------------
# Whole macro
# ----------------------------------------------------------------------------
TT = pump.Parameters(mid_open=4.5, mid_resistance=12.5e3, reservoir=500e-12, trip=3.0,
                     alpha=0.97, diode_drop=0.45)


def test_prediction_at_typical():
    prediction = pump.predict(TT)
    assert prediction.step == pytest.approx(0.06)
    assert prediction.vmid_peak == pytest.approx(3.06)
    assert prediction.voh == pytest.approx(3.06 * 2.94 - 3 * 0.45)
    assert prediction.high_resistance == pytest.approx(250e3)
    assert 20 < prediction.t_over_tau < 40
    assert prediction.fundamental == pytest.approx(pump.differential_fundamental(prediction.voh,
                                                                                 prediction.t_over_tau))


def test_weaker_mid_pump_lowers_the_output():
    weak = pump.predict(pump.with_changes(TT, mid_open=3.6))
    assert weak.voh < pump.predict(TT).voh
    assert weak.step == pytest.approx(0.024)


def test_larger_reservoir_lowers_the_ripple():
    assert pump.predict(pump.with_changes(TT, reservoir=1e-9)).vmid_ripple < pump.predict(TT).vmid_ripple


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
def test_typical_conditions_keep_the_typical_fit():
    moved = sweeps.at_conditions(1.80, 27.0)
    assert moved.mid_open == pytest.approx(sweeps.TYPICAL.mid_open)
    assert (moved.trip, moved.diode_drop, moved.alpha) == pytest.approx(
        (sweeps.TYPICAL.trip, sweeps.TYPICAL.diode_drop, sweeps.TYPICAL.alpha))


def test_supply_moves_the_mid_pump_by_its_stage_count():
    low, high = sweeps.at_conditions(1.70, 27.0), sweeps.at_conditions(1.90, 27.0)
    assert high.mid_open - low.mid_open == pytest.approx(0.2 * (sweeps.MID_STAGES + 1))


def test_heat_lowers_the_junction_drop():
    cold, hot = sweeps.at_conditions(1.80, -40.0), sweeps.at_conditions(1.80, 85.0)
    assert hot.diode_drop < cold.diode_drop
    assert cold.diode_drop - hot.diode_drop == pytest.approx(0.2, abs=0.005)


def test_verdict_names_each_miss():
    low = pump.Prediction(step=0.1, vmid_peak=3.4, vmid_ripple=0.1, voh=5.9, high_resistance=250e3,
                          tau=8e-6, t_over_tau=12.5, fundamental=6.5)
    assert sweeps.verdict(low) == "missed: level, T/tau, fundamental, Vmid"
    assert sweeps.verdict(pump.predict(TT)) == "met"


def test_table_columns_line_up():
    lines = sweeps.table(["A", "Long name"], [["1", "2"], ["333", "4"]]).splitlines()
    assert lines[0] == lines[2] == lines[-1] == "===  ========="
    assert lines[3] == "1    2"
