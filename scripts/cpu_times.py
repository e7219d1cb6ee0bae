#!/usr/bin/env python3
# ============================================================================
# cpu_times.py  -  CPU time of every ngspice run of a sign-off
# ============================================================================
"""Print the analysis time of each ngspice run below sign-off folders, each bench's, the total and a 2-core projection."""

import argparse
import json
import re
import sys
from pathlib import Path

TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


class TimeError(Exception):
    pass


def run_seconds(log_text):
    """Seconds of all analyses in one run log, or None when the log has no analysis time.

    ngspice's total grows over the analyses of one circuit, and starts again when a deck
    resets its circuit (the supply-loss bench does so for each case). A total that is not
    larger than the one before it therefore belongs to a new circuit, and the last total of
    each circuit is added."""
    found = TIME_LINE.findall(log_text)
    if not found:
        return None
    totals = []
    for written in found:
        try:
            seconds = float(written)
        except ValueError:
            raise TimeError(f"unreadable time {written!r}") from None
        if not seconds >= 0:
            raise TimeError(f"impossible time {written!r}")
        totals.append(seconds)
    lasts = [now for now, following in zip(totals, totals[1:] + [-1.0]) if following <= now]
    return sum(lasts)


def collect(folder):
    """{run name: seconds or None} of every ngspice run below folder (a run.log beside its run.sp)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TimeError(f"{folder} is not a folder")
    runs = {}
    for log in sorted(folder.rglob("run.log")):
        if not (log.parent / "run.sp").is_file():
            continue
        name = str(log.parent.relative_to(folder))
        try:
            runs[name] = run_seconds(log.read_text(errors="replace"))
        except TimeError as error:
            raise TimeError(f"{log}: {error}") from None
    if not runs:
        raise TimeError(f"{folder} holds no ngspice run")
    return runs


def summary(runs):
    """(total seconds of finished runs, name of the longest run, its seconds, names of unfinished runs)."""
    finished = {name: seconds for name, seconds in runs.items() if seconds is not None}
    unfinished = sorted(name for name, seconds in runs.items() if seconds is None)
    if not finished:
        return 0.0, None, 0.0, unfinished
    longest = max(finished, key=finished.get)
    return sum(finished.values()), longest, finished[longest], unfinished


def bench_of(name):
    """Bench of a run, the folder after the last spec/ in its name (faults keep their own prefix)."""
    parts = Path(name).parts
    if "spec" not in parts:
        return parts[0]
    index = len(parts) - 1 - parts[::-1].index("spec")
    if index + 1 >= len(parts):
        raise TimeError(f"run {name} has no bench after spec/")
    bench = parts[index + 1]
    return f"fault {parts[1]}: {bench}" if parts[0] == "faults" and len(parts) > 1 else bench


def bench_totals(runs):
    """{bench: seconds} of the finished runs."""
    totals = {}
    for name, seconds in runs.items():
        if seconds is not None:
            bench = bench_of(name)
            totals[bench] = totals.get(bench, 0.0) + seconds
    return totals


# ----------------------------------------------------------------------------
# Serial part of a run
# ----------------------------------------------------------------------------
# DRC, LVS and extraction run one tool at a time, and so does the OpenROAD
# flow, which writes its own elapsed time.
SERIAL_CHECKS = ("drc", "lvs", "pex")
FLOW_TIME = "flow_seconds.txt"


def serial_seconds(folder):
    """{part: seconds} of the checks and the flow that do not spread over cores."""
    folder = Path(folder)
    report = folder / "report.json"
    try:
        checks = json.loads(report.read_text())["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TimeError(f"{report} has no readable checks: {error}") from None
    parts = {}
    for check in SERIAL_CHECKS:
        if check in checks:
            seconds = checks[check].get("seconds") if isinstance(checks[check], dict) else None
            if not isinstance(seconds, (int, float)) or seconds < 0:
                raise TimeError(f"{report}: check {check} has no time")
            parts[check] = float(seconds)
    for found in sorted(folder.rglob(FLOW_TIME)):
        if "faults" in found.relative_to(folder).parts:
            continue
        try:
            seconds = float(found.read_text().strip())
        except ValueError:
            raise TimeError(f"{found} holds no number") from None
        parts["flow"] = parts.get("flow", 0.0) + seconds
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="sign-off output folders")
    parser.add_argument("--build-seconds", type=float, help="wall time of the build, for the projection")
    parser.add_argument("--cores", type=int, default=2, help="cores of the projected machine")
    parser.add_argument("--flow", action="store_true", help="a flow ran, so its time must be found")
    args = parser.parse_args(argv)
    try:
        everything, serial = {}, {}
        for folder in args.folders:
            runs = collect(folder)
            everything.update({f"{Path(folder).name}/{name}": seconds for name, seconds in runs.items()})
            for part, seconds in serial_seconds(folder).items() if args.build_seconds is not None else ():
                serial[part] = serial.get(part, 0.0) + seconds
        if args.build_seconds is not None and args.flow and "flow" not in serial:
            raise TimeError(f"no {FLOW_TIME} was written below {', '.join(args.folders)}")
    except (OSError, TimeError) as error:
        print(f"cpu_times: error: {error}", file=sys.stderr)
        return 1
    for name, seconds in everything.items():
        shown = "no analysis time in its log" if seconds is None else f"{seconds / 60:6.2f} CPU min"
        print(f"{name:60s} {shown}")
    print()
    print("CPU time of each bench:")
    for bench, seconds in sorted(bench_totals(everything).items(), key=lambda item: -item[1]):
        print(f"  {bench:40s} {seconds / 60:7.1f} CPU min")
    total, longest, longest_seconds, unfinished = summary(everything)
    print(f"runs: {len(everything)}, without an analysis time (unfinished, or no rusage in the deck): {len(unfinished)}")
    if longest is not None:
        print(f"longest: {longest} {longest_seconds / 60:.2f} CPU min")
    line = f"total: {total / 60:.1f} CPU min of ngspice"
    if args.build_seconds is not None:
        serial["build"] = args.build_seconds
        serial_total = sum(serial.values())
        projection = total / args.cores + serial_total
        parts = ", ".join(f"{part} {seconds / 60:.1f}" for part, seconds in sorted(serial.items()))
        line += (f"; {args.cores}-core projection: {total / 60:.1f} / {args.cores} + serial {serial_total / 60:.1f}"
                 f" ({parts}) = {projection / 60:.1f} min")
    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
