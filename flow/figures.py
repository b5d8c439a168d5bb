#!/usr/bin/env python3
# Flow figures from the reports

import pathlib
import re
import sys

CORNERS = ("slow", "fast")
ROUTE_LOG = "logs/sky130hd/dq_logic/base/5_2_route.log"


class FlowError(Exception):
    pass


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def route_violations(text):
    # the detailed router's count after its last iteration
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError("no violation count in the detailed routing log")
    if "Complete detail routing" not in text:
        raise FlowError("the detailed routing log does not end its routing")
    return int(counts[-1])


def worst_slack(text, kind):
    # kind is max (setup) or min (hold), as report_worst_slack prints it
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    try:
        return float(values[0])
    except ValueError as error:
        raise FlowError(f"unreadable worst slack {kind}: {values[0]}") from error


def derate_percent(sdc):
    # smallest derate over every early and late factor that the constraints carry
    early, late = [], []
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        try:
            factor = float(words[-1])
        except ValueError as error:
            raise FlowError(f"unreadable derate line: {line}") from error
        if "-early" in words:
            early.append(factor)
        elif "-late" in words:
            late.append(factor)
        else:
            raise FlowError(f"derate line without -early or -late: {line}")
    if not early or not late:
        raise FlowError("the constraints carry no early or no late derate")
    return 100 * min(min(1 - factor for factor in early), min(factor - 1 for factor in late))


def collect(work):
    work = pathlib.Path(work)
    figures = {"route_violations": route_violations(read(work / ROUTE_LOG))}
    setup, hold, derate = [], [], []
    for corner in CORNERS:
        report = read(work / f"sta_{corner}.rpt")
        setup.append(worst_slack(report, "max"))
        hold.append(worst_slack(report, "min"))
        derate.append(derate_percent(read(work / f"sta_{corner}.sdc")))
        print(f"flow: {corner} corner, setup slack {setup[-1]:.4f} ns, hold slack {hold[-1]:.4f} ns, "
              f"derate {derate[-1]:.2f}%")
    figures["setup_slack_ns"] = min(setup)
    figures["hold_slack_ns"] = min(hold)
    figures["derate_pct"] = min(derate)
    return figures


def main(arguments):
    if len(arguments) != 1:
        print("usage: figures.py WORK_FOLDER")
        return 2
    try:
        figures = collect(arguments[0])
    except FlowError as error:
        print(f"flow: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
