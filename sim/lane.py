#!/usr/bin/env python3
# DQ slice block and lane benches

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DQMEAS = ROOT / "build" / "bin" / "dqmeas"
CHANNEL = ROOT / "channel" / "chan.spice"

UI = 1e-9
PRBS_START = 10000
SETTLE_BITS = 24
COMPARED_BITS = 136
LAUNCH_DELAY = 0.8e-9
FIRST_BIT = 4e-9
RESET_RELEASE = 12e-9
TRIM_ZERO = 32

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|timestep too small|singular matrix|aborted"
                         r"|transient solution failed|no such vector|out of interval|\bmeas\w*\b.*\bfail", re.I)


class BenchError(RuntimeError):
    pass


def say(text):
    print(text.replace("=", ":"), file=sys.stderr, flush=True)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def bits_of(value, width):
    return [(value >> i) & 1 for i in range(width)]


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return [found[name] for name in names]


class Runner:
    def __init__(self):
        self.header = setting("SIGNOFF_HEADER")
        self.netlist = setting("SIGNOFF_NETLIST")
        self.vdd = float(setting("SIGNOFF_VDD"))
        self.corner = setting("SIGNOFF_CORNER")
        self.top = pathlib.Path(setting("SIGNOFF_DIR"))
        if not DQMEAS.exists():
            raise BenchError(f"{DQMEAS} is missing; run make build first")
        if not CHANNEL.exists():
            raise BenchError(f"{CHANNEL} is missing")

    # ngspice runs

    def deck(self, name, body, extra_files=None):
        folder = self.top / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        for file_name, text in (extra_files or {}).items():
            (folder / file_name).write_text(text)
        lines = body.splitlines()
        deck_text = "\n".join([lines[0],
                               f".include {self.header}",
                               f".include {self.netlist}",
                               f".include {CHANNEL}"] + lines[1:]) + "\n"
        (folder / "run.sp").write_text(deck_text)
        say(f"{self.corner} {name}: ngspice started")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        bad = [line for line in log.splitlines() if SPICE_ERROR.search(line)]
        if result.returncode != 0 or bad:
            detail = "; ".join(bad[:3]) or f"exit code {result.returncode}"
            raise BenchError(f"ngspice failed in {name}: {detail} (see {folder / 'run.log'})")
        say(f"{self.corner} {name}: done")
        return folder, figures_of(result.stdout)

    def bench(self, name):
        path = ROOT / "benches" / f"{name}.sp"
        if not path.exists():
            raise BenchError(f"{path} is missing")
        return self.deck(name, path.read_text())

    # measurement tool

    def measure(self, *args):
        result = subprocess.run([str(DQMEAS)] + [str(a) for a in args],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"dqmeas {args[0]} failed: {result.stderr.strip()}")
        return result.stdout

    def prbs(self, lane, count):
        text = self.measure("prbs", "--start", PRBS_START, "--lane", lane, "--bits", count).strip()
        if len(text) != count or set(text) - {"0", "1"}:
            raise BenchError("dqmeas prbs gave a malformed pattern")
        return [int(c) for c in text]


def pwl(times_values):
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in times_values)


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


def code_params(codes):
    params = {}
    for prefix, width, name in (("zqb", 6, "zq"), ("vcb", 6, "vref"), ("trb", 6, "trim"), ("dlb", 8, "delay")):
        if name in codes:
            for i, bit in enumerate(bits_of(codes[name], width)):
                params[f"{prefix}{i}"] = bit
    return params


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


# code choices until the logic trains on the model

def zq_code(runner):
    _, found = runner.bench("zq_search")
    code, ron = need(found, ["zq_code", "ron_pulldown_ohm"], "zq_search")
    return int(code), ron


def vref_table(runner):
    folder, found = runner.bench("vref_codes")
    table = folder / "vref.txt"
    if not table.exists():
        raise BenchError("vref_codes wrote no vref.txt")
    return table, found


def compose_delay(taps, fine):
    # delay(code) from the 33 tap delays and one 8-step interpolator sweep
    if len(taps) != 33 or len(fine) != 9:
        raise BenchError("33 taps and 9 interpolator points are needed")
    span = fine[-1] - fine[0]
    if span <= 0:
        raise BenchError("the interpolator sweep does not advance")
    shape = [(value - fine[0]) / span for value in fine]
    rows = []
    for code in range(256):
        tap, step = divmod(code, 8)
        late = taps[min(tap + 1, 32)]
        rows.append(taps[tap] + (late - taps[tap]) * shape[step])
    return rows


def read_pairs(path):
    # code and value rows; a first line of names is a header
    if not path.exists():
        raise BenchError(f"{path} is missing")
    rows = []
    for index, line in enumerate(path.read_text().splitlines()):
        fields = line.split()
        if not fields or fields[0].startswith(("*", "#")):
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append((int(fields[0]), float(fields[1])))
        except ValueError:
            if index == 0 and not any(looks_numeric(field) for field in fields):
                continue
            raise BenchError(f"{path}: cannot read '{line}'")
    if not rows:
        raise BenchError(f"{path} holds no rows")
    return rows


def read_table(path, count):
    values = [value for _, value in read_pairs(path)]
    if len(values) != count:
        raise BenchError(f"{path} holds {len(values)} rows, {count} expected")
    return values


def looks_numeric(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def lane_delay(taps, fine_rows):
    # relative delay table and the code-0 delay to clk, mux and interpolator included
    codes = [code for code, _ in fine_rows]
    if len(codes) != 9 or codes[0] % 8 or codes != list(range(codes[0], codes[0] + 9)) or codes[0] > 248:
        raise BenchError("the interpolator sweep must cover codes 8c to 8c+8")
    fine = [value for _, value in fine_rows]
    rows = compose_delay(taps, fine)
    insertion = fine[0] - taps[codes[0] // 8]
    return [delay - rows[0] for delay in rows], rows[0] + insertion


def lane_delay_table(runner):
    folder, _ = runner.bench("taps")
    relative, code0 = lane_delay(read_table(folder / "taps.txt", 33), read_pairs(folder / "interp.txt"))
    path = folder / "delay_relative.txt"
    path.write_text("".join(f"{code} {delay:.3f}\n" for code, delay in enumerate(relative)))
    return path, code0


def aperture(runner):
    _, found = runner.bench("sarm_aperture")
    return need(found, ["sarm_aperture_ps"], "sarm_aperture")[0]


def with_zq(runner, name, zq):
    # a deck whose lane_codes.spice carries the ZQ code
    body = (ROOT / "benches" / f"{name}.sp").read_text()
    codes = "".join(f".param {key}={value}\n" for key, value in code_params({"zq": zq}).items())
    return runner.deck(name, body, {"lane_codes.spice": codes})[1]


def levels(runner, zq):
    found = with_zq(runner, "lane_levels", zq)
    return need(found, ["level_low_mv", "level_high_mv"], "lane_levels")


def step_figures(found):
    # swing of the through step, and the largest crosstalk excursion on a low and a high victim
    low, high, low_max, low_min, high_max, high_min = need(found, [
        "step_low", "step_high", "xtalk_low_max", "xtalk_low_min", "xtalk_high_max", "xtalk_high_min"], "steps")
    return {
        "step_swing_mv": (high - low) * 1e3,
        "xtalk_low_peak_mv": max(abs(low_max - low), abs(low_min - low)) * 1e3,
        "xtalk_high_peak_mv": max(abs(high_max - high), abs(high_min - high)) * 1e3,
    }


def steps(runner, zq):
    return step_figures(with_zq(runner, "steps", zq))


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


# the two benches

def blocks(runner):
    out = {}
    _, found = runner.bench("ron_table")
    out.update({k: v for k, v in found.items() if k.startswith("ron_")})
    zq, ron = zq_code(runner)
    out["zq_code"] = zq
    out["ron_pulldown_ohm"] = ron
    _, found = vref_table(runner)
    out.update({k: v for k, v in found.items() if k.startswith("vref_")})
    folder, found = runner.bench("delay_sweep")
    out.update({k: v for k, v in found.items() if k.startswith("delay_")})
    sweep = read_pairs(folder / "delay.txt")
    if [code for code, _ in sweep] != list(range(256)):
        raise BenchError("delay_sweep did not write codes 0 to 255")
    out["t0_ps"] = sweep[0][1] + aperture(runner)
    out.update(steps(runner, zq))
    return out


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


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("blocks", "lane"):
        print("usage: lane.py blocks|lane", file=sys.stderr)
        return 2
    try:
        runner = Runner()
        results = blocks(runner) if sys.argv[1] == "blocks" else lane(runner)
    except BenchError as error:
        print(f"{sys.argv[1]} failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
