#!/usr/bin/env python3
"""Bathtub plot of the margin estimate: draws bathtub.png from the margin_scan.txt that dqmodel train --scan writes in a blocks run."""

import argparse
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402

FIT_FIELDS = ["mean", "sigma", "random_sigma", "total_sigma", "density", "edge", "points"]
SCANS = {"width": ("strobe delay offset from the trained instant (ps)", "ps"),
         "height": ("threshold offset from the trained reference (mV)", "mV")}


class ScanError(Exception):
    pass


def read_scan(path):
    facts = {}
    points = {name: [] for name in SCANS}
    fits = {name: {} for name in SCANS}
    slicers = {}
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ScanError(str(error))
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] in ("target_ber", "ui_ps") and len(words) == 2:
                facts[words[0]] = float(words[1])
            elif words[0] == "point" and len(words) == 6 and words[1] in SCANS:
                offset, errors, bits = float(words[3]), int(words[4]), int(words[5])
                if bits <= 0 or not 0 <= errors <= bits:
                    raise ValueError
                points[words[1]].append((offset, errors, bits))
                slicers[words[1]] = int(words[2])
            elif words[0] == "fit" and len(words) == 11 and words[1] in SCANS and words[3] in ("low", "high"):
                fits[words[1]][words[3]] = dict(zip(FIT_FIELDS, map(float, words[4:])))
            else:
                raise ValueError
        except ValueError:
            raise ScanError(f"{path}, line {number}: cannot read '{line}'")

    # every scan needs its points and both fitted sides
    for name in SCANS:
        if len(points[name]) < 10 or set(fits[name]) != {"low", "high"}:
            raise ScanError(f"{path}: the {name} scan lacks its points or its fits")
    if "target_ber" not in facts:
        raise ScanError(f"{path}: no target_ber line")
    return facts, points, fits, slicers


def tail(x, side, fit):
    # dual-Dirac side: density * Q(distance into the eye / total sigma)
    sigma = max(fit["total_sigma"], 1e-12)
    distance = (x - fit["mean"]) if side == "low" else (fit["mean"] - x)
    return fit["density"] * 0.5 * math.erfc(max(distance, 0.0) / sigma / math.sqrt(2))


def draw(axes, name, points, fits, target, span):
    # counted rates of each side apart, so that no line crosses the open eye
    bits = points[0][2]
    middle = (fits["low"]["mean"] + fits["high"]["mean"]) / 2
    for side, inside in (("low", lambda x: x < middle), ("high", lambda x: x >= middle)):
        shown = [(offset, errors / count) for offset, errors, count in points
                 if errors > 0 and inside(offset) and span[0] <= offset <= span[1]]
        if shown:
            axes.step(*zip(*shown), where="mid", color="tab:blue", linewidth=1,
                      label=f"counted over {bits} bits" if side == "low" else None)

    # fitted tails inside the eye, and their edges at the target rate
    steps = 400
    xs = [span[0] + (span[1] - span[0]) * k / steps for k in range(steps + 1)]
    for side in ("low", "high"):
        fit = fits[side]
        keep = [(x, tail(x, side, fit)) for x in xs if fits["low"]["mean"] <= x <= fits["high"]["mean"]]
        keep = [(x, y) for x, y in keep if y > 1e-16]
        if keep:
            axes.plot(*zip(*keep), color="tab:orange", linewidth=1, label="fitted tails" if side == "low" else None)
        if span[0] <= fit["edge"] <= span[1]:
            axes.axvline(fit["edge"], color="tab:red", linewidth=0.8, linestyle="--")
    axes.axhline(target, color="tab:red", linewidth=0.8)
    axes.axhline(1 / bits, color="grey", linewidth=0.8, linestyle=":")
    axes.set_yscale("log")
    axes.set_ylim(1e-15, 1)
    axes.set_xlim(*span)
    axes.set_xlabel(SCANS[name][0], fontsize=8)
    axes.xaxis.set_major_locator(ticker.MaxNLocator(4))
    axes.xaxis.set_major_formatter(ticker.ScalarFormatter(useOffset=False))
    axes.tick_params(labelsize=7)
    axes.grid(True, alpha=0.3)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("scan", help="margin_scan.txt of a blocks run")
    parser.add_argument("--run", required=True, help="names the run that wrote the scan, e.g. 'blocks bench, tt'")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    # read the scan
    try:
        facts, points, fits, slicers = read_scan(args.scan)
    except ScanError as error:
        print(f"bathtub: {error}", file=sys.stderr)
        return 2
    print(f"bathtub: {len(points['width'])} delay and {len(points['height'])} threshold points from {args.scan}")
    target = facts["target_ber"]

    # whole bathtub, then each wall close up, for the delay and the threshold scan
    figure, grid = plt.subplots(2, 3, figsize=(10, 5.6), dpi=80)
    for row, name in enumerate(SCANS):
        fit = fits[name]
        unit = SCANS[name][1]
        margin = 0.08 * (fit["high"]["mean"] - fit["low"]["mean"])
        draw(grid[row][0], name, points[name], fit, target,
             (fit["low"]["mean"] - margin, fit["high"]["mean"] + margin))
        for column, side in ((1, "low"), (2, "high")):
            wall = fit[side]
            reach = max(abs(wall["edge"] - wall["mean"]), 4 * wall["total_sigma"], 0.05)
            span = (wall["mean"] - 1.5 * reach, wall["edge"] + 0.5 * reach) if side == "low" else \
                (wall["edge"] - 0.5 * reach, wall["mean"] + 1.5 * reach)
            draw(grid[row][column], name, points[name], fit, target, span)
            grid[row][column].set_title(
                f"{side} wall: tail {wall['sigma']:.3g} {unit}, random {wall['random_sigma']:.3g} {unit}", fontsize=8)
        opening = max(0.0, fit["high"]["edge"] - fit["low"]["edge"])
        shown = f"{opening / facts['ui_ps']:.3f} UI" if name == "width" and "ui_ps" in facts else f"{opening:.1f} {unit}"
        grid[row][0].set_title(f"{name.capitalize()}, slicer {slicers[name]}: {shown} at {target:.0e} (estimate)",
                               fontsize=8)
        grid[row][0].set_ylabel("bit error rate", fontsize=8)
    grid[0][0].legend(loc="lower left", fontsize=7)
    figure.suptitle(f"Margin estimate of the link model, worst slicers, dual-Dirac tails on the Q scale ({args.run})",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"bathtub: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
