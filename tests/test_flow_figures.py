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
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

# a repair pass that leaves one net: the check inside the loop and the final check
REPAIRED_LOG = """[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 9 pin violations.
[INFO GRT-0012] Found 4 antenna violations.
[INFO GRT-0015] Inserted 5 diodes.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""

CTS_LOG = "[INFO RSZ-0046] Found 600 endpoints with hold violations.\nInserted 500 hold buffers.\n"
GRT_LOG = "[INFO RSZ-0046] Found 12 endpoints with hold violations.\nInserted 246 hold buffers.\n"

EXPECTED = """# endpoints and reasons
clk62_o  the word clock itself
u_sync.meta_q/D  asynchronous input
"""

UNCONSTRAINED = """unconstrained endpoints begin
Warning: There are 2 unconstrained endpoints.
  clk62_o
  u_sync.meta_q/D
unconstrained endpoints end
"""

SDC = """create_clock -name clk250 -period 4.0000 [get_ports {clk250_i}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def report(setup, hold, zq="0.3000", unconstrained=UNCONSTRAINED):
    return (f"worst slack max {setup}\nworst slack min {hold}\ntns max 0.0000\n"
            "Startpoint: u_a (rising edge-triggered flip-flop clocked by clk250)\n"
            f"{unconstrained}zq_code_o slack max {zq}\n")


def fails(function, words=""):
    try:
        function()
    except figures.FlowError as error:
        return words in str(error)
    return False


def write_run(folder, corners, route_log=ROUTE_LOG):
    log = folder / figures.ROUTE_LOG
    log.parent.mkdir(parents=True)
    log.write_text(route_log)
    (log.parent / "4_1_cts.log").write_text(CTS_LOG)
    (log.parent / "5_1_grt.log").write_text(GRT_LOG)
    antennas = folder / figures.ANTENNA_REPORT
    antennas.parent.mkdir(parents=True)
    antennas.write_text("")
    (folder / "expected.txt").write_text(EXPECTED)
    for corner, (setup, hold, sdc, *zq) in corners.items():
        (folder / f"sta_{corner}.rpt").write_text(report(setup, hold, *zq))
        (folder / f"sta_{corner}.sdc").write_text(sdc)


def collect(folder):
    return figures.collect(folder, folder / "expected.txt")


def test_route_count():
    expect(figures.route_violations(ROUTE_LOG) == 3, "the last iteration's count is read")
    expect(figures.route_violations(ROUTE_LOG.replace("= 3.", "= 0.")) == 0, "a clean route reads 0")


def test_route_garbled():
    expect(fails(lambda: figures.route_violations("routing stopped\n"), "no violation count"),
           "a log without a count fails")
    expect(fails(lambda: figures.route_violations("Number of violations = 3.\n"), "does not end"),
           "a log cut before the end of routing fails")


def test_antenna_count():
    expect(figures.antenna_violations(ROUTE_LOG) == 0, "a clean check reads 0")
    expect(figures.antenna_violations(REPAIRED_LOG) == 1, "the final check after a repair pass is read")
    expect(figures.antenna_violations(REPAIRED_LOG.replace("Found 1 net", "Found 7 net")) == 7,
           "the count is read, not a flag")


def test_antenna_garbled():
    cut = ROUTE_LOG.split("[INFO ANT")[0]
    expect(fails(lambda: figures.antenna_violations(cut), "no antenna check"),
           "a log without a check after routing fails")
    ahead = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n" + cut
    expect(fails(lambda: figures.antenna_violations(ahead), "no antenna check"),
           "a check before the last routing pass does not count")
    expect(fails(lambda: figures.antenna_violations(ROUTE_LOG.replace("Found 0 net", "Found x net")),
                 "no antenna check"), "a garbled count fails")
    expect(fails(lambda: figures.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n"),
                 "does not end"), "a log without routing fails")


def test_hold_buffers():
    expect(figures.hold_buffers({"cts": CTS_LOG, "grt": GRT_LOG}) == 746, "both repairs add up")
    expect(figures.hold_buffers({"cts": CTS_LOG, "grt": "No hold violations found.\n"}) == 500,
           "a repair with nothing to do adds 0")
    expect(fails(lambda: figures.hold_buffers({"cts": CTS_LOG, "grt": "Repair timing\n"}),
                 "no hold repair result in grt"), "a log without a hold repair result fails")


def test_slack_known():
    near(figures.worst_slack(report("0.2140", "-0.0310"), "max"), 0.214, 1e-9, "setup slack")
    near(figures.worst_slack(report("0.2140", "-0.0310"), "min"), -0.031, 1e-9, "hold slack")


def test_slack_garbled():
    expect(fails(lambda: figures.worst_slack("worst slack max n/a\n", "max"), "unreadable"),
           "a slack that is not a number fails")
    expect(fails(lambda: figures.worst_slack("tns max 0.0\n", "min"), "found 0"),
           "a report without the slack line fails")
    for value in ("INF", "-INF", "inf", "nan", "NaN"):
        expect(fails(lambda: figures.worst_slack(report(value, "0.1"), "max"), "nothing is constrained"),
               f"a slack of {value} fails")
        expect(fails(lambda: figures.zq_code_slack(report("0.1", "0.1", value)), "nothing is constrained"),
               f"a zq_code_o slack of {value} fails")


def test_zq_code_slack():
    near(figures.zq_code_slack(report("0.1", "0.1", "-3.7263")), -3.7263, 1e-9, "negative slack")
    near(figures.zq_code_slack(report("0.1", "0.1", "0.2500")), 0.25, 1e-9, "positive slack")
    expect(fails(lambda: figures.zq_code_slack(report("0.1", "0.1").replace("zq_code_o slack", "x")),
                 "found 0"), "a report without the zq_code_o line fails")


def test_unconstrained():
    names = figures.unconstrained_endpoints(report("0.1", "0.1"))
    expect(names == ["clk62_o", "u_sync.meta_q/D"], f"both endpoints read: {names}")
    empty = "unconstrained endpoints begin\nunconstrained endpoints end\n"
    expect(figures.unconstrained_endpoints(empty) == [], "an empty section reads no endpoint")
    expected = figures.expected_unconstrained(EXPECTED)
    figures.check_unconstrained(names, expected)
    extra = UNCONSTRAINED.replace("are 2", "are 3").replace("  clk62_o\n", "  clk62_o\n  u_rx.data_q/D\n")
    expect(fails(lambda: figures.check_unconstrained(figures.unconstrained_endpoints(extra), expected),
                 "1 unconstrained endpoints not on the list: u_rx.data_q/D"), "an unlisted endpoint fails")


def test_unconstrained_garbled():
    expect(fails(lambda: figures.unconstrained_endpoints("worst slack max 0.1\n"), "no unconstrained"),
           "a report without the section fails")
    cut = UNCONSTRAINED.replace("unconstrained endpoints end\n", "")
    expect(fails(lambda: figures.unconstrained_endpoints(cut), "no unconstrained"), "a cut section fails")
    short = UNCONSTRAINED.replace("are 2", "are 3")
    expect(fails(lambda: figures.unconstrained_endpoints(short), "3 unconstrained endpoints announced, 2"),
           "a count that does not match the list fails")
    garbled = UNCONSTRAINED.replace("Warning: There are 2", "Warning: there were two")
    expect(fails(lambda: figures.unconstrained_endpoints(garbled), "unreadable"), "a garbled header fails")
    expect(fails(lambda: figures.expected_unconstrained("clk62_o\n"), "no reason"),
           "a listed endpoint without its reason fails")
    expect(fails(lambda: figures.expected_unconstrained("# nothing\n"), "empty"), "an empty list fails")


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
        return collect(folder)


def test_worst_of_two_corners():
    first = worst_of_corners(("0.5000", "0.1000", SDC), ("0.8000", "-0.0200", SDC))
    second = worst_of_corners(("0.8000", "-0.0200", SDC), ("0.5000", "0.1000", SDC))
    for result in (first, second):
        near(result["setup_slack_ns"], 0.5, 1e-9, "worst setup slack")
        near(result["hold_slack_ns"], -0.02, 1e-9, "worst hold slack")
        expect(result["route_violations"] == 3, "route count")
        expect(result["antenna_violations"] == 0, "antenna count")
        expect(result["hold_buffers"] == 746, "hold buffers")
        expect(result["unconstrained_endpoints"] == 2, "unconstrained endpoints")
    third = worst_of_corners(("0.5", "0.1", SDC), ("0.5", "0.1", SDC.replace("1.0500", "1.0300")))
    near(third["derate_pct"], 3.0, 1e-9, "the smaller corner's derate")


def test_zq_code_corners():
    result = worst_of_corners(("0.5", "0.1", SDC, "-3.5000"), ("0.5", "0.1", SDC, "-0.2500"))
    near(result["zq_code_slack_slow_ns"], -3.5, 1e-9, "slow zq_code_o slack")
    near(result["zq_code_slack_fast_ns"], -0.25, 1e-9, "fast zq_code_o slack")


def test_missing_report():
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        write_run(folder, {"slow": ("0.5", "0.1", SDC)})
        expect(fails(lambda: collect(folder), "sta_fast.rpt"), "a missing corner fails")
    with tempfile.TemporaryDirectory() as folder:
        expect(fails(lambda: collect(pathlib.Path(folder)), "cannot read"), "a missing route log fails")
    for name in (figures.ANTENNA_REPORT, *figures.REPAIR_LOGS, "expected.txt"):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            write_run(folder, {"slow": ("0.5", "0.1", SDC), "fast": ("0.5", "0.1", SDC)})
            (folder / name).unlink()
            expect(fails(lambda: collect(folder), "cannot read"), f"a missing {name} fails")


def test_run_with_antenna_left():
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        write_run(folder, {"slow": ("0.5", "0.1", SDC), "fast": ("0.5", "0.1", SDC)}, REPAIRED_LOG)
        expect(collect(folder)["antenna_violations"] == 1, "one net left reads 1")


def test_unlisted_endpoint_in_run():
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        write_run(folder, {"slow": ("0.5", "0.1", SDC), "fast": ("0.5", "0.1", SDC)})
        (folder / "expected.txt").write_text("clk62_o  the word clock itself\n")
        expect(fails(lambda: collect(folder), "u_sync.meta_q/D"), "an endpoint dropped from the list fails")


case("route count after the last iteration", test_route_count)
case("garbled or cut route log fails", test_route_garbled)
case("antenna count after the last routing pass", test_antenna_count)
case("garbled or misplaced antenna check fails", test_antenna_garbled)
case("hold buffers of both repairs", test_hold_buffers)
case("known slacks", test_slack_known)
case("garbled, missing or infinite slack fails", test_slack_garbled)
case("zq_code_o slack", test_zq_code_slack)
case("unconstrained endpoints against the list", test_unconstrained)
case("garbled unconstrained section or list fails", test_unconstrained_garbled)
case("derate read back", test_derate)
case("worst of two corners in both orders", test_worst_of_two_corners)
case("zq_code_o slack at each corner", test_zq_code_corners)
case("missing report fails", test_missing_report)
case("antenna net left in a run", test_run_with_antenna_left)
case("unlisted endpoint in a run fails", test_unlisted_endpoint_in_run)
finish()
