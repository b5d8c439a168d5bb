# Strobe start and pad peak of the duty deck

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sim"))
import spice  # noqa: E402
from harness import case, expect, near, finish, run_deck  # noqa: E402

# pins parked 0.9 V apart with DQS_t low, crossing at 2 ns with 100 ps edges
PIN_T = "PWL(0 0.9 1.95n 0.9 2.05n 1.8 6n 1.8)"
PIN_C = "PWL(0 1.8 1.95n 1.8 2.05n 0.9 6n 0.9)"
QUIET = "PWL(0 0 2.29n 0 2.31n 1.8 6n 1.8)"


def peak(top_v):
    # a pad that rests at 0.6 V and peaks at top_v at 3 ns
    return f"PWL(0 0.6 2.9n 0.6 3n {top_v} 3.1n 1.8 6n 1.8)"


def deck(nodes, listed=None):
    lines = ["* strobe start check"]
    for name, source in nodes.items():
        lines += [f"V{name} {name} 0 {source}", f"R{name} {name} 0 1k"]
    listed = listed or {"ss_pin_t": "pt", "ss_pin_c": "pc", "ss_out": "out", "ss_pad_t": "dt", "ss_pad_c": "dc"}
    lines += [".control", "let half = 0.9", "tran 10p 6n"]
    lines += [f"set {key} = {node}" for key, node in listed.items()]
    lines += [".include $ROOT/benches/strobe_start.inc", ".endc", ".end"]
    return spice.with_root("\n".join(lines) + "\n")


def nodes(out=QUIET, pad_t=1.85, pad_c=1.93, pin_t=PIN_T, pin_c=PIN_C):
    return {"pt": pin_t, "pc": pin_c, "out": out, "dt": peak(pad_t), "dc": peak(pad_c)}


def test_known_start():
    status, log, found = run_deck(deck(nodes()))
    expect(status == 0, f"deck failed: {log[-400:]}")
    print(f"  start {found.get('strobe_start_mv')} mV, preamble {found.get('strobe_preamble_ns')} ns")
    near(found["strobe_start_mv"], -900, 0.5, "parked pin difference")
    near(found["strobe_preamble_ns"], 2.0, 0.002, "first crossing at the pins")
    expect(found["pre_preamble_edges"] == 0, "no edge before the preamble")
    near(found["strobe_pad_t_max_v"], 1.85, 1e-4, "DQS_t peak")
    near(found["strobe_pad_c_max_v"], 1.93, 1e-4, "DQS_c peak")
    near(found["strobe_pad_max_v"], 1.93, 1e-4, "higher pad")


def test_both_orders():
    status, log, found = run_deck(deck(nodes(pad_t=1.93, pad_c=1.85)))
    expect(status == 0, f"deck failed: {log[-400:]}")
    near(found["strobe_pad_max_v"], 1.93, 1e-4, "higher pad on DQS_t")
    near(found["strobe_pad_c_max_v"], 1.85, 1e-4, "lower pad on DQS_c")


def test_early_edges():
    pulse = "PWL(0 0 0.99n 0 1.01n 1.8 1.19n 1.8 1.21n 0 2.29n 0 2.31n 1.8 6n 1.8)"
    status, log, found = run_deck(deck(nodes(out=pulse)))
    expect(status == 0, f"deck failed: {log[-400:]}")
    expect(found["pre_preamble_edges"] == 2, "a pulse at 1 ns gives two edges")
    step = "PWL(0 0 0.99n 0 1.01n 1.8 6n 1.8)"
    status, log, found = run_deck(deck(nodes(out=step)))
    expect(found["pre_preamble_edges"] == 1, "a step at 1 ns gives one edge")
    late = "PWL(0 0 2.49n 0 2.51n 1.8 3.49n 1.8 3.51n 0 6n 0)"
    status, log, found = run_deck(deck(nodes(out=late)))
    expect(found["pre_preamble_edges"] == 0, "edges after the preamble are not counted")


def test_bad_inputs():
    unparked = "PWL(0 1.2 1.95n 1.2 2.05n 1.8 6n 1.8)"
    status, log, found = run_deck(deck(nodes(pin_t=unparked, pin_c="1.2")))
    expect(status != 0 and "not parked" in log, "pins that start together stop the deck")
    status, log, found = run_deck(deck(nodes(pin_t="0.9", pin_c="1.8")))
    expect(status != 0 and "never cross" in log, "pins that never cross stop the deck")
    listed = {"ss_pin_t": "pt", "ss_pin_c": "pc", "ss_out": "out", "ss_pad_t": "dt", "ss_pad_c": "missing"}
    status, log, found = run_deck(deck(nodes(), listed))
    expect(status != 0 and "pad node is missing" in log, "a missing pad node stops the deck")
    expect("strobe_pad_max_v" not in found, "no figure is printed after a failure")


case("known start and pad peaks", test_known_start)
case("pad peaks in both orders", test_both_orders)
case("receiver edges before the preamble are counted", test_early_edges)
case("unparked, uncrossed or missing inputs fail", test_bad_inputs)
finish()
