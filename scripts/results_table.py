#!/usr/bin/env python3
# ============================================================================
# results_table.py  -  sign-off table into the README
# ============================================================================
"""Replace the results section of the README or the datasheet with signoff's spec/table.md of one named run."""

import argparse
import re
import sys
from pathlib import Path

BEGIN = "<!-- results: written by scripts/results_table.py -->"
END = "<!-- end of results -->"
RST_BEGIN = ".. results: written by scripts/results_table.py"
RST_END = ".. end of results"
SOURCE = ("Every whole-macro figure comes from the extracted high-voltage core (Magic's",
          "extraction of layout/hv_core.tcl with its wiring capacitance, each MIM's plate",
          "coupling counted once and the kit's deep n-well capacitance on each junction) and",
          "the other blocks' schematics with estimated wire loads, the sequencer with the",
          "project's own flip-flops. The logic rows come from Icarus and the stock OpenROAD flow.")


def table_rows(table):
    rows = [line for line in table.strip().splitlines() if line.startswith("|")]
    if len(rows) < 3 or not rows[0].startswith("| Row |"):
        raise ValueError("the table has no header or no rows")
    return rows


def cells(row):
    return [cell.strip() for cell in row.strip().strip("|").split("|")]


def section(table, run):
    rows = table_rows(table)
    return "\n".join([BEGIN, "", f"The table below is signoff's spec/table.md of {run}.", *SOURCE,
                      "", *rows, "", END])


def rst_section(table, run):
    rows = table_rows(table)
    header, body = cells(rows[0]), [cells(row) for row in rows[2:]]
    lines = [RST_BEGIN, "", f"The table below is signoff's spec/table.md of {run}.", *SOURCE, "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *body]:
        if len(row) != len(header):
            raise ValueError(f"a row has {len(row)} cells against {len(header)} in the header")
        lines.append(f"   * - {row[0] or ' '}")
        lines.extend(f"     - {cell or ' '}" for cell in row[1:])
    return "\n".join([*lines, "", RST_END])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="spec/table.md of the run")
    parser.add_argument("--run", required=True, help="the run that made it, in words")
    parser.add_argument("--readme", default="README.md", help="a Markdown or reStructuredText file")
    args = parser.parse_args(argv)
    rst = args.readme.endswith(".rst")
    begin, end = (RST_BEGIN, RST_END) if rst else (BEGIN, END)
    try:
        text = Path(args.readme).read_text()
        new = (rst_section if rst else section)(Path(args.table).read_text(), args.run)
    except (OSError, ValueError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        print(f"results_table: {args.readme} has no results markers", file=sys.stderr)
        return 1
    Path(args.readme).write_text(pattern.sub(lambda _: new, text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
