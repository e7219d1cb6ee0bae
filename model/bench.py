#!/usr/bin/env python3
# ============================================================================
# bench.py  -  pump model fitted to block runs, against the macro
# ============================================================================
"""Fit the pump model to block simulations at one corner and compare it with a whole-macro run."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import pump  # noqa: E402
import state_changes  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
TOP_LEVEL = ROOT / "cells" / "gaylift_pump.spice"

SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
FAILURE_LINE = re.compile(r"^.*(\berror\b|\bfailed\b|\baborted\b).*$", re.IGNORECASE | re.MULTILINE)

# ----------------------------------------------------------------------------
# Figures each deck prints
# ----------------------------------------------------------------------------
FIGURES = {
    "mid_pump": ["level_low_v", "level_high_v", "current_low_ua", "current_high_ua", "reservoir_pf"],
    "comparator": ["skip_start_v", "trip_v", "vref_v"],
    "high_pump": ["out_v", "vmid_v", "feed_v", "plate_a_top", "plate_a_low", "plate_b_top", "plate_b_low",
                  "node1_top", "node1_low", "node2_top", "node2_low", "edge_tau_us"],
    "macro": ["out_v", "out_drift_mv", "vmid_top_v", "vmid_bottom_v"],
}

# The macro run's state count: outputs counted once the supply is up, and
# outp's plates from after the wake-up count (ready by 12 us at ss_cold) to
# the end of the run.
MACRO_START = 2.5e-6
MACRO_PLATES = ["xdut.xcore.xside_p_plate_a", "xdut.xcore.xside_p_plate_b"]
MACRO_PUMPING = (16e-6, 44e-6)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------
def read_figures(text, names):
    """{name: value} of the `name = number` lines of an ngspice log, for every name asked for."""
    failure = FAILURE_LINE.search(text)
    if failure:
        raise BenchError(f"the run reports a failure: {failure.group(0).strip()}")

    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, written = match.groups()
        try:
            value = float(written)
        except ValueError:
            raise BenchError(f"{name} is not a number: {written!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {written!r}")
        if name in found and found[name] != value:
            raise BenchError(f"{name} is printed twice with different values")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def mid_pump_fit(figures):
    """(open-circuit level, output resistance, reservoir) of the mid pump."""
    try:
        open_level, resistance = pump.load_line(
            figures["level_low_v"], figures["current_low_ua"] * 1e-6,
            figures["level_high_v"], figures["current_high_ua"] * 1e-6)
    except ValueError as error:
        raise BenchError(f"mid pump: {error}") from None
    reservoir = figures["reservoir_pf"] * 1e-12
    if not reservoir > 0:
        raise BenchError(f"mid pump: reservoir of {figures['reservoir_pf']} pF")
    return open_level, resistance, reservoir


def trip_fit(figures, supply):
    """Vmid trip point, once skip was seen low at the start of the ramp."""
    if not figures["skip_start_v"] < 0.5 * supply:
        raise BenchError("comparator: skip was already high when the ramp started")
    return figures["trip_v"]


def high_pump_fit(figures):
    """(alpha, diode drop) of the high pump from its node levels in the last cycle."""
    swings = (figures["plate_a_top"] - figures["plate_a_low"], figures["plate_b_top"] - figures["plate_b_low"])
    rises = (figures["node1_top"] - figures["node1_low"], figures["node2_top"] - figures["node2_low"])
    if not min(swings) > 0:
        raise BenchError("high pump: a plate does not swing")
    alphas = [rise / swing for rise, swing in zip(rises, swings)]
    if not all(0 < alpha < 1 for alpha in alphas):
        raise BenchError(f"high pump: alpha of {alphas[0]:.4f} and {alphas[1]:.4f} is not between 0 and 1")

    drops = (figures["feed_v"] - figures["node1_low"],
             figures["node1_top"] - figures["node2_low"],
             figures["node2_top"] - figures["out_v"])
    if not all(drop > 0 for drop in drops):
        raise BenchError("high pump: a diode is not forward-biased")
    return sum(alphas) / len(alphas), sum(drops) / len(drops)


def settled_output(figures):
    level = figures["out_v"]
    if not level > 0:
        raise BenchError(f"macro: output of {level} V")
    return level


def error_pct(model, transistors):
    if not transistors > 0:
        raise BenchError(f"transistor level of {transistors} V")
    return 100 * abs(model - transistors) / transistors


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def top_level(path=TOP_LEVEL):
    """The gaylift_pump subcircuit without the includes of its blocks, which the sign-off netlist holds."""
    text = Path(path).read_text()
    match = re.search(r"^\.subckt gaylift_pump\b.*?^\.ends gaylift_pump\b[^\n]*", text, re.DOTALL | re.MULTILINE)
    if not match:
        raise BenchError(f"{path} holds no gaylift_pump subcircuit")
    return match.group(0) + "\n"


def simulate(deck, folder, header, netlist, extra=()):
    """Run one deck with the corner's header and netlist after its title, and return its figures."""
    lines = Path(deck).read_text().splitlines()
    name = Path(deck).stem

    # One folder a deck, holding run.sp and run.log, where the CPU-time report looks
    folder = folder / name
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    run = folder / "run.sp"
    run.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", *extra, *lines[1:]]) + "\n")
    log = folder / "run.log"
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"ngspice ended with status {status} on {run}")
    return read_figures(log.read_text(errors="replace"), FIGURES[name])


def macro_state(folder, netlist, top):
    """(stray flip-flop and latch changes, missing plate cycles of outp's side) of the macro run."""
    try:
        texts = [Path(netlist).read_text(), Path(top).read_text(), (folder / "run.sp").read_text()]
        elements = state_changes.storage_elements(*state_changes.read_circuit(texts))
        vectors = state_changes.read_raw(folder / "macro.raw")
        if "time" not in vectors:
            raise state_changes.CountError("the macro run saved no time vector")
        stray = state_changes.count_state_changes(vectors, elements, "vdd", MACRO_START)
        missing = state_changes.count_missing_cycles(vectors, "clk", "xdut.vmid", "vdd", MACRO_PLATES,
                                                     *MACRO_PUMPING)
    except (OSError, state_changes.CountError, state_changes.StressError) as error:
        raise BenchError(f"macro state count: {error}") from None
    for where, time, value in stray:
        print(f"stray change: {where} to {value} at {time * 1e6:.4f} us", file=sys.stderr)
    return len(stray), missing


def corner_setting(environment, name):
    value = environment.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run_corner(environment):
    header = Path(corner_setting(environment, "SIGNOFF_HEADER")).resolve()
    netlist = Path(corner_setting(environment, "SIGNOFF_NETLIST")).resolve()
    folder = Path(corner_setting(environment, "SIGNOFF_DIR")).resolve()
    supply = float(corner_setting(environment, "SIGNOFF_VDD"))
    for path in (header, netlist, folder):
        if not path.exists():
            raise BenchError(f"{path} does not exist")
    top = folder / "top.spice"
    top.write_text(top_level())

    # block runs
    mid = simulate(DECKS / "mid_pump.sp", folder, header, netlist)
    comparator = simulate(DECKS / "comparator.sp", folder, header, netlist)
    high = simulate(DECKS / "high_pump.sp", folder, header, netlist)

    mid_open, mid_resistance, reservoir = mid_pump_fit(mid)
    alpha, diode_drop = high_pump_fit(high)
    parameters = pump.Parameters(
        mid_open=mid_open,
        mid_resistance=mid_resistance,
        reservoir=reservoir,
        trip=trip_fit(comparator, supply),
        alpha=alpha,
        diode_drop=diode_drop,
    )
    prediction = pump.predict(parameters)

    # whole macro
    macro = simulate(DECKS / "macro.sp", folder, header, netlist, extra=[f".include {top}"])
    transistors = settled_output(macro)
    stray, missing = macro_state(folder / "macro", netlist, top)

    return [
        ("model_vmid_open_v", mid_open),
        ("model_rout_kohm", mid_resistance * 1e-3),
        ("model_reservoir_pf", reservoir * 1e12),
        ("model_trip_v", parameters.trip),
        ("model_step_v", prediction.step),
        ("model_vmid_peak_v", prediction.vmid_peak),
        ("model_vmid_ripple_v", prediction.vmid_ripple),
        ("model_alpha", alpha),
        ("model_vd_v", diode_drop),
        ("model_high_rout_kohm", prediction.high_resistance * 1e-3),
        ("model_t_over_tau", prediction.t_over_tau),
        ("block_t_over_tau", 100 / high["edge_tau_us"]),
        ("model_fundamental_v", prediction.fundamental),
        ("model_voh_v", prediction.voh),
        ("transistor_voh_v", transistors),
        ("transistor_drift_mv", macro["out_drift_mv"]),
        ("transistor_vmid_top_v", macro["vmid_top_v"]),
        ("transistor_vmid_ripple_v", macro["vmid_top_v"] - macro["vmid_bottom_v"]),
        ("transistor_state_changes", stray),
        ("transistor_missing_cycles", missing),
        ("voh_error_pct", error_pct(prediction.voh, transistors)),
    ]


def main(environment=None):
    try:
        figures = run_corner(os.environ if environment is None else environment)
    except (BenchError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
