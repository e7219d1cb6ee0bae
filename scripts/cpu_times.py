#!/usr/bin/env python3
# ============================================================================
# cpu_times.py  -  CPU time of every ngspice run of a sign-off
# ============================================================================
"""Print the analysis time of each ngspice run below a folder, the longest and the total."""

import argparse
import re
import sys
from pathlib import Path

TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


class TimeError(Exception):
    pass


def run_seconds(log_text):
    """Seconds of the last analysis in one run log, or None when the log has no analysis time."""
    found = TIME_LINE.findall(log_text)
    if not found:
        return None
    try:
        seconds = float(found[-1])
    except ValueError:
        raise TimeError(f"unreadable time {found[-1]!r}") from None
    if not seconds >= 0:
        raise TimeError(f"impossible time {found[-1]!r}")
    return seconds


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a sign-off output folder")
    args = parser.parse_args(argv)
    try:
        runs = collect(args.folder)
    except (OSError, TimeError) as error:
        print(f"cpu_times: error: {error}", file=sys.stderr)
        return 1
    for name, seconds in runs.items():
        shown = "no analysis time in its log" if seconds is None else f"{seconds / 60:6.2f} CPU min"
        print(f"{name:50s} {shown}")
    total, longest, longest_seconds, unfinished = summary(runs)
    print(f"runs: {len(runs)}, without an analysis time (unfinished, or no rusage in the deck): {len(unfinished)}")
    if longest is not None:
        print(f"longest: {longest} {longest_seconds / 60:.2f} CPU min")
    print(f"total: {total / 60:.1f} CPU min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
