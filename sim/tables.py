# Block tables at one corner

import bisect
import json
import subprocess
from concurrent.futures import ThreadPoolExecutor

from spice import (ROOT, BenchError, code_params, cores, cpu_seconds, figures_of, looks_numeric, need, read_pairs,
                   read_table, say)

UI_PS = 1000.0
DECK_WORKERS = 3
DQMODEL = ROOT / "build" / "bin" / "dqmodel"
MODEL_SEED = 1
TRIM_EDGES = ("rise", "fall")

# decks of the table run, the one-clock trim deck first because the offset deck waits for it, and
# those at the ZQ code
FIRST_DECKS = ("sarm_trim_range", "zq_table", "ron_table", "taps", "sarm_aperture", "vref_settle", "vref_codes",
               "noise_strobe", "strobe_step")
ZQ_DECKS = ("strobe_t0", "steps", "noise_rx")
TRIM_CODES = 64
TRIM_RECORD = "DQSLICE_TRIM_RECORD"
TRIM_ANCHORS = (0, 32, 63)
STEP_PS = 5.0
BEFORE_UI = 3
AFTER_UI = 9

# steps.sp: victim and left-neighbour boundaries in ns
VICTIM_RISE = 8
VICTIM_FALL = 44
XTALK_EVENTS = {"xtalk_high_rise": 20, "xtalk_high_fall": 32, "xtalk_low_rise": 56, "xtalk_low_fall": 68}

# strobe_t0.sp: the pair starts at 8 ns and the second edge of each sense is timed
STROBE_START = 8
STROBE_EDGE = 2

# vref_settle.sp: every code bit falls at 5 ns and rises at 125 ns
VREF_FALL_NS = 5.0
VREF_RISE_NS = 125.0
VREF_SEGMENT_NS = 115.0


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


def lane_delay(taps, fine_rows):
    # relative delay table and the code-0 delay to clk, mux and interpolator included
    codes = [code for code, _ in fine_rows]
    if len(codes) != 9 or codes[0] % 8 or codes != list(range(codes[0], codes[0] + 9)) or codes[0] > 248:
        raise BenchError("the interpolator sweep must cover codes 8c to 8c+8")
    fine = [value for _, value in fine_rows]
    rows = compose_delay(taps, fine)
    insertion = fine[0] - taps[codes[0] // 8]
    return [delay - rows[0] for delay in rows], rows[0] + insertion


def with_zq(runner, name, zq):
    # a deck whose lane_codes.spice carries the ZQ code
    body = (ROOT / "benches" / f"{name}.sp").read_text()
    codes = "".join(f".param {key}={value}\n" for key, value in code_params({"zq": zq}).items())
    return runner.deck(name, body, {"lane_codes.spice": codes})


def step_figures(found):
    # swing of the through step, and the largest crosstalk excursion on a low and a high victim
    low, high, low_max, low_min, high_max, high_min = need(found, [
        "step_low", "step_high", "xtalk_low_max", "xtalk_low_min", "xtalk_high_max", "xtalk_high_min"], "steps")
    return {
        "step_swing_mv": (high - low) * 1e3,
        "xtalk_low_peak_mv": max(abs(low_max - low), abs(low_min - low)) * 1e3,
        "xtalk_high_peak_mv": max(abs(high_max - high), abs(high_min - high)) * 1e3,
    }


# waveforms

def read_wave(path, names):
    # wrdata columns with one header line of vector names; times in s
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in ["time"] + names if name not in header]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")
    index = [header.index(name) for name in ["time"] + names]
    columns = [[] for _ in index]
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != len(header):
                raise ValueError
            for column, position in zip(columns, index):
                column.append(float(fields[position]))
        except ValueError:
            raise BenchError(f"{path}: cannot read '{line}'")
    times = columns[0]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path}: times are missing or out of order")
    return times, dict(zip(names, columns[1:]))


def value_at(times, values, t):
    if t < times[0] or t > times[-1]:
        raise BenchError(f"{t:.4g} s is outside the waveform")
    k = bisect.bisect_right(times, t)
    if k >= len(times):
        return values[-1]
    t0, t1 = times[k - 1], times[k]
    if t1 == t0:
        return values[k]
    return values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)


def mean_between(times, values, start, stop):
    if stop <= start or start < times[0] or stop > times[-1]:
        raise BenchError(f"cannot average from {start:.4g} to {stop:.4g} s")
    points = [start + (stop - start) * k / 200 for k in range(201)]
    return sum(value_at(times, values, t) for t in points) / len(points)


def crossing(times, values, level, rising, after, count=1):
    # time of the count-th crossing of level in one direction after a given time
    seen = 0
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        a, b = values[k - 1] - level, values[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            t = times[k - 1] + (times[k] - times[k - 1]) * a / (a - b)
            if t <= after:
                continue
            seen += 1
            if seen == count:
                return t
    sense = "rising" if rising else "falling"
    raise BenchError(f"no {sense} crossing {count} of {level:.4g} after {after:.4g} s")


def slope_at(times, values, t):
    k = bisect.bisect_left(times, t)
    if k == 0 or k >= len(times):
        raise BenchError(f"no slope at {t:.4g} s")
    return (values[k] - values[k - 1]) / (times[k] - times[k - 1])


def window(times, values, origin_ns, baseline=0.0):
    # rows of (ps from the boundary, mV) around one boundary
    count = int(round((BEFORE_UI + AFTER_UI) * UI_PS / STEP_PS))
    rows = []
    for k in range(count + 1):
        t_ps = -BEFORE_UI * UI_PS + k * STEP_PS
        v = value_at(times, values, origin_ns * 1e-9 + t_ps * 1e-12)
        rows.append((t_ps, (v - baseline) * 1e3))
    return rows


# tables

def write_rows(path, header, rows, integer_first=False):
    text = header + "\n"
    for first, second in rows:
        text += (f"{int(first)}" if integer_first else f"{first:g}") + f" {second:.6g}\n"
    path.write_text(text)


def unit_pairs(path, count, scales):
    # code and value rows, scaled by the unit that the header names; no header means the table's own unit
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = lines[0].lstrip("*# ").split() if lines else []
    scale = 1.0
    if header and not all(looks_numeric(field) for field in header):
        if len(header) != 2 or header[1].lower() not in scales:
            raise BenchError(f"{path}: the header names no known unit")
        scale = scales[header[1].lower()]
    rows = read_pairs(path)
    if [code for code, _ in rows] != list(range(count)):
        raise BenchError(f"{path} does not hold codes 0 to {count - 1}")
    return [(code, value * scale) for code, value in rows]


def step_tables(times, wave):
    # through and crosstalk steps, the levels and the data's pad delay from steps.sp
    rx, pad = wave["v(rx_dq)"], wave["v(pc)"]
    tables = {"step_rise": window(times, rx, VICTIM_RISE), "step_fall": window(times, rx, VICTIM_FALL)}
    for name, origin in XTALK_EVENTS.items():
        base = mean_between(times, rx, (origin - BEFORE_UI) * 1e-9, origin * 1e-9)
        tables[name] = window(times, rx, origin, base)

    low = mean_between(times, rx, (VICTIM_RISE - BEFORE_UI) * 1e-9, VICTIM_RISE * 1e-9)
    high = mean_between(times, rx, (VICTIM_FALL - BEFORE_UI) * 1e-9, VICTIM_FALL * 1e-9)
    if high - low < 0.1:
        raise BenchError(f"the victim swings only {(high - low) * 1e3:.1f} mV at the slicer input")
    found = {"step_low": low, "step_high": high}
    for victim in ("low", "high"):
        dv = [v for name in (f"xtalk_{victim}_rise", f"xtalk_{victim}_fall") for _, v in tables[name]]
        base = low if victim == "low" else high
        found[f"xtalk_{victim}_max"] = base + max(dv) / 1e3
        found[f"xtalk_{victim}_min"] = base + min(dv) / 1e3
    figures = step_figures(found)
    figures["level_low_mv"] = low * 1e3
    figures["level_high_mv"] = high * 1e3

    # pad crossing halfway between the near-end levels
    pad_low = mean_between(times, pad, (VICTIM_RISE - BEFORE_UI) * 1e-9, VICTIM_RISE * 1e-9)
    pad_high = mean_between(times, pad, (VICTIM_FALL - BEFORE_UI) * 1e-9, VICTIM_FALL * 1e-9)
    middle = (pad_low + pad_high) / 2
    rise = crossing(times, pad, middle, True, VICTIM_RISE * 1e-9) * 1e12 - VICTIM_RISE * UI_PS
    fall = crossing(times, pad, middle, False, VICTIM_FALL * 1e-9) * 1e12 - VICTIM_FALL * UI_PS
    for delay in (rise, fall):
        if not 0 < delay < UI_PS:
            raise BenchError(f"the data reaches its pad {delay:.0f} ps after its boundary")
    figures["pad_delay_ps"] = (rise + fall) / 2
    return tables, figures


def strobe_timing(times, wave, vdd, window_ps):
    # t0 of both slicers and the clk slew from strobe_t0.sp
    pad = [t - c for t, c in zip(wave["v(dqs_t)"], wave["v(dqs_c)"])]
    start = STROBE_START * 1e-9
    if value_at(times, pad, start) > -vdd / 4:
        raise BenchError("the strobe pair is not parked low when it starts")
    first_pad = crossing(times, pad, 0.0, True, start)

    # check the pair parked from the first point and the receiver quiet until the preamble
    highest = max(v for t, v in zip(times, pad) if t <= start)
    if highest > -vdd / 4:
        raise BenchError(f"DQS_t - DQS_c rises to {highest * 1e3:.0f} mV before the preamble, "
                         f"against at most {-vdd / 4 * 1e3:.0f} mV")
    pins = [t - c for t, c in zip(wave["v(rs_t)"], wave["v(rs_c)"])]
    first_pin = crossing(times, pins, 0.0, True, start)
    early_edges = pre_preamble_edges(times, wave["v(sclk)"], vdd / 2, first_pin)
    if early_edges:
        raise BenchError(f"the strobe receiver output makes {early_edges} edges before the preamble")
    first_clk = crossing(times, wave["v(clk)"], vdd / 2, True, start)
    if first_clk < first_pad:
        raise BenchError("clk rose before the first strobe edge reached the pad")
    out = {}
    for name, rising, offset in (("rise", True, 0), ("fall", False, 1)):
        boundary = (STROBE_START + 2 * (STROBE_EDGE - 1) + offset) * UI_PS
        at_pad = crossing(times, pad, 0.0, rising, start, STROBE_EDGE) * 1e12 - boundary
        if not 0 < at_pad < UI_PS:
            raise BenchError(f"the strobe {name} edge reaches the pad {at_pad:.0f} ps after its boundary")
        clock = wave["v(clk)"] if rising else wave["v(clkb)"]
        edge = crossing(times, clock, vdd / 2, True, start, STROBE_EDGE)
        out[f"t0_{name}_ps"] = edge * 1e12 - boundary + window_ps
        out[f"strobe_pad_{name}_ps"] = at_pad
        out[f"clk_slew_{name}_v_per_ns"] = slope_at(times, clock, edge) * 1e-9

        # differential slew at the receiver pins, for the jitter
        pins = [t - c for t, c in zip(wave["v(rs_t)"], wave["v(rs_c)"])]
        at_pins = crossing(times, pins, 0.0, rising, start, STROBE_EDGE)
        out[f"pin_slew_{name}_v_per_ns"] = abs(slope_at(times, pins, at_pins)) * 1e-9
    return out


def pre_preamble_edges(times, values, level, until):
    # crossings of level from the first point up to a time
    edges = 0
    for k in range(1, len(times)):
        if times[k] > until:
            break
        if (values[k - 1] < level) != (values[k] < level):
            edges += 1
    return edges


def insertion_step(found):
    # the strobe receiver's selectable step, later than code 0 by about half a UI
    out = {}
    for name in ("insertion_step_rise_ps", "insertion_step_fall_ps"):
        step = need(found, [name], "strobe_step")[0]
        if not 0 < step < UI_PS:
            raise BenchError(f"the insertion step reads {step:.0f} ps ({name}), outside 0 to one UI")
        out[name] = step
    return out


def settle_time(times, values, start, stop, tolerance):
    # time after start at which the waveform enters its final band for good; the final value is the mean of the last tenth
    final = mean_between(times, values, stop - (stop - start) / 10, stop)
    last_out = start
    for t, v in zip(times, values):
        if start <= t <= stop and abs(v - final) > tolerance:
            last_out = t
    if last_out - start > 0.8 * (stop - start):
        raise BenchError(f"the waveform has not settled {(stop - start) * 1e9:.0f} ns after {start * 1e9:.1f} ns")
    return last_out - start


def delay_tables(taps, fine):
    # rising and falling delay of every code relative to its own code 0
    out = {}
    for edge in ("rise", "fall"):
        relative, _ = lane_delay(taps[edge], fine[edge])
        steps = [later - earlier for earlier, later in zip(relative, relative[1:])]
        out[edge] = relative
        out[f"delay_{edge}_range_ps"] = relative[-1]
        out[f"delay_{edge}_max_step_ps"] = max(steps)
        out[f"delay_{edge}_backward_steps"] = sum(1 for step in steps if step < 0)
    return out


def corner_text(values):
    names = ["vdd_v", "ui_ps", "t0_rise_ps", "t0_fall_ps", "insertion_step_rise_ps", "insertion_step_fall_ps",
             "noise_mv", "jitter_ps", "vref_settle_ns", "pad_delay_ps", "zq_code_bench"]
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"corner.txt lacks {', '.join(missing)}")
    return "name value\n" + "".join(f"{name} {values[name]:.6g}\n" for name in names)


def read_corner(path):
    # corner.txt back as a dictionary, every line a name and a number
    if not path.exists():
        raise BenchError(f"{path} is missing")
    values = {}
    for index, line in enumerate(path.read_text().splitlines()):
        fields = line.split()
        if not fields or (index == 0 and fields == ["name", "value"]):
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}: cannot read '{line}'")
    return values


def zq_step(folder, seed=MODEL_SEED):
    # the logic's ZQ calibration on the model, from zq.txt, ron.txt and the supply in corner.txt
    if not DQMODEL.exists():
        raise BenchError(f"{DQMODEL} is missing; run make build first")
    result = subprocess.run([str(DQMODEL), "zq", "--tables", str(folder), "--seed", str(seed)],
                            capture_output=True, text=True)
    (folder.parent / "zq_step.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"dqmodel zq failed with exit code {result.returncode}: {result.stderr.strip()[-300:]}"
                         f" (see {folder.parent / 'zq_step.log'})")
    found = figures_of(result.stdout)
    code, straight, swapped = need(found, ["zq_code", "zq_code_straight", "zq_code_swapped"], "dqmodel zq")
    if code != int(code) or not 0 <= code < 64:
        raise BenchError(f"dqmodel zq gave ZQ code {code}, not a 6-bit code")
    return int(code), int(straight), int(swapped)


# slicer trim tables

def trim_figures(name, rows):
    # the figures that trim_search.inc prints for one table
    if len(rows) != TRIM_CODES:
        raise BenchError(f"the {name} table holds {len(rows)} codes, not {TRIM_CODES}")
    steps = [later - earlier for earlier, later in zip(rows, rows[1:])]
    return {f"{name}_low_mv": rows[0], f"{name}_high_mv": rows[-1], f"{name}_zero_mv": rows[32],
            f"{name}_max_step_mv": max(abs(step) for step in steps),
            f"{name}_backward_steps": sum(1 for step in steps if step < 0)}


def worst_trim(tables):
    # the narrowest range and the largest step of the slicers' own tables, for the trim rows
    figures = {}
    for edge in TRIM_EDGES:
        figures.update(trim_figures(f"trim_{edge}", tables[edge]))
    pick = {"low_mv": max, "high_mv": min, "max_step_mv": max, "backward_steps": max}
    for key, choose in pick.items():
        figures[f"trim_{key}"] = choose(figures[f"trim_{edge}_{key}"] for edge in TRIM_EDGES)
    return figures


def compose_trim(shared, anchors):
    # the one-clock table plus a slicer's own offset, straight between its anchor codes
    if len(shared) != TRIM_CODES:
        raise BenchError(f"the one-clock trim table holds {len(shared)} codes, not {TRIM_CODES}")
    if sorted(anchors) != list(TRIM_ANCHORS):
        raise BenchError(f"the trim anchors are codes {sorted(anchors)}, not {list(TRIM_ANCHORS)}")
    offsets = [(code, anchors[code] - shared[code]) for code in TRIM_ANCHORS]
    rows = []
    for code, value in enumerate(shared):
        index = min(bisect.bisect_right([low for low, _ in offsets], code), len(offsets) - 1)
        (low, low_offset), (high, high_offset) = offsets[index - 1], offsets[index]
        rows.append(value + low_offset + (high_offset - low_offset) * (code - low) / (high - low))
    return rows


def table_difference(first, second):
    # largest difference between two tables of one length, and the code where it is
    if len(first) != len(second) or not first:
        raise BenchError("the trim tables to compare differ in length")
    code = max(range(len(first)), key=lambda index: abs(first[index] - second[index]))
    return abs(first[code] - second[code]), code


def trim_anchors(found):
    # each slicer's thresholds at the anchor codes, from sarm_trim_offset.sp
    anchors = {}
    for edge in TRIM_EDGES:
        names = [f"trim_{edge}_code{code}_mv" for code in TRIM_ANCHORS]
        anchors[edge] = dict(zip(TRIM_ANCHORS, need(found, names, "sarm_trim_offset")))
    return anchors


def composed_trim(runner, shared_deck):
    # the offset deck searches from the one-clock table's thresholds at the anchor codes
    shared_folder, found = shared_deck
    shared = [value for _, value in unit_pairs(shared_folder / "trim.txt", TRIM_CODES, {"mv": 1.0})]
    guesses = {"guess_low": shared[0], "guess_zero": shared[32], "guess_high": shared[63]}
    text = "".join(f".param {name}={value * 1e-3:.9g}\n" for name, value in guesses.items())
    body = (ROOT / "benches" / "sarm_trim_offset.sp").read_text()
    _, offset_found = runner.deck("sarm_trim_offset", body, {"trim_guesses.spice": text})
    anchors = trim_anchors(offset_found)
    tables = {edge: compose_trim(shared, anchors[edge]) for edge in TRIM_EDGES}
    out = worst_trim(tables)
    out["trim_runs"] = need(found, ["trim_runs"], "sarm_trim_range")[0]
    out["trim_offset_runs"] = need(offset_found, ["trim_offset_runs"], "sarm_trim_offset")[0]
    return tables, out


def full_trim(runner):
    # every code of each slicer on its own clock, sarm_trim.sp
    folder, found = runner.bench("sarm_trim")
    tables = {edge: [value for _, value in unit_pairs(folder / f"trim_{edge}.txt", TRIM_CODES, {"mv": 1.0})]
              for edge in TRIM_EDGES}
    return tables, found


def trim_record(runner):
    # Both kinds of table one deck after another, each timed alone, for tb/trim_tables.py.
    start = cpu_seconds()
    full, _ = full_trim(runner)
    full_cpu = cpu_seconds() - start
    start = cpu_seconds()
    shared = runner.bench("sarm_trim_range")
    shared_cpu = cpu_seconds() - start
    start = cpu_seconds()
    composed, figures = composed_trim(runner, shared)
    offset_cpu = cpu_seconds() - start

    cpu = {"full": full_cpu, "shared": shared_cpu, "offset": offset_cpu}
    record = {"full": full, "composed": composed, "figures": figures, "full_figures": worst_trim(full), "cpu": cpu}
    (runner.top / "trim_record.json").write_text(json.dumps(record, indent=1))
    out = {f"trim_record_{name}_cpu_s": value for name, value in cpu.items()}
    for edge in TRIM_EDGES:
        out[f"trim_record_{edge}_difference_mv"] = table_difference(full[edge], composed[edge])[0]
    return out


def deck_job(runner, job):
    # a bench by name, or (bench, zq code) for a deck driven at that code
    return runner.bench(job) if isinstance(job, str) else with_zq(runner, *job)


def zq_tables(runner, folder, pending, out):
    # driver and ZQ tables into the folder, then the logic's ZQ step on them
    zq_folder, _ = pending["zq_table"].result()
    ron_folder, found = pending["ron_table"].result()
    out.update(found)
    zq = unit_pairs(zq_folder / "zq.txt", 64, {"mv": 1.0})
    ron = unit_pairs(ron_folder / "ron.txt", 64, {"ohm": 1.0})
    write_rows(folder / "zq.txt", "code mv", zq, True)
    write_rows(folder / "ron.txt", "code ohm", ron, True)
    (folder / "corner.txt").write_text(f"name value\nvdd_v {runner.vdd:.6g}\nui_ps {UI_PS:.6g}\n")
    zq_code, straight, swapped = zq_step(folder)
    say(f"{runner.corner} tables: the logic's ZQ step found code {zq_code} (passes {straight} and {swapped}),"
        f" so the step, t0 and noise decks run there")
    out.update({"tables_zq_code": zq_code, "zq_step_straight": straight, "zq_step_swapped": swapped})
    return zq_code


def write_tables(runner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    out = {}

    # The ZQ step of bring-up runs on the model as soon as the ZQ and pull-down tables are
    # in, and the step, t0 and noise decks then run at the code that it found, so that the
    # model's tables and the transistor lane share the logic's ZQ code.
    with ThreadPoolExecutor(max_workers=min(DECK_WORKERS, cores())) as pool:
        pending = {name: pool.submit(deck_job, runner, name) for name in FIRST_DECKS}
        # The offset deck holds a worker while it waits for the one-clock table, so it goes in
        # behind every first deck, which the pool then starts ahead of it.
        pending["sarm_trim_offset"] = pool.submit(lambda: composed_trim(runner, pending["sarm_trim_range"].result()))
        try:
            zq_code = zq_tables(runner, folder, pending, out)
            for name in ZQ_DECKS:
                pending[name] = pool.submit(deck_job, runner, (name, zq_code))
            decks = {name: future.result() for name, future in pending.items()}
        except BaseException:
            # drop the decks that have not started, since the tables cannot be finished
            pool.shutdown(wait=False, cancel_futures=True)
            raise

    # reference
    vref_folder, found = decks["vref_codes"]
    out.update({k: v for k, v in found.items() if k.startswith("vref_")})
    vref = unit_pairs(vref_folder / "vref.txt", 64, {"volts": 1000.0, "mv": 1.0})
    write_rows(folder / "vref.txt", "code mv", vref, True)
    settle_folder, _ = decks["vref_settle"]
    times, wave = read_wave(settle_folder / "vref_step.txt", ["v(vref)"])
    band = (vref[63][1] - vref[0][1]) / 63 / 2 * 1e-3
    out["vref_settle_ns"] = 1e9 * max(
        settle_time(times, wave["v(vref)"], VREF_FALL_NS * 1e-9, (VREF_FALL_NS + VREF_SEGMENT_NS) * 1e-9, band),
        settle_time(times, wave["v(vref)"], VREF_RISE_NS * 1e-9, (VREF_RISE_NS + VREF_SEGMENT_NS) * 1e-9, band))

    # slicer trim, the one-clock table moved to each slicer's own anchors
    trims, found = decks["sarm_trim_offset"]
    out.update(found)
    for edge in TRIM_EDGES:
        write_rows(folder / f"trim_{edge}.txt", "code mv", list(enumerate(trims[edge])), True)

    # strobe delay tables
    taps_folder, _ = decks["taps"]
    taps = {"rise": read_table(taps_folder / "taps.txt", 33), "fall": read_table(taps_folder / "taps_fall.txt", 33)}
    fine = {"rise": read_pairs(taps_folder / "interp.txt"), "fall": read_pairs(taps_folder / "interp_fall.txt")}
    delays = delay_tables(taps, fine)
    for edge in ("rise", "fall"):
        write_rows(folder / f"delay_{edge}.txt", "code ps", list(enumerate(delays.pop(edge))), True)
    out.update(delays)

    # t0 through the transmitter, channel and strobe path
    _, found = decks["sarm_aperture"]
    window_ps = need(found, ["sarm_aperture_ps"], "sarm_aperture")[0]
    out["sarm_aperture_ps"] = window_ps
    strobe_folder, _ = decks["strobe_t0"]
    times, wave = read_wave(strobe_folder / "strobe.txt",
                            ["v(dqs_t)", "v(dqs_c)", "v(rs_t)", "v(rs_c)", "v(sclk)", "v(clk)", "v(clkb)"])
    timing = strobe_timing(times, wave, runner.vdd, window_ps)
    out.update(timing)
    _, found = decks["strobe_step"]
    out.update(insertion_step(found))

    # step responses
    steps_folder, _ = decks["steps"]
    times, wave = read_wave(steps_folder / "steps.txt", ["v(rx_dq)", "v(pc)"])
    tables, figures = step_tables(times, wave)
    for name, rows in tables.items():
        write_rows(folder / f"{name}.txt", "t_ps mv" if name.startswith("step") else "t_ps dv_mv", rows)
    out.update(figures)

    # noise at the slicer input, and jitter from the noise and slew at the strobe pins
    _, found = decks["noise_rx"]
    out["noise_mv"] = max(need(found, ["noise_low_mv", "noise_high_mv"], "noise_rx"))
    _, found = decks["noise_strobe"]
    pin_noise = need(found, ["strobe_pin_noise_mv"], "noise_strobe")[0]
    slew = min(timing["pin_slew_rise_v_per_ns"], timing["pin_slew_fall_v_per_ns"])
    out["jitter_ps"] = jitter_ps(pin_noise, slew)

    values = dict(out, vdd_v=runner.vdd, ui_ps=UI_PS, zq_code_bench=zq_code)
    (folder / "corner.txt").write_text(corner_text(values))
    say(f"{runner.corner} tables: written to {folder}")
    return out


def jitter_ps(noise_mv, slew_v_per_ns):
    # rms noise over the slew rate at the crossing; mV over V/ns is ps
    if slew_v_per_ns <= 0:
        raise BenchError("the strobe has no slew at its crossing")
    return noise_mv / slew_v_per_ns
