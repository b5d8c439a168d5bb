#!/usr/bin/env python3
# DQ slice block and lane benches

import math
import os
import subprocess
import sys

from spice import ROOT, UI, BenchError, Runner, bits_of, cpu_seconds, figures_of, need, need_extracted, pwl, read_pairs, say
from tables import MODEL_SEED, TRIM_EDGES, TRIM_RECORD, read_corner, trim_record, write_tables
from blocks import blocks
from sweep import sweep

DQMODEL = ROOT / "build" / "bin" / "dqmodel"
LAUNCH_DELAY = 0.8e-9
FIRST_BIT = 4e-9
RESET_RELEASE = 8e-9
AGGRESSOR_EDGE = 100e-12
SUPPLY_SETTLE_BITS = 12
LANE_BITS = 144
COMPARE_SETTLE = 8
MODEL_STEP_PS = 5
STREAM_FILES = {"victim": "sent.txt", "left": "left.txt", "right": "right.txt", "strobe_left": "strobe_left.txt"}
CODE_BUSES = (("zq", "zqb", 6), ("vref", "vcb", 6), ("trim_rise", "trrb", 6), ("trim_fall", "trfb", 6),
              ("delay", "dlb", 8), ("step", "isb", 1))


def word_source(name, node, bits, lane_bit, vdd):
    # bit k of word w is launched 0.8 ns after ph0 of cycle w
    if not bits or len(bits) % 4:
        raise BenchError(f"{len(bits)} bits are not a whole number of 4-bit words")
    points = [(0.0, vdd * bits[lane_bit])]
    for word in range(1, len(bits) // 4):
        value = bits[4 * word + lane_bit]
        previous = bits[4 * (word - 1) + lane_bit]
        if value != previous:
            start = word * 4 * UI + LAUNCH_DELAY
            points += [(start, vdd * previous), (start + 100e-12, vdd * value)]
    return f"{name} {node} 0 pwl({pwl(points)})"


def pin_source(name, node, bits, vdd, pad_delay):
    # centre each aggressor edge on the data's own pad crossing of the same bit
    points = [(0.0, vdd * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = FIRST_BIT + index * UI + pad_delay - AGGRESSOR_EDGE / 2
            points += [(start, vdd * bits[index - 1]), (start + AGGRESSOR_EDGE, vdd * bits[index])]
    return f"{name} {node} 0 pwl({pwl(points)})"


def lane_params(codes):
    params = {}
    missing = [name for name, _, _ in CODE_BUSES if name not in codes]
    if missing:
        raise BenchError(f"no {', '.join(missing)} code for the lane")
    for name, prefix, width in CODE_BUSES:
        code = codes[name]
        if not 0 <= code < 1 << width or code != int(code):
            raise BenchError(f"{name} code {code} does not fit {width} bits")
        for index, bit in enumerate(bits_of(int(code), width)):
            params[f"{prefix}{index}"] = bit
    return params


def lane_timing(bit_count):
    tstop = FIRST_BIT + bit_count * UI
    tfrom = FIRST_BIT + SUPPLY_SETTLE_BITS * UI
    return {"tstop": tstop, "tfrom": tfrom, "trst": RESET_RELEASE}


def lane_sources(runner, streams, codes, pad_delay):
    vdd = runner.vdd
    lines = ["* patterns and codes"]
    for k in range(4):
        lines.append(word_source(f"Vd{k}", f"d{k}s", streams["victim"], k, vdd))
    lines.append(pin_source("Vagl", "agls", streams["left"], vdd, pad_delay))
    lines.append(pin_source("Vagr", "agrs", streams["right"], vdd, pad_delay))
    lines.append(pin_source("Vags", "agss", streams["strobe_left"], vdd, pad_delay))
    params = lane_timing(len(streams["victim"]))
    params.update(lane_params(codes))
    lines += [f".param {key}={value:.6g}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def lane_streams(runner, bit_count):
    # each bench aggressor carries its own PRBS31 sub-sequence
    return {name: runner.prbs(lane_index, bit_count)
            for lane_index, name in enumerate(["victim", "left", "right", "strobe_left"])}


def write_stream(path, bits):
    path.write_text("".join(map(str, bits)) + "\n")


def run_lane(runner, codes, pad_delay, bit_count=LANE_BITS):
    streams = lane_streams(runner, bit_count)
    body = (ROOT / "benches" / "lane.sp").read_text()
    sources = lane_sources(runner, streams, codes, pad_delay)
    before = cpu_seconds()
    folder, found = runner.deck("lane", body, {"lane_sources.spice": sources})
    spent = cpu_seconds() - before
    for name, bits in streams.items():
        write_stream(folder / STREAM_FILES[name], bits)
    return folder, found, spent


def read_columns(path):
    # wrdata columns under one header line of vector names
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    columns = {name: [] for name in names}
    for line in lines[1:]:
        fields = line.split()
        try:
            if len(fields) != len(names):
                raise ValueError
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise BenchError(f"{path}: cannot read '{line}'")
    if "time" not in columns or len(columns["time"]) < 2:
        raise BenchError(f"{path} holds no waveform")
    return columns


def crossings(times, values):
    # both directions through the middle of the swing, as (time, rising)
    middle = (min(values) + max(values)) / 2
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - middle, values[k] - middle
        if (before < 0) != (after < 0):
            found.append((times[k - 1] + (times[k] - times[k - 1]) * before / (before - after), after >= 0))
    return found


def pad_skew_ps(times, victim, aggressor):
    # mean time from each victim pad crossing to the aggressor's crossing of the same bit and sense
    theirs = crossings(times, aggressor)
    skews = []
    for when, rising in crossings(times, victim):
        near = [other - when for other, sense in theirs if sense == rising and abs(other - when) < UI / 2]
        if near:
            skews.append(min(near, key=abs))
    if len(skews) < 8:
        raise BenchError(f"only {len(skews)} victim edges have an aggressor edge of the same sense")
    return 1e12 * sum(skews) / len(skews)


def energy_window(window, bit_count, pad_delay):
    # Compared bits whose slots lie wholly inside the written supply current, which starts
    # with the settling bits' end and stops with the run.
    first = max(window[0], SUPPLY_SETTLE_BITS)
    last = min(window[1], bit_count - math.ceil(pad_delay / UI))
    if last - first < 16:
        raise BenchError(f"only bits {first} to {last} of the compared window have whole supply slots")
    return first, last


def energy_figures(runner, folder, window, bit_count, pad_delay):
    # Slot n of the supply current starts at the data's pad crossing into bit n, FIRST_BIT +
    # n UI + pad_delay, because the driver and the termination draw a bit's current while the
    # pad holds it, and the serialiser's switching charge falls just before that crossing.
    first, last = energy_window(window, bit_count, pad_delay)
    found = figures_of(runner.measure(
        "energy", "--wave", folder / "lane_supply.txt", "--bits", folder / "sent.txt", "--ui", UI,
        "--t0", FIRST_BIT + pad_delay, "--from", first, "--to", last, "--vdd", runner.vdd, "--column", "i_vdq"))
    names = ["energy_pj_per_bit", "energy_zero_density", "energy_zero_pc", "energy_one_pc", "energy_bits"]
    return dict(zip(names, need(found, names, "energy")))


def threshold_mv(trim_rows, code):
    # threshold against vref at a trim code, from the trim table of the same corner
    table = dict(trim_rows)
    if sorted(table) != list(range(64)):
        raise BenchError("the trim table must hold codes 0 to 63")
    return table[code]


def corner_facts(tables):
    facts = read_corner(tables / "corner.txt")
    need(facts, ["vdd_v", "ui_ps", "t0_rise_ps", "t0_fall_ps", "pad_delay_ps", "zq_code_bench"], "corner.txt")
    return facts


def run_model(*args):
    if not DQMODEL.exists():
        raise BenchError(f"{DQMODEL} is missing; run make build first")
    result = subprocess.run([str(DQMODEL)] + [str(a) for a in args], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"dqmodel {args[0]} failed: {result.stderr.strip()[-400:]}")
    return result.stdout


def lane_codes(tables):
    # the codes that the logic found on the model of this corner
    found = figures_of(run_model("train", "--tables", tables, "--seed", MODEL_SEED))
    names = ["zq_code", "vref_code", "delay_code", "trim_rise_code", "trim_fall_code", "insertion_step"]
    values = need(found, names, "dqmodel train")
    codes = {name[:-5]: value for name, value in zip(names[:-1], values[:-1])}
    codes["step"] = values[-1]
    return codes


def same_zq(tables_code, lane_code):
    # the model's tables must have run at the ZQ code that the transistor lane runs at
    if tables_code != lane_code:
        raise BenchError(f"the tables ran at ZQ code {tables_code:g} but the logic trained the lane at"
                         f" {lane_code:g}, so the model and the transistors would not share the ZQ code")


def compared_window(compared):
    # sent bits that the compare covered, so the eye and the margins see exactly those
    latency, bits = int(compared["latency_bits"]), int(compared["bits"])
    first = max(COMPARE_SETTLE, -latency) + latency
    return first, first + bits


def slicer_observations(runner, folder, window, codes, trim_rows, aperture_ps):
    # each slicer at its own clock edges, with the threshold of its own trim code on its own table
    out = {}
    for edge, clock in (("rise", "v(clk)"), ("fall", "v(clkb)")):
        threshold = threshold_mv(trim_rows[edge], codes[f"trim_{edge}"])
        found = figures_of(runner.measure(
            "margin", "--wave", folder / "lane_rx.txt", "--bits", folder / "sent.txt", "--ui", UI,
            "--t0", FIRST_BIT, "--from", window[0], "--to", window[1], "--clock", clock,
            "--vdd", runner.vdd, "--aperture", aperture_ps * 1e-12, "--threshold-mv", threshold))
        margin, offset = need(found, ["margin_mv", "sample_offset_ps"], f"margin on {clock}")
        out.update({f"threshold_{edge}_mv": threshold, f"margin_{edge}_mv": margin,
                    f"sample_offset_{edge}_ps": offset})
    return out


def eye_figures(runner, wave, bits, t0, window):
    found = figures_of(runner.measure(
        "eye", "--wave", wave, "--bits", bits, "--ui", UI, "--t0", t0, "--from", window[0],
        "--to", window[1], "--column", "v(rx_dq)"))
    return need(found, ["eye_height_mv", "eye_width_ui"], f"eye of {wave.name}")


def model_eye(runner, tables, folder, window):
    # the model's noiseless waveform for the same three streams, measured like the transistors
    wave = folder / "model_rx.txt"
    run_model("wave", "--tables", tables, "--bits", folder / "sent.txt", "--left", folder / "left.txt",
              "--right", folder / "right.txt", "--step-ps", MODEL_STEP_PS, "--out", wave)
    return eye_figures(runner, wave, folder / "sent.txt", 0.0, window)[0]


def eye_error_pct(model_mv, transistor_mv):
    if transistor_mv <= 0:
        raise BenchError("the transistor eye is closed, so the model cannot be compared with it")
    return 100 * abs(model_mv - transistor_mv) / transistor_mv


def lane(runner):
    # the lane's run is the longest of a sign-off, so its simulations take free cores first
    runner.urgent = True
    tables = runner.top / "tables"
    facts = write_tables(runner, tables)
    return transistor_lane(runner, tables, facts)


def transistor_lane(runner, tables, facts):
    corner = corner_facts(tables)
    trim_rows = {edge: read_pairs(tables / f"trim_{edge}.txt") for edge in TRIM_EDGES}
    (window_ps,) = need(facts, ["sarm_aperture_ps"], "the table run")
    codes = lane_codes(tables)
    say(f"{runner.corner} codes: " + ", ".join(f"{name} {code:g}" for name, code in codes.items()))
    say(f"{runner.corner} ZQ code of the tables {corner['zq_code_bench']:g}, of the lane {codes['zq']:g}")
    same_zq(corner["zq_code_bench"], codes["zq"])

    # run the whole transistor lane
    pad_delay = corner["pad_delay_ps"] * 1e-12
    folder, _, spent = run_lane(runner, codes, pad_delay)
    out = {"lane_bits": LANE_BITS, "cpu_s_per_bit": spent / LANE_BITS, "tables_zq_code": corner["zq_code_bench"]}

    # compare the deserialised bits with those sent
    received = runner.measure("deser", "--wave", folder / "lane_des.txt", "--vdd", runner.vdd,
                              "--after", RESET_RELEASE + 4e-9).strip()
    (folder / "received.txt").write_text(received + "\n")
    compared = figures_of(runner.measure("compare", "--sent", folder / "sent.txt", "--received",
                                         folder / "received.txt", "--settle", COMPARE_SETTLE,
                                         "--max-latency", 64))
    names = ["errors", "bits", "ones_sent", "ones_received", "latency_bits"]
    out.update(zip(names, need(compared, names, "compare")))
    window = compared_window(out)

    # measure the eye and each slicer at its own decisions
    out["eye_height_mv"], out["eye_width_ui"] = eye_figures(runner, folder / "lane_rx.txt",
                                                            folder / "sent.txt", FIRST_BIT, window)
    out.update(slicer_observations(runner, folder, window, codes, trim_rows, window_ps))

    # check that the aggressors switch with the victim at the pads
    pads = read_columns(folder / "lane_pad.txt")
    skews = [pad_skew_ps(pads["time"], pads["v(dq)"], pads[name]) for name in ("v(agl)", "v(agr)")]
    out["aggressor_skew_ps"] = max(skews, key=abs)

    # compare the model's eye with the transistors'
    out["model_eye_height_mv"] = model_eye(runner, tables, folder, window)
    out["model_eye_error_pct"] = eye_error_pct(out["model_eye_height_mv"], out["eye_height_mv"])

    # supply energy of a data bit at 50% zero density
    out.update(energy_figures(runner, folder, window, LANE_BITS, pad_delay))
    out.update({f"{name}_code": code for name, code in codes.items()})
    out.update({"pad_delay_ps": corner["pad_delay_ps"], "aperture_ps": window_ps,
                "window_first_bit": window[0], "window_last_bit": window[1]})
    (folder / "figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in out.items()))
    return out


BENCHES = {"blocks": blocks, "sweep": sweep, "lane": lane}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print("usage: lane.py " + "|".join(BENCHES), file=sys.stderr)
        return 2

    # `make trim-tables` runs the blocks bench for its netlist and measures only the trim tables
    bench = BENCHES[sys.argv[1]]
    if sys.argv[1] == "blocks" and os.environ.get(TRIM_RECORD):
        bench = trim_record
    try:
        runner = Runner()
        need_extracted(runner.netlist, "interp")
        results = bench(runner)
    except BenchError as error:
        print(f"{sys.argv[1]} failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
