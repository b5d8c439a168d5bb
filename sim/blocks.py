# Blocks bench

import subprocess

from spice import ROOT, BenchError, figures_of, need, say
from tables import MODEL_SEED, unit_pairs, write_tables

DQMODEL = ROOT / "build" / "bin" / "dqmodel"

MODEL_FIGURES = ["zq_code", "vref_code", "delay_code", "trim_rise_code", "trim_fall_code",
                 "model_eye_height_mv", "model_eye_width_ui", "training_failures", "training_truncated", "model_errors",
                 "model_bits", "noise_mv", "jitter_ps", "slicer_offset_sigma_mv", "zq_offset_mv"]
VREF_FIGURES = ["vref_low_pct", "vref_high_pct", "vref_levels", "vref_backward_steps"]


def need_model():
    if not DQMODEL.exists():
        raise BenchError(f"{DQMODEL} is missing; the link model must be built first (make build)")


def train(folder):
    need_model()
    say("model: training and the long PRBS run")
    result = subprocess.run([str(DQMODEL), "train", "--tables", str(folder), "--seed", str(MODEL_SEED),
                             "--trace", str(folder.parent / "training_trace.txt"),
                             "--scan", str(folder.parent / "margin_scan.txt")],
                            capture_output=True, text=True)
    (folder.parent / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"dqmodel train failed with exit code {result.returncode} (see {folder.parent / 'model.log'})")
    found = figures_of(result.stdout)
    need(found, MODEL_FIGURES, "dqmodel")

    # say what the margin estimate assumed, or why it was not made
    for line in result.stdout.splitlines():
        if line.startswith("margin estimate:"):
            say(line)

    # keep every other figure too, the model's own CPU time under its own name
    if "cpu_s" in found:
        found["model_cpu_s"] = found.pop("cpu_s")
    return found


def ron_at(folder, code):
    rows = dict(unit_pairs(folder / "ron.txt", 64, {"ohm": 1.0}))
    if code != int(code) or int(code) not in rows:
        raise BenchError(f"the model's ZQ code {code} is not a code of ron.txt")
    return rows[int(code)]


def blocks(runner):
    need_model()
    folder = runner.top / "tables"
    found = write_tables(runner, folder)
    missing = [name for name in VREF_FIGURES if name not in found]
    if missing:
        raise BenchError(f"vref_codes printed no {', '.join(missing)}")

    # the model reports the noise and jitter that it read
    out = {name: value for name, value in found.items() if name not in ("noise_mv", "jitter_ps")}
    out.update(train(folder))

    # pull-down at the code that the logic found on the model
    out["ron_pulldown_ohm"] = ron_at(folder, out["zq_code"])
    return out
