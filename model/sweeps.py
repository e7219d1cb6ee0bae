#!/usr/bin/env python3
# ============================================================================
# sweeps.py  -  model sweeps over supply, temperature, load, reservoir
# ============================================================================
"""Print the model's output level, edge and ripple over ranges too long for sign-off runs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pump  # noqa: E402

# ----------------------------------------------------------------------------
# Parameters fitted by the model bench at tt (1.80 V, 27 C)
# ----------------------------------------------------------------------------
TYPICAL_SUPPLY = 1.80
TYPICAL_TEMPERATURE = 27.0
MID_STAGES = 3
TYPICAL = pump.Parameters(
    mid_open=4.5575,
    mid_resistance=12.659e3,
    reservoir=502.04e-12,
    trip=2.9718,
    alpha=0.97424,
    diode_drop=0.44197,
)

# ----------------------------------------------------------------------------
# Temperature slopes, per kelvin
# ----------------------------------------------------------------------------
# Taken from the model bench's ff_cold and ff_hot fits, which share process and
# supply, and applied to the typical process as they are.
MID_DROP_SLOPE = (0.65413 - 0.70510) / 125
TRIP_SLOPE = (2.9418 - 2.9818) / 125
HIGH_DROP_SLOPE = (0.34408 - 0.54379) / 125
ALPHA_SLOPE = (0.96095 - 0.97656) / 125

# ----------------------------------------------------------------------------
# Judged ranges
# ----------------------------------------------------------------------------
LEVEL_LOW = 6.0
LEVEL_HIGH = 9.5
EDGE_RATIO = 14.0
FUNDAMENTAL = 6.97
VMID_HIGHEST = 3.3


def at_conditions(supply, temperature, parameters=TYPICAL):
    """The typical fit moved to another supply and temperature."""
    shift = temperature - TYPICAL_TEMPERATURE
    mid_drop = pump.fitted_diode_drop(parameters.mid_open, TYPICAL_SUPPLY, TYPICAL_SUPPLY, MID_STAGES, 1.0)
    mid_drop += MID_DROP_SLOPE * shift
    return pump.with_changes(
        parameters,
        mid_open=pump.dickson_level(supply, supply, MID_STAGES, 1.0, mid_drop),
        trip=parameters.trip + TRIP_SLOPE * shift,
        diode_drop=parameters.diode_drop + HIGH_DROP_SLOPE * shift,
        alpha=parameters.alpha + ALPHA_SLOPE * shift,
    )


def table(header, rows):
    """A simple reStructuredText table."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def verdict(prediction):
    missed = []
    if not LEVEL_LOW <= prediction.voh <= LEVEL_HIGH:
        missed.append("level")
    if prediction.t_over_tau < EDGE_RATIO:
        missed.append("T/tau")
    if prediction.fundamental < FUNDAMENTAL:
        missed.append("fundamental")
    if prediction.vmid_peak > VMID_HIGHEST:
        missed.append("Vmid")
    return "missed: " + ", ".join(missed) if missed else "met"


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
def supply_and_temperature():
    rows = []
    for temperature in (-40, 27, 85):
        for supply in (1.62, 1.71, 1.80, 1.89, 1.98):
            parameters = at_conditions(supply, temperature)
            try:
                prediction = pump.predict(parameters)
            except ValueError as error:
                rows.append([f"{temperature}", f"{supply:.2f}", f"{parameters.mid_open:.2f}", "", "", "",
                             f"fails: {error}"])
                continue
            rows.append([f"{temperature}", f"{supply:.2f}", f"{parameters.mid_open:.2f}",
                         f"{prediction.step:.3f}", f"{prediction.vmid_peak:.3f}", f"{prediction.voh:.2f}",
                         verdict(prediction)])
    return table(["Temperature (C)", "VDD (V)", "Mid open (V)", "Step (V)", "Vmid peak (V)", "Level (V)",
                  "Rows"], rows)


def load_capacitance():
    rows = []
    for load in (5e-12, 7.5e-12, 10e-12, 12.5e-12, 15e-12, 20e-12, 25e-12, 30e-12):
        parameters = pump.with_changes(TYPICAL, load=load)
        prediction = pump.predict(parameters)
        plain = pump.edge_time_constant(prediction.high_resistance, load + parameters.output_stray)
        rows.append([f"{load * 1e12:g}", f"{prediction.voh:.2f}", f"{plain * 1e6:.2f}", f"{prediction.tau * 1e6:.2f}",
                     f"{prediction.t_over_tau:.1f}", f"{100 * pump.rise_loss(prediction.t_over_tau):.1f}",
                     f"{prediction.fundamental:.2f}", verdict(prediction)])
    return table(["Load (pF)", "Level (V)", "R C (us)", "Stepped tau (us)", "T/tau", "Loss (%)",
                  "Fundamental (V)", "Rows"], rows)


def reservoir_size():
    rows = []
    for reservoir in (100e-12, 200e-12, 300e-12, 500e-12, 750e-12, 1000e-12):
        prediction = pump.predict(pump.with_changes(TYPICAL, reservoir=reservoir))
        rows.append([f"{reservoir * 1e12:g}", f"{prediction.step:.3f}", f"{prediction.vmid_ripple:.3f}",
                     f"{prediction.vmid_peak:.3f}", f"{prediction.voh:.2f}", verdict(prediction)])
    return table(["Reservoir (pF)", "Step (V)", "Vmid ripple (V)", "Vmid peak (V)", "Level (V)", "Rows"], rows)


def main():
    print("Output level against supply and temperature, typical process\n")
    print(supply_and_temperature())
    print("\nEdge and fundamental against load capacitance, tt\n")
    print(load_capacitance())
    print("\nVmid ripple against reservoir size, tt\n")
    print(reservoir_size())
    return 0


if __name__ == "__main__":
    sys.exit(main())
