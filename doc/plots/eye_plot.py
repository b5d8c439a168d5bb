#!/usr/bin/env python3
# Lane eye plot

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 1e-9
FIRST_BIT = 4e-9


def main():
    parser = argparse.ArgumentParser(description="Writes the slicer-input eye of a lane run as a PNG.")
    parser.add_argument("run", help="the lane's run folder (lane_rx.txt)")
    parser.add_argument("--centre-ps", type=float, required=True, help="eye_centre_ps that dqmeas eye printed")
    parser.add_argument("--first", type=int, required=True, help="first bit drawn")
    parser.add_argument("--last", type=int, required=True, help="bit after the last one drawn")
    parser.add_argument("--rise-ps", type=float, help="rising slicer's sample offset from the centre")
    parser.add_argument("--fall-ps", type=float, help="falling slicer's sample offset from the centre")
    parser.add_argument("--title", required=True, help="names the run, e.g. 'signoff sim lane, tt'")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    # read the slicer input and the reference
    path = pathlib.Path(args.run) / "lane_rx.txt"
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] < 3:
        sys.exit(f"{path}: expected time, v(rx_dq) and v(vref)")
    time, signal, vref = table[:, 0], table[:, 1], table[:, 2]

    # fold two UIs around each eye centre
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    centre = args.centre_ps * 1e-12
    for bit in range(args.first, args.last):
        middle = FIRST_BIT + bit * UI + centre
        window = (time >= middle - UI) & (time <= middle + UI)
        if window.sum() < 10:
            continue
        axes.plot((time[window] - middle) / UI, signal[window], color="tab:blue", alpha=0.25, linewidth=0.8)
    axes.axhline(np.median(vref), color="tab:red", linewidth=1, label="reference")

    # mark where each slicer decides
    for offset, colour, name in ((args.rise_ps, "tab:green", "rising slicer"),
                                 (args.fall_ps, "tab:purple", "falling slicer")):
        if offset is not None:
            axes.axvline(offset * 1e-12 / UI, color=colour, linestyle="--", linewidth=1, label=name)

    # label and write
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(args.title)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
