#!/usr/bin/env python3
# DQ slice block and lane benches

import sys

from spice import ROOT, UI, BenchError, Runner, cpu_seconds, figures_of, need, pwl, code_params, read_pairs, read_table, say
from tables import aperture, compose_delay, lane_delay, lane_delay_table, levels, step_figures, vref_table, zq_code
from blocks import blocks
from sweep import sweep

SETTLE_BITS = 24
COMPARED_BITS = 136
LAUNCH_DELAY = 0.8e-9
FIRST_BIT = 4e-9
RESET_RELEASE = 12e-9
TRIM_ZERO = 32


def word_source(name, node, bits, lane_bit, vdd):
    # bit k of word w is launched 0.8 ns after ph0 of cycle w
    points = [(0.0, vdd * bits[lane_bit])]
    for word in range(1, len(bits) // 4):
        value = bits[4 * word + lane_bit]
        previous = bits[4 * (word - 1) + lane_bit]
        if value != previous:
            start = word * 4 * UI + LAUNCH_DELAY
            points += [(start, vdd * previous), (start + 100e-12, vdd * value)]
    return f"{name} {node} 0 pwl({pwl(points)})"


def pin_source(name, node, bits, vdd):
    # aggressor bit n leaves its driver with the data bit n
    points = [(0.0, vdd * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = FIRST_BIT + index * UI + 0.3e-9
            points += [(start, vdd * bits[index - 1]), (start + 100e-12, vdd * bits[index])]
    return f"{name} {node} 0 pwl({pwl(points)})"


def lane_sources(runner, bits, codes, tstop, tfrom):
    vdd = runner.vdd
    lines = ["* patterns and codes"]
    for k in range(4):
        lines.append(word_source(f"Vd{k}", f"d{k}s", bits, k, vdd))
    count = len(bits)
    lines.append(pin_source("Vagl", "agls", runner.prbs(1, count), vdd))
    lines.append(pin_source("Vagr", "agrs", runner.prbs(2, count), vdd))
    lines.append(pin_source("Vags", "agss", runner.prbs(3, count), vdd))
    params = {"tstop": tstop, "tfrom": tfrom, "trst": RESET_RELEASE}
    params.update(code_params(codes))
    lines += [f".param {key}={value:.6g}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def run_lane(runner, name, codes, bit_count):
    bits = runner.prbs(0, bit_count + 16)
    tstop = FIRST_BIT + bit_count * UI
    tfrom = FIRST_BIT + SETTLE_BITS * UI
    body = (ROOT / "benches" / "lane.sp").read_text()
    sources = lane_sources(runner, bits, codes, tstop, tfrom)
    folder, found = runner.deck(name, body, {"lane_sources.spice": sources})
    (folder / "sent.txt").write_text("".join(map(str, bits)) + "\n")
    return folder, found, bits


def eye(runner, folder, bits, first, last, strobe=None):
    args = ["eye", "--wave", folder / "lane_rx.txt", "--bits", folder / "sent.txt",
            "--ui", UI, "--t0", FIRST_BIT, "--from", first, "--to", last,
            "--column", "v(rx_dq)"]
    if strobe is not None:
        args += ["--strobe", strobe]
    return figures_of(runner.measure(*args))


def choose_codes(runner):
    # the strobe leaves through the data's own cells, so its pad crossing is the data's
    zq, ron = zq_code(runner)
    vref_path, _ = vref_table(runner)
    delay_path, code0 = lane_delay_table(runner)
    window = aperture(runner)
    t0 = code0 + window
    low, high = levels(runner, zq)
    codes = {"zq": zq, "trim": TRIM_ZERO}
    picked = figures_of(runner.measure("pick-delay", "--table", delay_path, "--t0", t0, "--ui-ps", 1000))
    codes["delay"] = int(need(picked, ["delay_code"], "pick-delay")[0])
    picked = figures_of(runner.measure("pick-vref", "--table", vref_path, "--target-mv", (low + high) / 2))
    codes["vref"] = int(need(picked, ["vref_code"], "pick-vref")[0])
    return codes, t0, window, ron


def lane(runner):
    codes, t0, window, ron = choose_codes(runner)
    say(f"{runner.corner} codes: zq {codes['zq']}, vref {codes['vref']}, delay {codes['delay']}, trim {codes['trim']}")
    total = SETTLE_BITS + COMPARED_BITS + 12
    folder, found, bits = run_lane(runner, "lane", codes, total)
    idq, clk_rise = need(found, ["idq", "clk_rise"], "lane")
    received = runner.measure("deser", "--wave", folder / "lane_des.txt", "--vdd", runner.vdd,
                              "--after", RESET_RELEASE + 4e-9).strip()
    (folder / "received.txt").write_text(received + "\n")
    compared = figures_of(runner.measure("compare", "--sent", folder / "sent.txt",
                                         "--received", folder / "received.txt", "--max-latency", 64))
    shape = eye(runner, folder, bits, SETTLE_BITS, total - 12, strobe=clk_rise + window * 1e-12)
    out = {
        "errors": need(compared, ["errors"], "compare")[0],
        "bits": need(compared, ["bits"], "compare")[0],
        "ones_sent": need(compared, ["ones_sent"], "compare")[0],
        "ones_received": need(compared, ["ones_received"], "compare")[0],
        "latency_bits": need(compared, ["latency_bits"], "compare")[0],
    }
    out["eye_height_mv"], out["eye_width_ui"], out["sample_offset_ps"] = need(
        shape, ["eye_height_mv", "eye_width_ui", "sample_offset_ps"], "eye")
    out["energy_pj_per_bit"] = abs(idq) * runner.vdd * UI * 1e12
    out.update({"zq_code": codes["zq"], "vref_code": codes["vref"], "delay_code": codes["delay"],
                "trim_code": codes["trim"], "t0_ps": t0, "aperture_ps": window,
                "ron_pulldown_ohm": ron})
    return out


BENCHES = {"blocks": blocks, "sweep": sweep, "lane": lane}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print("usage: lane.py " + "|".join(BENCHES), file=sys.stderr)
        return 2
    try:
        runner = Runner()
        results = BENCHES[sys.argv[1]](runner)
    except BenchError as error:
        print(f"{sys.argv[1]} failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
