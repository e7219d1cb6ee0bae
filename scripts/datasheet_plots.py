#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py  -  datasheet curves from a sign-off run
# ============================================================================
"""Write the datasheet's PNG plots from the drive runs of one sign-off run folder."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from stress import StressError, read_raw  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_cold", "ff_hot"]
PRINTED = re.compile(r"(?m)^supply_ua\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def supply_ua(log_text):
    """The drive bench's printed average supply current in uA."""
    found = PRINTED.findall(log_text)
    if len(found) != 1:
        raise PlotError(f"{len(found)} supply_ua lines where one was expected")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"unreadable supply_ua {found[0]!r}") from None
    if not value > 0:
        raise PlotError(f"impossible supply_ua {found[0]!r}")
    return value


def drive_run(folder, corner):
    run = Path(folder) / "spec" / "drive" / corner
    try:
        vectors = read_raw(run / "drive.raw")
        current = supply_ua((run / "run.log").read_text(errors="replace"))
    except (OSError, StressError) as error:
        raise PlotError(f"drive at {corner}: {error}") from None
    for name in ("time", "outp", "outn", "xdut.vmid"):
        if name not in vectors:
            raise PlotError(f"drive at {corner}: {name} was not saved")
    return vectors, current


def plot_outputs(runs, path):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    for axis, corner in zip(axes, ("tt", "ss_cold")):
        vectors = runs[corner][0]
        time_us = vectors["time"] * 1e6
        shown = (time_us >= 17) & (time_us <= 122)
        axis.plot(time_us[shown], vectors["outp"][shown], label="outp", linewidth=1)
        axis.plot(time_us[shown], vectors["outn"][shown], label="outn", linewidth=1)
        axis.set_title(corner, fontsize=9)
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="center right")
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_wake(runs, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    for corner in CORNERS:
        vectors = runs[corner][0]
        time_us = vectors["time"] * 1e6
        shown = time_us <= 32
        axis.plot(time_us[shown], vectors["xdut.vmid"][shown], label=corner, linewidth=1)
    axis.axvline(2, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("time (us), power_down falls at 2 us")
    axis.set_ylabel("Vmid (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_supply(runs, path):
    figure, axis = plt.subplots(figsize=(6.4, 2.8))
    values = [runs[corner][1] for corner in CORNERS]
    axis.bar(CORNERS, values, color="tab:blue")
    for index, value in enumerate(values):
        axis.text(index, value, f"{value:.1f}", ha="center", va="bottom", fontsize=8)
    axis.axhline(60, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_ylabel("supply current (uA)")
    axis.set_ylim(0, 70)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the sign-off run folder, build/signoff/gaylift_pump")
    parser.add_argument("--output", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        runs = {corner: drive_run(args.folder, corner) for corner in CORNERS}
    except PlotError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    plot_outputs(runs, output / "outputs.png")
    plot_wake(runs, output / "wake_up.png")
    plot_supply(runs, output / "supply_current.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
