#!/usr/bin/env python3
# ============================================================================
# junction_netlist.py  -  simulable copy of the extracted hv_core netlist
# ============================================================================
"""Give every extracted pw2nd_11v0 junction rs_int = 0 and perim = 0, as the schematic does."""

import argparse
import re
import sys
from pathlib import Path

DEVICE = "sky130_fd_pr__diode_pw2nd_11v0"
INSTANCE = re.compile(rf"^(X\S+\s+\S+\s+\S+\s+{DEVICE})(\s.*)?$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


class NetlistError(Exception):
    pass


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text, count = convert(args.extracted.read_text())
    except (OSError, NetlistError) as error:
        print(f"junction_netlist: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"wrote {args.output} ({count} junctions)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
