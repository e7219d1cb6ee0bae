#!/usr/bin/env python3
# ============================================================================
# levels_doc.py  -  whole-macro level record against the model
# ============================================================================
"""Write the level record from the drive runs at each level and corner, with the model beside each figure."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import pump  # noqa: E402

# ----------------------------------------------------------------------------
# Levels, corners and figures
# ----------------------------------------------------------------------------
LEVELS = (("00", 2.4), ("01", 2.7), ("10", 3.0), ("11", 3.2))
JUDGED_LEVEL = "10"
CEILING_MARGIN = 0.3
CORNERS = ("tt", "ss_cold", "ff_cold", "ff_hot")

# drive figure, words, unit, model attribute
FIGURES = (
    ("voh_min_v",     "Settled output, lower side",           "V",  "voh"),
    ("voh_max_v",     "Highest output",                       "V",  "voh"),
    ("vmid_max_v",    "Highest Vmid",                         "V",  "vmid_peak"),
    ("vmid_ripple_v", "Vmid ripple",                          "V",  "vmid_ripple"),
    ("t_over_tau",    "Drive period over edge time constant", "",   "t_over_tau"),
    ("fundamental_v", "Fundamental of outp - outn",           "V",  "fundamental"),
    ("wake_us",       "Wake-up to 90 %",                      "us", None),
    ("supply_ua",     "Supply current",                       "uA", None),
    ("ready_falls",   "False restarts (falls of ready)",      "",   None),
    ("state_changes", "Flip-flop and latch state changes away from their inputs", "", None),
    ("missing_cycles", "Missing high-pump plate cycles",     "",   None),
)
# figures of the state count, which the bench's post command writes to post.log
POST_FIGURES = ("state_changes", "missing_cycles")
# figures judged at most 0 at every level
NEVER = ("ready_falls",) + POST_FIGURES
MODEL_FIGURES = ("model_vmid_open_v", "model_rout_kohm", "model_reservoir_pf", "model_alpha", "model_vd_v")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
DRIVE_FOLDER = re.compile(r"^(?P<corner>\w+?)_level_(?P<level>\d+)(?:\.0+)?$")


class LevelsError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading runs
# ----------------------------------------------------------------------------
def read_log(path, names):
    """{name: value} of the last `name = number` line of each name in a log; absent names are left out."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise LevelsError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        found[match.group(1)] = value
    return {name: value for name, value in found.items() if math.isfinite(value)}


def drive_runs(folder):
    """{(corner, level code): {figure: value}} of the drive runs below folder; None for a run with no log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise LevelsError(f"{folder} is not a folder")
    codes = [code for code, _ in LEVELS]
    runs = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = DRIVE_FOLDER.match(run.name)
        if not match or match["corner"] not in CORNERS or int(match["level"]) >= len(codes):
            raise LevelsError(f"{run} is not a drive run at a known corner and level")
        log, post = run / "run.log", run / "post.log"
        key = (match["corner"], codes[int(match["level"])])
        if not log.is_file():
            runs[key] = None
            continue
        runs[key] = read_log(log, {name for name, *_ in FIGURES} - set(POST_FIGURES))
        if post.is_file():
            runs[key] |= read_log(post, set(POST_FIGURES))
    if not runs:
        raise LevelsError(f"{folder} holds no drive run")
    return runs


def block_runs(folder):
    """{corner: {figure: value}} of the model and trip runs below folder."""
    folder = Path(folder)
    if not (folder / "model").is_dir() or not (folder / "trips").is_dir():
        raise LevelsError(f"{folder} holds no model and trips runs")
    names = set(MODEL_FIGURES) | {f"level{code}_trip_v" for code, _ in LEVELS}
    blocks = {}
    for corner in CORNERS:
        figures = {}
        for log in (folder / "model" / corner / "command.log", folder / "trips" / corner / "run.log"):
            if log.is_file():
                figures |= read_log(log, names)
        blocks[corner] = figures
    return blocks


# ----------------------------------------------------------------------------
# Model and limits
# ----------------------------------------------------------------------------
def prediction(blocks, corner, code):
    """The model's Prediction at one corner and level, or None where a block figure is missing."""
    figures = blocks.get(corner, {})
    trip = figures.get(f"level{code}_trip_v")
    if trip is None or any(name not in figures for name in MODEL_FIGURES):
        return None
    parameters = pump.Parameters(
        mid_open=figures["model_vmid_open_v"],
        mid_resistance=figures["model_rout_kohm"] * 1e3,
        reservoir=figures["model_reservoir_pf"] * 1e-12,
        trip=trip,
        alpha=figures["model_alpha"],
        diode_drop=figures["model_vd_v"],
    )
    try:
        return pump.predict(parameters)
    except ValueError:
        return None


def read_limits(path):
    """{drive figure: (min, max, corners or None)} from the specification's rows on the drive bench."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LevelsError(f"{path}: {error}") from None
    limits = {}
    for row in table.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench == "drive" and not row.get("samples"):
            limits[figure] = (row.get("min"), row.get("max"), row.get("corners"))
    if not limits:
        raise LevelsError(f"{path} holds no row on the drive bench")
    return limits


def bounds(limits, figure, corner, code, set_point):
    """(min, max) that a figure is judged against at one corner and level, or None."""
    if figure == "vmid_max_v":
        return None, set_point + CEILING_MARGIN
    if figure in NEVER:
        return None, 0
    if code != JUDGED_LEVEL or figure not in limits:
        return None
    low, high, corners = limits[figure]
    if corners and corner not in corners:
        return None
    return low, high


def outside(value, limit):
    low, high = limit
    return (low is not None and value < low) or (high is not None and value > high)


def limit_words(limit):
    low, high = limit
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def cells(runs, blocks, limits):
    """{(corner, level code, figure): cell text} and the list of failures, in level and corner order."""
    table, failures = {}, []
    for code, set_point in LEVELS:
        for corner in CORNERS:
            key = (corner, code)
            if key not in runs:
                for figure, *_ in FIGURES:
                    table[corner, code, figure] = "not run"
                continue
            found = runs[key] or {}
            missing = [figure for figure, *_ in FIGURES if figure not in found]
            if runs[key] is None:
                failures.append(f"level {code} at {corner}: the run left no log")
            elif len(missing) == len(FIGURES):
                failures.append(f"level {code} at {corner}: the run printed no figure")
            elif missing:
                failures.append(f"level {code} at {corner}: no {', '.join(missing)}")
            model = prediction(blocks, corner, code)
            for figure, words, unit, attribute in FIGURES:
                value = found.get(figure)
                if value is None:
                    table[corner, code, figure] = "failed"
                    continue
                text = f"{value:.4g}"
                if attribute:
                    text += f" ({getattr(model, attribute):.4g})" if model else " (no model)"
                limit = bounds(limits, figure, corner, code, set_point)
                if limit and outside(value, limit):
                    text += " fails"
                    shown = f"{value:.4g} {unit}".strip()
                    failures.append(f"level {code} at {corner}: {words.lower()} {shown}, {limit_words(limit)}")
                table[corner, code, figure] = text
    return table, failures


def render(runs, blocks, limits):
    table, failures = cells(runs, blocks, limits)
    lines = [
        ".. Generated by scripts/levels_doc.py from the runs of make levels. Do not edit.",
        "",
        "=========================",
        "gaylift_pump level record",
        "=========================",
        "",
        "1. Runs",
        "=======",
        "",
        "The record runs the whole macro's drive bench at each level and corner,",
        "with the level input held through kit buffers from the start of the run.",
        "The model bench and the trip bench run at the same corners. The model",
        "column takes the blocks fitted at that corner with the trip point of the",
        "level's own tap, so its alpha and diode drop are those fitted near 3.0 V.",
        "",
        "The specification's rows are judged at level 10 only. Vmid's highest value",
        f"is judged at every level against the set point plus {CEILING_MARGIN:g} V, and",
        "a run must never restart the sequencer. A run's figures count only where",
        "no flip-flop or latch changed state away from its clock and asynchronous",
        "inputs and no high-pump plate cycle went missing (the state count of the",
        "drive bench's post command, scripts/state_changes.py).",
        "",
        "2. Figures",
        "==========",
        "",
    ]
    for number, (code, set_point) in enumerate(LEVELS, 1):
        title = f"2.{number} Level {code}, Vmid {set_point:g} V"
        lines += [title, "-" * len(title), "",
                  f"The table gives each figure at level {code}, with the model's prediction in parentheses.", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Limit"]
        lines += [f"     - {corner}" for corner in CORNERS]
        for figure, words, unit, _ in FIGURES:
            limit = next((bounds(limits, figure, corner, code, set_point) for corner in CORNERS
                          if bounds(limits, figure, corner, code, set_point)), None)
            lines += [f"   * - {words}" + (f", {unit}" if unit else ""), f"     - {limit_words(limit) if limit else ''}"]
            lines += [f"     - {table[corner, code, figure]}" for corner in CORNERS]
        lines.append("")
    lines += ["3. Failures", "===========", ""]
    if failures:
        lines += ["The runs failed or missed a limit as listed below.", ""]
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("Every run finished and every judged figure met its limit.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drive", required=True, help="folder of the drive runs, one a corner and level")
    parser.add_argument("--blocks", required=True, help="folder holding the model and trips runs")
    parser.add_argument("--limits", required=True, help="the specification's limits")
    parser.add_argument("--output", required=True, help="the record to write")
    args = parser.parse_args(argv)
    try:
        text = render(drive_runs(args.drive), block_runs(args.blocks), read_limits(args.limits))
    except (OSError, LevelsError) as error:
        print(f"levels_doc: error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
