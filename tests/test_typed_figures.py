# Typed figures generator

import math
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import typed_figures  # noqa: E402
from harness import case, expect, near, finish  # noqa: E402

CORNER = {"vdd_v": 1.8, "ui_ps": 1000, "t0_rise_ps": 2000, "t0_fall_ps": 2050, "noise_mv": 0.1,
          "jitter_ps": 0.01, "vref_settle_ns": 20, "pad_delay_ps": 600, "insertion_step_rise_ps": 400,
          "insertion_step_fall_ps": 420, "zq_code_bench": 22}


def fails(function, words=""):
    try:
        function()
    except typed_figures.TableError as error:
        return words in str(error)
    return False


def exponential(low, high, delay, tau):
    rows = []
    for t in range(-3000, 8001, 5):
        settled = 0.0 if t <= delay else 1.0 - math.exp(-(t - delay) / tau)
        rows.append((t, low + (high - low) * settled))
    return rows


def pulse(peak_mv, delay, tau):
    return [(t, 0.0 if t <= delay else peak_mv * (t - delay) / tau * math.exp(1 - (t - delay) / tau))
            for t in range(-3000, 8001, 5)]


def write_rows(path, header, rows):
    path.write_text(header + "\n" + "".join(f"{a:g} {b:.9g}\n" for a, b in rows))


def write_folder(folder, trim_split=False, rise_tau=110, fall_tau=70, delay=500, tap=40.0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.txt").write_text("name value\n" + "".join(f"{k} {v}\n" for k, v in CORNER.items()))
    write_rows(folder / "step_rise.txt", "t_ps mv", exponential(900, 1800, delay, rise_tau))
    write_rows(folder / "step_fall.txt", "t_ps mv", exponential(1800, 900, delay, fall_tau))
    for name in ("low_rise", "high_rise"):
        write_rows(folder / f"xtalk_{name}.txt", "t_ps dv_mv", pulse(5.0, delay, 80))
    for name in ("low_fall", "high_fall"):
        write_rows(folder / f"xtalk_{name}.txt", "t_ps dv_mv", pulse(-5.0, delay, 80))
    for edge in ("rise", "fall"):
        write_rows(folder / f"delay_{edge}.txt", "code ps", [(c, tap * (c // 8) + tap / 8 * (c % 8)) for c in range(256)])
    write_rows(folder / "vref.txt", "code mv", [(c, 990 + 10 * c) for c in range(64)])
    if trim_split:
        write_rows(folder / "trim_rise.txt", "code mv", [(c, 3 * (c - 32) + 2) for c in range(64)])
        write_rows(folder / "trim_fall.txt", "code mv", [(c, 2 * (c - 32) - 4) for c in range(64)])
    else:
        write_rows(folder / "trim.txt", "code mv", [(c, 3 * (c - 32) + 1.5) for c in range(64)])
    # zero between codes 21 and 22
    write_rows(folder / "zq.txt", "code mv", [(c, 6.5 * (21.4 - c)) for c in range(64)])
    write_rows(folder / "ron.txt", "code ohm", [(c, 60 - 0.5 * c) for c in range(64)])


def figures(folder):
    return {name: value for _, group in typed_figures.figures_of(folder) for name, value in group}


def step_known():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name) / "tables"
        write_folder(folder)
        found = figures(folder)
        near(found["channel_delay_ps"], 500, 3, "delay of the edges")
        near(found["rise_tau_ps"], 110, 3, "rising time constant")
        near(found["fall_tau_ps"], 70, 3, "falling time constant")
        near(found["level_low_mv"], 900, 1e-9, "low level")
        near(found["level_high_mv"], 1800, 1e-9, "high level")
        near(found["xtalk_mv"], 5.0, 0.01, "crosstalk peak")
        near(found["xtalk_tau_ps"], 80, 5, "crosstalk peak time")

        # a later edge moves only the delay, so a swapped edge or a doubled tau shows
        write_folder(folder, rise_tau=60, fall_tau=140, delay=700)
        found = figures(folder)
        near(found["channel_delay_ps"], 700, 3, "later delay")
        near(found["rise_tau_ps"], 60, 3, "faster rising edge")
        near(found["fall_tau_ps"], 140, 3, "slower falling edge")


def codes_known():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name) / "tables"
        write_folder(folder, tap=37.5)
        found = figures(folder)
        near(found["tap_ps"], 37.5, 1e-6, "tap of the delay table")
        expect(found["zq_code"] == 21, f"ZQ code {found['zq_code']}, expected 21")
        near(found["zq_slope_mv"], 6.5, 1e-9, "ZQ slope")
        near(found["ron_ohm"], 49.5, 1e-9, "pull-down at the ZQ code")
        near(found["vref_low_pct"], 55.0, 1e-9, "lowest reference")
        near(found["vref_high_pct"], 90.0, 1e-9, "highest reference")
        near(found["slicer_offset_rise_mv"], 1.5, 1e-9, "shared table, rising offset")
        near(found["slicer_offset_fall_mv"], 1.5, 1e-9, "shared table, falling offset")
        near(found["trim_step_mv"], 3.0, 1e-9, "trim step")


def trim_split():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name) / "tables"
        write_folder(folder, trim_split=True)
        found = figures(folder)
        near(found["slicer_offset_rise_mv"], 2.0, 1e-9, "rising slicer's own offset")
        near(found["slicer_offset_fall_mv"], -4.0, 1e-9, "falling slicer's own offset")
        near(found["trim_step_mv"], 2.5, 1e-9, "mean trim step of both tables")
        (folder / "trim_fall.txt").unlink()
        expect(fails(lambda: figures(folder), "trim_fall.txt"), "a lone trim_rise.txt accepted")


def bad_input():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name) / "tables"
        expect(fails(lambda: figures(folder), "no table folder"), "missing folder accepted")
        for missing in ("corner.txt", "step_rise.txt", "xtalk_low_rise.txt", "delay_rise.txt", "vref.txt",
                        "trim.txt", "zq.txt", "ron.txt"):
            write_folder(folder)
            (folder / missing).unlink()
            expect(fails(lambda: figures(folder), missing), f"missing {missing} accepted")

        write_folder(folder)
        with (folder / "zq.txt").open("a") as out:
            out.write("64 oops\n")
        expect(fails(lambda: figures(folder), "zq.txt"), "garbled zq.txt accepted")
        write_folder(folder)
        text = (folder / "step_fall.txt").read_text().replace("\n100 ", "\n100 1e3x ")
        (folder / "step_fall.txt").write_text(text)
        expect(fails(lambda: figures(folder), "step_fall.txt"), "garbled step_fall.txt accepted")
        write_folder(folder)
        write_rows(folder / "delay_rise.txt", "code ps", [(c, 5.0 * c) for c in range(255)])
        expect(fails(lambda: figures(folder), "delay_rise.txt"), "short delay table accepted")
        write_folder(folder)
        write_rows(folder / "zq.txt", "code mv", [(c, 50.0 - 0.1 * c) for c in range(64)])
        expect(fails(lambda: figures(folder), "zero crossing"), "ZQ table without a zero accepted")
        write_folder(folder)
        (folder / "corner.txt").write_text("name value\nvdd_v 1.8\n")
        expect(fails(lambda: figures(folder), "no figure"), "corner.txt without t0 accepted")


def command_line():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name) / "tables"
        out = pathlib.Path(name) / "tt.txt"
        write_folder(folder)
        run = [sys.executable, str(ROOT / "tb" / "typed_figures.py"), "--tables", str(folder), "--corner", "tt",
               "--run", "the test folder", "--out", str(out)]
        result = subprocess.run(run, capture_output=True, text=True)
        expect(result.returncode == 0, f"exit {result.returncode}: {result.stderr}")
        text = out.read_text()
        expect("Generated by python3 tb/typed_figures.py" in text and "the test folder" in text, "header names no run")
        lines = [line for line in text.splitlines() if line and not line.startswith("#")]
        expect(len(lines) == 26 and "zq_code 21" in lines, f"{len(lines)} figures")
        (folder / "ron.txt").unlink()
        out.unlink()
        result = subprocess.run(run, capture_output=True, text=True)
        expect(result.returncode == 1 and not out.exists(), "a missing table wrote a file")


for title, function in [("step and crosstalk fits", step_known), ("code tables", codes_known),
                        ("trim table of each slicer", trim_split), ("missing and garbled tables", bad_input),
                        ("command line", command_line)]:
    case(title, function)

finish()
