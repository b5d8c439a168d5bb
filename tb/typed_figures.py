#!/usr/bin/env python3
# Typed figures of the logic bench, generated from one blocks run's tables

import argparse
import math
import pathlib
import sys

COMMAND = "python3 tb/typed_figures.py"


class TableError(Exception):
    pass


def read_rows(path):
    # one optional header line of names, then rows of two numbers
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"cannot open {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise TableError(f"{path}:{number}: expected two columns in '{line}'")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            if rows or number > 1:
                raise TableError(f"{path}:{number}: cannot parse '{line}'") from None
            continue
        if not all(math.isfinite(value) for value in rows[-1]):
            raise TableError(f"{path}:{number}: value is not finite")
    if len(rows) < 2:
        raise TableError(f"{path}: fewer than two rows")
    return rows


def read_codes(path, codes):
    rows = read_rows(path)
    if len(rows) != codes:
        raise TableError(f"{path}: {len(rows)} rows, expected {codes}")
    for index, (code, _) in enumerate(rows):
        if code != index:
            raise TableError(f"{path}: row {index + 1} is not code {index}")
    return [value for _, value in rows]


def read_corner(path):
    figures = {}
    for name, value in read_named(path):
        figures[name] = value
    return figures


def read_named(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"cannot open {path}")
    named = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#") or (number == 1 and words == ["name", "value"]):
            continue
        if len(words) != 2:
            raise TableError(f"{path}:{number}: expected a name and a value in '{line}'")
        try:
            value = float(words[1])
        except ValueError:
            raise TableError(f"{path}:{number}: cannot parse '{line}'") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value is not finite")
        named.append((words[0], value))
    return named


def crossing(rows, level, rising):
    # first crossing of a level, by linear interpolation between samples
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    raise TableError(f"the step never crosses {level:.4g}")


def edge_fit(rows, source):
    # first-order edge: tau from the 10-90% time, delay from the 50% crossing
    start = rows[0][1]
    end = rows[-1][1]
    if abs(end - start) < 1e-6:
        raise TableError(f"{source}: the step does not move")
    rising = end > start
    try:
        t10 = crossing(rows, start + 0.1 * (end - start), rising)
        t50 = crossing(rows, start + 0.5 * (end - start), rising)
        t90 = crossing(rows, start + 0.9 * (end - start), rising)
    except TableError as error:
        raise TableError(f"{source}: {error}") from None
    tau = (t90 - t10) / math.log(9)
    if not tau > 0:
        raise TableError(f"{source}: the 10-90% time is not positive")
    return t50 - tau * math.log(2), tau


def peak(rows, source):
    time, value = max(rows, key=lambda row: abs(row[1]))
    if value == 0:
        raise TableError(f"{source}: no crosstalk")
    return time, value


def tap_of(delays, source):
    # taps are eight codes apart, and code 248 is the last code at a tap
    tap = (delays[248] - delays[0]) / 31
    if not tap > 0:
        raise TableError(f"{source}: the delay does not grow")
    return tap


def zq_zero(values, source):
    # the comparator input falls as the code rises; the last code still above zero
    above = [code for code, value in enumerate(values) if value > 0]
    if not above or len(above) == len(values):
        raise TableError(f"{source}: the ZQ comparator input has no zero crossing")
    slope = (values[0] - values[-1]) / (len(values) - 1)
    if not slope > 0:
        raise TableError(f"{source}: the ZQ comparator input does not fall with the code")
    return above[-1], slope


def figures_of(folder):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise TableError(f"no table folder {folder}")
    corner = read_corner(folder / "corner.txt")
    for name in ("vdd_v", "ui_ps", "t0_rise_ps", "t0_fall_ps", "noise_mv", "jitter_ps", "vref_settle_ns",
                 "pad_delay_ps", "insertion_step_rise_ps", "insertion_step_fall_ps"):
        if name not in corner:
            raise TableError(f"{folder / 'corner.txt'}: no figure {name}")

    groups = []
    groups.append(("corner.txt", [("vdd_v", corner["vdd_v"]), ("ui_ps", corner["ui_ps"])]))

    # levels and first-order edges
    rise = read_rows(folder / "step_rise.txt")
    fall = read_rows(folder / "step_fall.txt")
    rise_delay, rise_tau = edge_fit(rise, "step_rise.txt")
    fall_delay, fall_tau = edge_fit(fall, "step_fall.txt")
    delay = (rise_delay + fall_delay) / 2
    groups.append(("first samples of step_fall.txt and step_rise.txt",
                   [("level_high_mv", fall[0][1]), ("level_low_mv", rise[0][1])]))
    groups.append(("50% crossing less tau ln 2 (mean of both steps) and 10-90% time over ln 9 of step_rise.txt "
                   "and step_fall.txt",
                   [("channel_delay_ps", delay), ("rise_tau_ps", rise_tau), ("fall_tau_ps", fall_tau)]))

    # crosstalk pulse
    time, value = peak(read_rows(folder / "xtalk_low_rise.txt"), "xtalk_low_rise.txt")
    if not time > delay:
        raise TableError("xtalk_low_rise.txt: the crosstalk peaks before the edge starts")
    groups.append(("peak of xtalk_low_rise.txt and its time after the edge starts",
                   [("xtalk_mv", value), ("xtalk_tau_ps", time - delay)]))

    groups.append(("delay_rise.txt at code 248 over 31 taps",
                   [("tap_ps", tap_of(read_codes(folder / "delay_rise.txt", 256), "delay_rise.txt"))]))
    groups.append(("corner.txt", [(name, corner[name]) for name in
                                  ("t0_rise_ps", "t0_fall_ps", "noise_mv", "jitter_ps", "vref_settle_ns",
                                   "pad_delay_ps", "insertion_step_rise_ps", "insertion_step_fall_ps")]))

    vref = read_codes(folder / "vref.txt", 64)
    vdd_mv = corner["vdd_v"] * 1e3
    groups.append(("vref.txt at codes 0 and 63",
                   [("vref_low_pct", 100 * vref[0] / vdd_mv), ("vref_high_pct", 100 * vref[63] / vdd_mv)]))

    # each slicer's own trim table when the run has them, else one table for both
    if (folder / "trim_rise.txt").exists() or (folder / "trim_fall.txt").exists():
        trim_rise = read_codes(folder / "trim_rise.txt", 64)
        trim_fall = read_codes(folder / "trim_fall.txt", 64)
        source = "trim_rise.txt and trim_fall.txt, mean step over 63 codes of both and each value at code 32"
    else:
        trim_rise = trim_fall = read_codes(folder / "trim.txt", 64)
        source = "trim.txt, mean step over 63 codes and its value at code 32 for both slicers"
    step = ((trim_rise[63] - trim_rise[0]) + (trim_fall[63] - trim_fall[0])) / (2 * 63)
    if not step > 0:
        raise TableError("the trim tables do not rise with the code")
    groups.append((source, [("trim_step_mv", step), ("slicer_offset_rise_mv", trim_rise[32]),
                            ("slicer_offset_fall_mv", trim_fall[32])]))

    zq_code, zq_slope = zq_zero(read_codes(folder / "zq.txt", 64), "zq.txt")
    ron = read_codes(folder / "ron.txt", 64)
    groups.append(("zq.txt, last code above zero and mean step, and ron.txt there",
                   [("zq_code", zq_code), ("zq_slope_mv", zq_slope), ("ron_ohm", ron[zq_code])]))
    return groups


def number(value):
    return str(int(value)) if float(value).is_integer() else f"{value:.5g}"


def write(groups, corner, run, command, out):
    lines = [f"# Typed figures of corner {corner}",
             f"# Generated by {command}",
             f"# from the tables of {run}. Do not edit: regenerate from a named run.",
             "# Edge and crosstalk shapes are first-order fits read from the steps.", ""]
    for source, figures in groups:
        lines.append(f"# {source}, {run}")
        lines += [f"{name} {number(value)}" for name, value in figures]
        lines.append("")
    pathlib.Path(out).write_text("\n".join(lines))


def main(arguments):
    parser = argparse.ArgumentParser(description="Typed figures of the logic bench from a blocks run's tables")
    parser.add_argument("--tables", required=True, help="the tables folder of one blocks run")
    parser.add_argument("--corner", required=True, help="corner name, also the name of the file")
    parser.add_argument("--run", required=True, help="words that name the run, for every figure")
    parser.add_argument("--out", required=True, help="typed figures file to write")
    options = parser.parse_args(arguments)
    command = f'{COMMAND} --tables TABLES --corner {options.corner} --run "{options.run}"'
    try:
        groups = figures_of(options.tables)
    except TableError as error:
        print(f"typed figures: {error}", file=sys.stderr)
        return 1
    write(groups, options.corner, options.run, command, options.out)
    count = sum(len(figures) for _, figures in groups)
    print(f"typed figures: {count} figures of {options.corner} written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
