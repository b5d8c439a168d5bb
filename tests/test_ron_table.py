# Pull-down table deck on stand-in drivers

import pathlib
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sim"))
import spice  # noqa: E402
from harness import case, expect, near, finish  # noqa: E402

DECK = spice.ROOT / "benches" / "ron_table.sp"

# A stand-in driver whose pull-down conducts (42 + the weights of the high ZQ bits) units of
# 1/unit siemens while din is low, and whose pull-up is 49 ohm while din is high.
DRIVER = """.subckt podtx din zq0 zq1 zq2 zq3 zq4 zq5 pad VDD VSS {weights} unit={unit}
Bdown pad VSS I = (1 - v(din)/v(VDD))*v(pad, VSS)*(42 + {terms})/{{unit}}
Bup VDD pad I = v(din)/v(VDD)*(v(VDD) - v(pad))/49
.ends
"""
TERMINATION = """.subckt rxterm pad VDD VSS
Rterm pad VDD 60
.ends
"""
BINARY = [1, 2, 4, 8, 16, 32]


def driver(weights, unit=2520):
    names = " ".join(f"w{bit}={weight}" for bit, weight in enumerate(weights))
    terms = " + ".join(f"{{w{bit}}}*v(zq{bit})/v(VDD)" for bit in range(6))
    return DRIVER.format(weights=names, terms=terms, unit=unit)


def run(cells):
    # the deck with stand-in cells in place of the kit's, as signoff supplies its own
    title, body = DECK.read_text().split("\n", 1)
    text = "\n".join([title, ".param vdd=1.8", *cells, body])
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "check.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
        rows = spice.read_pairs(folder / "ron.txt") if result.returncode == 0 else []
    return result.returncode, result.stdout + result.stderr, spice.figures_of(result.stdout), rows


def units(weights, code):
    return 42 + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def table_of(weights):
    status, log, found, rows = run([driver(weights), TERMINATION])
    expect(status == 0, f"ngspice exit code {status}: {log[-300:]}")
    expect([code for code, _ in rows] == list(range(64)), "ron.txt does not hold codes 0 to 63")
    worst = max(abs(value - 2520 / units(weights, code)) for code, value in rows)
    expect(worst < 1e-4, f"ron.txt is {worst:.3g} ohm off the stand-in")
    print(f"     weights {weights}: table within {worst:.2g} ohm, step {found.get('ron_max_step_pct')}%,"
          f" {found.get('ron_backward_steps')} backward")
    return found


def binary():
    # the largest step is the first one, 1 unit on 42
    found = table_of(BINARY)
    near(found["ron_code0_ohm"], 60.0, 1e-4, "code 0")
    near(found["ron_code63_ohm"], 24.0, 1e-4, "code 63")
    near(found["ron_max_step_pct"], 100 / 42, 1e-4, "largest step")
    expect(found["ron_backward_steps"] == 0, "backward steps on a binary code")
    expect(found["ron_40ohm_code"] == 21, f"40 ohm at code {found['ron_40ohm_code']}")
    near(found["ron_pullup_ohm"], 49.0, 1e-4, "pull-up")


def crossed_bits():
    # bits 4 and 5 crossed: 31 to 32 falls from 47 to 16 units, 15 to 16 jumps 17 units on 57
    found = table_of([1, 2, 4, 8, 32, 16])
    near(found["ron_code0_ohm"], 60.0, 1e-4, "code 0")
    near(found["ron_code63_ohm"], 24.0, 1e-4, "code 63")
    near(found["ron_max_step_pct"], 100 * 17 / 57, 1e-4, "largest step")
    expect(found["ron_backward_steps"] == 1, f"{found['ron_backward_steps']} backward steps, expected 1")
    expect(found["ron_40ohm_code"] == 37, f"40 ohm at code {found['ron_40ohm_code']}")


def late_step():
    # a top bit of 40 units puts the largest step at 31 to 32, 9 units on 73
    found = table_of([1, 2, 4, 8, 16, 40])
    near(found["ron_max_step_pct"], 100 * 9 / 73, 1e-4, "largest step")
    near(found["ron_code63_ohm"], 2520 / 113, 1e-4, "code 63")
    expect(found["ron_backward_steps"] == 0, "backward steps")


def refusals():
    # an open pull-down and a missing termination cell print no figure
    status, log, found, _ = run([driver(BINARY, unit="1e9"), TERMINATION])
    expect(status != 0 and "no valid resistance" in log, f"an open pull-down gave exit code {status}")
    expect("ron_backward_steps" not in found, "an open pull-down printed a figure")
    status, log, found, _ = run([driver(BINARY)])
    expect("ron_backward_steps" not in found and "ron_max_step_pct" not in found,
           "a deck without its termination cell printed a figure")


for name, function in [("binary code against known resistances", binary),
                       ("bits 4 and 5 crossed", crossed_bits),
                       ("largest step at the top bit", late_step),
                       ("open pull-down and a missing cell", refusals)]:
    case(name, function)

finish()
