#!/usr/bin/env python3
# ============================================================================
# plot_run.py  -  waveforms of a whole-macro run
# ============================================================================
"""Plot the sequencer's outputs, Vmid, the high-pump plates and the outputs of a run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from stress import StressError, read_raw  # noqa: E402

PANELS = [
    ("Sequencer", ["power_down", "hiz", "drive", "ready", "xdut.reset_p", "xdut.reset_n",
                   "xdut.run_p", "xdut.run_n", "xdut.precharge"]),
    ("Vmid loop", ["xdut.vmid", "xdut.vref", "xdut.skip", "xdut.xcore.vcas"]),
    ("High-pump plates", ["xdut.xcore.xside_p_plate_a", "xdut.xcore.xside_p_plate_b",
                          "xdut.xcore.xside_n_plate_a", "xdut.xcore.xside_n_plate_b"]),
    ("Outputs", ["outp", "outn"]),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="ngspice raw file of the run")
    parser.add_argument("--output", required=True, help="PNG to write")
    parser.add_argument("--start", type=float, default=0.0, help="first time shown, in us")
    parser.add_argument("--stop", type=float, default=None, help="last time shown, in us")
    args = parser.parse_args(argv)
    try:
        vectors = read_raw(args.raw)
    except (OSError, StressError) as error:
        print(f"plot_run: error: {error}", file=sys.stderr)
        return 1
    time_us = vectors["time"] * 1e6
    shown = (time_us >= args.start) & (time_us <= (args.stop if args.stop is not None else time_us[-1]))
    figure, axes = plt.subplots(len(PANELS), 1, sharex=True, figsize=(10, 9))
    for axis, (title, names) in zip(axes, PANELS):
        present = [name for name in names if name in vectors]
        if not present:
            print(f"plot_run: error: the run saved none of {', '.join(names)}", file=sys.stderr)
            return 1
        for name in present:
            axis.plot(time_us[shown], vectors[name][shown], label=name.split(".")[-1], linewidth=0.8)
        axis.set_title(title, fontsize=9)
        axis.set_ylabel("V")
        axis.legend(fontsize=6, ncol=5, loc="upper left")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
