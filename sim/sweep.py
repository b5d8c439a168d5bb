# Strobe delay sweep bench

import bisect
import concurrent.futures
import math

from spice import ROOT, UI, BenchError, bits_of, say

CODES = 256
SEGMENTS = 4
PROCESSES = 4

# Per-code runs, some followed by code steps that time the selects. Every spot code lies inside
# its segment, so the stepped run reaches it by a code step. The probes from 96 and 8 cover
# every fine step of an even and an odd tap pair, the steps from 119 and 247 carry the longest
# ripples of the even tap adder, and the steps down only get there.
SPOTS = {7: [], 8: list(range(9, 17)), 100: list(range(96, 105)), 191: [119, 120], 200: [], 255: [247, 248]}
# The drawn interpolator's select lines cross the cell in metal4, so at ss a fine step keeps
# a select between its rails for about 0.32 ns, against 0.1 ns on the schematic, and with the
# decoder's ripple it can end 0.56 ns after the step.
PROBE_TIME = {"fine": 0.9e-9, "coarse": 1.2e-9, None: 2e-9}

# A spot run's probes or its end come once its last edge can have left clk. The bound is the
# delay at ss with a quarter to spare, from 2.1 ns at code 0 to 4.5 ns at code 255.
SPOT_TAIL = (2.1e-9, 4.5e-9)

# strobe pair as in the block benches
FIRST_EDGE = 0.1e-9
STROBE_RAMP = 150e-12
STROBE_LOW = 0.95
WARMUP_EDGES = 2

# The first edges after the operating point run late for longer than those after a pause. At ss
# the falling delay of code 0 moved 1.36 ps from the third edge to the fifth, and the fourth and
# later edges agree within 0.01 ps, so the first code of a run is timed after three edges. The
# count is odd so that the pair starts on a rising edge: the first edge after a code step reads a
# little off, a falling one by up to 0.31 ps at tt and a rising one by 0.03 ps.
START_EDGES = 3

CODE_RAMP = 100e-12
SLACK = 50e-12
COARSE_MARGIN = 0.3e-9
FLUSH = 0.3e-9
END_MARK = 5e-12
GUARD_MARGIN = 0.2e-9
WAVE_COLUMNS = ["time", "vd", "v(clk)", "v(clkb)", "v(e)", "v(o)", "busy"]


def points_text(points):
    return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)


def coarse_step(previous, code):
    return previous // 8 != code // 8


def step_kind(previous, code):
    # A fine step moves one unit select, through a decode path set by the fine code and dly3.
    # Only steps up by one code occur in a segment.
    if code != previous + 1:
        return None
    return "coarse" if coarse_step(previous, code) else (previous % 8, code % 8, previous // 8 % 2)


# sources

def strobe_lines(vdd, edges):
    # DQS_t starts high, falls on even edges and holds after the last one
    true_side = [(0.0, vdd)]
    for index, time in enumerate(edges):
        start = time - STROBE_RAMP / 2
        before, after = (vdd, STROBE_LOW) if index % 2 == 0 else (STROBE_LOW, vdd)
        true_side += [(start, before), (start + STROBE_RAMP, after)]
    complement = [(time, vdd + STROBE_LOW - value) for time, value in true_side]
    return [f"Vp sp 0 pwl({points_text(true_side)})", f"Vn sn 0 pwl({points_text(complement)})"]


def code_lines(vdd, codes, switches):
    # Code n holds from switches[n - 1] on, and each bit ramps where it changes. The bits are
    # behavioural sources that look their level up in a table of time, not PWL sources: a PWL
    # corner is a breakpoint that restarts the time step, so a code step in the stepped run
    # would move the time grid under edges still in the line, which a per-code run never sees.
    if len(switches) != len(codes) - 1 or any(b <= a + CODE_RAMP for a, b in zip(switches, switches[1:])):
        raise BenchError("code steps overlap")
    if switches and switches[0] <= 0:
        raise BenchError("a code step before the run starts")
    lines = []
    for bit in range(8):
        levels = [bits_of(code, 8)[bit] * vdd for code in codes]
        points = [(0.0, levels[0])]
        for index, start in enumerate(switches, start=1):
            if levels[index] != levels[index - 1]:
                points += [(start, levels[index - 1]), (start + CODE_RAMP, levels[index])]
        if len(points) == 1:
            lines.append(f"Bd{bit} dsrc{bit} 0 v = {levels[0]:.6g}")
            continue
        # pwl() carries its last slope on beyond its last point, so the table ends flat
        points.append((points[-1][0] + CODE_RAMP, points[-1][1]))
        table = ", ".join(f"{time:.12g}, {value:.6g}" for time, value in points)
        lines.append(f"Bd{bit} dsrc{bit} 0 v = pwl(time, {table})")
    return lines


def edge_sense(index):
    # strobe edges fall at even indices
    return 1 if index % 2 else -1


class Timing:
    # Delays to where a code's last edge has left clk and clkb and to where a code's first edge
    # reaches e or o, for rising (+1) and falling (-1) strobe edges, and the select activity
    # after each kind of code step, from the spot runs.

    def __init__(self, after, before, latencies):
        if sorted(after) != [-1, 1] or sorted(before) != [-1, 1]:
            raise BenchError("the code step timing needs delays of rising and falling edges")
        self.after_sense = {sense: interpolator(points) for sense, points in after.items()}
        self.before_tap = {}
        for sense, points in before.items():
            taps = {}
            for code, value in points:
                taps.setdefault(code // 8, []).append(value)
            self.before_tap[sense] = interpolator([(tap, sum(values) / len(values)) for tap, values in taps.items()])
        self.kinds = {}
        for kind, (first, settle) in latencies:
            if kind is None:
                continue
            low, high = self.kinds.get(kind, (first, settle))
            self.kinds[kind] = (min(low, first), max(high, settle))
        fine = [value for kind, value in self.kinds.items() if kind != "coarse"]
        if "coarse" not in self.kinds or not fine:
            raise BenchError("the probe steps must include steps within and across tap pairs")
        self.fine = (min(first for first, _ in fine), max(settle for _, settle in fine))

    def after(self, code, sense):
        return self.after_sense[sense](code)

    def before(self, code, sense):
        return self.before_tap[sense](code // 8)

    def latency(self, previous, code):
        # the adder's ripple differs from one tap pair to the next, and the probes see a few
        if coarse_step(previous, code):
            first, settle = self.kinds["coarse"]
            return first, settle + COARSE_MARGIN
        return self.kinds.get(step_kind(previous, code), self.fine)


def guard_edges(delay):
    # Only the edges that enter the line before a timed edge has left it can move its delay.
    # Take those, with a margin for the interpolated delay, rounded up to an even count so
    # that the strobe keeps its phase, and never fewer than two.
    inside = math.floor((delay + GUARD_MARGIN) / UI)
    return max(2, 2 * math.ceil(inside / 2))


def gap(timing, code, edges, out, idle):
    # from the old code's last edge out of clk to the new code's first edge at e and o
    return (idle + 1) * UI + timing.before(code, edge_sense(len(edges) + idle)) - out


def plan(codes, timing):
    # Every code is timed on a pair of strobe edges 1 UI apart, and its step comes as soon as the
    # previous code's edges are out, so that the selects have settled well before the next edge
    # enters the tapmux. The delay of an edge depends on the edges that follow it into the line,
    # so a timed pair needs a steady train of edges on both sides.
    #
    # A fine step that needs longer than the gap steps while one idle edge passes, timed for no
    # code, or an idle pair where one is not enough. One idle edge turns the strobe's phase, so
    # the next code is timed falling edge first, and the next one-edge step turns it back. Its
    # falling edge is then the second edge after the step, which read up to 0.07 ps off at ss.
    #
    # A coarse step, or a fine one that no idle pair covers, keeps the old code toggling until
    # its timed edges are out, pauses the strobe, and gives the new code two more edges ahead of
    # its own. The guard edges end on a falling edge, so that every code after a pause is timed
    # rising edge first, as the first code is.
    edges, timed, firsts, switches = [], [], [], []
    for n, code in enumerate(codes):
        if n == 0:
            start, fresh = FIRST_EDGE, True
        else:
            previous = codes[n - 1]
            first, settle = timing.latency(previous, code)
            need = settle - first + 2 * SLACK
            last = edges[-1]
            out = timing.after(previous, edge_sense(len(edges) - 1))

            idle = 0 if need <= gap(timing, code, edges, out, 0) else None
            if idle is None and not coarse_step(previous, code):
                idle = next((count for count in (1, 2) if need <= gap(timing, code, edges, out, count)), None)
            fresh = idle is None
            if fresh:
                edges += [last + index * UI for index in range(1, guard_edges(out) + 1)]
                if edge_sense(len(edges) - 1) > 0:
                    edges.append(edges[-1] + UI)
                last = edges[-1]
                out = timing.after(previous, edge_sense(len(edges) - 1))
                pause = max(0.0, need - gap(timing, code, edges, out, 0))
            else:
                edges += [last + index * UI for index in range(1, idle + 1)]
                pause = 0.0
            switches.append(last + out + SLACK - first)
            start = edges[-1] + UI + pause
        firsts.append(len(edges))
        count = 2 + (START_EDGES if n == 0 else WARMUP_EDGES if fresh else 0)
        edges += [start + index * UI for index in range(count)]
        timed.append(len(edges) - 2)
    last = edges[-1]
    out = timing.after(codes[-1], edge_sense(len(edges) - 1))
    edges += [last + index * UI for index in range(1, guard_edges(out) + 1)]
    return edges, timed, firsts, switches, edges[-1] + timing.after(codes[-1], edge_sense(len(edges) - 1)) + FLUSH


def spot_tail(code):
    low, high = SPOT_TAIL
    return low + (high - low) * code / (CODES - 1)


def spot_plan(code, probes):
    # The edges that can reach a timed edge follow it, as the guard edges of a segment do. The
    # probe steps come once every edge is out, each given time to settle.
    tail = spot_tail(code)
    edges = [FIRST_EDGE + index * UI for index in range(START_EDGES + 2 + guard_edges(tail))]
    switches, time = [], edges[-1] + tail
    for previous, probe in zip([code] + probes, probes):
        switches.append(time)
        kind = step_kind(previous, probe)
        time += PROBE_TIME[kind if kind in (None, "coarse") else "fine"]
    return edges, [START_EDGES], [0], switches, time


def sources_text(vdd, codes, edges, switches, stop):
    lines = ["* strobe pair"] + strobe_lines(vdd, edges)
    lines += ["* delay code"] + code_lines(vdd, codes, switches)
    # A breakpoint shortly before the stop, so that the last step is never the rounding
    # remainder of a run of equal steps, which ngspice refuses as a time step too small.
    lines += ["* last step", f"Vend end 0 pwl(0 0 {stop - END_MARK:.12g} 0 {stop:.12g} 0)", "Rend end 0 1k"]
    lines.append(f".param tstop={stop:.12g}")
    return "\n".join(lines) + "\n"


# waveform

def read_wave(path):
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != WAVE_COLUMNS:
        raise BenchError(f"{path} does not start with the columns {' '.join(WAVE_COLUMNS)}")
    columns = [[] for _ in WAVE_COLUMNS]
    for line in lines[1:]:
        fields = line.split()
        try:
            if len(fields) != len(WAVE_COLUMNS):
                raise ValueError
            for column, field in zip(columns, fields):
                column.append(float(field))
        except ValueError:
            raise BenchError(f"{path}: cannot read '{line}'") from None
    if len(columns[0]) < 2 or columns[0][-1] <= columns[0][0] or any(b < a for a, b in zip(columns[0], columns[0][1:])):
        raise BenchError(f"{path} holds no rising time scale")
    return dict(zip(WAVE_COLUMNS, columns))


def crossings(times, values, level):
    # interpolated crossings as (time, +1 rising or -1 falling)
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), 1 if after >= 0 else -1))
    return found


def check_edges(name, found, strobe, polarity=None):
    # one crossing a strobe edge, alternating, and of the strobe's sense or its opposite
    if len(found) != len(strobe):
        raise BenchError(f"{name} has {len(found)} edges for the strobe's {len(strobe)}")
    senses = [sense for _, sense in found]
    if any(a == b for a, b in zip(senses, senses[1:])):
        raise BenchError(f"{name} edges do not alternate")
    if polarity is not None and senses and senses[0] != strobe[0][1] * polarity:
        raise BenchError(f"{name} edges have the wrong sense")
    return [time for time, _ in found]


def edge_table(wave, vdd):
    times = wave["time"]
    strobe = crossings(times, wave["vd"], 0.0)
    if not strobe or any(sense != (-1 if index % 2 == 0 else 1) for index, (_, sense) in enumerate(strobe)):
        raise BenchError("the strobe does not alternate from a falling edge")
    edges = {"strobe": [time for time, _ in strobe]}
    for name, polarity in (("clk", 1), ("clkb", -1), ("e", None), ("o", None)):
        edges[name] = check_edges(name, crossings(times, wave[f"v({name})"], vdd / 2), strobe, polarity)
    return edges


def select_windows(wave, edges, groups):
    # Every select must stay in its rail band from the moment that a code's first edge crosses
    # e or o until its last edge has crossed clk and clkb. The selects may move only between
    # those windows, and every code step must move at least one of them.
    times, busy = wave["time"], wave["busy"]
    windows = [(min(edges["e"][first], edges["o"][first]), max(edges["clk"][last], edges["clkb"][last]))
               for first, last in groups]
    moving = [time for time, value in zip(times, busy) if value > 0]
    gaps = []
    for n, (start, end) in enumerate(windows):
        inside = moving[bisect.bisect_left(moving, start):bisect.bisect_right(moving, end)]
        if inside:
            raise BenchError(f"a select moved at {inside[0] * 1e9:.3f} ns while code index {n} was in use")
        if n + 1 < len(windows):
            gap = moving[bisect.bisect_right(moving, end):bisect.bisect_left(moving, windows[n + 1][0])]
            if not gap:
                raise BenchError(f"no select moved between code index {n} and the next")
            gaps.append((gap[0] - end, windows[n + 1][0] - gap[-1]))
    return windows, gaps, moving


def segment_delays(wave, vdd, timed, firsts, count):
    # Code n owns the edges from firsts[n] up to its timed pair, edges timed[n] and timed[n] + 1,
    # of either order. Strobe edges fall at even indices.
    edges = edge_table(wave, vdd)
    strobe = edges["strobe"]
    if len(strobe) != count:
        raise BenchError(f"the strobe has {len(strobe)} edges, {count} expected")
    if any(not 0 <= first < count - 1 for first in timed):
        raise BenchError("a timed pair lies outside the strobe's edges")
    rising = [first if first % 2 else first + 1 for first in timed]
    falling = [first + 1 if first % 2 else first for first in timed]
    rise = [(edges["clk"][index] - strobe[index]) * 1e12 for index in rising]
    fall = [(edges["clkb"][index] - strobe[index]) * 1e12 for index in falling]
    groups = list(zip(firsts, [first + 1 for first in timed]))
    windows, gaps, moving = select_windows(wave, edges, groups)
    after = [max(edges["clk"][first + 1], edges["clkb"][first + 1]) - strobe[first + 1] for first in timed]
    before = [min(edges["e"][first], edges["o"][first]) - strobe[first] for first in timed]
    out = {sense: [max(edges["clk"][index], edges["clkb"][index]) - strobe[index] for index in indices]
           for sense, indices in ((1, rising), (-1, falling))}
    into = {sense: [min(edges["e"][index], edges["o"][index]) - strobe[index] for index in indices]
            for sense, indices in ((1, rising), (-1, falling))}
    return {"rise": rise, "fall": fall, "after": after, "before": before, "out": out, "into": into,
            "gaps": gaps, "moving": moving, "end": windows[-1][1]}


def probe_latencies(result, switches, stop):
    # select activity after each probe step, which must be over well before the next one
    moving = [time for time in result["moving"] if time > result["end"]]
    found = []
    for start, end in zip(switches, switches[1:] + [stop]):
        inside = moving[bisect.bisect_left(moving, start):bisect.bisect_left(moving, end)]
        if not inside:
            raise BenchError(f"no select moved at the probe step at {start * 1e9:.3f} ns")
        if inside[-1] > end - (end - start) / 8:
            raise BenchError(f"the selects did not settle after the probe step at {start * 1e9:.3f} ns")
        found.append((inside[0] - start, inside[-1] - start))
    if moving and moving[0] < switches[0]:
        raise BenchError("a select moved ahead of the probe steps")
    return found


# tables

def table_figures(delays):
    if len(delays) < 2:
        raise BenchError("a delay table needs two codes")
    steps = [b - a for a, b in zip(delays, delays[1:])]
    return {"range_ps": delays[-1] - delays[0], "max_step_ps": max(steps), "min_step_ps": min(steps),
            "backward_steps": sum(1 for step in steps if step < 0)}


def spot_error(rise, fall, spots):
    # largest difference between the stepped tables and the per-code runs, both edges
    if not spots or len(fall) != len(rise):
        raise BenchError("the spot comparison needs spot codes and two tables of one length")
    worst = 0.0
    for code, (spot_rise, spot_fall) in spots.items():
        if not 0 <= code < len(rise):
            raise BenchError(f"spot code {code} is not in the tables")
        worst = max(worst, abs(rise[code] - spot_rise), abs(fall[code] - spot_fall))
    return worst


def interpolator(points):
    # straight lines between measured codes, flat beyond them
    points = sorted(points)
    codes = [code for code, _ in points]
    if len(set(codes)) != len(codes) or len(codes) < 2:
        raise BenchError("an estimate needs two distinct codes")

    def estimate(code):
        index = bisect.bisect_right(codes, code)
        if index == 0:
            return points[0][1]
        if index == len(codes):
            return points[-1][1]
        (low, low_value), (high, high_value) = points[index - 1], points[index]
        return low_value + (high_value - low_value) * (code - low) / (high - low)
    return estimate


def write_table(path, delays):
    path.write_text("code ps\n" + "".join(f"{code} {delay:.4f}\n" for code, delay in enumerate(delays)))


# runs

def run_deck(runner, name, codes, edges, timed, firsts, switches, stop):
    body = (ROOT / "benches" / "delay_sweep.sp").read_text()
    text = sources_text(runner.vdd, codes, edges, switches, stop)
    folder, _ = runner.deck(name, body, {"sweep_sources.spice": text})
    return segment_delays(read_wave(folder / "wave.txt"), runner.vdd, timed, firsts, len(edges))


def run_spot(runner, code):
    probes = SPOTS[code]
    edges, timed, firsts, switches, stop = spot_plan(code, probes)
    result = run_deck(runner, f"delay_spot_{code}", [code] + probes, edges, timed, firsts, switches, stop)
    steps = zip([code] + probes, probes)
    result["latencies"] = list(zip([step_kind(*step) for step in steps], probe_latencies(result, switches, stop)))
    return result


def segment_codes():
    size = CODES // SEGMENTS
    return [list(range(first, first + size)) for first in range(0, CODES, size)]


def check_spots(spots):
    # A code that starts a segment sees the same stimulus in both runs and cannot differ.
    starts = {codes[0] for codes in segment_codes()}
    for code in spots:
        if not 0 <= code < CODES:
            raise BenchError(f"spot code {code} is not in the tables")
        if code in starts:
            raise BenchError(f"spot code {code} starts a segment")


def run_all(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def spot_timing(spots):
    after = {sense: [(code, result["out"][sense][0]) for code, result in spots.items()] for sense in (1, -1)}
    before = {sense: [(code, result["into"][sense][0]) for code, result in spots.items()] for sense in (1, -1)}
    return Timing(after, before, [pair for result in spots.values() for pair in result["latencies"]])


def sweep(runner):
    check_spots(SPOTS)
    spots = dict(zip(SPOTS, run_all([lambda code=code: run_spot(runner, code) for code in SPOTS])))
    for code, result in spots.items():
        say(f"{runner.corner} spot code {code}: rising {result['rise'][0]:.2f} ps, falling {result['fall'][0]:.2f} ps")
    timing = spot_timing(spots)
    for name, (first, settle) in (("fine", timing.fine), ("coarse", timing.kinds["coarse"])):
        say(f"{runner.corner} {name} code steps move the selects {first * 1e12:.0f} to {settle * 1e12:.0f} ps after the step")

    segments = segment_codes()
    plans = [plan(codes, timing) for codes in segments]
    for codes, (edges, _, _, _, stop) in zip(segments, plans):
        say(f"{runner.corner} segment from code {codes[0]}: {len(edges)} strobe edges, {stop * 1e9:.1f} ns")
    results = run_all([lambda codes=codes, steps=steps: run_deck(runner, f"delay_sweep_{codes[0]}", codes, *steps)
                       for codes, steps in zip(segments, plans)])

    rise = [value for result in results for value in result["rise"]]
    fall = [value for result in results for value in result["fall"]]
    gaps = [gap for result in results for gap in result["gaps"]]
    write_table(runner.top / "delay.txt", rise)
    write_table(runner.top / "delay_fall.txt", fall)
    say(f"{runner.corner} delay tables written to {runner.top}")

    out = {"delay_code0_ps": rise[0], "delay_fall_code0_ps": fall[0]}
    for prefix, delays in (("delay", rise), ("delay_fall", fall)):
        for key, value in table_figures(delays).items():
            out[f"{prefix}_{key}"] = value
    out["spot_error_ps"] = spot_error(rise, fall, {code: (result["rise"][0], result["fall"][0])
                                                   for code, result in spots.items()})
    out["select_lead_ps"] = min(lead for lead, _ in gaps) * 1e12
    out["select_margin_ps"] = min(margin for _, margin in gaps) * 1e12
    return out
