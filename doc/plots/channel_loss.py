#!/usr/bin/env python3
"""Channel insertion loss plot: writes channel_loss.png beside this script from the S21 table of chan_loss.sp."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_s21(path):
    table = np.loadtxt(path, comments=["*", "#"], ndmin=2)
    if table.shape[1] < 3 or table.shape[0] < 2:
        raise ValueError(f"{path}: need two or more rows of frequency, real, imaginary")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("s21", help="S21 table written by chan_loss.sp")
    parser.add_argument("--run", default="chan_loss.sp, tt", help="run named in the title")
    parser.add_argument("--output", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "channel_loss.png"))
    args = parser.parse_args()

    # read the table
    try:
        frequency, s21 = read_s21(args.s21)
    except (OSError, ValueError) as error:
        print(f"channel_loss: {error}", file=sys.stderr)
        return 2
    print(f"channel_loss: {len(frequency)} points from {args.s21}")
    loss = -20.0 * np.log10(np.abs(s21))

    # interpolate the 500 MHz point on a log axis
    marker = 500e6
    marker_loss = float(np.interp(np.log10(marker), np.log10(frequency), loss))

    # draw
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.semilogx(frequency, loss, color="tab:blue", label="centre conductor, 50 ohm ports, no pads")
    axes.plot([marker], [marker_loss], "o", color="tab:red", label=f"{marker_loss:.2f} dB at 500 MHz")
    axes.set_xlim(1e7, 1e10)
    axes.set_ylim(0.0, max(4.0, float(np.ceil(loss.max()))))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Insertion loss (dB)")
    axes.set_title(f"Interposer channel insertion loss ({args.run})")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"channel_loss: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
