# Slicer trim table arithmetic

import json
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sim"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))
import tables  # noqa: E402
import trim_tables  # noqa: E402
from harness import case, expect, near, raises, finish  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def straight(low, step):
    return [low + step * code for code in range(64)]


def composition():
    # 0.3 mV own offset at code 0 growing to 0.9 mV at code 63, the one-clock table 3 mV a code
    shared = straight(-96.0, 3.0)
    own = [value + 0.3 + 0.6 * code / 63 for code, value in enumerate(shared)]
    anchors = {code: own[code] for code in tables.TRIM_ANCHORS}
    rows = tables.compose_trim(shared, anchors)
    for code in (0, 1, 16, 31, 32, 33, 50, 62, 63):
        near(rows[code], own[code], 1e-9, f"composed code {code}")

    # a bend at code 32 is followed exactly, and the offset is added, not subtracted
    anchors = {0: shared[0] + 1.0, 32: shared[32] - 1.0, 63: shared[63] + 2.0}
    rows = tables.compose_trim(shared, anchors)
    near(rows[16] - shared[16], 0.0, 1e-9, "halfway from +1 to -1 mV")
    near(rows[32] - shared[32], -1.0, 1e-9, "at the middle anchor")
    near(rows[63] - shared[63], 2.0, 1e-9, "at the top anchor")
    near(rows[0] - shared[0], 1.0, 1e-9, "at the bottom anchor")
    expect(raises(lambda: tables.compose_trim(shared, {0: 1.0, 63: 2.0}), "anchors"), "two anchors accepted")
    expect(raises(lambda: tables.compose_trim(shared[:63], anchors), "63 codes"), "short table accepted")


def figures():
    rows = straight(-90.0, 3.0)
    rows[10] = rows[9] - 0.5
    found = tables.trim_figures("trim_rise", rows)
    near(found["trim_rise_low_mv"], -90.0, 1e-9, "low end")
    near(found["trim_rise_high_mv"], 99.0, 1e-9, "high end")
    near(found["trim_rise_zero_mv"], 6.0, 1e-9, "code 32")
    near(found["trim_rise_max_step_mv"], 6.5, 1e-9, "step out of the dip")
    expect(found["trim_rise_backward_steps"] == 1, f"{found['trim_rise_backward_steps']} backward steps")

    # the rows take the narrower end and the larger step of the two tables, in either order
    narrow = straight(-80.0, 2.9)
    wide = straight(-90.0, 3.1)
    for rise, fall in ((narrow, wide), (wide, narrow)):
        worst = tables.worst_trim({"rise": rise, "fall": fall})
        near(worst["trim_low_mv"], -80.0, 1e-9, "narrower low end")
        near(worst["trim_high_mv"], -80.0 + 63 * 2.9, 1e-9, "narrower high end")
        near(worst["trim_max_step_mv"], 3.1, 1e-9, "larger step")
        expect(worst["trim_backward_steps"] == 0, "backward steps in straight tables")
    expect(raises(lambda: tables.trim_figures("trim_rise", rows[:-1]), "63 codes"), "short table accepted")


def difference():
    first = straight(-90.0, 3.0)
    second = list(first)
    second[40] += 0.07
    second[7] -= 0.12
    value, code = tables.table_difference(first, second)
    near(value, 0.12, 1e-9, "largest difference")
    expect(code == 7, f"at code {code}")
    value, code = tables.table_difference(second, first)
    near(value, 0.12, 1e-9, "largest difference, tables swapped")
    expect(raises(lambda: tables.table_difference(first, second[:-1])), "tables of two lengths accepted")


def anchors_read():
    found = {f"trim_{edge}_code{code}_mv": code + (0.5 if edge == "fall" else 0.0)
             for edge in ("rise", "fall") for code in (0, 32, 63)}
    anchors = tables.trim_anchors(found)
    expect(anchors["rise"] == {0: 0.0, 32: 32.0, 63: 63.0}, f"rising anchors {anchors['rise']}")
    expect(anchors["fall"] == {0: 0.5, 32: 32.5, 63: 63.5}, f"falling anchors {anchors['fall']}")
    del found["trim_fall_code32_mv"]
    expect(raises(lambda: tables.trim_anchors(found), "trim_fall_code32_mv"), "missing anchor accepted")


def offset_deck():
    # The offset deck must simulate exactly the circuit of the per-slicer deck.
    def circuit(name):
        text = (ROOT / "benches" / name).read_text()
        body = text[text.index("* supply and reference"):text.index(".control")]
        return [line for line in body.splitlines() if line.strip()]
    expect(circuit("sarm_trim_offset.sp") == circuit("sarm_trim.sp"), "the offset deck's circuit differs from sarm_trim.sp")
    deck = (ROOT / "benches" / "sarm_trim_offset.sp").read_text()
    for code in tables.TRIM_ANCHORS:
        for edge in tables.TRIM_EDGES:
            expect(f"trim_{edge}_code{code}_mv" in deck, f"the deck prints no trim_{edge}_code{code}_mv")


def record_comparison():
    shared = straight(-96.0, 3.0)
    full = {"rise": [value + 0.2 for value in shared], "fall": [value - 0.1 for value in shared]}
    full["fall"][45] += 0.15
    anchors = {edge: {code: full[edge][code] for code in tables.TRIM_ANCHORS} for edge in tables.TRIM_EDGES}
    composed = {edge: tables.compose_trim(shared, anchors[edge]) for edge in tables.TRIM_EDGES}
    result = trim_tables.compare(full, composed)
    near(result["rise"][0], 0.0, 1e-9, "rising tables agree")
    near(result["fall"][0], 0.15, 1e-9, "falling table off at code 45")
    expect(result["fall"][1] == 45, f"falling difference at code {result['fall'][1]}")
    expect(not trim_tables.agree({"tt": result}), "0.15 mV passed as agreement")
    full["fall"][45] -= 0.1
    expect(trim_tables.agree({"tt": trim_tables.compare(full, composed)}), "0.05 mV failed as agreement")
    expect(not trim_tables.agree({}), "no corner passed as agreement")


class FakeRunner:
    # decks that write known tables: the full deck 0.25 mV above the one-clock table on the
    # rising slicer and 0.4 mV below it on the falling one
    def __init__(self, folder, offset_found=None):
        self.top = folder
        self.shared = straight(-90.0, 2.9)
        self.offset_found = offset_found
        self.guesses = ""

    def bench(self, name):
        folder = self.top / name
        folder.mkdir(exist_ok=True)
        if name == "sarm_trim":
            for edge, shift in (("rise", 0.25), ("fall", -0.4)):
                (folder / f"trim_{edge}.txt").write_text(
                    "* code mv\n" + "".join(f"{code} {value + shift}\n" for code, value in enumerate(self.shared)))
            return folder, {}
        (folder / "trim.txt").write_text("* code mv\n" + "".join(f"{code} {value}\n" for code, value in enumerate(self.shared)))
        return folder, {"trim_runs": 70}

    def deck(self, name, body, extra):
        self.guesses = extra["trim_guesses.spice"]
        if self.offset_found is not None:
            return self.top, self.offset_found
        found = {f"trim_{edge}_code{code}_mv": self.shared[code] + shift
                 for edge, shift in (("rise", 0.25), ("fall", -0.4)) for code in tables.TRIM_ANCHORS}
        return self.top, dict(found, trim_offset_runs=6)


def record_run():
    with tempfile.TemporaryDirectory() as name:
        runner = FakeRunner(pathlib.Path(name))
        out = tables.trim_record(runner)
        expect(".param guess_low=-0.09\n" in runner.guesses, f"guesses not in volts: {runner.guesses!r}")
        expect(".param guess_high=0.0927\n" in runner.guesses, f"guesses not in volts: {runner.guesses!r}")
        near(out["trim_record_rise_difference_mv"], 0.0, 1e-9, "rising tables")
        near(out["trim_record_fall_difference_mv"], 0.0, 1e-9, "falling tables")
        record = json.loads((runner.top / "trim_record.json").read_text())
        near(record["composed"]["fall"][10], -90.0 + 29.0 - 0.4, 1e-9, "composed falling code 10")
        near(record["figures"]["trim_low_mv"], -89.75, 1e-9, "narrower low end")
        near(record["figures"]["trim_high_mv"], -90.0 + 63 * 2.9 - 0.4, 1e-9, "narrower high end")
        expect(set(record["cpu"]) == {"full", "shared", "offset"}, f"CPU figures {record['cpu']}")

        # an offset deck that printed no anchor stops the record
        runner = FakeRunner(pathlib.Path(name), {"trim_offset_runs": 6})
        expect(raises(lambda: tables.trim_record(runner), "sarm_trim_offset printed no"), "missing anchors accepted")


for name, function in [("composed table", composition), ("table figures", figures),
                       ("largest difference", difference), ("anchor figures", anchors_read),
                       ("offset deck circuit", offset_deck), ("record comparison", record_comparison),
                       ("record run", record_run)]:
    case(name, function)

finish()
