#!/usr/bin/env python3
# ============================================================================
# results_table.py  -  sign-off table into the README
# ============================================================================
"""Replace the README's results section with signoff's spec/table.md of one named run."""

import argparse
import re
import sys
from pathlib import Path

BEGIN = "<!-- results: written by scripts/results_table.py -->"
END = "<!-- end of results -->"


def section(table, run):
    rows = [line for line in table.strip().splitlines() if line.startswith("|")]
    if len(rows) < 3 or not rows[0].startswith("| Row |"):
        raise ValueError("the table has no header or no rows")
    return "\n".join([BEGIN, "", f"The table below is signoff's spec/table.md of {run}. Every analog figure comes",
                      "from the schematic (transistor netlists with estimated wire loads), because no block is",
                      "drawn yet. The logic rows come from Icarus and the stock OpenROAD flow.", "", *rows, "", END])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="spec/table.md of the run")
    parser.add_argument("--run", required=True, help="the run that made it, in words")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    try:
        text = Path(args.readme).read_text()
        new = section(Path(args.table).read_text(), args.run)
    except (OSError, ValueError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        print("results_table: the README has no results markers", file=sys.stderr)
        return 1
    Path(args.readme).write_text(pattern.sub(lambda _: new, text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
