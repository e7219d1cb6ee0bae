#!/usr/bin/env python3
# ============================================================================
# junction_netlist.py  -  simulable copy of the extracted hv_core netlist
# ============================================================================
"""Write the copy of Magic's hv_core extraction that the benches simulate."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# ----------------------------------------------------------------------------
# Devices and constants
# ----------------------------------------------------------------------------
DEVICE = "sky130_fd_pr__diode_pw2nd_11v0"
MIM = "sky130_fd_pr__cap_mim_m3_1"
INSTANCE = re.compile(rf"^(X\S+\s+\S+\s+\S+\s+{DEVICE})(\s.*)?$", re.IGNORECASE)
MIM_INSTANCE = re.compile(rf"^(X\S+)\s+(\S+)\s+(\S+)\s+{MIM}(\s.*)?$", re.IGNORECASE)
CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# Magic's sky130 technology file adds metal4 over metal3 (84.03 aF/um2) over
# the whole MIM, although the MIM's own top plate lies between the two metals
# there. The MIM model already holds the plate-to-plate capacitance, so the
# term is taken back out of the coupling between the two plate nets.
OVERLAP_M4_M3 = 84.03e-18

# kit MIM at typical capacitance, for the printed summary only
MIM_AREA_CAP = 2.00e-15
MIM_PERIMETER_CAP = 0.19e-15
MIM_SHRINK = 0.025

# The layout script draws a 9 x 9 um deep n-well around every junction and
# ties it to the anode. Its junction to the substrate then sits from the anode
# to ground. Magic gives it as a linear 13.43 fF (the well cell extracted
# alone), 2.6 times below the kit. The kit's parasitic ps2dn model gives cj
# 78.544 aF/um2 and cjsw 816.64 aF/um at zero bias, so 81 um2 and 36 um of
# well carry 35.76 fF. Magic's term is removed and the kit's is added.
DNWELL_SIDE = 9.0
DNWELL_AREA_CAP = 78.544e-18
DNWELL_PERIMETER_CAP = 816.64e-18
DNWELL_MAGIC = 13.43e-15
DNWELL_KIT = DNWELL_AREA_CAP * DNWELL_SIDE ** 2 + DNWELL_PERIMETER_CAP * 4 * DNWELL_SIDE


class NetlistError(Exception):
    pass


def value(text):
    """SPICE number with an optional scale suffix, in SI units."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def femto(farads):
    return f"{farads * 1e15:.6g}f"


# ============================================================================
# Junctions
# ============================================================================
def convert(text):
    """Return the netlist with each junction's perim and rs_int set to 0, and the count."""
    lines = []
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        match = INSTANCE.match(line)
        if match:
            parameters = dict(PARAMETER.findall(match.group(2) or ""))
            if "area" not in parameters:
                raise NetlistError(f"line {number}: {DEVICE} without an area")
            try:
                area = float(parameters["area"])
            except ValueError:
                raise NetlistError(f"line {number}: area {parameters['area']!r} is not a number")
            if area <= 0:
                raise NetlistError(f"line {number}: area {area} is not positive")
            line = f"{match.group(1)} area={parameters['area']} perim=0 rs_int=0"
            count += 1
        lines.append(line)
    if count == 0:
        raise NetlistError(f"no {DEVICE} instance in the netlist")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    return "\n".join(lines) + "\n", count


# ============================================================================
# Coupling capacitors
# ============================================================================
def couplings(lines):
    """Line numbers of the capacitors between each unordered pair of nets."""
    found = defaultdict(list)
    for index, line in enumerate(lines):
        match = CAPACITOR.match(line)
        if match:
            found[frozenset(match.group(2, 3))].append(index)
    return found


def coupling(lines, indices):
    total = 0.0
    for index in indices:
        match = CAPACITOR.match(lines[index])
        try:
            total += value(match.group(4))
        except ValueError as error:
            raise NetlistError(f"capacitor {match.group(1)}: {error}")
    return total


def subtract(lines, pair, amount, what):
    """Take amount out of the pair's coupling, left on the pair's first capacitor."""
    first, second = sorted(pair)
    indices = couplings(lines).get(frozenset(pair), [])
    if not indices:
        raise NetlistError(f"{what}: no extracted capacitor between {first} and {second}")
    total = coupling(lines, indices)
    if total < amount:
        raise NetlistError(f"{what}: {first} to {second} has {femto(total)}, "
                           f"less than the {femto(amount)} to remove")
    name, node_a, node_b, _, rest = CAPACITOR.match(lines[indices[0]]).groups()
    lines[indices[0]] = f"{name} {node_a} {node_b} {femto(total - amount)}{rest}"
    for index in indices[1:]:
        lines[index] = None
    return total - amount


def compact(lines):
    return [line for line in lines if line is not None]


# ============================================================================
# MIM overlap term
# ============================================================================
def mim_value(width, length):
    width -= MIM_SHRINK
    length -= MIM_SHRINK
    return MIM_AREA_CAP * width * length + MIM_PERIMETER_CAP * 2 * (width + length)


def drop_mim_overlap(text):
    """Return the netlist without Magic's overlap term across each MIM, and a row per MIM."""
    lines = text.splitlines()
    terms = defaultdict(float)
    mims = []
    for number, line in enumerate(lines, 1):
        match = MIM_INSTANCE.match(line)
        if not match:
            continue
        name, top, bottom, tail = match.groups()
        parameters = dict(PARAMETER.findall(tail or ""))
        try:
            width = value(parameters["w"])
            length = value(parameters["l"])
            copies = value(parameters.get("mf", parameters.get("m", "1")))
        except KeyError as error:
            raise NetlistError(f"line {number}: {MIM} without {error.args[0]}")
        except ValueError as error:
            raise NetlistError(f"line {number}: {error}")
        if width <= 0 or length <= 0 or copies <= 0:
            raise NetlistError(f"line {number}: {MIM} with a size that is not positive")
        if top == bottom:
            raise NetlistError(f"line {number}: both plates of {name} on {top}")
        term = OVERLAP_M4_M3 * width * length * copies
        terms[frozenset((top, bottom))] += term
        mims.append((name, top, bottom, width, length, copies, term))
    if not mims:
        raise NetlistError(f"no {MIM} instance in the netlist")

    left = {}
    for pair, term in terms.items():
        names = " ".join(mim[0] for mim in mims if frozenset(mim[1:3]) == pair)
        left[pair] = subtract(lines, pair, term, f"MIM {names}")
    devices = defaultdict(float)
    for name, top, bottom, width, length, copies, term in mims:
        devices[frozenset((top, bottom))] += mim_value(width, length) * copies
    rows = []
    for name, top, bottom, width, length, copies, term in mims:
        pair = frozenset((top, bottom))
        rows.append((name, top, bottom, width, length, term, left[pair], devices[pair]))
    return "\n".join(compact(lines)) + "\n", rows


# ============================================================================
# Deep n-well to substrate
# ============================================================================
def add_well_capacitance(text, ground):
    """Return the netlist with the kit's well capacitance on each anode, and a row per anode."""
    lines = text.splitlines()
    anodes = defaultdict(list)
    for index, line in enumerate(lines):
        if INSTANCE.match(line):
            anodes[line.split()[1]].append(index)
    if not anodes:
        raise NetlistError(f"no {DEVICE} instance in the netlist")
    if ground not in ports(lines):
        raise NetlistError(f"ground net {ground} is not a port of the netlist")

    rows = []
    added = defaultdict(list)
    for anode, indices in anodes.items():
        if anode == ground:
            continue
        magic = DNWELL_MAGIC * len(indices)
        subtract(lines, (anode, ground), magic, f"deep n-well on {anode}")
        rows.append((anode, len(indices), magic, DNWELL_KIT * len(indices)))
        for index in indices:
            instance = lines[index].split()[0]
            added[index].append(f"Cdnwell_{instance} {anode} {ground} {femto(DNWELL_KIT)}")

    output = []
    for index, line in enumerate(lines):
        output.append(line)
        output.extend(added[index])
    return "\n".join(output) + "\n", rows


def ports(lines):
    found = set()
    header = False
    for line in lines:
        if line.lower().startswith(".subckt"):
            found.update(line.split()[2:])
            header = True
        elif header and line.startswith("+"):
            found.update(line[1:].split())
        else:
            header = False
    return found


# ============================================================================
# Simulated copy
# ============================================================================
def simulated_copy(text, ground="vss"):
    text, count = convert(text)
    text, mims = drop_mim_overlap(text)
    text, wells = add_well_capacitance(text, ground)
    return text, count, mims, wells


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)
    try:
        text, count, mims, wells = simulated_copy(args.extracted.read_text(), args.ground)
    except (OSError, NetlistError) as error:
        print(f"junction_netlist: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)

    print(f"wrote {args.output} ({count} junctions, {len(mims)} MIMs)")
    for name, top, bottom, width, length, term, left, device in mims:
        print(f"  {name:6s} {top} to {bottom}, {width:g} x {length:g} um: overlap {femto(term)} "
              f"removed, {femto(left)} left ({100 * left / device:.2f} % of {femto(device)})")
    for anode, junctions, magic, kit in wells:
        print(f"  {anode}: {junctions} deep n-well(s), {femto(magic)} of Magic's replaced by {femto(kit)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
