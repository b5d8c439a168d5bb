# Lane script arithmetic

import pathlib
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sim"))
import lane  # noqa: E402
import spice  # noqa: E402
import tables  # noqa: E402
from harness import case, expect, raises, finish  # noqa: E402


def lane_delay_known():
    # taps 50 ps apart from 500 ps; mux and interpolator add 300 ps
    taps = [500.0 + 50.0 * k for k in range(33)]
    fine = [(128 + f, taps[16] + 300.0 + 6.25 * f) for f in range(9)]
    relative, code0 = tables.lane_delay(taps, fine)
    expect(abs(code0 - 800.0) < 1e-9, f"code-0 delay {code0}, expected 800")
    expect(relative[0] == 0.0, "relative table starts at 0")
    expect(abs(relative[255] - 6.25 * 255) < 1e-9, f"code 255: {relative[255]}")


def lane_delay_refuses():
    taps = [500.0 + 50.0 * k for k in range(33)]
    shifted = [(129 + f, 1000.0 + 6.25 * f) for f in range(9)]
    expect(raises(lambda: tables.lane_delay(taps, shifted)), "sweep off a tap boundary accepted")
    gap = [(128 + f + (f > 4), 1000.0 + 6.25 * f) for f in range(9)]
    expect(raises(lambda: tables.lane_delay(taps, gap)), "sweep with a gap accepted")


def delay_shape():
    # a bowed interpolator moves the fine steps but never the taps
    taps = [100.0 + 40.0 * k for k in range(33)]
    fine = [0, 2, 6, 12, 20, 28, 34, 38, 40]
    rows = tables.compose_delay(taps, fine)
    expect(abs(rows[16] - taps[2]) < 1e-9, "code 16 sits on tap 2")
    expect(abs(rows[19] - (taps[2] + 40.0 * 12 / 40)) < 1e-9, f"code 19: {rows[19]}")
    expect(all(b >= a for a, b in zip(rows, rows[1:])), "monotonic")


def delay_refuses():
    expect(raises(lambda: tables.compose_delay([0.0] * 33, [5.0] * 9)), "flat sweep accepted")
    expect(raises(lambda: tables.compose_delay([0.0] * 32, list(range(9)))), "short tap list accepted")


def word_timing():
    bits = [0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 1, 1]
    line = lane.word_source("Vd1", "d1s", bits, 1, 1.8)
    numbers = [float(x) for x in line[line.index("(") + 1:line.index(")")].split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    expect(points[0] == (0.0, 1.8), f"start {points[0]}")
    # bit 1 of word 1 is 0 after 1, launched 0.8 ns after the second ph0 edge
    expect(abs(points[1][0] - 4.8e-9) < 1e-15 and points[1][1] == 1.8, f"edge start {points[1]}")
    expect(abs(points[2][0] - 4.9e-9) < 1e-15 and points[2][1] == 0.0, f"edge end {points[2]}")
    expect(len(points) == 5, f"{len(points)} points, expected 5")


def whole_words():
    expect(lane.LANE_BITS % 4 == 0, f"the lane runs {lane.LANE_BITS} bits, not whole words")
    for count in (11, 142, 0):
        expect(raises(lambda: lane.word_source("Vd0", "d0s", [1, 0] * (count // 2) + [1] * (count % 2), 0, 1.8),
                      "whole number"), f"{count} bits accepted")
    streams = {"victim": [0, 1] * 7 + [0], "left": [1] * 15, "right": [0] * 15, "strobe_left": [1, 0] * 7 + [1]}
    codes = {"zq": 28, "vref": 38, "trim_rise": 27, "trim_fall": 36, "delay": 141, "step": 1}
    expect(raises(lambda: lane.lane_sources(FakeRunner(), streams, codes, 265e-12), "whole number"),
           "a partial last word accepted by the deck sources")


def figures_parse():
    text = "idq                 =  -1.250000e-02\nclk_rise = 1.5e-07 targ= 2\nTotal elapsed time (seconds) = 3\n"
    found = spice.figures_of(text)
    expect(found == {"idq": -0.0125, "clk_rise": 1.5e-07}, f"{found}")
    expect(raises(lambda: spice.need(found, ["eye_height_mv"], "test")), "missing figure accepted")


def crosstalk_peaks():
    found = {"step_low": 0.94, "step_high": 1.8, "xtalk_low_max": 0.945, "xtalk_low_min": 0.932,
             "xtalk_high_max": 1.803, "xtalk_high_min": 1.796}
    figures = tables.step_figures(found)
    expect(abs(figures["step_swing_mv"] - 860.0) < 1e-6, f"swing {figures['step_swing_mv']}")
    expect(abs(figures["xtalk_low_peak_mv"] - 8.0) < 1e-6, f"low victim {figures['xtalk_low_peak_mv']}")
    expect(abs(figures["xtalk_high_peak_mv"] - 4.0) < 1e-6, f"high victim {figures['xtalk_high_peak_mv']}")
    # the larger excursion wins whichever side it is on
    found.update({"xtalk_low_max": 0.949, "xtalk_low_min": 0.939, "xtalk_high_max": 1.801, "xtalk_high_min": 1.797})
    figures = tables.step_figures(found)
    expect(abs(figures["xtalk_low_peak_mv"] - 9.0) < 1e-6, f"low victim {figures['xtalk_low_peak_mv']}")
    expect(abs(figures["xtalk_high_peak_mv"] - 3.0) < 1e-6, f"high victim {figures['xtalk_high_peak_mv']}")
    del found["step_high"]
    expect(raises(lambda: tables.step_figures(found)), "missing figure accepted")


def table_inputs():
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "t.txt"
        expect(raises(lambda: spice.read_table(path, 3)), "missing file accepted")
        path.write_text("0 1.0\n1 2.0\n2 x\n")
        expect(raises(lambda: spice.read_table(path, 3)), "garbled row accepted")
        path.write_text("* code ps\n0 1.0\n1 2.0\n")
        expect(raises(lambda: spice.read_table(path, 3)), "short table accepted")
        path.write_text("* code ps\n0 1.0\n1 2.0\n2 4.0\n")
        expect(spice.read_table(path, 3) == [1.0, 2.0, 4.0], "values")
        path.write_text("code ps\n0 1.0\n1 2.0\n2 4.0\n")
        expect(spice.read_table(path, 3) == [1.0, 2.0, 4.0], "header line")
        path.write_text("0 1.0\ncode ps\n1 2.0\n2 4.0\n")
        expect(raises(lambda: spice.read_table(path, 3)), "names after the first line accepted")
        path.write_text("0 1.0 3\n1 2.0 4\n2 4.0 5\n")
        expect(raises(lambda: spice.read_table(path, 3)), "three columns accepted")
        path.write_text("code ps\n")
        expect(raises(lambda: spice.read_pairs(path)), "empty table accepted")


def pwl_points(line):
    numbers = [float(x) for x in line[line.index("(") + 1:line.index(")")].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def aggressor_timing():
    # edges of bits 1 and 3 centred on the data's pad crossing, 265 ps after each boundary
    points = pwl_points(lane.pin_source("Vagl", "agls", [0, 1, 1, 0, 0], 1.8, 265e-12))
    expect(len(points) == 5, f"{len(points)} points, expected 5")
    expect(points[0] == (0.0, 0.0), f"start {points[0]}")
    expected = [(5.215e-9, 0.0), (5.315e-9, 1.8), (7.215e-9, 1.8), (7.315e-9, 0.0)]
    for got, want in zip(points[1:], expected):
        expect(abs(got[0] - want[0]) < 1e-15 and got[1] == want[1], f"point {got}, expected {want}")
    middle = (points[1][0] + points[2][0]) / 2
    expect(abs(middle - (lane.FIRST_BIT + lane.UI + 265e-12)) < 1e-15, f"rising edge centred at {middle}")


def code_bits():
    codes = {"zq": 28, "vref": 38, "trim_rise": 27, "trim_fall": 36, "delay": 141, "step": 1}
    params = lane.lane_params(codes)
    for prefix, value, width in (("zqb", 28, 6), ("vcb", 38, 6), ("trrb", 27, 6), ("trfb", 36, 6), ("dlb", 141, 8),
                                 ("isb", 1, 1)):
        got = sum(params[f"{prefix}{i}"] << i for i in range(width))
        expect(got == value, f"{prefix} carries {got}, expected {value}")
    expect([params[f"trrb{i}"] for i in range(6)] == [1, 1, 0, 1, 1, 0], "trim_rise 27, LSB first")
    expect([params[f"trfb{i}"] for i in range(6)] == [0, 0, 1, 0, 0, 1], "trim_fall 36, LSB first")
    expect(len(params) == 33, f"{len(params)} code parameters, expected 33")
    expect(lane.lane_params({**codes, "step": 0})["isb0"] == 0, "step 0 sets its bit")
    for bad in ({**codes, "trim_rise": 64}, {**codes, "delay": -1}, {**codes, "vref": 2.5}, {**codes, "step": 2}):
        expect(raises(lambda: lane.lane_params(bad)), f"out-of-range codes accepted: {bad}")
    expect(raises(lambda: lane.lane_params({"zq": 28})), "missing codes accepted")


def deck_nets():
    # follow every code bit from its parameter through its source and resistor to the cell pin
    text = (ROOT / "benches" / "lane.sp").read_text()
    sources, resistors, pins = {}, {}, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] == "V" and len(fields) == 4 and fields[3].startswith("{vdd*"):
            sources[fields[1]] = fields[3][5:-1]
        elif fields[0][0] == "R" and len(fields) == 4:
            resistors[fields[2]] = fields[1]
        elif fields[0] in ("Xslr", "Xslf", "Xpodd", "Xvref", "Xmux", "Xamp"):
            pins[fields[0]] = fields[1:]
    def param_at(net):
        return sources.get(resistors.get(net, ""), "")
    slicer_clock = {"Xslr": "clk", "Xslf": "clkb"}
    for instance, prefix in (("Xslr", "trrb"), ("Xslf", "trfb")):
        expect(pins[instance][3] == slicer_clock[instance], f"{instance} clocked by {pins[instance][3]}")
        trims = [param_at(net) for net in pins[instance][4:10]]
        expect(trims == [f"{prefix}{i}" for i in range(6)], f"{instance} trim pins carry {trims}")
    expect([param_at(net) for net in pins["Xpodd"][1:7]] == [f"zqb{i}" for i in range(6)], "ZQ bus")
    expect([param_at(net) for net in pins["Xvref"][0:6]] == [f"vcb{i}" for i in range(6)], "reference bus")
    expect([param_at(net) for net in pins["Xmux"][33:41]] == [f"dlb{i}" for i in range(8)], "delay bus")
    expect(param_at(pins["Xamp"][3]) == "isb0", f"insertion step pin carries {param_at(pins['Xamp'][3])}")
    used = set(sources.values())
    defined = set(lane.lane_params({"zq": 1, "vref": 2, "trim_rise": 3, "trim_fall": 4, "delay": 5, "step": 1}))
    expect(used == defined, f"deck and script disagree on {sorted(used ^ defined)}")


class FakeRunner:
    vdd = 1.8

    def __init__(self, printed=None):
        self.printed = printed
        self.calls = []

    def measure(self, *args):
        self.calls.append([str(a) for a in args])
        return self.printed(args) if self.printed else ""


def deck_sources():
    streams = {"victim": [0, 1] * 8, "left": [1, 1, 0, 0] * 4, "right": [0] * 15 + [1], "strobe_left": [1, 0] * 8}
    text = lane.lane_sources(FakeRunner(), streams, {"zq": 28, "vref": 38, "trim_rise": 27, "trim_fall": 36,
                                                     "delay": 141, "step": 1}, 265e-12)
    params = dict(line[7:].split("=") for line in text.splitlines() if line.startswith(".param "))
    expect(abs(float(params["tstop"]) - 20e-9) < 1e-15, f"tstop {params['tstop']} for 16 bits, expected 20 ns")
    expect(abs(float(params["tfrom"]) - (4e-9 + lane.SUPPLY_SETTLE_BITS * 1e-9)) < 1e-15, f"tfrom {params['tfrom']}")
    expect(float(params["trrb0"]) == 1 and float(params["trfb0"]) == 0, "trim buses")
    expect(float(params["isb0"]) == 1, "insertion step")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    expect(sorted(lines) == ["Vagl", "Vagr", "Vags", "Vd0", "Vd1", "Vd2", "Vd3"], f"sources {sorted(lines)}")
    right = pwl_points(lines["Vagr"])
    expect(len(right) == 3 and abs(right[1][0] - (4e-9 + 15e-9 + 215e-12)) < 1e-15, f"right aggressor {right}")
    strobe_left = pwl_points(lines["Vags"])
    expect(strobe_left[0] == (0.0, 1.8) and len(strobe_left) == 31, "strobe-side aggressor")


def run_timing():
    timing = lane.lane_timing(150)
    expect(abs(timing["tstop"] - 154e-9) < 1e-15, f"tstop {timing['tstop']}")
    expect(abs(timing["tfrom"] - (4e-9 + lane.SUPPLY_SETTLE_BITS * 1e-9)) < 1e-15, f"tfrom {timing['tfrom']}")
    expect(timing["trst"] == lane.RESET_RELEASE, "reset release")


def window_bookkeeping():
    window = lane.compared_window({"latency_bits": 5.0, "bits": 130.0})
    expect(window == (13, 143) and all(isinstance(end, int) for end in window), f"positive latency {window}")
    expect(lane.compared_window({"latency_bits": -3, "bits": 130}) == (5, 135), "small negative latency")
    expect(lane.compared_window({"latency_bits": -10, "bits": 130}) == (0, 130), "negative latency past the settle")


def energy_slots():
    # the compared window, cut to the settled supply and to slots that end before the run does
    expect(lane.energy_window((13, 141), 144, 630e-12) == (13, 141), "a window inside the supply kept")
    expect(lane.energy_window((5, 144), 144, 630e-12) == (lane.SUPPLY_SETTLE_BITS, 143), "window cut at both ends")
    expect(lane.energy_window((13, 141), 144, 1.2e-9) == (13, 141), "a long pad delay")
    expect(lane.energy_window((13, 144), 144, 1.2e-9) == (13, 142), "a pad delay over one UI loses two slots")
    expect(raises(lambda: lane.energy_window((130, 144), 144, 630e-12)), "a window of a few slots accepted")

    def printed(args):
        return ("energy_pj_per_bit = 16.25\nenergy_zero_density = 0.5078\nenergy_zero_pc = 15.9\n"
                "energy_one_pc = 2.15\nenergy_bits = 128\n")
    runner = FakeRunner(printed)
    found = lane.energy_figures(runner, pathlib.Path("run"), (13, 141), 144, 630e-12)
    expect(found["energy_pj_per_bit"] == 16.25 and found["energy_zero_density"] == 0.5078, f"{found}")
    options = dict(zip(runner.calls[0][1::2], runner.calls[0][2::2]))
    near_t0 = abs(float(options["--t0"]) - (lane.FIRST_BIT + 630e-12)) < 1e-18
    expect(near_t0, f"slots start at {options['--t0']}, expected the pad crossing of bit 0")
    expect((options["--from"], options["--to"]) == ("13", "141"), "slot window")
    expect(options["--wave"].endswith("lane_supply.txt") and options["--column"] == "i_vdq", "supply file")
    missing = FakeRunner(lambda args: "energy_pj_per_bit = 16.25\n")
    expect(raises(lambda: lane.energy_figures(missing, pathlib.Path("run"), (13, 141), 144, 630e-12)),
           "missing zero density accepted")


def zq_agreement():
    lane.same_zq(22.0, 22)
    expect(raises(lambda: lane.same_zq(23.0, 22), "ZQ code 23 but the logic trained the lane at 22"),
           "different ZQ codes accepted")


def eye_error_known():
    expect(abs(lane.eye_error_pct(800, 850) - 100 * 50 / 850) < 1e-9, "model below")
    expect(abs(lane.eye_error_pct(900, 850) - 100 * 50 / 850) < 1e-9, "model above")
    expect(abs(lane.eye_error_pct(850, 800) - 6.25) < 1e-9, "divides by the transistor eye")
    expect(raises(lambda: lane.eye_error_pct(800, 0)), "closed transistor eye accepted")


def trim_thresholds():
    rows = [(code, 3.0 * (code - 32) + 1.5) for code in range(64)]
    expect(lane.threshold_mv(rows, 27) == -13.5 and lane.threshold_mv(rows, 36) == 13.5, "table lookup")
    expect(raises(lambda: lane.threshold_mv(rows[:63], 27)), "short trim table accepted")


def slicer_bookkeeping():
    # each slicer's figures come from its own clock and its own trim threshold
    def printed(args):
        options = dict(zip(args[1::2], args[2::2]))
        base = 100.0 if options["--clock"] == "v(clk)" else 200.0
        return (f"margin_mv = {base + float(options['--threshold-mv'])}\n"
                f"sample_offset_ps = {-base / 4}\naperture = {options['--aperture']}\n")
    runner = FakeRunner(printed)
    rows = {"rise": [(code, 2.0 * (code - 32)) for code in range(64)],
            "fall": [(code, 3.0 * (code - 32) + 1.0) for code in range(64)]}
    codes = {"trim_rise": 30, "trim_fall": 37}
    out = lane.slicer_observations(runner, pathlib.Path("run"), (13, 143), codes, rows, 41.0)
    expected = {"threshold_rise_mv": -4.0, "margin_rise_mv": 96.0, "sample_offset_rise_ps": -25.0,
                "threshold_fall_mv": 16.0, "margin_fall_mv": 216.0, "sample_offset_fall_ps": -50.0}
    expect(out == expected, f"{out}")
    for call in runner.calls:
        options = dict(zip(call[1::2], call[2::2]))
        expect(abs(float(options["--aperture"]) - 41e-12) < 1e-18, f"aperture {options['--aperture']}")
        expect((options["--from"], options["--to"]) == ("13", "143"), "window")
    missing = FakeRunner(lambda args: "margin_mv = 5\n")
    expect(raises(lambda: lane.slicer_observations(missing, pathlib.Path("run"), (13, 143), codes, rows, 41.0)),
           "missing offset accepted")


def corner_file():
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        path = folder / "corner.txt"
        expect(raises(lambda: lane.corner_facts(folder)), "missing file accepted")
        good = "vdd_v 1.8\nui_ps 1000\nt0_rise_ps 812.5\nt0_fall_ps 1310\npad_delay_ps 265.25\nzq_code_bench 22\n"
        path.write_text("name value\n" + good)
        facts = lane.corner_facts(folder)
        expect(facts["pad_delay_ps"] == 265.25 and facts["t0_fall_ps"] == 1310, f"{facts}")
        expect(facts["zq_code_bench"] == 22, f"{facts}")
        path.write_text(good.replace("pad_delay_ps 265.25\n", ""))
        expect(raises(lambda: lane.corner_facts(folder)), "missing pad delay accepted")
        path.write_text(good.replace("zq_code_bench 22\n", ""))
        expect(raises(lambda: lane.corner_facts(folder)), "missing ZQ code of the tables accepted")
        path.write_text(good + "noise_mv 1.2x\n")
        expect(raises(lambda: lane.corner_facts(folder)), "garbled value accepted")
        path.write_text(good + "noise_mv 1.2 3\n")
        expect(raises(lambda: lane.corner_facts(folder)), "three fields accepted")


def edges_wave(edges, low, high, ramp=100e-12, stop=40e-9):
    # piecewise-linear pad waveform with ramps centred on the given (time, rising) edges
    times, values = [0.0], [high if not edges[0][1] else low]
    for when, rising in edges:
        times += [when - ramp / 2, when + ramp / 2]
        values += [low if rising else high, high if rising else low]
    times.append(stop)
    values.append(values[-1])
    return times, values


def value_at(times, values, t):
    for k in range(1, len(times)):
        if times[k] >= t:
            span = times[k] - times[k - 1]
            return values[k] if span == 0 else values[k - 1] + (values[k] - values[k - 1]) * (t - times[k - 1]) / span
    return values[-1]


def pad_skew():
    victim = [(4.265e-9 + k * 2e-9, k % 2 == 0) for k in range(16)]
    times, dq = edges_wave(victim, 0.9, 1.8)
    for shift in (12e-12, -30e-12):
        aggressor = [(when + shift, rising) for when, rising in victim]
        other_times, other = edges_wave(aggressor, 1.05, 1.8)
        merged = sorted(set(times) | set(other_times))
        resampled = [value_at(times, dq, t) for t in merged], [value_at(other_times, other, t) for t in merged]
        skew = lane.pad_skew_ps(merged, *resampled)
        expect(abs(skew - shift * 1e12) < 0.01, f"skew {skew} ps, expected {shift * 1e12}")
    # an aggressor that only moves against the victim has no edge of the same sense
    inverse = [(when, not rising) for when, rising in victim]
    other_times, other = edges_wave(inverse, 1.05, 1.8)
    merged = sorted(set(times) | set(other_times))
    expect(raises(lambda: lane.pad_skew_ps(merged, [value_at(times, dq, t) for t in merged],
                                           [value_at(other_times, other, t) for t in merged])),
           "opposite edges accepted")


def pad_columns():
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "lane_pad.txt"
        expect(raises(lambda: lane.read_columns(path)), "missing file accepted")
        path.write_text(" time v(dq) v(agl)\n 0 1.8 1.8\n 1e-12 1.7 1.8\n")
        columns = lane.read_columns(path)
        expect(columns["v(dq)"] == [1.8, 1.7], f"{columns}")
        path.write_text(" time v(dq) v(agl)\n 0 1.8 1.8\n 1e-12 1.7\n")
        expect(raises(lambda: lane.read_columns(path)), "short row accepted")
        path.write_text(" time v(dq) v(agl)\n 0 1.8 1.8\n 1e-12 1.7 1.8e\n")
        expect(raises(lambda: lane.read_columns(path)), "garbled number accepted")


def model_codes():
    saved = lane.run_model
    try:
        lane.run_model = lambda *args: ("zq_code = 28\nvref_code = 37\ndelay_code = 141\n"
                                        "trim_rise_code = 27\ntrim_fall_code = 36\ninsertion_step = 1\ncpu_s = 3\n")
        codes = lane.lane_codes(pathlib.Path("tables"))
        expect(codes == {"zq": 28, "vref": 37, "delay": 141, "trim_rise": 27, "trim_fall": 36, "step": 1}, f"{codes}")
        lane.run_model = lambda *args: ("zq_code = 28\nvref_code = 37\ndelay_code = 141\n"
                                        "trim_rise_code = 27\ntrim_fall_code = 36\n")
        expect(raises(lambda: lane.lane_codes(pathlib.Path("tables"))), "missing insertion_step accepted")
        lane.run_model = lambda *args: "zq_code = 28\nvref_code = 37\ndelay_code = 141\ntrim_rise_code = 27\n"
        expect(raises(lambda: lane.lane_codes(pathlib.Path("tables"))), "missing trim_fall_code accepted")
    finally:
        lane.run_model = saved


def lane_refuses_other_zq():
    # the tables ran at code 23 and the logic trained at 22: no transistor run, and both codes named
    with tempfile.TemporaryDirectory() as scratch:
        tables_folder = pathlib.Path(scratch)
        (tables_folder / "corner.txt").write_text("name value\nvdd_v 1.8\nui_ps 1000\nt0_rise_ps 812.5\n"
                                                  "t0_fall_ps 1310\npad_delay_ps 630\nzq_code_bench 23\n")
        for edge in ("rise", "fall"):
            (tables_folder / f"trim_{edge}.txt").write_text("code mv\n" + "".join(
                f"{code} {3.0 * (code - 32)}\n" for code in range(64)))
        saved = lane.lane_codes, lane.run_lane
        ran = []
        try:
            lane.lane_codes = lambda tables: {"zq": 22, "vref": 31, "delay": 128, "trim_rise": 32, "trim_fall": 32,
                                              "step": 1}
            lane.run_lane = lambda *args: ran.append(args)

            class Corner:
                corner = "tt"
            expect(raises(lambda: lane.transistor_lane(Corner(), tables_folder, {"sarm_aperture_ps": 40.0}),
                          "ZQ code 23 but the logic trained the lane at 22"), "a different ZQ code accepted")
            expect(not ran, "the transistor lane ran before the ZQ codes were compared")
        finally:
            lane.lane_codes, lane.run_lane = saved


def process_cpu():
    # a child that spins for about 0.4 CPU s and one that sleeps as long: each is timed alone
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(scratch)
        spin = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.4: pass\nprint('x = 1')"
        stdout, code, cpu = spice.run_timed([sys.executable, "-c", spin], folder, folder / "spin.log")
        expect(code == 0 and stdout.strip() == "x = 1", f"spinning child: exit {code}, '{stdout}'")
        expect(0.35 < cpu < 0.8, f"spinning child timed at {cpu:.2f} CPU s")
        rest = "import sys, time\ntime.sleep(0.4)\nprint('late', file=sys.stderr)\nsys.exit(3)"
        stdout, code, cpu = spice.run_timed([sys.executable, "-c", rest], folder, folder / "rest.log")
        expect(code == 3 and stdout == "", f"sleeping child: exit {code}, '{stdout}'")
        expect(cpu < 0.2, f"sleeping child timed at {cpu:.2f} CPU s")
        expect((folder / "rest.log").read_text() == "late\n", "the log lacks the standard error")
        expect(sorted(path.name for path in folder.iterdir()) == ["rest.log", "spin.log"], "scratch files left")


def slot_limit():
    # three holders on two slots: never more than two at once, and every one gets its turn
    import threading
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(scratch)
        holding, most, done = [0], [0], []
        lock = threading.Lock()

        def hold(name):
            with spice.core_slot(folder, 2, poll=0.01):
                with lock:
                    holding[0] += 1
                    most[0] = max(most[0], holding[0])
                time.sleep(0.2)
                with lock:
                    holding[0] -= 1
            done.append(name)
        threads = [threading.Thread(target=hold, args=(name,)) for name in "abc"]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join(5)
        expect(most[0] == 2, f"{most[0]} holders at once on two slots")
        expect(sorted(done) == ["a", "b", "c"], f"finished: {done}")


def slot_priority():
    # One slot held; a normal waiter comes first and an urgent one second, and the urgent one
    # goes first. The normal one polls fifty times as often, so it would win without the rule.
    import threading
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(scratch)
        order = []
        normal_waiting = threading.Event()

        def first():
            with spice.core_slot(folder, 1, poll=0.01):
                order.append("first")
                # let go once the urgent waiter has left its mark
                normal_waiting.wait(5)
                for _ in range(500):
                    if list(folder.glob("urgent.*")):
                        break
                    time.sleep(0.01)
                time.sleep(0.1)

        def normal():
            time.sleep(0.05)
            normal_waiting.set()
            with spice.core_slot(folder, 1, poll=0.001):
                order.append("normal")

        def urgent():
            normal_waiting.wait(5)
            time.sleep(0.05)
            with spice.core_slot(folder, 1, True, poll=0.05):
                order.append("urgent")
        threads = [threading.Thread(target=function) for function in (first, normal, urgent)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join(10)
        expect(order == ["first", "urgent", "normal"], f"order {order}")
        expect(not list(folder.glob("urgent.*")), "an urgent mark was left behind")

        # marks of ended processes and garbled marks hold nobody back
        (folder / "urgent.999999999.1").touch()
        (folder / "urgent.x.1").touch()
        start = time.time()
        with spice.core_slot(folder, 1, poll=0.01):
            pass
        expect(time.time() - start < 1, "a stale mark held a normal waiter back")
        expect(not list(folder.glob("urgent.*")), "stale marks were not removed")


def core_count():
    # the affinity mask, cut by a cgroup quota of whole cores; no quota, a missing file or an
    # unread one leave the mask
    mask = len(spice.os.sched_getaffinity(0))
    with tempfile.TemporaryDirectory() as folder:
        cpu_max = pathlib.Path(folder) / "cpu.max"
        expect(spice.cores(cpu_max) == mask, "a missing quota file changed the count")
        for text, wanted in (("max 100000", mask), ("200000 100000", min(mask, 2)),
                             ("100000 100000", 1), ("50000 100000", 1), ("garbled", mask)):
            cpu_max.write_text(text + "\n")
            got = spice.cores(cpu_max)
            expect(got == wanted, f"quota '{text}': {got} cores, expected {wanted}")


def bench_root():
    # $ROOT and ${ROOT} become the project's root as under signoff, a longer name stays, and
    # every file that a bench includes from the root is there
    text = spice.with_root(".include $ROOT/benches/a.inc\n.include ${ROOT}/b\necho $ROOTS\n")
    expect(text == f".include {ROOT}/benches/a.inc\n.include {ROOT}/b\necho $ROOTS\n", f"substituted: {text!r}")
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        for line in spice.with_root(deck.read_text()).splitlines():
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
                expect(pathlib.Path(words[1]).is_file(), f"{deck.name} includes the missing {words[1]}")


def extracted_netlist():
    # wiring capacitors counted inside the named subcircuit only; none, or no such
    # subcircuit, refuses
    schematic = (ROOT / "cells" / "interp.spice").read_text()
    expect(spice.wiring_capacitors(schematic, "interp") == 0, "the interp schematic holds a capacitor")
    drawn = (".subckt dline a y VDD VSS\nC9 a VSS 1f\n.ends\n"
             ".SUBCKT interp e o clk VDD VSS\nX1 clk e VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
             "C0 x VSS 0.5f\nc1 es os 0.1f\n.ends interp\nC7 top VSS 1f\n")
    expect(spice.wiring_capacitors(drawn, "interp") == 2, "capacitors outside interp counted, or inside missed")
    expect(raises(lambda: spice.wiring_capacitors(drawn, "tapmux")), "a missing subcircuit accepted")
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "cells.spice"
        path.write_text(schematic)
        expect(raises(lambda: spice.need_extracted(path, "interp")), "the schematic accepted as extracted")
        path.write_text(drawn)
        spice.need_extracted(path, "interp")
        expect(raises(lambda: spice.need_extracted(pathlib.Path(folder) / "none.spice", "interp")),
               "a missing netlist accepted")


for name, function in [("code-0 delay and relative table", lane_delay_known),
                       ("interpolator sweep off a tap boundary", lane_delay_refuses),
                       ("delay table shape", delay_shape),
                       ("delay table refuses bad sweeps", delay_refuses),
                       ("word source timing", word_timing), ("whole words only", whole_words),
                       ("figure lines", figures_parse),
                       ("crosstalk peaks in both directions", crosstalk_peaks),
                       ("table inputs", table_inputs),
                       ("aggressor edges on the pad crossing", aggressor_timing),
                       ("code bits of each bus", code_bits), ("deck code nets", deck_nets),
                       ("deck sources", deck_sources), ("run timing", run_timing),
                       ("compared window", window_bookkeeping), ("energy slots", energy_slots),
                       ("ZQ codes of the tables and the lane", zq_agreement),
                       ("the lane refuses another ZQ code", lane_refuses_other_zq),
                       ("model eye error", eye_error_known), ("trim thresholds", trim_thresholds),
                       ("slicer figures", slicer_bookkeeping), ("corner file", corner_file),
                       ("codes from the model", model_codes),
                       ("aggressor skew at the pads", pad_skew), ("pad waveform file", pad_columns),
                       ("CPU time of one child", process_cpu), ("simulator slots", slot_limit),
                       ("urgent simulations first", slot_priority),
                       ("cores a bench may use", core_count), ("the project's root in a bench", bench_root),
                       ("extracted interpolator", extracted_netlist)]:
    case(name, function)

finish()
