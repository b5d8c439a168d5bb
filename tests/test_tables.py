# Block table arithmetic

import math
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sim"))
import blocks  # noqa: E402
import tables  # noqa: E402
from spice import read_pairs  # noqa: E402
from harness import case, expect, near, raises, finish  # noqa: E402


def ramp(points):
    # piecewise-linear waveform sampled every picosecond from (t_s, v) corners
    times, values = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        count = max(1, int(round((t1 - t0) / 1e-12)))
        for k in range(count):
            times.append(t0 + (t1 - t0) * k / count)
            values.append(v0 + (v1 - v0) * k / count)
    times.append(points[-1][0])
    values.append(points[-1][1])
    return times, values


# delay tables

def delay_linear():
    taps = [50.0 * k for k in range(33)]
    fine = [10.0 * f for f in range(9)]
    rows = tables.compose_delay(taps, fine)
    expect(len(rows) == 256, "256 codes")
    for code in (0, 1, 7, 8, 9, 100, 255):
        near(rows[code], 6.25 * code, 1e-9, f"code {code}")


def delay_code0():
    # taps 50 ps apart from 500 ps; mux and interpolator add 300 ps
    taps = [500.0 + 50.0 * k for k in range(33)]
    fine = [(f, taps[0] + 300.0 + 6.25 * f) for f in range(9)]
    relative, code0 = tables.lane_delay(taps, fine)
    near(code0, 800.0, 1e-9, "code-0 delay")
    expect(relative[0] == 0.0, "relative table starts at 0")
    near(relative[255], 6.25 * 255, 1e-9, "code 255")
    shifted = [(1 + f, 1000.0 + 6.25 * f) for f in range(9)]
    expect(raises(lambda: tables.lane_delay(taps, shifted)), "sweep off a tap boundary accepted")


def delay_both_edges():
    # the falling taps are 40 ps apart, the rising 50 ps, and each table keeps its own
    taps = {"rise": [500.0 + 50.0 * k for k in range(33)], "fall": [520.0 + 40.0 * k for k in range(33)]}
    fine = {"rise": [(f, 1300.0 + 6.25 * f) for f in range(9)], "fall": [(f, 1400.0 + 5.0 * f) for f in range(9)]}
    out = tables.delay_tables(taps, fine)
    near(out["rise"][255], 50.0 * 255 / 8, 1e-9, "rising code 255")
    near(out["fall"][255], 40.0 * 255 / 8, 1e-9, "falling code 255")
    near(out["delay_rise_range_ps"], 1593.75, 1e-9, "rising range")
    near(out["delay_fall_range_ps"], 1275.0, 1e-9, "falling range")
    near(out["delay_rise_max_step_ps"], 6.25, 1e-9, "rising step")
    near(out["delay_fall_max_step_ps"], 5.0, 1e-9, "falling step")
    expect(out["delay_rise_backward_steps"] == 0 and out["delay_fall_backward_steps"] == 0, "no backward step")

    # one tap that comes early gives backward steps on that edge only
    taps["fall"][10] = taps["fall"][9] - 5.0
    out = tables.delay_tables(taps, fine)
    expect(out["delay_fall_backward_steps"] > 0, "backward falling steps missed")
    expect(out["delay_rise_backward_steps"] == 0, "rising table took the falling fault")


def delay_refuses():
    expect(raises(lambda: tables.compose_delay([0.0] * 33, [5.0] * 9)), "flat sweep accepted")
    expect(raises(lambda: tables.compose_delay([0.0] * 32, list(range(9)))), "short tap list accepted")


# waveform measurements

def crossings():
    times, values = ramp([(0, 0.0), (1e-9, 1.0), (2e-9, 0.0), (3e-9, 1.0)])
    near(tables.crossing(times, values, 0.25, True, 0.0), 0.25e-9, 1e-15, "first rise")
    near(tables.crossing(times, values, 0.25, True, 0.0, 2), 2.25e-9, 1e-15, "second rise")
    near(tables.crossing(times, values, 0.25, False, 0.0), 1.75e-9, 1e-15, "fall")
    near(tables.crossing(times, values, 0.25, True, 1e-9), 2.25e-9, 1e-15, "rise after 1 ns")
    expect(raises(lambda: tables.crossing(times, values, 0.25, False, 0.0, 2)), "missing crossing accepted")
    near(tables.slope_at(times, values, 0.5e-9), 1e9, 1e3, "rising slope")
    near(tables.slope_at(times, values, 1.5e-9), -1e9, 1e3, "falling slope")


def strobe_known():
    # pad crossings 600 ps after each boundary, clk 1900 ps after even ones, clkb 1950 ps after odd ones
    start, ui = tables.STROBE_START * 1e-9, 1e-9
    pad, clk, clkb = [(0.0, -1.0)], [(0.0, 0.0)], [(0.0, 1.8)]
    for n in range(8):
        t = start + n * ui
        level = 1.0 if n % 2 == 0 else -1.0
        pad += [(t + 0.55e-9, -level), (t + 0.65e-9, level)]
        if n % 2 == 0:
            clk += [(t + 1.875e-9, 0.0), (t + 1.925e-9, 1.8)]
            clkb += [(t + 1.875e-9, 1.8), (t + 1.925e-9, 0.0)]
        else:
            clk += [(t + 1.925e-9, 1.8), (t + 1.975e-9, 0.0)]
            clkb += [(t + 1.925e-9, 0.0), (t + 1.975e-9, 1.8)]
    end = start + 11 * ui
    pad.append((end, pad[-1][1]))
    clk.append((end, clk[-1][1]))
    clkb.append((end, clkb[-1][1]))
    times = sorted({t for wave in (pad, clk, clkb) for t, _ in wave} | {k * 5e-12 for k in range(int(end / 5e-12))})

    def sample(points):
        return [tables.value_at([t for t, _ in points], [v for _, v in points], t) for t in times]

    wave = {"v(dqs_t)": [v / 2 for v in sample(pad)], "v(dqs_c)": [-v / 2 for v in sample(pad)],
            "v(rs_t)": [v / 4 for v in sample(pad)], "v(rs_c)": [-v / 4 for v in sample(pad)],
            "v(sclk)": sample(clk), "v(clk)": sample(clk), "v(clkb)": sample(clkb)}
    out = tables.strobe_timing(times, wave, 1.8, 40.0)
    near(out["t0_rise_ps"], 1940.0, 0.01, "t0 rise")
    near(out["t0_fall_ps"], 1990.0, 0.01, "t0 fall")
    near(out["strobe_pad_rise_ps"], 600.0, 0.01, "pad rise")
    near(out["clk_slew_rise_v_per_ns"], 36.0, 0.01, "clk slew")
    near(out["pin_slew_rise_v_per_ns"], 10.0, 0.01, "rising pin slew")
    near(out["pin_slew_fall_v_per_ns"], 10.0, 0.01, "falling pin slew")

    # a clk edge ahead of the first strobe edge fails
    early = dict(wave)
    early["v(clk)"] = [1.8 if start + 0.1e-9 < t < start + 0.3e-9 else v for t, v in zip(times, wave["v(clk)"])]
    expect(raises(lambda: tables.strobe_timing(times, early, 1.8, 40.0)), "clk before the strobe accepted")

    # pads that start together, or a receiver edge before the preamble, fail
    late = dict(wave)
    late["v(dqs_t)"] = [0.57 if t < 4.5e-9 else v for t, v in zip(times, wave["v(dqs_t)"])]
    late["v(dqs_c)"] = [0.57 if t < 4.5e-9 else v for t, v in zip(times, wave["v(dqs_c)"])]
    expect(raises(lambda: tables.strobe_timing(times, late, 1.8, 40.0)), "pads unparked until 4.5 ns accepted")
    glitch = dict(wave)
    glitch["v(sclk)"] = [1.8 if 2e-9 < t < 2.2e-9 else v for t, v in zip(times, wave["v(sclk)"])]
    expect(raises(lambda: tables.strobe_timing(times, glitch, 1.8, 40.0)), "receiver pulse at 2 ns accepted")
    expect(tables.pre_preamble_edges(times, glitch["v(sclk)"], 0.9, start) == 2, "two edges of the pulse")
    expect(tables.pre_preamble_edges(times, glitch["v(sclk)"], 0.9, 2.1e-9) == 1, "one edge before 2.1 ns")
    expect(tables.pre_preamble_edges(times, wave["v(sclk)"], 0.9, start) == 0, "no edge on the quiet output")


def step_known():
    # victim 0.95 V to 1.8 V at the slicer input 400 ps after its boundary, pad 300 ps after it
    low, high = 0.95, 1.8
    rx = [(0.0, low), (8.35e-9, low), (8.45e-9, high), (44.35e-9, high), (44.45e-9, low), (77e-9, low)]
    pad = [(0.0, 0.9), (8.25e-9, 0.9), (8.35e-9, 1.8), (44.25e-9, 1.8), (44.35e-9, 0.9), (77e-9, 0.9)]
    # a 6 mV bump on the high victim after the neighbour rises at 20 ns, and -4 mV on the low one at 56 ns
    bumps = [(20e-9, high, 0.006), (56e-9, low, -0.004)]
    times = [k * 5e-12 for k in range(int(77e-9 / 5e-12) + 1)]
    rx_v = tables_value(rx, times)
    for origin, _, size in bumps:
        rx_v = [v + (size if origin + 0.5e-9 <= t < origin + 0.7e-9 else 0.0) for t, v in zip(times, rx_v)]
    wave = {"v(rx_dq)": rx_v, "v(pc)": tables_value(pad, times)}
    out, figures = tables.step_tables(times, wave)
    rise = dict(out["step_rise"])
    near(rise[-3000.0], low * 1e3, 1e-6, "step before the edge")
    near(rise[9000.0], high * 1e3, 1e-6, "step after the edge")
    near(rise[400.0], (low + high) / 2 * 1e3, 1e-3, "step halfway at 400 ps")
    fall = dict(out["step_fall"])
    near(fall[-3000.0], high * 1e3, 1e-6, "falling step before")
    near(fall[9000.0], low * 1e3, 1e-6, "falling step after")
    near(dict(out["xtalk_high_rise"])[600.0], 6.0, 1e-6, "crosstalk on a high victim")
    near(dict(out["xtalk_low_rise"])[600.0], -4.0, 1e-6, "crosstalk on a low victim")
    near(dict(out["xtalk_low_fall"])[600.0], 0.0, 1e-6, "quiet crosstalk window")
    near(figures["pad_delay_ps"], 300.0, 0.01, "pad delay")
    near(figures["step_swing_mv"], 850.0, 1e-6, "swing")
    near(figures["xtalk_high_peak_mv"], 6.0, 1e-6, "high victim peak")
    near(figures["xtalk_low_peak_mv"], 4.0, 1e-6, "low victim peak")
    rows = out["step_rise"]
    expect(all(abs(b[0] - a[0] - tables.STEP_PS) < 1e-9 for a, b in zip(rows, rows[1:])), "5 ps rows")

    # a victim that falls where it should rise fails
    swapped = {"v(rx_dq)": [low + high - v for v in rx_v], "v(pc)": wave["v(pc)"]}
    expect(raises(lambda: tables.step_tables(times, swapped)), "inverted victim accepted")


def insertion_step():
    both = {"insertion_step_rise_ps": 415.25, "insertion_step_fall_ps": 402.0}
    found = tables.insertion_step({**both, "other": 3})
    expect(found == both, f"insertion step {found}")
    expect(raises(lambda: tables.insertion_step({"insertion_step_rise_ps": 415.25})), "missing falling step accepted")
    expect(raises(lambda: tables.insertion_step({**both, "insertion_step_rise_ps": -3.0})), "negative step accepted")
    expect(raises(lambda: tables.insertion_step({**both, "insertion_step_fall_ps": 1200.0})), "step over one UI accepted")


def tables_value(points, times):
    return [tables.value_at([t for t, _ in points], [v for _, v in points], t) for t in times]


def settling():
    # 1 V step down with a 10 ns time constant, into a 5 mV band: 10 ns * ln(200) = 52.98 ns
    times = [k * 0.1e-9 for k in range(3001)]
    values = [1.0 if t < 5e-9 else math.exp(-(t - 5e-9) / 10e-9) for t in times]
    near(tables.settle_time(times, values, 5e-9, 155e-9, 0.005) * 1e9, 52.98, 0.15, "settling")
    slow = [1.0 if t < 5e-9 else math.exp(-(t - 5e-9) / 100e-9) for t in times]
    expect(raises(lambda: tables.settle_time(times, slow, 5e-9, 155e-9, 0.005)), "unsettled step accepted")


def jitter_units():
    near(tables.jitter_ps(2.0, 40.0), 0.05, 1e-12, "2 mV at 40 V/ns")
    expect(raises(lambda: tables.jitter_ps(2.0, 0.0)), "zero slew accepted")


def zq_folder(folder, crossing):
    # zq.txt falls 6.5 mV a code through zero at the given crossing, as the replica leg strengthens
    folder.mkdir()
    tables.write_rows(folder / "zq.txt", "code mv", [(code, 6.5 * (crossing - code)) for code in range(64)], True)
    tables.write_rows(folder / "ron.txt", "code ohm", [(code, 2520.0 / (36 + code)) for code in range(64)], True)
    (folder / "corner.txt").write_text("name value\nvdd_v 1.8\nui_ps 1000\n")
    return folder


def zq_known():
    # The logic's straight and swapped passes on the model straddle the seed's comparator
    # offset, and their mean lands on the last code above the zero crossing.
    with tempfile.TemporaryDirectory() as name:
        for index, (crossing, known) in enumerate(((30.5, 30), (17.5, 17), (44.5, 44))):
            folder = zq_folder(pathlib.Path(name) / f"zq{index}", crossing)
            code, straight, swapped = tables.zq_step(folder)
            print(f"     zero between {crossing - 0.5:g} and {crossing + 0.5:g}: code {code}, passes {straight}"
                  f" and {swapped}")
            expect(code == known, f"ZQ code {code}, expected {known}")
            expect(straight != swapped, "the passes agree, so the comparator offset was not drawn")


def zq_refuses():
    with tempfile.TemporaryDirectory() as name:
        root = pathlib.Path(name)
        folder = zq_folder(root / "missing", 30.5)
        (folder / "zq.txt").unlink()
        expect(raises(lambda: tables.zq_step(folder), "dqmodel zq failed"), "missing zq.txt accepted")
        folder = zq_folder(root / "garbled", 30.5)
        (folder / "zq.txt").write_text((folder / "zq.txt").read_text().replace("\n12 ", "\n12 x"))
        expect(raises(lambda: tables.zq_step(folder), "dqmodel zq failed"), "garbled zq.txt accepted")
        folder = zq_folder(root / "short", 30.5)
        (folder / "zq.txt").write_text("".join((folder / "zq.txt").read_text().splitlines(True)[:-1]))
        expect(raises(lambda: tables.zq_step(folder), "dqmodel zq failed"), "63-code zq.txt accepted")
        folder = zq_folder(root / "open", 70.5)
        expect(raises(lambda: tables.zq_step(folder), "dqmodel zq failed"), "a ZQ search stuck at an end accepted")

        # a stand-in for dqmodel that prints too little, or a code out of range
        script = root / "dqmodel"
        saved = tables.DQMODEL
        try:
            tables.DQMODEL = script
            script.write_text("#!/bin/sh\necho 'zq_code = 22'\n")
            script.chmod(0o755)
            expect(raises(lambda: tables.zq_step(folder), "zq_code_straight"), "missing passes accepted")
            script.write_text("#!/bin/sh\necho 'zq_code = 64'\necho 'zq_code_straight = 60'\n"
                              "echo 'zq_code_swapped = 63'\n")
            expect(raises(lambda: tables.zq_step(folder), "6-bit"), "code 64 accepted")
            script.unlink()
            expect(raises(lambda: tables.zq_step(folder), "missing"), "missing model accepted")
        finally:
            tables.DQMODEL = saved


def table_run_stops():
    # a ZQ table that fails stops the run, and the decks that have not started never start
    import threading
    import time

    class Runner:
        corner = "tt"
        vdd = 1.8

        def __init__(self):
            self.started = []
            self.lock = threading.Lock()

        def bench(self, name):
            with self.lock:
                self.started.append(name)
            if name == "zq_table":
                raise tables.BenchError("ngspice failed in zq_table")
            time.sleep(0.3)
            return pathlib.Path(name), {}

    runner = Runner()
    with tempfile.TemporaryDirectory() as name:
        expect(raises(lambda: tables.write_tables(runner, pathlib.Path(name) / "tables"), "zq_table"),
               "a failed ZQ table accepted")
    print(f"     started {', '.join(runner.started)}")
    expect(len(runner.started) <= tables.DECK_WORKERS + 1,
           f"{len(runner.started)} of {len(tables.FIRST_DECKS)} decks started after the ZQ table failed")
    expect(not set(runner.started) & set(tables.ZQ_DECKS), "a deck at the ZQ code started without a ZQ code")


# files

def files():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        path = folder / "vref.txt"
        path.write_text("code volts\n" + "".join(f"{code} {0.9 + code * 0.01}\n" for code in range(64)))
        rows = tables.unit_pairs(path, 64, {"volts": 1000.0, "mv": 1.0})
        near(rows[10][1], 1000.0, 1e-9, "volts to mV")
        path.write_text("code mv\n" + "".join(f"{code} {900 + code}\n" for code in range(64)))
        near(tables.unit_pairs(path, 64, {"volts": 1000.0, "mv": 1.0})[10][1], 910.0, 1e-9, "mV kept")
        path.write_text("".join(f"{code} {900 + code}\n" for code in range(64)))
        near(tables.unit_pairs(path, 64, {"volts": 1000.0, "mv": 1.0})[10][1], 910.0, 1e-9, "no header")
        path.write_text("code furlongs\n" + "".join(f"{code} 1\n" for code in range(64)))
        expect(raises(lambda: tables.unit_pairs(path, 64, {"mv": 1.0})), "unknown unit accepted")
        path.write_text("code mv\n" + "".join(f"{code} 1\n" for code in range(63)))
        expect(raises(lambda: tables.unit_pairs(path, 64, {"mv": 1.0})), "short table accepted")
        path.write_text("code mv\n" + "".join(f"{code} 1\n" for code in range(64)).replace("7 1", "7 x"))
        expect(raises(lambda: tables.unit_pairs(path, 64, {"mv": 1.0})), "garbled row accepted")
        expect(raises(lambda: tables.unit_pairs(folder / "none.txt", 64, {"mv": 1.0})), "missing file accepted")

        out = folder / "delay_rise.txt"
        tables.write_rows(out, "code ps", [(code, code * 6.25) for code in range(256)], True)
        back = read_pairs(out)
        expect(len(back) == 256 and back[255] == (255, 1593.75), f"round trip {back[255]}")

        values = {"vdd_v": 1.8, "ui_ps": 1000, "t0_rise_ps": 1950.5, "t0_fall_ps": 1972.25,
                  "insertion_step_rise_ps": 415.25, "insertion_step_fall_ps": 402.0, "noise_mv": 0.2, "jitter_ps": 0.1,
                  "vref_settle_ns": 40, "pad_delay_ps": 610, "zq_code_bench": 28}
        corner = folder / "corner.txt"
        corner.write_text(tables.corner_text(values))
        expect(tables.read_corner(corner) == {k: float(v) for k, v in values.items()}, "corner round trip")
        del values["t0_fall_ps"]
        expect(raises(lambda: tables.corner_text(values)), "corner without t0_fall_ps accepted")
        values["t0_fall_ps"] = 1972.25
        del values["insertion_step_fall_ps"]
        expect(raises(lambda: tables.corner_text(values)), "corner without insertion_step_fall_ps accepted")
        corner.write_text("name value\nt0_rise_ps 12 ps\n")
        expect(raises(lambda: tables.read_corner(corner)), "garbled corner line accepted")

        wave = folder / "wave.txt"
        wave.write_text("time v(a) v(b)\n0 1 2\n1e-12 1.5 2.5\n")
        times, columns = tables.read_wave(wave, ["v(b)"])
        expect(times == [0.0, 1e-12] and columns["v(b)"] == [2.0, 2.5], "wave columns")
        expect(raises(lambda: tables.read_wave(wave, ["v(c)"])), "missing column accepted")
        wave.write_text("time v(a)\n0 1\n2e-12 x\n")
        expect(raises(lambda: tables.read_wave(wave, ["v(a)"])), "garbled wave accepted")
        wave.write_text("time v(a)\n2e-12 1\n1e-12 1\n")
        expect(raises(lambda: tables.read_wave(wave, ["v(a)"])), "times out of order accepted")

        ron = folder / "ron.txt"
        tables.write_rows(ron, "code ohm", [(code, 80.0 - code) for code in range(64)], True)
        near(blocks.ron_at(folder, 40.0), 40.0, 1e-9, "ron at code 40")
        expect(raises(lambda: blocks.ron_at(folder, 40.5)), "fractional code accepted")
        expect(raises(lambda: blocks.ron_at(folder, 64)), "code 64 accepted")


def model_figures():
    # a stand-in for dqmodel that prints a fixed set of figures
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        lines = [f"{figure} = {index}" for index, figure in enumerate(blocks.MODEL_FIGURES)]
        script = folder / "dqmodel"
        saved = blocks.DQMODEL
        try:
            blocks.DQMODEL = script
            script.write_text("#!/bin/sh\necho '" + "\n".join(lines + ["cpu_s = 3.5", "bringup_status = 32"]) + "'\n")
            script.chmod(0o755)
            (folder / "tables").mkdir()
            found = blocks.train(folder / "tables")
            expect(found["zq_code"] == 0.0 and found["zq_offset_mv"] == len(lines) - 1, "model figures")
            expect(found["model_cpu_s"] == 3.5 and "cpu_s" not in found, "model CPU time renamed")
            expect(found["bringup_status"] == 32.0, "extra figure kept")
            script.write_text("#!/bin/sh\necho '" + "\n".join(lines[1:]) + "'\n")
            expect(raises(lambda: blocks.train(folder / "tables")), "missing zq_code accepted")
            script.write_text("#!/bin/sh\necho '" + "\n".join(lines) + "'\nexit 1\n")
            expect(raises(lambda: blocks.train(folder / "tables")), "failed model accepted")
            script.unlink()
            expect(raises(lambda: blocks.train(folder / "tables")), "missing model accepted")
        finally:
            blocks.DQMODEL = saved


for name, function in [("delay table linear", delay_linear), ("code-0 delay", delay_code0),
                       ("delay tables of both edges", delay_both_edges),
                       ("delay table refuses bad sweeps", delay_refuses),
                       ("crossings and slopes", crossings), ("t0 of both slicers", strobe_known),
                       ("insertion step", insertion_step),
                       ("step and crosstalk tables", step_known), ("reference settling", settling),
                       ("jitter units", jitter_units), ("ZQ step on the model", zq_known),
                       ("ZQ step refuses bad tables", zq_refuses),
                       ("a failed ZQ table stops the table run", table_run_stops),
                       ("table files", files), ("model figures", model_figures)]:
    case(name, function)

finish()
