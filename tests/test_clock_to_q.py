# Clock-to-output timing of the des24 order deck

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sim"))
import spice  # noqa: E402
from harness import case, expect, near, finish, run_deck  # noqa: E402

# clock low from 2 to 4 ns and from 6 to 8 ns, 20 ps edges
CLOCK = "PWL(0 1.8 1.99n 1.8 2.01n 0 3.99n 0 4.01n 1.8 5.99n 1.8 6.01n 0 7.99n 0 8.01n 1.8)"


def step(at_ns):
    return f"PWL(0 0 {at_ns - 0.01:.3f}n 0 {at_ns + 0.01:.3f}n 1.8)"


def deck(outputs, sense=-1, listed=None):
    lines = ["* clock to q check", f"Vclk clk 0 {CLOCK}", "Rclk clk 0 1k"]
    for name, source in outputs.items():
        lines += [f"V{name} {name} 0 {source}", f"R{name} {name} 0 1k"]
    listed = listed if listed is not None else list(outputs)
    lines += [".control", "let half = 0.9", "tran 10p 9n", "set cq_clock = clk",
              f"set cq_sense = {sense}", "set cq_window = 1.5e-9",
              f"set cq_outputs = ( {' '.join(listed)} )", "set cq_name = check",
              ".include $ROOT/benches/clock_to_q.inc", ".endc", ".end"]
    return spice.with_root("\n".join(lines) + "\n")


def test_known_delays():
    # a 400 ps output after the first falling edge and a 650 ps one after the second
    status, log, found = run_deck(deck({"a": step(2.4), "b": step(6.65)}))
    expect(status == 0, f"deck failed: {log[-400:]}")
    near(found["check_min_ps"], 400, 2, "shortest delay")
    near(found["check_max_ps"], 650, 2, "longest delay")
    expect(found["check_edges"] == 2, "two output edges")


def test_both_orders():
    status, log, found = run_deck(deck({"a": step(2.65), "b": step(6.4)}))
    expect(status == 0, f"deck failed: {log[-400:]}")
    near(found["check_min_ps"], 400, 2, "shortest delay, long one first")
    near(found["check_max_ps"], 650, 2, "longest delay, long one first")


def test_wrong_edge():
    # outputs launched 400 ps after the rising edges sit 2.4 ns after the falling ones
    status, log, found = run_deck(deck({"a": step(4.4)}))
    expect(status != 0 and "after the last clock edge" in log, "an output of the other edge stops the deck")
    status, log, found = run_deck(deck({"a": step(2.4)}, sense=1))
    expect(status != 0, "timing from the rising edge stops the deck")


def test_missing_inputs():
    status, log, found = run_deck(deck({"a": "0"}))
    expect(status != 0 and "no output changes" in log, "an output that never changes stops the deck")
    status, log, found = run_deck(deck({"a": step(2.4)}, listed=["a", "missing"]))
    expect(status != 0 and "no output node" in log, "a missing output node stops the deck")
    expect("check_min_ps" not in found, "no figure is printed after a failure")


case("known delays", test_known_delays)
case("unequal delays in both orders", test_both_orders)
case("output of the other clock edge fails", test_wrong_edge)
case("missing or idle outputs fail", test_missing_inputs)
finish()
