# Lane script arithmetic

import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sim"))
import lane  # noqa: E402

results = []


def case(name, function):
    try:
        function()
        results.append(True)
        print(f"pass {name}")
    except Exception as error:  # every failure is a failed case
        results.append(False)
        print(f"FAIL {name}: {error}")


def expect(condition, text):
    if not condition:
        raise AssertionError(text)


def raises(function):
    try:
        function()
    except lane.BenchError:
        return True
    return False


def lane_delay_known():
    # taps 50 ps apart from 500 ps; mux and interpolator add 300 ps
    taps = [500.0 + 50.0 * k for k in range(33)]
    fine = [(128 + f, taps[16] + 300.0 + 6.25 * f) for f in range(9)]
    relative, code0 = lane.lane_delay(taps, fine)
    expect(abs(code0 - 800.0) < 1e-9, f"code-0 delay {code0}, expected 800")
    expect(relative[0] == 0.0, "relative table starts at 0")
    expect(abs(relative[255] - 6.25 * 255) < 1e-9, f"code 255: {relative[255]}")


def lane_delay_refuses():
    taps = [500.0 + 50.0 * k for k in range(33)]
    shifted = [(129 + f, 1000.0 + 6.25 * f) for f in range(9)]
    expect(raises(lambda: lane.lane_delay(taps, shifted)), "sweep off a tap boundary accepted")
    gap = [(128 + f + (f > 4), 1000.0 + 6.25 * f) for f in range(9)]
    expect(raises(lambda: lane.lane_delay(taps, gap)), "sweep with a gap accepted")


def delay_linear():
    taps = [50.0 * k for k in range(33)]
    fine = [10.0 * f for f in range(9)]
    rows = lane.compose_delay(taps, fine)
    expect(len(rows) == 256, "256 codes")
    for code in (0, 1, 7, 8, 9, 100, 255):
        expect(abs(rows[code] - 6.25 * code) < 1e-9, f"code {code}: {rows[code]}, expected {6.25 * code}")


def delay_shape():
    # a bowed interpolator moves the fine steps but never the taps
    taps = [100.0 + 40.0 * k for k in range(33)]
    fine = [0, 2, 6, 12, 20, 28, 34, 38, 40]
    rows = lane.compose_delay(taps, fine)
    expect(abs(rows[16] - taps[2]) < 1e-9, "code 16 sits on tap 2")
    expect(abs(rows[19] - (taps[2] + 40.0 * 12 / 40)) < 1e-9, f"code 19: {rows[19]}")
    expect(all(b >= a for a, b in zip(rows, rows[1:])), "monotonic")


def delay_refuses():
    expect(raises(lambda: lane.compose_delay([0.0] * 33, [5.0] * 9)), "flat sweep accepted")
    expect(raises(lambda: lane.compose_delay([0.0] * 32, list(range(9)))), "short tap list accepted")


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


def figures_parse():
    text = "idq                 =  -1.250000e-02\nclk_rise = 1.5e-07 targ= 2\nTotal elapsed time (seconds) = 3\n"
    found = lane.figures_of(text)
    expect(found == {"idq": -0.0125, "clk_rise": 1.5e-07}, f"{found}")
    expect(raises(lambda: lane.need(found, ["eye_height_mv"], "test")), "missing figure accepted")


def crosstalk_peaks():
    found = {"step_low": 0.94, "step_high": 1.8, "xtalk_low_max": 0.945, "xtalk_low_min": 0.932,
             "xtalk_high_max": 1.803, "xtalk_high_min": 1.796}
    figures = lane.step_figures(found)
    expect(abs(figures["step_swing_mv"] - 860.0) < 1e-6, f"swing {figures['step_swing_mv']}")
    expect(abs(figures["xtalk_low_peak_mv"] - 8.0) < 1e-6, f"low victim {figures['xtalk_low_peak_mv']}")
    expect(abs(figures["xtalk_high_peak_mv"] - 4.0) < 1e-6, f"high victim {figures['xtalk_high_peak_mv']}")
    # the larger excursion wins whichever side it is on
    found.update({"xtalk_low_max": 0.949, "xtalk_low_min": 0.939, "xtalk_high_max": 1.801, "xtalk_high_min": 1.797})
    figures = lane.step_figures(found)
    expect(abs(figures["xtalk_low_peak_mv"] - 9.0) < 1e-6, f"low victim {figures['xtalk_low_peak_mv']}")
    expect(abs(figures["xtalk_high_peak_mv"] - 3.0) < 1e-6, f"high victim {figures['xtalk_high_peak_mv']}")
    del found["step_high"]
    expect(raises(lambda: lane.step_figures(found)), "missing figure accepted")


def table_inputs():
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "t.txt"
        expect(raises(lambda: lane.read_table(path, 3)), "missing file accepted")
        path.write_text("0 1.0\n1 2.0\n2 x\n")
        expect(raises(lambda: lane.read_table(path, 3)), "garbled row accepted")
        path.write_text("* code ps\n0 1.0\n1 2.0\n")
        expect(raises(lambda: lane.read_table(path, 3)), "short table accepted")
        path.write_text("* code ps\n0 1.0\n1 2.0\n2 4.0\n")
        expect(lane.read_table(path, 3) == [1.0, 2.0, 4.0], "values")
        path.write_text("code ps\n0 1.0\n1 2.0\n2 4.0\n")
        expect(lane.read_table(path, 3) == [1.0, 2.0, 4.0], "header line")
        path.write_text("0 1.0\ncode ps\n1 2.0\n2 4.0\n")
        expect(raises(lambda: lane.read_table(path, 3)), "names after the first line accepted")
        path.write_text("0 1.0 3\n1 2.0 4\n2 4.0 5\n")
        expect(raises(lambda: lane.read_table(path, 3)), "three columns accepted")
        path.write_text("code ps\n")
        expect(raises(lambda: lane.read_pairs(path)), "empty table accepted")


for name, function in [("code-0 delay and relative table", lane_delay_known),
                       ("interpolator sweep off a tap boundary", lane_delay_refuses),
                       ("delay table linear", delay_linear), ("delay table shape", delay_shape),
                       ("delay table refuses bad sweeps", delay_refuses),
                       ("word source timing", word_timing), ("figure lines", figures_parse),
                       ("crosstalk peaks in both directions", crosstalk_peaks),
                       ("table inputs", table_inputs)]:
    case(name, function)

print(f"{results.count(True)} passed, {results.count(False)} failed")
sys.exit(0 if all(results) else 1)
