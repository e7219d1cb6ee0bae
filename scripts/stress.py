#!/usr/bin/env python3
# ============================================================================
# stress.py  -  worst device voltages of a transient run
# ============================================================================
"""Print gate_stress_v, drain_stress_v and cap_stress_v from an ngspice raw file and its netlist."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

# Terminal orders of the kit devices that carry a rating
MOS_5V = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}
MOS_NATIVE = {"sky130_fd_pr__nfet_05v0_nvt"}
CAPACITORS = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"}
GROUNDS = {"0", "gnd"}


class StressError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s\$\s.*$|;.*$", "", line).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_circuit(texts):
    """({subcircuit: (ports, [element words])}, [top-level element words])."""
    subcircuits, top, inside, control = {}, [], None, False
    for text in texts:
        for line in logical_lines(text):
            words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if word.lower() != "params:"]
            first = words[0].lower()
            if first == ".control":
                control = True
            elif first == ".endc":
                control = False
            elif control:
                continue
            elif first == ".subckt":
                inside = words[1].lower()
                subcircuits[inside] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif first == ".ends":
                inside = None
            elif first.startswith("x"):
                (subcircuits[inside][1] if inside else top).append([word.lower() for word in words])
    return subcircuits, top


def devices(subcircuits, top):
    """[(instance path, model, [node names as ngspice saves them])] of every rated kit device."""
    found = []

    def walk(elements, prefix, nets):
        for words in elements:
            plain = [word for word in words if "=" not in word]
            name, nodes, model = plain[0], plain[1:-1], plain[-1]
            path = prefix + name
            mapped = [nets.get(node, node if node in GROUNDS else prefix + node) for node in nodes]
            if model in MOS_5V | MOS_NATIVE | CAPACITORS:
                found.append((path, model, mapped))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise StressError(f"{path} has {len(nodes)} nodes, and {model} has {len(ports)} ports")
                walk(body, path + ".", dict(zip(ports, mapped)))

    walk(top, "", {})
    return found


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------
def read_raw(path):
    """{lower-case vector name: array} of the first plot of an ngspice raw file, binary or ASCII.

    A transient needs two points at least, an operating point one."""
    data = Path(path).read_bytes()
    header_end = max(data.find(b"Binary:\n"), data.find(b"Values:\n"))
    if header_end < 0:
        raise StressError(f"{path} is not an ngspice raw file")
    header = data[:header_end].decode("latin-1")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path} holds a complex plot, not a transient")
    listing = header.split("\nVariables:", 1)
    names = re.findall(r"(?m)^[ \t]*\d+[ \t]+(\S+)[ \t]+\S+", listing[1]) if len(listing) == 2 else []
    least = 1 if fields.get("Plotname", "").strip() == "Operating Point" else 2
    if len(names) != count or points < least:
        raise StressError(f"{path} lists {len(names)} of {count} variables and {points} points")
    body = data[header_end + len("Binary:\n"):]
    if data[header_end:].startswith(b"Binary:"):
        if len(body) < 8 * count * points:
            raise StressError(f"{path} is cut off")
        table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        numbers = re.findall(rb"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", body)
        if len(numbers) < (count + 1) * points:
            raise StressError(f"{path} is cut off")
        table = np.array(numbers[:(count + 1) * points], dtype=float).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path} holds values that are not finite")
    vectors = {}
    for index, name in enumerate(names):
        key = name.lower()
        match = re.fullmatch(r"v\((.*)\)", key)
        vectors[match[1] if match else key] = table[:, index]
    return vectors


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------
def voltage(vectors, node, points):
    if node in GROUNDS:
        return np.zeros(points)
    if node not in vectors:
        raise StressError(f"the run saved no voltage of node {node}")
    return vectors[node]


def worst_pairs(vectors, found):
    """{figure: (volts, where)} over every rated device and terminal pair."""
    points = len(next(iter(vectors.values())))
    worst = {"gate_stress_v": (-1.0, ""), "drain_stress_v": (-1.0, ""), "cap_stress_v": (-1.0, "")}

    def keep(figure, volts, where):
        if volts > worst[figure][0]:
            worst[figure] = (volts, where)

    for path, model, nodes in found:
        v = [voltage(vectors, node, points) for node in nodes]
        if model in CAPACITORS:
            keep("cap_stress_v", float(np.max(np.abs(v[0] - v[1]))), f"{path} c0-c1")
            continue
        drain, gate, source, body = v
        pairs = {"gs": gate - source, "gd": gate - drain, "gb": gate - body,
                 "ds": drain - source, "db": drain - body, "sb": source - body}
        for pair, difference in pairs.items():
            volts = float(np.max(np.abs(difference)))
            if model in MOS_NATIVE:
                keep("gate_stress_v", volts, f"{path} v{pair}")
            elif pair in ("gs", "gd"):
                keep("gate_stress_v", volts, f"{path} v{pair}")
            elif pair in ("ds", "db", "sb"):
                keep("drain_stress_v", volts, f"{path} v{pair}")
    for figure, (volts, _) in worst.items():
        if volts < 0:
            raise StressError(f"the netlist holds no device for {figure}")
    return worst


def named_raw(text):
    """(case, path) from CASE=PATH, or ("", PATH)."""
    case, separator, path = text.rpartition("=")
    if separator and not re.fullmatch(r"[a-z][a-z0-9_]*", case):
        raise argparse.ArgumentTypeError(f"{case!r} is not a case name")
    return case, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="the cells of the run")
    parser.add_argument("--deck", required=True, help="the deck that instantiates them")
    parser.add_argument("--raw", required=True, action="append", type=named_raw,
                        help="the run's saved node voltages, as PATH or CASE=PATH (repeatable)")
    args = parser.parse_args(argv)
    lines = []
    try:
        texts = [Path(args.netlist).read_text(), Path(args.deck).read_text()]
        found = devices(*read_circuit(texts))
        for case, raw in args.raw:
            prefix = f"{case}_" if case else ""
            for figure, (volts, where) in worst_pairs(read_raw(raw), found).items():
                lines.append(f"{prefix}{figure} = {volts:.4f}")
                lines.append(f"worst of {prefix}{figure}: {where}")
    except (OSError, StressError) as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
