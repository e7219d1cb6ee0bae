#!/usr/bin/env python3
# ============================================================================
# state_changes.py  -  stray latch flips and missing plate cycles of a run
# ============================================================================
"""Print state_changes and missing_cycles of a whole-macro run from its raw file and netlist."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from stress import GROUNDS, StressError, named_raw, read_circuit, read_raw  # noqa: E402

# ----------------------------------------------------------------------------
# Storage elements
# ----------------------------------------------------------------------------
# Node positions of clock (or gate), data, active-low set or reset and output,
# and the output value that the asynchronous input forces.
FLOP, LATCH = "flip-flop", "latch"
ELEMENTS = {
    "sky130_fd_sc_hd__dfrtp_1": (FLOP, (0, 1, 2, 7), 0),
    "sky130_fd_sc_hd__dfstp_1": (FLOP, (0, 1, 2, 7), 1),
    "extracted_dfrtp_1": (FLOP, (0, 1, 2, 7), 0),
    "extracted_dfstp_1": (FLOP, (0, 1, 2, 7), 1),
    "flip_flop_reset": (FLOP, (0, 1, 2, 3), 0),
    "flip_flop_set": (FLOP, (0, 1, 2, 3), 1),
    "latch_set": (LATCH, (0, 1, 2, 3), 1),
}

# A change of output is taken as caused when it follows its clock edge or
# asynchronous input within this time, which covers the slowest clock-to-output
# delay of the cells at ss_cold.
CAUSE_WINDOW = 5e-9

# Data that changes, or an asynchronous input that is released, within
# CAUSE_WINDOW before a clock edge or during it (a setup or recovery
# violation) may leave the master latch metastable, and the output may then
# settle either way up to this long after the edge. A synchroniser's first
# stage does this by design, and its second stage samples a period later.
RESOLUTION = 100e-9

# A side's pumping starts within this many clock periods of its window's start,
# after the run capture, and is not counted as missing before then.
START_PERIODS = 3

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CountError(Exception):
    pass


def seconds(text):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise CountError(f"{text!r} is not a time")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def storage_elements(subcircuits, top):
    """[(instance path, model, clock, data, asynchronous, output)] with nodes as ngspice saves them."""
    found = []

    def walk(elements, prefix, nets):
        for words in elements:
            plain = [word for word in words if "=" not in word]
            name, nodes, model = plain[0], plain[1:-1], plain[-1]
            path = prefix + name
            mapped = [nets.get(node, node if node in GROUNDS else prefix + node) for node in nodes]
            if model in ELEMENTS:
                _, positions, _ = ELEMENTS[model]
                if len(mapped) <= max(positions):
                    raise CountError(f"{path} has {len(mapped)} nodes, too few for {model}")
                found.append((path, model) + tuple(mapped[position] for position in positions))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise CountError(f"{path} has {len(nodes)} nodes, and {model} has {len(ports)} ports")
                walk(body, path + ".", dict(zip(ports, mapped)))

    walk(top, "", {})
    if not found:
        raise CountError("the netlist holds no flip-flop or latch")
    return found


# ----------------------------------------------------------------------------
# Logic levels
# ----------------------------------------------------------------------------
def logic_state(values, supply):
    """(state, code): code is 1 above 70 % of the supply, 0 below 30 % and -1 between; state holds
    the last code through the band, -1 before the first."""
    code = np.where(values > 0.7 * supply, 1, np.where(values < 0.3 * supply, 0, -1))
    known = np.where(code >= 0, np.arange(len(code)), 0)
    np.maximum.accumulate(known, out=known)
    state = code[known]
    state[known == 0] = code[0]
    return state, code


def changes(time, levels, start):
    """[(earliest, latest, new value)] of every change between known states from start on. The
    change happened after the last sample that still read the old level (earliest) and by the
    first sample that read the new one (latest), so a long time step is never taken as a delay."""
    state, code = levels
    index = np.nonzero((state[1:] != state[:-1]) & (state[1:] >= 0) & (state[:-1] >= 0))[0] + 1
    found = []
    for i in index:
        if time[i] < start:
            continue
        old = np.nonzero(code[:i] == state[i - 1])[0]
        found.append((time[old[-1]] if len(old) else time[0], time[i], int(state[i])))
    return found


def vector(vectors, node, points):
    if node in GROUNDS:
        return np.zeros(points)
    if node not in vectors:
        raise CountError(f"the run saved no voltage of node {node}")
    return vectors[node]


def count_state_changes(vectors, elements, supply_node, start, window=CAUSE_WINDOW, supply_floor=0.0,
                        resolution=RESOLUTION):
    """[(path, time, value)] of output changes that no clock edge or asynchronous input explains,
    while the supply is at or above supply_floor."""
    time = vectors["time"]
    points = len(time)
    supply = vector(vectors, supply_node, points)
    powered = supply >= supply_floor
    stray = []
    for path, model, clock, data, asynchronous, output in elements:
        kind, _, forced = ELEMENTS[model]
        clock_levels = logic_state(vector(vectors, clock, points), supply)
        data_level = vector(vectors, data, points) > 0.5 * supply
        data_changes = time[1:][data_level[1:] != data_level[:-1]]
        async_state, _ = logic_state(vector(vectors, asynchronous, points), supply)
        released = async_state >= 1
        releases = time[1:][released[1:] & ~released[:-1]]
        output_levels = logic_state(vector(vectors, output, points), supply)
        rising = [(low, high) for low, high, value in changes(time, clock_levels, 0.0) if value == 1]
        for earliest, latest, value in changes(time, output_levels, start):
            span = (time >= earliest - window) & (time <= latest)
            if not np.all(powered[span]):
                continue
            if value == forced and np.any(async_state[span] == 0):
                continue
            if kind == LATCH:
                if np.any(clock_levels[0][span] == 0):
                    continue
                # A time step that ends just before the gate opens may already
                # carry the output to the data that the open latch passes.
                ahead = (time > latest) & (time <= latest + window)
                if np.any((clock_levels[0] == 0) & ahead & (data_level == bool(value))):
                    continue
            else:
                # Data or a reset release that changes within the edge's own interval
                # may be taken either way.
                edges = [(time >= low) & (time <= high) for low, high in rising
                         if high >= earliest - window and low <= latest]
                if any(np.any(data_level[edge] == bool(value)) and np.any(async_state[edge] == 1)
                       for edge in edges):
                    continue
                if any(low <= latest and earliest <= high + resolution
                       and (np.any((data_changes >= low - window) & (data_changes <= high))
                            or np.any((releases >= low - window) & (releases <= high)))
                       for low, high in rising):
                    continue
            stray.append((f"{path} {output}", latest, value))
    return stray


# ----------------------------------------------------------------------------
# Plate cycles
# ----------------------------------------------------------------------------
def rising_edges(time, values, level):
    return np.array([high for _, high, value in changes(time, logic_state(values, level), 0.0) if value == 1])


def count_missing_cycles(vectors, clock_node, level_node, supply_node, plates, begin, end):
    """Clock cycles within begin to end in which a plate of the side did not rise, the worse plate."""
    time = vectors["time"]
    points = len(time)
    clock = rising_edges(time, vector(vectors, clock_node, points), vector(vectors, supply_node, points))
    clock = clock[(clock >= begin) & (clock <= end)]
    if len(clock) < 2 * START_PERIODS:
        raise CountError(f"fewer than {2 * START_PERIODS} clock edges from {begin} to {end} s")
    period = float(np.median(np.diff(clock)))
    worst = 0
    for plate in plates:
        edges = rising_edges(time, vector(vectors, plate, points), vector(vectors, level_node, points))
        edges = edges[(edges >= begin) & (edges <= end)]
        counted = clock[clock >= begin + START_PERIODS * period]
        if len(edges) == 0:
            missing = len(counted)
        else:
            first, last = edges[0], edges[-1]
            inside = np.sum((clock >= first - period / 2) & (clock < last + period / 2))
            late = np.sum((counted < first - period / 2))
            early = np.sum((clock >= last + period / 2) & (clock <= end - period))
            missing = int(inside - len(edges) + late + early)
        worst = max(worst, missing)
    return worst


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def side_window(text):
    """NAME=PLATE[,PLATE]@BEGIN:END"""
    match = re.fullmatch(r"(\w+)=([^@]+)@([^:]+):(.+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=PLATE,PLATE@BEGIN:END")
    plates = [plate.lower() for plate in match[2].split(",") if plate]
    try:
        return match[1], plates, seconds(match[3]), seconds(match[4])
    except CountError as error:
        raise argparse.ArgumentTypeError(str(error))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="the cells of the run")
    parser.add_argument("--deck", required=True, help="the deck that instantiates them")
    parser.add_argument("--raw", required=True, action="append", type=named_raw,
                        help="the run's saved node voltages, as PATH or CASE=PATH (repeatable)")
    parser.add_argument("--supply", required=True, help="the logic supply node")
    parser.add_argument("--start", required=True, help="time from which outputs are counted, once the supply is up")
    parser.add_argument("--supply-floor", type=float, default=0.0,
                        help="volts below which the supply is taken as lost and no change is counted")
    parser.add_argument("--clock", help="the macro's clock input, for the plate cycles")
    parser.add_argument("--level", help="the plates' supply (Vmid), for the plate cycles")
    parser.add_argument("--side", action="append", type=side_window, default=[],
                        help="NAME=PLATE,PLATE@BEGIN:END, a window in which that side pumps")
    args = parser.parse_args(argv)
    if args.side and len(args.raw) > 1:
        parser.error("--side takes one run")
    lines = []
    try:
        if args.side and not (args.clock and args.level):
            raise CountError("--side needs --clock and --level")
        texts = [Path(args.netlist).read_text(), Path(args.deck).read_text()]
        elements = storage_elements(*read_circuit(texts))
        lines.append(f"storage elements watched: {len(elements)}")
        total = 0
        for case, raw in args.raw:
            prefix = f"{case}_" if case else ""
            vectors = read_raw(raw)
            if "time" not in vectors:
                raise CountError(f"{raw} holds no time vector")
            stray = count_state_changes(vectors, elements, args.supply.lower(), seconds(args.start),
                                        supply_floor=args.supply_floor)
            for where, t, value in stray:
                lines.append(f"stray change{' in ' + case if case else ''}: {where} to {value} at {t * 1e6:.4f} us")
            if case:
                lines.append(f"{prefix}state_changes = {len(stray)}")
            total += len(stray)
            missing = {}
            for name, plates, begin, end in args.side:
                missing[name, begin] = count_missing_cycles(vectors, args.clock.lower(), args.level.lower(),
                                                            args.supply.lower(), plates, begin, end)
        lines.append(f"state_changes = {total}")
        if args.side:
            for (name, begin), count in missing.items():
                lines.append(f"missing plate cycles of side {name} from {begin * 1e6:g} us: {count}")
            lines.append(f"missing_cycles = {sum(missing.values())}")
    except (OSError, StressError, CountError) as error:
        print(f"state_changes: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0

if __name__ == "__main__":
    sys.exit(main())
