# Delay sweep arithmetic

import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sim"))
import sweep  # noqa: E402
from harness import case, expect, near, raises, finish  # noqa: E402

VDD = 1.8
STEP = 1e-12


# synthetic waveforms

def ramp(time, centre, width, low, high, rising):
    share = min(max((time - centre) / width + 0.5, 0.0), 1.0)
    return low + (high - low) * (share if rising else 1.0 - share)


def square(time, centres, width, low, high, first_rising):
    # level after the edges so far, each edge a straight ramp centred on its time
    value = high if not first_rising else low
    for index, centre in enumerate(centres):
        rising = first_rising == (index % 2 == 0)
        if time < centre - width:
            break
        value = ramp(time, centre, width, low, high, rising)
    return value


def make_wave(strobe, rise_ps, fall_ps, input_ps=300.0, busy=(), clkb_opposite=True, extra_clk=None, stop=None):
    # strobe edge k falls on even k; clk follows its sense and clkb the opposite one
    output_edges = [time + (fall_ps if index % 2 == 0 else rise_ps) * 1e-12 for index, time in enumerate(strobe)]
    clk_edges = list(output_edges)
    if extra_clk is not None:
        clk_edges = sorted(clk_edges + [extra_clk, extra_clk + 50e-12])
    input_edges = [time + input_ps * 1e-12 for time in strobe]
    stop = stop or strobe[-1] + 3e-9
    count = int(round(stop / STEP))
    rows = []
    for index in range(count + 1):
        time = index * STEP
        moving = sum(1 for start, end in busy if start <= time <= end)
        rows.append((time, square(time, strobe, 100e-12, -0.5, 0.5, False),
                     square(time, clk_edges, 40e-12, 0.0, VDD, False),
                     square(time, output_edges, 40e-12, 0.0, VDD, clkb_opposite),
                     square(time, input_edges, 40e-12, 0.0, VDD, False),
                     square(time, [t + 20e-12 for t in input_edges], 40e-12, 0.0, VDD, False), moving))
    return {name: [row[column] for row in rows] for column, name in enumerate(sweep.WAVE_COLUMNS)}


# cases

def crossing_times():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    found = sweep.crossings(times, [0.0, 1.0, 2.0, 1.0, 0.0], 1.5)
    expect(found == [(1.5, 1), (2.5, -1)], f"{found}")
    found = sweep.crossings(times, [2.0, 1.0, 0.0, 1.0, 2.0], 0.5)
    expect(found == [(1.5, -1), (2.5, 1)], f"{found}")
    expect(sweep.crossings(times, [0.0] * 5, 0.5) == [], "flat line crosses")


def known_delays():
    # code 0 on edges 0 to 3 leaves clk at 4.6 ns, and code 1 on edges 4 and 5 reaches e at 5.3 ns
    strobe = [0.1e-9 + index * 1e-9 for index in range(6)]
    wave = make_wave(strobe, 1500.0, 1450.0, input_ps=1200.0, busy=[(4.8e-9, 5.0e-9)])
    result = sweep.segment_delays(wave, VDD, [2, 4], [0, 4], 6)
    expect(len(result["rise"]) == 2 and len(result["fall"]) == 2, "two codes")
    for value in result["rise"]:
        near(value, 1500.0, 0.01, "rising delay")
    for value in result["fall"]:
        near(value, 1450.0, 0.01, "falling delay")
    lead, margin = result["gaps"][0]
    near(lead, 0.2e-9, 2e-12, "lead")
    near(margin, 0.3e-9, 2e-12, "margin")
    near(result["after"][1], 1.5e-9, 1e-15, "last edge out of clk")
    near(result["before"][1], 1.2e-9, 1e-15, "first edge into e")


def swapped_delays():
    # the falling table must not take the rising delays, nor the reverse, in either pair order
    strobe = [0.1e-9 + index * 1e-9 for index in range(4)]
    for first in (1, 2):
        result = sweep.segment_delays(make_wave(strobe, 1200.0, 1800.0, input_ps=900.0), VDD, [first], [0], 4)
        near(result["rise"][0], 1200.0, 0.01, f"rising delay, pair from edge {first}")
        near(result["fall"][0], 1800.0, 0.01, f"falling delay, pair from edge {first}")
        result = sweep.segment_delays(make_wave(strobe, 1800.0, 1200.0, input_ps=900.0), VDD, [first], [0], 4)
        near(result["rise"][0], 1800.0, 0.01, f"rising delay, pair from edge {first}")
        near(result["fall"][0], 1200.0, 0.01, f"falling delay, pair from edge {first}")
        near(result["out"][1][0], 1.8e-9, 1e-14, f"rising edge out of clk, pair from edge {first}")
        near(result["out"][-1][0], 1.2e-9, 1e-14, f"falling edge out of clk, pair from edge {first}")
        near(result["into"][-1][0], 0.9e-9, 1e-14, f"falling edge into e, pair from edge {first}")


def pair_order():
    # a rising-first pair takes the falling delay from the edge after its rising one
    strobe = [0.1e-9 + index * 1e-9 for index in range(5)]
    wave = make_wave(strobe, 700.0, 400.0, input_ps=200.0)
    result = sweep.segment_delays(wave, VDD, [3], [0], 5)
    near(result["rise"][0], 700.0, 0.01, "rising delay from edge 3")
    near(result["fall"][0], 400.0, 0.01, "falling delay from edge 4")
    near(result["after"][0], 0.4e-9, 1e-15, "pair leaves clkb on edge 4")
    near(result["before"][0], 0.2e-9, 1e-15, "pair enters e on edge 3")
    expect(raises(lambda: sweep.segment_delays(wave, VDD, [4], [0], 5), "outside"), "pair beyond the last edge accepted")
    expect(raises(lambda: sweep.segment_delays(wave, VDD, [-1], [0], 5), "outside"), "pair before the first edge accepted")


def window_check():
    # code 0 leaves clk at 3.6 ns and code 1 reaches e at 4.3 ns
    strobe = [0.1e-9 + index * 1e-9 for index in range(6)]
    good = make_wave(strobe, 500.0, 450.0, input_ps=200.0, busy=[(3.7e-9, 4.1e-9)])
    result = sweep.segment_delays(good, VDD, [2, 4], [0, 4], 6)
    near(result["gaps"][0][0], 3.7e-9 - 3.6e-9, 2e-12, "lead after code 0 left clk")
    near(result["gaps"][0][1], 4.3e-9 - 4.1e-9, 2e-12, "margin before code 1 reached e")
    late = make_wave(strobe, 500.0, 450.0, input_ps=200.0, busy=[(3.7e-9, 4.35e-9)])
    expect(raises(lambda: sweep.segment_delays(late, VDD, [2, 4], [0, 4], 6), "moved"), "select still moving at e accepted")
    early = make_wave(strobe, 500.0, 450.0, input_ps=200.0, busy=[(3.5e-9, 4.0e-9)])
    expect(raises(lambda: sweep.segment_delays(early, VDD, [2, 4], [0, 4], 6), "moved"), "select moving before clk accepted")
    still = make_wave(strobe, 500.0, 450.0, input_ps=200.0, busy=[])
    expect(raises(lambda: sweep.segment_delays(still, VDD, [2, 4], [0, 4], 6), "no select"), "code step without a select accepted")


def edge_counts():
    strobe = [0.1e-9 + index * 1e-9 for index in range(4)]
    extra = make_wave(strobe, 500.0, 450.0, input_ps=200.0, extra_clk=3.0e-9)
    expect(raises(lambda: sweep.segment_delays(extra, VDD, [2], [0], 4), "clk has 6 edges"), "extra clk edges accepted")
    short = make_wave(strobe, 500.0, 450.0, input_ps=200.0, stop=3.4e-9)
    expect(raises(lambda: sweep.segment_delays(short, VDD, [2], [0], 4), "edges for the strobe"), "lost clk edge accepted")
    sense = make_wave(strobe, 500.0, 450.0, input_ps=200.0, clkb_opposite=False)
    expect(raises(lambda: sweep.segment_delays(sense, VDD, [2], [0], 4), "wrong sense"), "clkb in phase with clk accepted")
    wave = make_wave(strobe, 500.0, 450.0, input_ps=200.0)
    expect(raises(lambda: sweep.segment_delays(wave, VDD, [4], [0], 6), "strobe has 4 edges"), "strobe count unchecked")


def figures_known():
    figures = sweep.table_figures([10.0, 16.0, 20.0, 19.0, 30.0])
    near(figures["range_ps"], 20.0, 1e-12, "range")
    near(figures["max_step_ps"], 11.0, 1e-12, "largest step")
    near(figures["min_step_ps"], -1.0, 1e-12, "smallest step")
    expect(figures["backward_steps"] == 1, f"{figures['backward_steps']} backward steps")
    figures = sweep.table_figures([30.0, 19.0, 20.0, 16.0, 10.0])
    near(figures["range_ps"], -20.0, 1e-12, "falling range")
    near(figures["max_step_ps"], 1.0, 1e-12, "largest step of a falling table")
    expect(figures["backward_steps"] == 3, f"{figures['backward_steps']} backward steps")
    ramp256 = [6.25 * code for code in range(256)]
    figures = sweep.table_figures(ramp256)
    near(figures["range_ps"], 6.25 * 255, 1e-9, "256-code range")
    expect(figures["backward_steps"] == 0, "straight table has no backward step")
    expect(raises(lambda: sweep.table_figures([1.0])), "one-code table accepted")


def spot_known():
    rise, fall = [100.0 + code for code in range(256)], [90.0 + code for code in range(256)]
    near(sweep.spot_error(rise, fall, {0: (100.05, 90.0), 255: (355.0, 344.9)}), 0.1, 1e-9, "falling worse")
    near(sweep.spot_error(rise, fall, {0: (100.3, 90.0), 255: (355.0, 344.9)}), 0.3, 1e-9, "rising worse")
    near(sweep.spot_error(rise, fall, {7: (106.8, 97.0)}), 0.2, 1e-9, "below the table")
    expect(raises(lambda: sweep.spot_error(rise, fall, {256: (1.0, 1.0)})), "code beyond the table accepted")
    expect(raises(lambda: sweep.spot_error(rise, fall, {})), "no spot code accepted")
    expect(raises(lambda: sweep.spot_error(rise, fall[:-1], {0: (100.0, 90.0)})), "tables of two lengths accepted")


def estimate_known():
    estimate = sweep.interpolator([(255, 3.0), (0, 1.0), (128, 2.0)])
    near(estimate(64), 1.5, 1e-12, "between 0 and 128")
    near(estimate(191.5), 2.5, 1e-12, "between 128 and 255")
    near(estimate(300), 3.0, 1e-12, "flat beyond")
    expect(raises(lambda: sweep.interpolator([(1, 1.0), (1, 2.0)])), "one code twice accepted")


def timing_model():
    # 1 ns delay plus 10 ps a code out of clk, and 0.6 ns plus 40 ps a tap pair into e and o
    after = [(0, 1.0e-9), (255, 1.0e-9 + 255 * 10e-12)]
    before = [(0, 0.6e-9), (255, 0.6e-9 + 31 * 40e-12)]
    latencies = [((5, 6, 0), (100e-12, 250e-12)), ((5, 6, 0), (120e-12, 260e-12)), ((0, 1, 1), (50e-12, 90e-12)),
                 ("coarse", (80e-12, 700e-12)), (None, (10e-12, 2e-9))]
    timing = sweep.Timing(both(after), both(before), latencies)
    near(timing.before(7, 1), 0.6e-9, 1e-18, "one value a tap pair")
    expect(timing.latency(7, 8) == (80e-12, 700e-12 + sweep.COARSE_MARGIN), "coarse step")
    expect(timing.latency(5, 6) == (100e-12, 260e-12), "widest of one kind")
    expect(timing.latency(8, 9) == (50e-12, 90e-12), "fine step with dly3 set")
    expect(timing.latency(6, 7) == (50e-12, 260e-12), "unprobed kind takes every fine step's span")
    codes = list(range(5, 11))
    edges, timed, firsts, switches, stop = sweep.plan(codes, timing)
    # Code 5 gets three edges ahead of its own, so every pair starts on a rising edge, and fine
    # steps fit in the 1 UI gap. Code 7 keeps toggling for two more edges (its delay is 1.07 ns),
    # the strobe pauses, and code 8 gets two edges ahead of its own.
    expect(len(edges) == 3 + 2 * 6 + 2 + 2 + 2, f"{len(edges)} edges")
    expect(timed == [3, 5, 7, 13, 15, 17], f"timed edges {timed}")
    expect(firsts == [0, 5, 7, 11, 15, 17], f"first edges {firsts}")
    pause = 0.62e-9 + sweep.COARSE_MARGIN + 2 * sweep.SLACK - (1e-9 + 0.64e-9 - 1.07e-9)
    near(edges[11] - edges[10], 1e-9 + pause, 1e-15, "pause before code 8")
    expect(all(abs(b - a - 1e-9) < 1e-15 for a, b in zip(edges[:11], edges[1:11])), "steady edges up to the pause")
    for n, switch in enumerate(switches, start=1):
        done = edges[firsts[n] - 1] + timing.after(codes[n - 1], -1)
        due = edges[firsts[n]] + timing.before(codes[n], 1)
        low, high = timing.latency(codes[n - 1], codes[n])
        near(switch + low - done, sweep.SLACK, 1e-15, f"step {n} just after the last edge")
        expect(due - switch - high >= sweep.SLACK - 1e-15, f"step {n} settled ahead of the next edge")
    expect(len(edges) - 1 - (timed[-1] + 1) == 2, "two edges follow the last code")
    near(stop, edges[-1] + timing.after(10, -1) + sweep.FLUSH, 1e-15, "stop after the last edge")
    for delay, count in ((0.5e-9, 2), (1.07e-9, 2), (2.01e-9, 2), (2.75e-9, 2), (2.85e-9, 4), (3.9e-9, 4), (4.0e-9, 4)):
        expect(sweep.guard_edges(delay) == count, f"{sweep.guard_edges(delay)} guard edges for {delay * 1e9} ns")
    expect(raises(lambda: sweep.Timing(both(after), both(before), latencies[:3])), "timing without a coarse step accepted")
    expect(raises(lambda: sweep.Timing({1: after}, both(before), latencies), "rising and falling"),
           "timing without falling edges accepted")


def both(points):
    return {1: points, -1: points}


def check_steps(timing, codes, edges, timed, firsts, switches):
    # Every step starts once the old code's last edge is out, after its guard edges where the
    # new code has warm-up edges, and settles before the new code's first edge.
    for n, switch in enumerate(switches, start=1):
        last = firsts[n] - 1 if timed[n] - firsts[n] == sweep.WARMUP_EDGES else timed[n - 1] + 1
        done = edges[last] + timing.after(codes[n - 1], sweep.edge_sense(last))
        due = edges[firsts[n]] + timing.before(codes[n], sweep.edge_sense(firsts[n]))
        low, high = timing.latency(codes[n - 1], codes[n])
        near(switch + low - done, sweep.SLACK, 1e-15, f"step {n} just after the last edge")
        expect(due - switch - high >= sweep.SLACK - 1e-15, f"step {n} settled ahead of the next code")


def idle_edges():
    # 1.5 ns out of clk and 0.6 ns into e and o leave a 0.1 ns gap, so a fine step of 160 ps
    # steps while one idle edge passes, and the coarse step 7 to 8 pauses the strobe
    after = [(0, 1.5e-9), (255, 1.5e-9)]
    before = [(0, 0.6e-9), (255, 0.6e-9)]
    latencies = [((5, 6, 0), (100e-12, 260e-12)), ((0, 1, 1), (100e-12, 260e-12)), ("coarse", (80e-12, 700e-12)),
                 (None, (10e-12, 2e-9))]
    timing = sweep.Timing(both(after), both(before), latencies)
    codes = [5, 6, 7, 8, 9]
    edges, timed, firsts, switches, stop = sweep.plan(codes, timing)
    expect(len(edges) == 22, f"{len(edges)} edges")
    expect(timed == [3, 6, 9, 15, 18], f"timed edges {timed}")
    expect(firsts == [0, 6, 9, 13, 18], f"first edges {firsts}")
    senses = [sweep.edge_sense(index) for index in timed]
    expect(senses == [1, -1, 1, 1, -1], f"timed pairs start on {senses}")
    expect(all(abs(b - a - 1e-9) < 1e-15 for a, b in zip(edges[:12], edges[1:13])), "the strobe paused at a fine step")
    expect(edges[13] - edges[12] > 1e-9 + 1e-15, "no pause at the coarse step")
    check_steps(timing, codes, edges, timed, firsts, switches)

    # a coarse step after a code timed falling edge first gets one more guard edge
    codes = [6, 7, 8]
    edges, timed, firsts, switches, stop = sweep.plan(codes, timing)
    expect(len(edges) == 17 and timed == [3, 6, 13] and firsts == [0, 6, 11], f"{len(edges)} edges, timed {timed}, first {firsts}")
    expect(edges[11] - edges[10] > 1e-9 + 1e-15, "the pause is not after edge 10")
    expect(sweep.edge_sense(10) == -1, "the guard edges end on a rising edge")
    check_steps(timing, codes, edges, timed, firsts, switches)

    # a step of 1.2 ns needs an idle pair, which keeps the phase, and 2.3 ns pauses the strobe
    pair = sweep.Timing(both(after), both(before), [((5, 6, 0), (100e-12, 1.2e-9))] + latencies[1:])
    edges, timed, firsts, switches, _ = sweep.plan([5, 6], pair)
    expect(timed == [3, 7] and firsts == [0, 7] and len(edges) == 11, f"idle pair: timed {timed}, first {firsts}")
    check_steps(pair, [5, 6], edges, timed, firsts, switches)
    slow = sweep.Timing(both(after), both(before), [((5, 6, 0), (100e-12, 2.3e-9))] + latencies[1:])
    edges, timed, _, _, _ = sweep.plan([5, 6], slow)
    expect(edges[7] - edges[6] > 1e-9 + 1e-15 and timed[1] == 9, "a step longer than the idle pair allows did not pause the strobe")


def edge_senses():
    # The plan must take the delay of the edge that is really last. Rising edges leave clk
    # 40 ps later than falling ones, and the reverse, each read at the right step.
    before = both([(0, 0.6e-9), (255, 0.6e-9)])
    latencies = [((5, 6, 0), (100e-12, 260e-12)), ((6, 7, 0), (100e-12, 260e-12)), ("coarse", (80e-12, 700e-12))]
    for rising, falling in ((1.54e-9, 1.5e-9), (1.5e-9, 1.54e-9)):
        timing = sweep.Timing({1: [(0, rising), (255, rising)], -1: [(0, falling), (255, falling)]}, before, latencies)
        codes = [5, 6, 7, 8]
        edges, timed, firsts, switches, stop = sweep.plan(codes, timing)
        expect(timed == [3, 6, 9, 15], f"timed edges {timed} with {rising * 1e9} ns rising")
        near(switches[0] - edges[4], falling + sweep.SLACK - 100e-12, 1e-15, "step after a falling last edge")
        near(switches[1] - edges[7], rising + sweep.SLACK - 100e-12, 1e-15, "step after a rising last edge")
        near(stop - edges[-1], falling + sweep.FLUSH, 1e-15, "stop after the last falling edge")
        check_steps(timing, codes, edges, timed, firsts, switches)


def code_value(line, time):
    # evaluate a code bit's behavioural source at a time: linear between its table's points
    if "pwl(" not in line:
        return float(line.split("v = ", 1)[1])
    head, table = line.split("pwl(time, ", 1)
    numbers = [float(x) for x in table.rstrip(")").split(",")]
    points = list(zip(numbers[0::2], numbers[1::2]))
    expect(all(b[0] > a[0] for a, b in zip(points, points[1:])), f"times not rising in {head}")
    # as ngspice does, the first and last segments carry on beyond the table
    if time <= points[1][0]:
        (t0, v0), (t1, v1) = points[0], points[1]
    elif time >= points[-2][0]:
        (t0, v0), (t1, v1) = points[-2], points[-1]
    else:
        (t0, v0), (t1, v1) = next(pair for pair in zip(points, points[1:]) if pair[0][0] <= time <= pair[1][0])
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def code_sources():
    lines = sweep.code_lines(1.8, [7, 8], [2e-9])
    sources = {line.split()[0]: line for line in lines}
    expect(sorted(sources) == [f"Bd{bit}" for bit in range(8)], f"sources {sorted(sources)}")
    expect(all(line.startswith("Bd") for line in lines), "a code bit is a PWL source, whose corners are breakpoints")
    expect(sources["Bd7"] == "Bd7 dsrc7 0 v = 0", f"a bit that never changes: {sources['Bd7']}")
    for name, before, after in (("Bd0", 1.8, 0.0), ("Bd3", 0.0, 1.8), ("Bd7", 0.0, 0.0)):
        near(code_value(sources[name], 1.99e-9), before, 1e-12, f"{name} before the step")
        near(code_value(sources[name], 2.05e-9), (before + after) / 2, 1e-12, f"{name} halfway up the ramp")
        near(code_value(sources[name], 2.11e-9), after, 1e-12, f"{name} after the step")
        near(code_value(sources[name], 1e-6), after, 1e-12, f"{name} long after the step")
    lines = sweep.code_lines(1.8, [1, 2, 1], [2e-9, 3e-9])
    near(code_value(lines[0], 3.2e-9), 1.8, 1e-12, "bit 0 back high after two steps")
    expect(raises(lambda: sweep.code_lines(1.8, [1, 2, 3], [2e-9, 2.05e-9])), "overlapping steps accepted")
    expect(raises(lambda: sweep.code_lines(1.8, [1, 2], [])), "missing step accepted")
    expect(raises(lambda: sweep.code_lines(1.8, [1, 2], [0.0])), "step at the start accepted")
    text = sweep.sources_text(1.8, [7, 8], [0.1e-9, 1.1e-9], [2e-9], 4e-9)
    end = [line for line in text.splitlines() if line.startswith("Vend ")]
    expect(len(end) == 1, "no breakpoint source before the stop")
    points = [float(x) for x in end[0][end[0].index("(") + 1:end[0].index(")")].split()]
    near(points[2], 4e-9 - 5e-12, 1e-18, "breakpoint 5 ps before the stop")
    near(points[4], 4e-9, 1e-18, "breakpoint source ends at the stop")
    expect(".param tstop=4e-09" in text, "stop time")


def strobe_sources():
    lines = sweep.strobe_lines(1.8, [0.1e-9, 1.1e-9])
    true_side = [float(x) for x in lines[0][lines[0].index("(") + 1:lines[0].index(")")].split()]
    expect(true_side[:2] == [0.0, 1.8], "DQS_t starts high")
    near(true_side[2], 0.025e-9, 1e-18, "first edge starts 75 ps early")
    expect(true_side[5] == 0.95 and true_side[-1] == 1.8, "falls first, ends high")
    complement = [float(x) for x in lines[1][lines[1].index("(") + 1:lines[1].index(")")].split()]
    for a, b in zip(true_side[1::2], complement[1::2]):
        near(a + b, 1.8 + 0.95, 1e-9, "pair sums to a constant")


def probe_known():
    result = {"moving": [1e-9, 5.2e-9, 5.4e-9, 6.1e-9, 6.3e-9], "end": 2e-9}
    found = sweep.probe_latencies(result, [5e-9, 6e-9], 7e-9)
    expect(len(found) == 2, f"{found}")
    for (low, high), (want_low, want_high) in zip(found, [(0.2e-9, 0.4e-9), (0.1e-9, 0.3e-9)]):
        near(low, want_low, 1e-18, "first move")
        near(high, want_high, 1e-18, "settled")
    silent = {"moving": [1e-9, 5.2e-9], "end": 2e-9}
    expect(raises(lambda: sweep.probe_latencies(silent, [5e-9, 6e-9], 7e-9), "no select"), "silent probe accepted")
    late = {"moving": [5.2e-9, 5.95e-9, 6.1e-9], "end": 2e-9}
    expect(raises(lambda: sweep.probe_latencies(late, [5e-9, 6e-9], 7e-9), "settle"), "unsettled probe accepted")
    early = {"moving": [4.5e-9, 5.2e-9], "end": 2e-9}
    expect(raises(lambda: sweep.probe_latencies(early, [5e-9], 6e-9), "ahead"), "select moving early accepted")
    expect(sweep.step_kind(7, 8) == "coarse" and sweep.step_kind(9, 10) == (1, 2, 1), "step kinds")
    edges, timed, firsts, switches, stop = sweep.spot_plan(6, [7, 8, 9])
    expect(len(edges) == 7 and timed == [3] and firsts == [0], "spot edges")
    steps = [b - a for a, b in zip(switches, switches[1:] + [stop])]
    near(switches[0] - edges[-1], sweep.spot_tail(6), 1e-18, "first probe after the tail")
    for got, want in zip(steps, [sweep.PROBE_TIME["fine"], sweep.PROBE_TIME["coarse"], sweep.PROBE_TIME["fine"]]):
        near(got, want, 1e-18, "probe spacing")
    edges, timed, firsts, switches, stop = sweep.spot_plan(255, [247, 248])
    near(switches[1] - switches[0], sweep.PROBE_TIME[None], 1e-18, "time to get to 247")
    expect(sweep.step_kind(255, 247) is None, "a step down is no segment step")


def quiet_spots():
    # code 7 keeps two edges after its timed pair and code 200 four, and both stop at the tail
    near(sweep.spot_tail(0), 2.1e-9, 1e-18, "tail at code 0")
    near(sweep.spot_tail(255), 4.5e-9, 1e-18, "tail at code 255")
    near(sweep.spot_tail(100), 2.1e-9 + 2.4e-9 * 100 / 255, 1e-18, "tail between the ends")
    edges, timed, firsts, switches, stop = sweep.spot_plan(7, [])
    expect(len(edges) == 7 and timed == [3] and firsts == [0] and switches == [], f"{len(edges)} edges at code 7")
    near(stop - edges[-1], sweep.spot_tail(7), 1e-18, "code 7 stops at its tail")
    expect(stop < 9e-9, f"code 7 still runs to {stop * 1e9:.2f} ns")
    edges, timed, firsts, switches, stop = sweep.spot_plan(200, [])
    expect(len(edges) == 9 and switches == [], f"{len(edges)} edges at code 200")
    near(stop - edges[-1], sweep.spot_tail(200), 1e-18, "code 200 stops at its tail")
    edges, timed, firsts, switches, stop = sweep.spot_plan(255, [247, 248])
    expect(len(edges) == 9, f"{len(edges)} edges at code 255")
    near(switches[0] - edges[-1], 4.5e-9, 1e-18, "probes of code 255 after 4.5 ns")


def spot_codes():
    starts = [codes[0] for codes in sweep.segment_codes()]
    expect(starts == [0, 64, 128, 192], f"segments start at {starts}")
    every = [code for codes in sweep.segment_codes() for code in codes]
    expect(every == list(range(256)), "segments do not hold every code once")
    sweep.check_spots(sweep.SPOTS)
    expect(not set(sweep.SPOTS) & set(starts), f"spot codes {sorted(sweep.SPOTS)} include a segment start")
    for start in starts:
        expect(raises(lambda: sweep.check_spots({7: [], start: [], 255: []}), "starts a segment"),
               f"spot code {start} accepted")
    expect(raises(lambda: sweep.check_spots({7: [], 256: []}), "not in the tables"), "spot code 256 accepted")
    expect(raises(lambda: sweep.check_spots({-1: []}), "not in the tables"), "spot code -1 accepted")


def probe_cover():
    # the probes must time every fine step of both tap parities and the longest adder ripples
    steps = [step for code, probes in sweep.SPOTS.items() for step in zip([code] + probes, probes)]
    kinds = {sweep.step_kind(*step) for step in steps}
    fine = {(fine, fine + 1, parity) for fine in range(7) for parity in (0, 1)}
    expect(fine <= kinds, f"fine steps not probed: {sorted(fine - kinds)}")
    expect({(119, 120), (247, 248)} <= set(steps), "the steps from 119 and 247 are not probed")
    coarse = [step for step in steps if sweep.step_kind(*step) == "coarse"]
    expect(all(a // 64 == b // 64 for a, b in coarse), f"a coarse probe crosses a segment: {coarse}")


def deck_selects():
    # every enable gate of tapmux and every unit select of interp is watched by the deck
    root = pathlib.Path(__file__).resolve().parent.parent
    deck = (root / "benches" / "delay_sweep.sp").read_text()
    watched = set()
    for line in deck.splitlines():
        if line.startswith("set selects = ("):
            watched.update(word for word in line[line.index("(") + 1:line.rindex(")")].split() if word != "$selects")
    gates = set()
    for line in (root / "cells" / "tapmux.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0][:4] in ("XNee", "XPee", "XNeo", "XPeo") and fields[2] not in ("VDD", "VSS"):
            gates.add("xmux." + fields[2])
    expect(len(gates) >= 34, f"only {len(gates)} tapmux enable nets found")
    missing = gates - watched
    expect(not missing, f"tapmux selects not watched: {sorted(missing)}")
    units = {f"s{i}" for i in range(8)} | {f"xpi.sb{i}" for i in range(8)}
    expect(units <= watched, f"interp selects not watched: {sorted(units - watched)}")


def wave_inputs():
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "wave.txt"
        expect(raises(lambda: sweep.read_wave(path), "missing"), "missing file accepted")
        header = " ".join(sweep.WAVE_COLUMNS) + "\n"
        path.write_text(header + "0 1 2 3 4 5 6\n1e-12 1 2 3 4 5 6\n")
        expect(sweep.read_wave(path)["busy"] == [6.0, 6.0], "two rows read")
        path.write_text(header + "0 1 2 3 4 5 6\n1e-12 1 2 x 4 5 6\n")
        expect(raises(lambda: sweep.read_wave(path), "cannot read"), "garbled value accepted")
        path.write_text(header + "0 1 2 3 4 5 6\n1e-12 1 2 3 4 5\n")
        expect(raises(lambda: sweep.read_wave(path), "cannot read"), "short row accepted")
        path.write_text("time vd v(clk)\n0 1 2\n")
        expect(raises(lambda: sweep.read_wave(path), "columns"), "other columns accepted")
        path.write_text(header + "1e-12 1 2 3 4 5 6\n1e-12 1 2 3 4 5 6\n")
        expect(raises(lambda: sweep.read_wave(path), "time scale"), "no time span accepted")
        path.write_text(header + "0 1 2 3 4 5 6\n2e-12 1 2 3 4 5 6\n1e-12 1 2 3 4 5 6\n")
        expect(raises(lambda: sweep.read_wave(path), "time scale"), "time running back accepted")


for name, function in [("crossing times", crossing_times), ("known delays", known_delays),
                       ("rising and falling kept apart", swapped_delays), ("rising-first pairs", pair_order),
                       ("select windows", window_check),
                       ("edge counts", edge_counts), ("table figures", figures_known),
                       ("spot comparison", spot_known), ("delay estimate", estimate_known),
                       ("code step timing", timing_model), ("idle edges at slow steps", idle_edges),
                       ("edge senses in the plan", edge_senses),
                       ("code sources", code_sources),
                       ("strobe sources", strobe_sources), ("probe latency", probe_known),
                       ("quiet spot runs", quiet_spots), ("spot codes inside segments", spot_codes),
                       ("probes cover the segment steps", probe_cover),
                       ("deck watches every select", deck_selects),
                       ("waveform inputs", wave_inputs)]:
    case(name, function)

finish()
