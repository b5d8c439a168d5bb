#!/usr/bin/env python3
# Training trace plot

import argparse
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]


def read_trace(path):
    trained = {}
    scans = {"delay": ([], []), "vref": ([], [])}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            # "# trained delay D vref V step S"
            trained = {words[i]: int(words[i + 1]) for i in range(2, len(words) - 1, 2)}
            continue
        if words[0] not in scans:
            continue
        codes, errors = scans[words[0]]
        codes.append(int(words[1]))
        errors.append(sum(int(word) for word in words[2:]))
    if not {"delay", "vref", "step"} <= set(trained) or not scans["delay"][0] or not scans["vref"][0]:
        sys.exit(f"{path}: not a training trace of dqmodel")
    return trained, scans


def main():
    parser = argparse.ArgumentParser(description="Runs dqmodel train --trace on a corner's tables and draws the scans.")
    parser.add_argument("--tables", required=True, help="table folder of the corner")
    parser.add_argument("--run", required=True, help="names the run that made the tables, e.g. 'blocks bench, tt'")
    parser.add_argument("--bits", type=int, default=800000, help="bits of the long run, all lanes")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    # run the model with a trace
    trace = pathlib.Path(args.output).with_suffix(".txt")
    trace = ROOT / "build" / "plots" / trace.name
    trace.parent.mkdir(parents=True, exist_ok=True)
    command = [str(ROOT / "build/bin/dqmodel"), "train", "--tables", args.tables, "--bits", str(args.bits),
               "--trace", str(trace)]
    print("running " + " ".join(command))
    subprocess.run(command, check=True, stdout=subprocess.DEVNULL)
    trained, scans = read_trace(trace)

    # delay scan at the trained reference, then the reference scan at the trained delay
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=80)
    for axes, name, label in ((left, "delay", "strobe delay code"), (right, "vref", "reference code")):
        codes, errors = scans[name]
        axes.step(codes, [max(count, 0.5) for count in errors], where="mid", color="tab:blue", linewidth=1)
        axes.axvline(trained[name], color="tab:red", linewidth=1, label=f"trained code {trained[name]}")
        axes.set_yscale("log")
        axes.set_ylim(0.4, max(20, 2 * max(errors)))
        axes.set_xlabel(label)
        axes.set_ylabel("errors, eight lanes")
        axes.grid(True, alpha=0.3)
        axes.legend(loc="upper right", fontsize=8)
    left.set_title(f"Delay scan at vref code {trained['vref']}, insertion step {trained['step']}", fontsize=10)
    right.set_title(f"Reference scan at delay code {trained['delay']}, step {trained['step']}", fontsize=10)
    figure.suptitle(f"Training trace of the logic on the link model ({args.run})", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
