#!/usr/bin/env python3
# ZQ calibration across the temperature range

import pathlib
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from records import figures_of, run_state

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = "zq_temperature"
KEEP = ROOT / "build" / "zq_temperature"
RECORD = ROOT / "doc" / "zq_temperature.md"
CODES = 64
LOW_OHM = 36.0
HIGH_OHM = 44.0

# each pair: the corner that calibrates and the corner at the other end of the range, with their configurations
PAIRS = [
    (("ss", "signoff/dqslice.toml", "ss, 1.71 V, 125 °C"), ("ss_cold_low", "signoff/crossed.toml", "ss, 1.71 V, −40 °C")),
    (("ff", "signoff/dqslice.toml", "ff, 1.89 V, −40 °C"), ("ff_hot_high", "signoff/crossed.toml", "ff, 1.89 V, 125 °C")),
]

class RunError(Exception):
    pass


def read_ron_table(path):
    # one "code ohm" row for every code from 0 to 63, in order
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["code", "ohm"]:
        raise RunError(f"{path} does not start with the header 'code ohm'")
    table = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            code, ohm = int(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise RunError(f"{path} line {number} is not a code and a resistance: {' '.join(fields)}") from None
        if len(fields) != 2 or code != len(table) or not 1 < ohm < 1000:
            raise RunError(f"{path} line {number} is out of order or out of range: {' '.join(fields)}")
        table.append(ohm)
    if len(table) != CODES:
        raise RunError(f"{path} holds {len(table)} codes, not {CODES}")
    return table


def code_of(found, name, where):
    if name not in found:
        raise RunError(f"{where} printed no {name}")
    code = found[name]
    if code != int(code) or not 0 <= code < CODES:
        raise RunError(f"{where} printed {name} = {code:g}, not a 6-bit code")
    return int(code)


def compare(calibration, far):
    # without: the calibration corner's code at the far corner; with: the far corner's own search result there
    held = code_of(calibration["figures"], "zq_code", calibration["corner"])
    found = code_of(far["figures"], "zq_code", far["corner"])
    return {"held_code": held, "found_code": found, "without_ohm": far["ron"][held], "with_ohm": far["ron"][found],
            "calibrated_ohm": calibration["ron"][held]}


def run_corner(corner, config):
    print(f"zq temperature: signoff sim {config} {BENCH} --corner {corner}", flush=True)
    KEEP.mkdir(parents=True, exist_ok=True)
    log = KEEP / f"{corner}.log"
    with log.open("w") as out:
        result = subprocess.run(["signoff", "sim", config, BENCH, "--corner", corner],
                                cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)

    # keep the deck's log and table, which the next run of the same configuration would empty
    run = ROOT / "build" / "signoff" / f"{pathlib.Path(config).stem}.sim.{BENCH}" / "spec" / BENCH / corner
    kept = KEEP / corner
    if kept.exists():
        shutil.rmtree(kept)
    kept.mkdir(parents=True)
    for name in ("run.log", "ron.txt"):
        if (run / name).is_file():
            shutil.copy(run / name, kept / name)
    found = figures_of((kept / "run.log").read_text()) if (kept / "run.log").is_file() else {}
    outcome = {"corner": corner, "status": result.returncode, "figures": found, "ron": None, "error": ""}
    try:
        if result.returncode != 0:
            raise RunError(f"signoff sim exit status {result.returncode}, see {log.relative_to(ROOT)}")
        outcome["ron"] = read_ron_table(kept / "ron.txt")
        code_of(found, "zq_code", corner)
    except RunError as error:
        outcome["error"] = str(error)
    print(f"zq temperature: {corner} exit status {result.returncode}, zq_code {found.get('zq_code', 'missing')}, "
          f"{found.get('zq_temperature_cpu_s', 'no')} CPU s{', ' + outcome['error'] if outcome['error'] else ''}",
          flush=True)
    return outcome


def within(ohm):
    return LOW_OHM <= ohm <= HIGH_OHM


def pair_lines(first, second, runs):
    lines = []
    for calibrate, far in ((first, second), (second, first)):
        a, b = runs[calibrate[0]], runs[far[0]]
        if a["error"] or b["error"]:
            lines.append(f"| {calibrate[2]} | {far[2]} | not compared: {a['error'] or b['error']} | | | |")
            continue
        result = compare(a, b)
        lines.append(f"| {calibrate[2]} | {far[2]} | {result['held_code']}, {result['calibrated_ohm']:.1f} ohm | "
                     f"{result['without_ohm']:.1f} ohm{'' if within(result['without_ohm']) else ' (outside)'} | "
                     f"{result['found_code']} | {result['with_ohm']:.1f} ohm{'' if within(result['with_ohm']) else ' (outside)'} |")
    return lines


def main():
    state, started = run_state()

    # run the two ends of each pair side by side, as they write different folders
    runs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for first, second in PAIRS:
            jobs = [pool.submit(run_corner, corner, config) for corner, config, _ in (first, second)]
            for job in jobs:
                outcome = job.result()
                runs[outcome["corner"]] = outcome

    lines = ["# ZQ calibration across temperature", "",
             f"Generated by `make zq-temperature` (tb/zq_temperature.py) from {state}, started {started}. "
             f"It ran benches/zq_temperature.sp by `signoff sim` at each corner below, on the schematics of "
             "zqleg, sarm and podtx. The deck runs the ZQ search on the replica leg and comparator with the inputs "
             "straight and swapped, takes the mean of the two codes as the logic does, and measures the driver's "
             "pull-down at VDDQ/2 at every code.", "",
             "Without the update, the driver keeps the code found at the calibration corner, measured at the far "
             "corner. With the update, the driver moves one step at a time to the search result at the far corner, "
             f"measured there. The specification's range is {LOW_OHM:g} to {HIGH_OHM:g} ohm.", "",
             "| Calibrated at | Measured at | Code and pull-down at calibration | Without update | Search result there | With update |",
             "|---|---|---|---|---|---|"]
    worst = 0
    for first, second in PAIRS:
        lines += pair_lines(first, second, runs)
        for calibrate, far in ((first, second), (second, first)):
            a, b = runs[calibrate[0]], runs[far[0]]
            if a["error"] or b["error"] or not within(compare(a, b)["with_ohm"]):
                worst = 1
    lines += ["", "| Corner | Straight | Swapped | Code | CPU time |", "|---|---|---|---|---|"]
    for first, second in PAIRS:
        for corner, _, words in (first, second):
            found = runs[corner]["figures"]
            cells = [f"{found[name]:g}" if name in found else "missing"
                     for name in ("zq_code_straight", "zq_code_swapped", "zq_code")]
            cpu = f"{found['zq_temperature_cpu_s']:g} s" if "zq_temperature_cpu_s" in found else "missing"
            lines.append(f"| {words} | {' | '.join(cells)} | {cpu} |")
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"zq temperature: recorded in {RECORD.relative_to(ROOT)}", flush=True)
    return worst


if __name__ == "__main__":
    sys.exit(main())
