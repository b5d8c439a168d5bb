#!/usr/bin/env python3
"""PRBS31 masks and lane seeds checked by a method independent of the generator."""

import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
OFFSETS = ROOT / "rtl" / "prbs31_offsets.svh"
LANE_STATES = ROOT / "tests" / "cases" / "prbs31_lane_states.svh"
LANES = 8
WORD_BITS = 16

passed = 0
failed = 0


def check(name, condition):
    global passed, failed
    if condition:
        passed += 1
        print(f"  pass: {name}")
    else:
        failed += 1
        print(f"  FAIL: {name}")


def parse(text, name, count):
    """Entries of one localparam, entry 0 last in the file."""
    match = re.search(rf"localparam logic \[(\d+):0\] {name} = \{{(.*?)\}};", text, re.S)
    if not match:
        raise ValueError(f"{name} not found")
    values = [int(value, 16) for value in re.findall(r"31'h([0-9a-f]{8})", match.group(2))]
    if len(values) != count or int(match.group(1)) != 31 * count - 1:
        raise ValueError(f"{name} holds {len(values)} entries, expected {count}")
    return list(reversed(values))


def serial(count, state=(1 << 31) - 1):
    """Brute-force serial LFSR, b(n) = b(n-28) xor b(n-31), first 31 bits from the state."""
    bits = []
    for _ in range(count):
        bits.append(state & 1)
        state = (state >> 1) | ((((state >> 3) ^ state) & 1) << 30)
    return bits


# one serial step as a 31 x 31 matrix over GF(2), a row a bit of the next state
def step_matrix():
    rows = [1 << (i + 1) for i in range(30)]
    rows.append(1 | (1 << 3))
    return rows


def multiply(a, b):
    """Rows of a times b, rows as bit masks."""
    product = []
    for row in a:
        value = 0
        for j in range(31):
            if (row >> j) & 1:
                value ^= b[j]
        product.append(value)
    return product


def power(matrix, exponent):
    result = [1 << i for i in range(31)]
    while exponent:
        if exponent & 1:
            result = multiply(result, matrix)
        matrix = multiply(matrix, matrix)
        exponent >>= 1
    return result


def apply(matrix, state):
    return sum((bin(row & state).count("1") & 1) << i for i, row in enumerate(matrix))


def parity(value):
    return bin(value).count("1") & 1


def main():
    print("generated files are current")
    with tempfile.TemporaryDirectory() as scratch:
        (pathlib.Path(scratch) / "rtl").mkdir()
        (pathlib.Path(scratch) / "tests" / "cases").mkdir(parents=True)
        subprocess.run([sys.executable, str(ROOT / "rtl" / "gen_prbs31_offsets.py"), scratch],
                       check=True, stdout=subprocess.DEVNULL)
        for target in (OFFSETS, LANE_STATES):
            fresh = (pathlib.Path(scratch) / target.relative_to(ROOT)).read_text()
            check(f"{target.relative_to(ROOT)} matches the generator", fresh == target.read_text())

    offsets = OFFSETS.read_text()
    masks = parse(offsets, "SubsequenceMask", WORD_BITS)
    seeds = parse(offsets, "LaneSeed", LANES)
    starts = parse(LANE_STATES.read_text(), "LaneSerialState", LANES)

    print("known answers")
    check("sub-sequence 0 is bit 0 of the state", masks[0] == 1)
    check("lane 0 starts with 31 ones", starts[0] == (1 << 31) - 1)

    print("masks against a brute-force serial LFSR, lane 0")
    bits = serial(WORD_BITS * 80)
    errors = 0
    for t in range(40):
        state = sum(bits[WORD_BITS * (t + i)] << i for i in range(31))
        for k in range(WORD_BITS):
            errors += parity(state & masks[k]) != bits[WORD_BITS * t + k]
    check(f"640 word bits, {errors} wrong", errors == 0)

    print("lane starts and seeds by matrix powers")
    step = step_matrix()
    jump = power(step, 1 << 27)
    state = (1 << 31) - 1
    for lane in range(LANES):
        check(f"lane {lane} starts at m(n + {lane} 2^27)", starts[lane] == state)
        lane_bits = serial(WORD_BITS * 31, state)
        seed = sum(lane_bits[WORD_BITS * i] << i for i in range(31))
        check(f"lane {lane} seed holds m(16 i + {lane} 2^27)", seeds[lane] == seed)
        state = apply(jump, state)

    print("garbled and missing input")
    garbled = offsets.replace("31'h00000001", "31'h0000001")
    try:
        parse(garbled, "SubsequenceMask", WORD_BITS)
        check("a garbled entry is refused", False)
    except ValueError:
        check("a garbled entry is refused", True)
    try:
        parse("", "LaneSeed", LANES)
        check("a missing table is refused", False)
    except ValueError:
        check("a missing table is refused", True)

    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
