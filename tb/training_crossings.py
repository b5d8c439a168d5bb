#!/usr/bin/env python3
# Training at the fast hot crossings

import datetime
import pathlib
import re
import shutil
import subprocess
import sys

from records import FIGURE_LINE, figures_of, git

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossed.toml"
CORNERS = ["ff_hot_high", "ff_hot_low"]
RUN_FOLDER = ROOT / "build" / "signoff" / "crossed.sim.blocks" / "spec" / "blocks"
KEEP = ROOT / "build" / "training_crossings"
RECORD = ROOT / "doc" / "training_crossings.md"
GENERATOR = ROOT / "tb" / "typed_figures.py"

FIGURES = [
    ("training_failures", "training failures", "steps"),
    ("training_truncated", "truncated window flag", ""),
    ("bringup_status", "STATUS register", ""),
    ("zq_code", "ZQ code", ""),
    ("vref_code", "reference code", ""),
    ("delay_code", "delay code", ""),
    ("insertion_step", "insertion step in use", ""),
    ("trim_rise_code", "trim code, rising slicer", ""),
    ("trim_fall_code", "trim code, falling slicer", ""),
    ("insertion_step_rise_ps", "insertion step, rising clock", "ps"),
    ("delay_rise_range_ps", "delay range, rising clock", "ps"),
    ("model_eye_height_mv", "eye height after training", "mV"),
    ("model_eye_width_ui", "eye width after training", "UI"),
    ("model_eye_width_truncated", "width scan reached a code end", ""),
    ("model_errors", "PRBS errors of the long run", "bits"),
    ("model_bits", "PRBS bits of the long run", "bits"),
    ("ron_pulldown_ohm", "pull-down at the ZQ code", "ohm"),
    ("model_cpu_s", "model CPU time", "s"),
    ("cpu_s", "bench CPU time", "s"),
]


def run_corner(corner):
    print(f"training crossings: signoff sim {CONFIG} blocks --corner {corner}", flush=True)
    log = KEEP / f"{corner}.log"
    with log.open("w") as out:
        result = subprocess.run(["signoff", "sim", CONFIG, "blocks", "--corner", corner],
                                cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)

    # keep the bench's own log and tables, which the next run would empty
    run = RUN_FOLDER / corner
    kept = KEEP / corner
    if kept.exists():
        shutil.rmtree(kept)
    kept.mkdir(parents=True)
    found = {}
    if (run / "command.log").is_file():
        shutil.copy(run / "command.log", kept / "command.log")
        found = figures_of((kept / "command.log").read_text())
    print(f"training crossings: {corner} exit status {result.returncode}, {len(found)} figures, "
          f"logs in {log.relative_to(ROOT)} and {(kept / 'command.log').relative_to(ROOT)}", flush=True)

    # regenerate the typed figures from the tables
    tables = run / "tables"
    typed = "not written, the run left no tables"
    if tables.is_dir():
        shutil.copytree(tables, kept / "tables")
        source = f"the blocks bench at {corner} run by make training-crossings at commit {git('rev-parse', '--short', 'HEAD')}"
        generated = subprocess.run([sys.executable, str(GENERATOR), "--tables", str(kept / "tables"), "--corner", corner,
                                    "--run", source, "--out", str(ROOT / "tests" / "cases" / "logic" / f"{corner}.txt")],
                                   cwd=ROOT, capture_output=True, text=True)
        print(generated.stdout + generated.stderr, end="", flush=True)
        typed = "written" if generated.returncode == 0 else f"failed: {generated.stderr.strip()}"
    return result.returncode, found, typed


def record_lines(corner, status, found, typed):
    lines = [f"## {corner}", "",
             f"Exit status {status}. Typed figures in tests/cases/logic/{corner}.txt: {typed}.", "",
             "| Figure | Name | Value |", "|---|---|---|"]
    for name, words, unit in FIGURES:
        value = f"{found[name]:.6g} {unit}".strip() if name in found else "missing"
        lines.append(f"| {words} | {name} | {value} |")
    logs = [KEEP / f"{corner}.log", KEEP / corner / "command.log"]
    failures = [line.strip() for path in logs if path.is_file() for line in path.read_text().splitlines()
                if re.search(r"failed|error|FAIL", line) and not FIGURE_LINE.match(line)]
    if failures:
        lines += ["", "Failure lines of the log:", ""] + [f"    {line}" for line in failures[:20]]
    return lines + [""]


def main():
    KEEP.mkdir(parents=True, exist_ok=True)
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no")
    state = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    lines = ["# Training at the fast hot crossings", "",
             f"Written by `make training-crossings`, which ran the blocks bench of {CONFIG} at "
             f"{' and '.join(CORNERS)} one after the other, from {state}, started {started}. "
             "Each corner's tables train the logic on the model as in the blocks bench at tt, ss and ff, "
             "and the logic bench checks bring-up on the typed figures generated from them.", ""]
    worst = 0
    for corner in CORNERS:
        status, found, typed = run_corner(corner)
        lines += record_lines(corner, status, found, typed)
        failed = status != 0 or found.get("training_failures", 1) != 0
        worst = max(worst, 1 if failed else 0)
    RECORD.write_text("\n".join(lines))
    print(f"training crossings: recorded in {RECORD.relative_to(ROOT)}", flush=True)
    return worst


if __name__ == "__main__":
    sys.exit(main())
