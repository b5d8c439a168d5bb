#!/usr/bin/env python3
# Flow figures from the reports

import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
LOGS = "logs/sky130hd/dq_logic/base"
ROUTE_LOG = f"{LOGS}/5_2_route.log"
ANTENNA_REPORT = "reports/sky130hd/dq_logic/base/drt_antennas.log"
REPAIR_LOGS = (f"{LOGS}/4_1_cts.log", f"{LOGS}/5_1_grt.log")
EXPECTED_UNCONSTRAINED = pathlib.Path(__file__).resolve().parent / "unconstrained.txt"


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


def antenna_violations(text):
    # The antenna repair loop checks again after each pass, so only the last check after the last
    # routing pass counts.
    before, marker, after = text.rpartition("Complete detail routing")
    if not marker:
        raise FlowError("the detailed routing log does not end its routing")
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations\.", after)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations\.", after)
    if not nets or not pins:
        raise FlowError("no antenna check after the last detailed routing pass")
    return int(nets[-1])


def hold_buffers(texts):
    # hold buffers that every timing repair inserted, after the tree and after global routing
    total = 0
    for name, text in texts.items():
        counts = re.findall(r"Inserted (\d+) hold buffers\.", text)
        if not counts and "No hold violations found." not in text:
            raise FlowError(f"no hold repair result in {name}")
        total += sum(int(count) for count in counts)
    return total


def finite(value, what):
    try:
        number = float(value)
    except ValueError as error:
        raise FlowError(f"unreadable {what}: {value}") from error
    if not math.isfinite(number):
        raise FlowError(f"{what} is {value}, so nothing is constrained there")
    return number


def worst_slack(text, kind):
    # kind is max (setup) or min (hold), as report_worst_slack prints it
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    return finite(values[0], f"worst slack {kind}")


def zq_code_slack(text):
    # the zq_code_o paths alone, against their own 2 ns from the clk62 edge
    values = re.findall(r"^zq_code_o slack max (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one 'zq_code_o slack max' line, found {len(values)}")
    return finite(values[0], "zq_code_o slack")


def unconstrained_endpoints(text):
    # endpoints between the markers that sta.tcl writes around check_setup
    match = re.search(r"^unconstrained endpoints begin\n(.*?)^unconstrained endpoints end$", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError("no unconstrained endpoint section in the timing report")
    lines = match.group(1).splitlines()
    if not lines:
        return []
    count = re.fullmatch(r"Warning: There (?:are|is) (\d+) unconstrained endpoints?\.", lines[0])
    names = [line.strip() for line in lines[1:]]
    if not count or any(not name or " " in name for name in names):
        raise FlowError(f"unreadable unconstrained endpoint section: {lines[0]}")
    if int(count.group(1)) != len(names):
        raise FlowError(f"{count.group(1)} unconstrained endpoints announced, {len(names)} listed")
    return names


def expected_unconstrained(text):
    # one endpoint a line, then its reason
    expected = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(maxsplit=1)
        if len(words) < 2:
            raise FlowError(f"unconstrained endpoint list, line {number}: no reason given")
        expected[words[0]] = words[1]
    if not expected:
        raise FlowError("the unconstrained endpoint list is empty")
    return expected


def check_unconstrained(names, expected):
    unexpected = sorted(set(names) - set(expected))
    if unexpected:
        raise FlowError(f"{len(unexpected)} unconstrained endpoints not on the list: "
                        + ", ".join(unexpected))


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


def collect(work, expected_list=EXPECTED_UNCONSTRAINED):
    work = pathlib.Path(work)
    route_log = read(work / ROUTE_LOG)
    read(work / ANTENNA_REPORT)
    figures = {
        "route_violations": route_violations(route_log),
        "antenna_violations": antenna_violations(route_log),
        "hold_buffers": hold_buffers({name: read(work / name) for name in REPAIR_LOGS}),
    }
    expected = expected_unconstrained(read(expected_list))

    setup, hold, derate, unconstrained = [], [], [], set()
    for corner in CORNERS:
        report = read(work / f"sta_{corner}.rpt")
        setup.append(worst_slack(report, "max"))
        hold.append(worst_slack(report, "min"))
        derate.append(derate_percent(read(work / f"sta_{corner}.sdc")))
        figures[f"zq_code_slack_{corner}_ns"] = zq_code_slack(report)
        names = unconstrained_endpoints(report)
        check_unconstrained(names, expected)
        unconstrained.update(names)
        print(f"flow: {corner} corner, setup slack {setup[-1]:.4f} ns, hold slack {hold[-1]:.4f} ns, "
              f"derate {derate[-1]:.2f}%, zq_code_o slack {figures[f'zq_code_slack_{corner}_ns']:.4f} ns, "
              f"{len(names)} unconstrained endpoints, all listed")
    figures["setup_slack_ns"] = min(setup)
    figures["hold_slack_ns"] = min(hold)
    figures["derate_pct"] = min(derate)
    figures["unconstrained_endpoints"] = len(unconstrained)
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
