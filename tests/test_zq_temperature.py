# ZQ temperature record: table reader and comparison

import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import zq_temperature  # noqa: E402
from harness import case, expect, near, finish  # noqa: E402


def write_table(path, ohms, header="code ohm"):
    path.write_text(header + "\n" + "".join(f"{code} {ohm}\n" for code, ohm in enumerate(ohms)))


def falling(start, step):
    return [start - step * code for code in range(zq_temperature.CODES)]


def refused(function, words):
    try:
        function()
    except zq_temperature.RunError as error:
        return words in str(error)
    return False


def run(corner, code, ohms):
    return {"corner": corner, "figures": {"zq_code": code}, "ron": ohms, "error": ""}


def reader_known():
    with tempfile.TemporaryDirectory() as name:
        path = pathlib.Path(name) / "ron.txt"
        write_table(path, falling(70, 0.5))
        table = zq_temperature.read_ron_table(path)
        expect(len(table) == 64, f"{len(table)} codes")
        near(table[0], 70, 1e-12, "code 0")
        near(table[20], 60, 1e-12, "code 20")
        near(table[63], 38.5, 1e-12, "code 63")


def comparison_known():
    # the calibration corner's code read in the far corner's table, and the far corner's own code there
    cold = run("cold", 26, falling(60, 0.5))
    hot = run("hot", 35, falling(66, 0.5))
    result = zq_temperature.compare(cold, hot)
    expect(result["held_code"] == 26 and result["found_code"] == 35, f"codes {result}")
    near(result["without_ohm"], 53.0, 1e-12, "without: hot table at the cold code")
    near(result["with_ohm"], 48.5, 1e-12, "with: hot table at the hot code")
    near(result["calibrated_ohm"], 47.0, 1e-12, "cold table at the cold code")

    # the other way round swaps the roles, so a swapped argument shows
    back = zq_temperature.compare(hot, cold)
    near(back["without_ohm"], 42.5, 1e-12, "without, hot to cold")
    near(back["with_ohm"], 47.0, 1e-12, "with, hot to cold")
    expect(zq_temperature.within(40.0) and not zq_temperature.within(45.0) and not zq_temperature.within(35.9),
           "the 36 to 44 ohm range")


def bad_input():
    with tempfile.TemporaryDirectory() as name:
        path = pathlib.Path(name) / "ron.txt"
        expect(refused(lambda: zq_temperature.read_ron_table(path), "missing"), "a missing table was read")
        write_table(path, falling(70, 0.5)[:40])
        expect(refused(lambda: zq_temperature.read_ron_table(path), "40 codes"), "a short table was read")
        write_table(path, falling(70, 0.5), header="code mv")
        expect(refused(lambda: zq_temperature.read_ron_table(path), "header"), "a wrong header was read")
        text = path.read_text().replace("\n12 ", "\n12x ")
        path.write_text("code ohm\n" + text.split("\n", 1)[1])
        expect(refused(lambda: zq_temperature.read_ron_table(path), "not a code"), "a garbled line was read")
        write_table(path, falling(70, 0.5))
        lines = path.read_text().splitlines()
        lines[5], lines[6] = lines[6], lines[5]
        path.write_text("\n".join(lines) + "\n")
        expect(refused(lambda: zq_temperature.read_ron_table(path), "out of order"), "codes out of order were read")
        write_table(path, [0.0] + falling(70, 0.5)[1:])
        expect(refused(lambda: zq_temperature.read_ron_table(path), "out of range"), "a zero resistance was read")
    missing = {"corner": "hot", "figures": {}, "ron": falling(60, 0.5), "error": ""}
    expect(refused(lambda: zq_temperature.compare(run("cold", 26, falling(60, 0.5)), missing), "no zq_code"),
           "a run without a code was compared")
    odd = run("hot", 12.5, falling(60, 0.5))
    expect(refused(lambda: zq_temperature.compare(odd, odd), "not a 6-bit code"), "a fractional code was compared")


for title, function in [("pull-down table", reader_known), ("with and without the update", comparison_known),
                        ("missing and garbled input", bad_input)]:
    case(title, function)

finish()
