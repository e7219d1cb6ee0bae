# ============================================================================
# pump.py  -  charge pump equations with strays, load and edges
# ============================================================================
"""Settled level, edge, fundamental and ripple of the two-stage boosted pump."""

import math
from dataclasses import dataclass, replace

import numpy as np

# ----------------------------------------------------------------------------
# Two-stage pump of the reference, section III
# ----------------------------------------------------------------------------
# The reference's equations assume plates that swing the full supply and no
# stray capacitance. They are kept in its own form so that its figures can be
# checked, and the design's own equations follow below.


def paper_single_stage(supply, diode_drop, stages):
    """Equation 5: (N + 1)(V - Vd)."""
    return (stages + 1) * (supply - diode_drop)


def paper_loading(load_current, stage_capacitance, second_stages, frequency, vmid):
    """Equation 8: x = I_L / (C N2 f1 Vmid)."""
    return load_current / (stage_capacitance * second_stages * frequency * vmid)


def paper_mid_level(supply, diode_drop, first_stages, second_stages, loading):
    """Equation 7 solved for Vmid."""
    return (first_stages + 1) * (supply - diode_drop) / (1 + first_stages * second_stages * loading)


def paper_two_stage(supply, diode_drop, first_stages, second_stages, loading):
    """Equation 6 with Vmid from equation 7."""
    vmid = paper_mid_level(supply, diode_drop, first_stages, second_stages, loading)
    return (second_stages + 1) * (vmid - diode_drop)


def paper_optimal_first_stages(output, supply, diode_drop, loading, area_ratio=1.0):
    """Equation 10, with area_ratio = y2 / y1."""
    margin = supply - diode_drop - loading * output
    if margin <= 0:
        raise ValueError("the first pump cannot reach the output at this loading")
    return math.sqrt(area_ratio * output / margin) - (supply - diode_drop) / margin


def paper_fundamental(level, t_over_tau):
    """Equation 12: in-phase fundamental of a first-order rise and a sharp fall."""
    ratio = 2 * math.pi ** 2 / (t_over_tau ** 2 + 4 * math.pi ** 2)
    return 2 * level / math.pi * (1 - ratio * (1 + math.exp(-t_over_tau / 2)))


def fourier_in_phase(level, t_over_tau, points=200001):
    """Equation 11 for n = 1, integrated numerically over the high half-period."""
    period = 1.0
    tau = period / t_over_tau
    time = np.linspace(0.0, period / 2, points)
    wave = level * (1 - np.exp(-time / tau)) * np.sin(2 * math.pi * time / period)
    return 2 / period * np.trapezoid(wave, time)


# ----------------------------------------------------------------------------
# Dickson pump with stray capacitance and load
# ----------------------------------------------------------------------------
def stray_ratio(stage_capacitance, stray_capacitance):
    """alpha = C / (C + Cs), the share of a plate's swing that reaches its node."""
    return stage_capacitance / (stage_capacitance + stray_capacitance)


def output_resistance(stages, frequency, stage_capacitance):
    """N / (f C)."""
    return stages / (frequency * stage_capacitance)


def dickson_level(input_level, clock_swing, stages, alpha, diode_drop, load_current=0.0,
                  resistance=0.0):
    """Input less one drop, plus each stage's coupled swing less its drop, less I R."""
    return input_level - diode_drop + stages * (alpha * clock_swing - diode_drop) - load_current * resistance


def fitted_diode_drop(open_level, input_level, clock_swing, stages, alpha):
    """The drop that makes dickson_level give a measured open-circuit level."""
    return (input_level + stages * alpha * clock_swing - open_level) / (stages + 1)


# ----------------------------------------------------------------------------
# Boosted high pump
# ----------------------------------------------------------------------------
def boosted_level(vmid, stages, alpha, diode_drop):
    """Vmid (1 + N2 alpha) - (N2 + 1) Vd: feed line and plates both swing Vmid."""
    return dickson_level(vmid, vmid, stages, alpha, diode_drop)


# ----------------------------------------------------------------------------
# Pulse-skipping Vmid
# ----------------------------------------------------------------------------
def load_line(level_low, current_low, level_high, current_high):
    """Open-circuit level and output resistance of the line through two loads."""
    if level_high == level_low:
        raise ValueError("the two loads sit at one level")
    resistance = (level_high - level_low) / (current_low - current_high)
    if not resistance > 0:
        raise ValueError("the current does not fall as the level rises")
    return level_low + current_low * resistance, resistance


def skip_step(open_level, resistance, trip_level, clock_period, reservoir):
    """Rise of Vmid from one full-strength cycle at the trip level."""
    if open_level <= trip_level:
        raise ValueError("the mid pump cannot reach the trip level")
    return (open_level - trip_level) / resistance * clock_period / reservoir


def vmid_peak(trip_level, step):
    """Sampled just below the trip level, Vmid then rises by one whole step."""
    return trip_level + step


def vmid_ripple(step, load_current, clock_period, reservoir):
    """The step, plus the droop of the one cycle that waits for the comparator."""
    return step + load_current * clock_period / reservoir


def output_ripple(load_current, frequency, load_capacitance):
    """I / (f C) of a pump's output."""
    return load_current / (frequency * load_capacitance)


# ----------------------------------------------------------------------------
# Rising edge and fundamental
# ----------------------------------------------------------------------------
def edge_time_constant(resistance, load_capacitance):
    return resistance * load_capacitance


def stepped_edge(vmid, stages, alpha, diode_drop, stage_capacitance, load_capacitance, cycles):
    """Output after each half-cycle of a restart from an emptied chain.

    Each plate edge moves its node by alpha times Vmid, and each diode then
    shares charge between its two nodes until it is left with its drop. Node 1
    is refilled from the feed line, which stays at Vmid.
    """
    node_capacitance = stage_capacitance / alpha
    nodes = np.zeros(stages)
    was_high = np.zeros(stages, dtype=bool)
    output = 0.0
    levels = []
    for cycle in range(2 * cycles):
        plate_high = np.array([(stage + cycle) % 2 == 1 for stage in range(stages)])
        nodes += alpha * vmid * (plate_high.astype(float) - was_high.astype(float))
        was_high = plate_high

        for stage in range(stages):
            if stage == 0:
                if not plate_high[0]:
                    nodes[0] = max(nodes[0], vmid - diode_drop)
            elif plate_high[stage - 1] and nodes[stage - 1] - diode_drop > nodes[stage]:
                shared = (nodes[stage - 1] - diode_drop + nodes[stage]) / 2
                nodes[stage - 1], nodes[stage] = shared + diode_drop, shared

        if plate_high[-1] and nodes[-1] - diode_drop > output:
            output = (node_capacitance * (nodes[-1] - diode_drop) + load_capacitance * output) / (
                node_capacitance + load_capacitance)
            nodes[-1] = output + diode_drop
        levels.append(output)
    return np.array(levels)


def area_time_constant(levels, step):
    """Area between the last level and the edge, over that level, as on the drive bench."""
    levels = np.asarray(levels, dtype=float)
    settled = levels[-1]
    if not settled > 0:
        raise ValueError("the edge never rises")
    return float(np.sum(settled - levels) * step / settled)


def rise_loss(t_over_tau):
    """Loss of the fundamental of a square wave through one pole of time constant tau."""
    return 1 - 1 / math.sqrt(1 + (2 * math.pi / t_over_tau) ** 2)


def differential_fundamental(level, t_over_tau):
    """Outputs in antiphase between 0 and level: 4 level / pi, less the edge's loss."""
    return 4 * level / math.pi * (1 - rise_loss(t_over_tau))


def level_after(level, time, tau):
    """First-order rise from 0 after time."""
    return level * (1 - math.exp(-time / tau))


# ----------------------------------------------------------------------------
# Whole macro
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Parameters:
    mid_open: float                    # V, fitted line's open-circuit level
    mid_resistance: float              # Ohm
    reservoir: float                   # F
    trip: float                        # V, Vmid at which skipping starts
    alpha: float
    diode_drop: float                  # V, high pump at the end of a half-period
    high_stages: int = 2
    high_capacitance: float = 4e-12    # F, one high-pump stage
    load: float = 10e-12               # F, one electrode
    output_stray: float = 0.1e-12      # F, output wire, output diode's well, cascode drain
    clock_period: float = 500e-9       # s
    drive_period: float = 100e-6       # s
    vmid_load: float = 5e-6            # A, drawn from Vmid between edges


@dataclass(frozen=True)
class Prediction:
    step: float
    vmid_peak: float
    vmid_ripple: float
    voh: float
    high_resistance: float
    tau: float
    t_over_tau: float
    fundamental: float


def predict(parameters):
    """Settled output, edge and fundamental of the macro from its block parameters."""
    p = parameters
    # The two interleaved halves are gated one by one, so a decision passes half a cycle's charge.
    step = skip_step(p.mid_open, p.mid_resistance, p.trip, p.clock_period, p.reservoir) / 2
    peak = vmid_peak(p.trip, step)
    voh = boosted_level(peak, p.high_stages, p.alpha, p.diode_drop)
    resistance = output_resistance(p.high_stages, 1 / p.clock_period, p.high_capacitance)
    half_cycles = round(p.drive_period / 2 / p.clock_period)
    levels = stepped_edge(p.trip, p.high_stages, p.alpha, p.diode_drop, p.high_capacitance,
                          p.load + p.output_stray, half_cycles)
    tau = area_time_constant(levels, p.clock_period / 2)
    ratio = p.drive_period / tau
    return Prediction(
        step=step,
        vmid_peak=peak,
        vmid_ripple=vmid_ripple(step, p.vmid_load, p.clock_period, p.reservoir),
        voh=voh,
        high_resistance=resistance,
        tau=tau,
        t_over_tau=ratio,
        fundamental=differential_fundamental(voh, ratio),
    )


def with_changes(parameters, **changes):
    return replace(parameters, **changes)
