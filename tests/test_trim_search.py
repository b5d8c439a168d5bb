# Slicer trim search on stand-in slicers

import pathlib
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sim"))
import spice  # noqa: E402
from harness import case, expect, near, finish  # noqa: E402

# A stand-in slicer whose latch difference grows from the input beyond its threshold, which is
# offset + slope*(code - 32) exactly. sign = -1 turns its decisions the wrong way.
STAND_IN = """.subckt standin inp inn t0 t1 t2 t3 t4 t5 vdd offset=0 slope=3m sign=1
Bcode code 0 V = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5))/v(vdd)
Rcode code 0 1meg
Bya ya 0 V = 0.9 - {sign}*0.45*tanh(10*(v(inp) - v(inn) - {offset} - {slope}*(v(code) - 32))*exp(max(time - 50p, 0)/60p))
Byb yb 0 V = 0.9 + {sign}*0.45*tanh(10*(v(inp) - v(inn) - {offset} - {slope}*(v(code) - 32))*exp(max(time - 50p, 0)/60p))
Rya ya 0 1meg
Ryb yb 0 1meg
.ends
"""

# offset and slope in mV of each pair
TWO_PAIRS = {"trim_rise": (5.0, 2.8), "trim_fall": (-5.0, 3.0)}
ONE_PAIR = {"trim": (-2.0, 3.1)}


def deck(pairs, sign=1, include="$ROOT/benches/trim_search.inc"):
    lines = ["* trim search check", STAND_IN, "Vdd vdd 0 1.8", "Vref vr 0 1.35"]
    lines += [f"Vt{bit} trim{bit} 0 {1.8 if bit == 5 else 0}" for bit in range(6)]
    slicers, inputs, saves = [], [], []
    for index, (offset, slope) in enumerate(pairs.values()):
        for side in "ab":
            name = f"p{index}{side}"
            lines.append(f"Vd{name} d{name} 0 1.35")
            lines.append(f"X{name} d{name} vr trim0 trim1 trim2 trim3 trim4 trim5 vdd standin"
                         f" offset={offset}m slope={slope}m sign={sign}")
            slicers.append(f"x{name}")
            inputs.append(f"vd{name}")
            saves += [f"x{name}.ya", f"x{name}.yb"]
    lines += [".control", "save " + " ".join(saves + ["vdd", "vr"]),
              f"set trim_tables = ( {' '.join(pairs)} )",
              f"set trim_slicers = ( {' '.join(slicers)} )",
              f"set trim_inputs = ( {' '.join(inputs)} )",
              f".include {include}", ".endc", ".end"]
    return spice.with_root("\n".join(lines) + "\n")


def run(folder, text):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "check.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr, spice.figures_of(result.stdout)


def known(offset, slope, code):
    return offset + slope * (code - 32)


def check_tables(folder, pairs, found):
    for name, (offset, slope) in pairs.items():
        rows = spice.read_pairs(folder / f"{name}.txt")
        expect([code for code, _ in rows] == list(range(64)), f"{name}.txt does not hold codes 0 to 63")
        worst = max(abs(value - known(offset, slope, code)) for code, value in rows)
        print(f"     {name}: thresholds within {worst * 1000:.1f} uV of the stand-in's")
        expect(worst < 0.05, f"{name}.txt is {worst:.3f} mV off the stand-in's thresholds")
        near(found[f"{name}_low_mv"], known(offset, slope, 0), 0.05, f"{name}_low_mv")
        near(found[f"{name}_high_mv"], known(offset, slope, 63), 0.05, f"{name}_high_mv")
        near(found[f"{name}_zero_mv"], offset, 0.05, f"{name}_zero_mv")
        near(found[f"{name}_max_step_mv"], slope, 0.05, f"{name}_max_step_mv")
        expect(found[f"{name}_backward_steps"] == 0, f"{name} steps backwards")


def searched(pairs):
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        status, log, found = run(folder, deck(pairs))
        expect(status == 0, f"ngspice exit code {status}: {log[-300:]}")
        check_tables(folder, pairs, found)
    return log, found


def two_pairs():
    # the rising pair has the worse low end and the falling pair the worse high end and step
    _, found = searched(TWO_PAIRS)
    near(found["trim_low_mv"], -84.6, 0.05, "worst low end")
    near(found["trim_high_mv"], 88.0, 0.05, "worst high end")
    near(found["trim_max_step_mv"], 3.0, 0.05, "largest step")
    expect(found["trim_backward_steps"] == 0, "backward steps")
    expect(64 <= found["trim_runs"] < 80, f"{found['trim_runs']} transients for 64 codes")


def one_pair():
    # one table prints its own figures as the rows, once each
    log, _ = searched(ONE_PAIR)
    printed = [line.split()[0] for line in log.splitlines() if line.startswith("trim_")]
    expect(len(printed) == len(set(printed)), f"a figure printed twice: {printed}")


def refusals():
    # decisions the wrong way, and a search file that is not there, fail the run
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        status, log, found = run(folder, deck(ONE_PAIR, sign=-1))
        expect(status != 0 and "decides the wrong way" in log, f"wrong-way decisions gave exit code {status}")
        expect("trim_low_mv" not in found, "wrong-way decisions printed a figure")
        status, log, found = run(folder, deck(ONE_PAIR, include="$ROOT/benches/no_such_search.inc"))
        expect("trim_low_mv" not in found, "a missing search file printed a figure")


for name, function in [("two pairs against known thresholds", two_pairs),
                       ("one pair against known thresholds", one_pair),
                       ("wrong-way decisions and a missing file", refusals)]:
    case(name, function)

finish()
