# Flow figure reading

import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402
from harness import case, expect, near, finish  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 412.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

SDC = """create_clock -name clk250 -period 4.0000 [get_ports {clk250_i}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def report(setup, hold):
    return (f"worst slack max {setup}\nworst slack min {hold}\ntns max 0.0000\n"
            "Startpoint: u_a (rising edge-triggered flip-flop clocked by clk250)\n")


def fails(function, words=""):
    try:
        function()
    except figures.FlowError as error:
        return words in str(error)
    return False


def write_run(folder, corners):
    log = folder / figures.ROUTE_LOG
    log.parent.mkdir(parents=True)
    log.write_text(ROUTE_LOG)
    for corner, (setup, hold, sdc) in corners.items():
        (folder / f"sta_{corner}.rpt").write_text(report(setup, hold))
        (folder / f"sta_{corner}.sdc").write_text(sdc)


def test_route_count():
    expect(figures.route_violations(ROUTE_LOG) == 3, "the last iteration's count is read")
    expect(figures.route_violations(ROUTE_LOG.replace("= 3.", "= 0.")) == 0, "a clean route reads 0")


def test_route_garbled():
    expect(fails(lambda: figures.route_violations("routing stopped\n"), "no violation count"),
           "a log without a count fails")
    expect(fails(lambda: figures.route_violations("Number of violations = 3.\n"), "does not end"),
           "a log cut before the end of routing fails")


def test_slack_known():
    near(figures.worst_slack(report("0.2140", "-0.0310"), "max"), 0.214, 1e-9, "setup slack")
    near(figures.worst_slack(report("0.2140", "-0.0310"), "min"), -0.031, 1e-9, "hold slack")


def test_slack_garbled():
    expect(fails(lambda: figures.worst_slack("worst slack max n/a\n", "max"), "unreadable"),
           "a slack that is not a number fails")
    expect(fails(lambda: figures.worst_slack("tns max 0.0\n", "min"), "found 0"),
           "a report without the slack line fails")


def test_derate():
    near(figures.derate_percent(SDC), 5.0, 1e-9, "5% early and late")
    near(figures.derate_percent(SDC.replace("1.0500", "1.0200")), 2.0, 1e-9, "the smaller side is read")
    near(figures.derate_percent(SDC.replace("0.9500", "1.0500")), -5.0, 1e-9,
         "an early factor above 1 gives a negative figure")
    expect(fails(lambda: figures.derate_percent(SDC.replace("set_timing_derate -late 1.0500\n", "")),
                 "no early or no late"), "constraints without a late derate fail")
    expect(fails(lambda: figures.derate_percent("set_timing_derate -late x\n"), "unreadable"),
           "a garbled derate fails")


def worst_of_corners(slow, fast):
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        write_run(folder, {"slow": slow, "fast": fast})
        return figures.collect(folder)


def test_worst_of_two_corners():
    first = worst_of_corners(("0.5000", "0.1000", SDC), ("0.8000", "-0.0200", SDC))
    second = worst_of_corners(("0.8000", "-0.0200", SDC), ("0.5000", "0.1000", SDC))
    for result in (first, second):
        near(result["setup_slack_ns"], 0.5, 1e-9, "worst setup slack")
        near(result["hold_slack_ns"], -0.02, 1e-9, "worst hold slack")
        expect(result["route_violations"] == 3, "route count")
    third = worst_of_corners(("0.5", "0.1", SDC), ("0.5", "0.1", SDC.replace("1.0500", "1.0300")))
    near(third["derate_pct"], 3.0, 1e-9, "the smaller corner's derate")


def test_missing_report():
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        write_run(folder, {"slow": ("0.5", "0.1", SDC)})
        expect(fails(lambda: figures.collect(folder), "sta_fast.rpt"), "a missing corner fails")
    with tempfile.TemporaryDirectory() as folder:
        expect(fails(lambda: figures.collect(folder), "cannot read"), "a missing route log fails")


case("route count after the last iteration", test_route_count)
case("garbled or cut route log fails", test_route_garbled)
case("known slacks", test_slack_known)
case("garbled or missing slack fails", test_slack_garbled)
case("derate read back", test_derate)
case("worst of two corners in both orders", test_worst_of_two_corners)
case("missing report fails", test_missing_report)
finish()
