# Interpolator step arithmetic

import bisect
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sim"))
import interp_steps  # noqa: E402
from harness import case, expect, near, raises, finish  # noqa: E402

VDD = 1.8
GRID = 4e-12
PERIOD = 3e-9
RAMP = 40e-12
PERIODS = interp_steps.PERIODS * len(interp_steps.ORDERS)
STOP = PERIODS * PERIOD
STRAIGHT = [700.0 + 5.0 * weight for weight in range(9)]


# synthetic waveforms in the deck's schedule

def early_edges():
    # one rising and one falling edge of the early tap a period, 1 ns apart
    return [period * PERIOD + offset for period in range(PERIODS) for offset in (0.5e-9, 1.5e-9)]


def level(time, edges, first_rising):
    # straight ramps centred on the edge times, the level held between them
    index = bisect.bisect_right(edges, time + RAMP / 2)
    if index == 0:
        return 0.0 if first_rising else VDD
    centre = edges[index - 1]
    rising = first_rising == ((index - 1) % 2 == 0)
    share = min(max((time - centre) / RAMP + 0.5, 0.0), 1.0)
    return VDD * (share if rising else 1.0 - share)


def output_edges(early, orders):
    # delay tables in ps by weight for each tap pair order, the warm-up periods at weight 0
    edges = []
    for period in range(PERIODS):
        rising, falling = orders[period // interp_steps.PERIODS]
        weight = max(period % interp_steps.PERIODS - interp_steps.WARMUP_PERIODS, 0)
        edges += [early[2 * period] + rising[weight] * 1e-12, early[2 * period + 1] + falling[weight] * 1e-12]
    return edges


def busy_windows():
    # each select step 0.1 ns ahead of its period
    steps = [order * interp_steps.PERIODS + period for order in range(len(interp_steps.ORDERS))
             for period in range(2, interp_steps.PERIODS)]
    return [(period * PERIOD - 0.15e-9, period * PERIOD - 0.05e-9) for period in steps]


def write_wave(folder, clk=None, clkb=None, odd_clk=None, odd_clkb=None, tap_ps=40.0, tap_fall_ps=None,
               odd_tap_ps=None, busy=None, clkb_sense=False, drop_clk=False, extra_te=False, columns=None):
    # each table pair defaults to straight tables, the odd ones apart from the even ones
    straight_clk = (STRAIGHT, [710.0 + 5.0 * weight for weight in range(9)])
    straight_clkb = ([705.0 + 5.0 * weight for weight in range(9)], [715.0 + 5.0 * weight for weight in range(9)])
    early = early_edges()
    fall_ps = tap_ps if tap_fall_ps is None else tap_fall_ps
    half = len(early) // 2
    late = [time + (tap_ps if index % 2 == 0 else fall_ps) * 1e-12 for index, time in enumerate(early)]
    if odd_tap_ps is not None:
        late[half:] = [time + odd_tap_ps * 1e-12 for time in early[half:]]
    even_tap, odd_tap = early[:half] + late[half:], late[:half] + early[half:]
    clk_edges = output_edges(early, [clk or straight_clk, odd_clk or straight_clk])
    clkb_edges = output_edges(early, [clkb or straight_clkb, odd_clkb or straight_clkb])
    if drop_clk:
        clk_edges = clk_edges[:-1]
    if extra_te:
        even_tap = even_tap + [STOP - 0.2e-9]
    busy = busy_windows() if busy is None else busy
    names = columns or ["time"] + interp_steps.COLUMNS
    rows = [" ".join(names)]
    for index in range(int(round(STOP / GRID)) + 1):
        time = index * GRID
        moving = sum(1 for start, end in busy if start <= time <= end)
        values = [time, level(time, even_tap, True), level(time, odd_tap, True),
                  level(time, [t + 30e-12 for t in even_tap], True), level(time, [t + 30e-12 for t in odd_tap], True),
                  level(time, clk_edges, True), level(time, clkb_edges, clkb_sense), moving]
        rows.append(" ".join(f"{value:.12g}" for value in values[:len(names)]))
    path = pathlib.Path(folder) / interp_steps.WAVE
    path.write_text("\n".join(rows) + "\n")
    return path


def figures(**options):
    with tempfile.TemporaryDirectory() as folder:
        return interp_steps.figures_of_wave(write_wave(folder, **options), VDD)


# cases

def known_tables():
    # clk rises 700 + 5w and falls 710 + 5w ps after the early tap, clkb the same 5 ps later,
    # in both tap pair orders
    tables, out = figures()
    for prefix in ("even", "odd"):
        for weight in range(9):
            near(tables[f"{prefix}_clk_rise"][weight], 700.0 + 5.0 * weight, 0.01, f"{prefix} clk rising at {weight}")
            near(tables[f"{prefix}_clk_fall"][weight], 710.0 + 5.0 * weight, 0.01, f"{prefix} clk falling at {weight}")
            near(tables[f"{prefix}_clkb_fall"][weight], 705.0 + 5.0 * weight, 0.01, f"{prefix} clkb falling at {weight}")
            near(tables[f"{prefix}_clkb_rise"][weight], 715.0 + 5.0 * weight, 0.01, f"{prefix} clkb rising at {weight}")
        near(out[f"{prefix}_tap_rise_ps"], 40.0, 0.01, f"{prefix} rising tap")
        near(out[f"{prefix}_tap_fall_ps"], 40.0, 0.01, f"{prefix} falling tap")
        near(out[f"{prefix}_clk_rise_span_ps"], 40.0, 0.01, f"{prefix} span")
        near(out[f"{prefix}_clk_rise_weight0_ps"], 700.0, 0.01, f"{prefix} clk rising at weight 0")
    near(out["clk_max_step_ps"], 5.0, 0.01, "clk step")
    near(out["clkb_min_step_ps"], 5.0, 0.01, "clkb step")
    expect(out["clk_backward_steps"] == 0 and out["clkb_backward_steps"] == 0, "backward steps in a straight table")
    near(out["span_error_pct"], 0.0, 0.05, "span against the tap")
    near(out["select_lead_ps"], 3000.0 - 100.0 - 1500.0 - 715.0 - 5.0 * 7 - 50.0, 4.5, "lead after the outputs")
    near(out["select_margin_ps"], 100.0 - 50.0 + 500.0 + 30.0, 4.5, "margin before e")


def edges_apart():
    # rising and falling tables must not swap, nor clk and clkb, nor the two tap pair orders
    slow = [800.0 + 6.0 * weight for weight in range(9)]
    fast = [600.0 + 4.0 * weight for weight in range(9)]
    tables, _ = figures(clk=(slow, fast), clkb=(fast, slow), odd_clk=(fast, slow), odd_clkb=(slow, fast))
    near(tables["even_clk_rise"][8], 848.0, 0.01, "clk rising")
    near(tables["even_clk_fall"][8], 632.0, 0.01, "clk falling")
    near(tables["even_clkb_fall"][8], 632.0, 0.01, "clkb falling")
    near(tables["even_clkb_rise"][8], 848.0, 0.01, "clkb rising")
    near(tables["odd_clk_rise"][8], 632.0, 0.01, "odd clk rising")
    near(tables["odd_clkb_rise"][8], 632.0, 0.01, "odd clkb rising")
    tables, _ = figures(clk=(fast, slow), clkb=(slow, fast), odd_clk=(slow, fast), odd_clkb=(fast, slow))
    near(tables["even_clk_rise"][8], 632.0, 0.01, "clk rising, swapped")
    near(tables["even_clkb_rise"][8], 632.0, 0.01, "clkb rising, swapped")
    near(tables["odd_clk_rise"][8], 848.0, 0.01, "odd clk rising, swapped")


def worst_step_either_edge():
    # the larger step wins from either edge and either order, and backward steps add up
    jump = [700.0, 705.0, 712.0, 711.0, 716.0, 721.0, 726.0, 731.0, 736.0]
    fall = [710.0 + 5.0 * weight for weight in range(9)]
    for options, where in (({"clk": (jump, fall)}, "even rising"), ({"clk": (STRAIGHT, jump)}, "even falling"),
                           ({"odd_clk": (jump, fall)}, "odd rising"), ({"odd_clk": (STRAIGHT, jump)}, "odd falling")):
        _, out = figures(**options)
        near(out["clk_max_step_ps"], 7.0, 0.01, f"largest clk step on the {where} edge")
        expect(out["clk_backward_steps"] == 1, f"{out['clk_backward_steps']} backward steps on the {where} edge")
        near(out["clk_min_step_ps"], -1.0, 0.01, f"smallest clk step on the {where} edge")
        near(out["clkb_max_step_ps"], 5.0, 0.01, "clkb untouched")
        expect(out["clkb_backward_steps"] == 0, "clkb untouched")
    _, out = figures(clk=(jump, jump), odd_clk=(jump, fall))
    expect(out["clk_backward_steps"] == 3, f"{out['clk_backward_steps']} backward steps on three tables")
    _, out = figures(clkb=(jump, fall), odd_clkb=(jump, fall))
    expect(out["clkb_backward_steps"] == 2 and out["clk_backward_steps"] == 0, "clkb steps charged to clk")


def span_against_tap():
    # spans of 44 and 34 ps on a 40 ps tap are 10% and 15% off, the worse taken in either order
    long_span = [700.0 + 5.5 * weight for weight in range(9)]
    short_span = [700.0 + 4.25 * weight for weight in range(9)]
    for options in ({"clk": (long_span, short_span)}, {"clk": (short_span, long_span)},
                    {"clkb": (long_span, short_span)}, {"odd_clkb": (short_span, long_span)},
                    {"clk": (long_span, long_span), "odd_clk": (short_span, short_span)},
                    {"clk": (short_span, short_span), "odd_clk": (long_span, long_span)}):
        _, out = figures(**options)
        near(out["span_error_pct"], 15.0, 0.05, f"short span is the worse, {list(options)}")
    _, out = figures(clk=(long_span, long_span))
    near(out["span_error_pct"], 10.0, 0.05, "long span")
    _, out = figures(tap_ps=20.0)
    near(out["span_error_pct"], 100.0, 0.2, "span of twice the tap")
    near(out["odd_tap_rise_ps"], 20.0, 0.01, "tap of 20 ps")

    # each span is held against the tap of its own tap edge: clk rising and clkb falling
    # against the rising tap, the other two against the falling one
    rising_span = [700.0 + 5.0 * weight for weight in range(9)]
    falling_span = [700.0 + 6.0 * weight for weight in range(9)]
    own = (rising_span, falling_span)
    _, out = figures(clk=own, clkb=own, odd_clk=own, odd_clkb=own, tap_fall_ps=48.0)
    near(out["even_tap_fall_ps"], 48.0, 0.01, "falling tap")
    near(out["span_error_pct"], 0.0, 0.05, "spans on their own taps")
    other = (falling_span, rising_span)
    _, out = figures(clk=other, clkb=other, odd_clk=other, odd_clkb=other, tap_fall_ps=48.0)
    near(out["span_error_pct"], 20.0, 0.05, "spans on the other edge's taps")

    # and each tap pair order against its own taps
    wide = [700.0 + 6.25 * weight for weight in range(9)]
    _, out = figures(odd_clk=(wide, wide), odd_clkb=(wide, wide), odd_tap_ps=50.0)
    near(out["odd_tap_fall_ps"], 50.0, 0.01, "odd falling tap")
    near(out["even_tap_fall_ps"], 40.0, 0.01, "even falling tap")
    near(out["span_error_pct"], 0.0, 0.05, "odd spans on the odd taps")


def paths_apart(lead, lag, weights=9):
    # an even and an odd table whose e-alone and o-alone delays differ by lead at weight 0
    # and by lag at weight 8, on a 40 ps tap
    even = [700.0 + lead + (40.0 - lead) * weight / (weights - 1) for weight in range(weights)]
    odd = [700.0 + (40.0 + lag) * weight / (weights - 1) for weight in range(weights)]
    return even, odd


def even_odd_known():
    # e slower by 2 ps on the rising clk edge, leading and lagging, and nothing elsewhere
    even, odd = paths_apart(2.0, 2.0)
    fall = [710.0 + 5.0 * weight for weight in range(9)]
    _, out = figures(clk=(even, fall), odd_clk=(odd, fall))
    near(out["even_minus_odd_clk_rise_lead_ps"], 2.0, 0.01, "rising clk, e leading")
    near(out["even_minus_odd_clk_rise_lag_ps"], 2.0, 0.01, "rising clk, e lagging")
    near(out["even_minus_odd_clk_fall_lead_ps"], 0.0, 0.01, "falling clk untouched")
    near(out["even_minus_odd_clkb_fall_lead_ps"], 0.0, 0.01, "clkb untouched")
    near(out["even_odd_ps"], 2.0, 0.01, "worst difference")

    # straight tables in both orders read no difference
    _, out = figures()
    near(out["even_odd_ps"], 0.0, 0.01, "straight tables")


def even_odd_sign():
    # o slower by 1.5 ps reads negative, and its size is not doubled
    even, odd = paths_apart(-1.5, -1.5)
    _, out = figures(clk=(even, even), odd_clk=(odd, odd))
    near(out["even_minus_odd_clk_rise_lead_ps"], -1.5, 0.01, "rising clk, o slower")
    near(out["even_minus_odd_clk_fall_lag_ps"], -1.5, 0.01, "falling clk, o slower")
    near(out["even_odd_ps"], 1.5, 0.01, "size of a negative difference")


def even_odd_edges():
    # a difference on one edge of one output is charged to that edge alone
    even, odd = paths_apart(3.0, 3.0)
    straight = [715.0 + 5.0 * weight for weight in range(9)]
    _, out = figures(clkb=(straight, even), odd_clkb=(straight, odd))
    near(out["even_minus_odd_clkb_rise_lead_ps"], 3.0, 0.01, "rising clkb")
    near(out["even_minus_odd_clkb_fall_lead_ps"], 0.0, 0.01, "falling clkb")
    near(out["even_minus_odd_clk_rise_lead_ps"], 0.0, 0.01, "rising clk")
    _, out = figures(clk=(STRAIGHT, even), odd_clk=(STRAIGHT, odd))
    near(out["even_minus_odd_clk_fall_lag_ps"], 3.0, 0.01, "falling clk")
    near(out["even_minus_odd_clk_rise_lag_ps"], 0.0, 0.01, "rising clk")


def even_odd_worst():
    # the larger of unequal differences wins in either order, leading or lagging, clk or clkb
    for lead, lag in ((1.0, 3.0), (3.0, 1.0), (-3.0, 1.0), (1.0, -3.0)):
        even, odd = paths_apart(lead, lag)
        _, out = figures(clk=(even, even), odd_clk=(odd, odd))
        near(out["even_odd_ps"], 3.0, 0.01, f"leading {lead}, lagging {lag}")
    small_even, small_odd = paths_apart(1.0, 1.0)
    large_even, large_odd = paths_apart(3.0, 3.0)
    for clk, clkb in (((small_even, small_odd), (large_even, large_odd)),
                      ((large_even, large_odd), (small_even, small_odd))):
        _, out = figures(clk=(clk[0], clk[0]), odd_clk=(clk[1], clk[1]),
                         clkb=(clkb[0], clkb[0]), odd_clkb=(clkb[1], clkb[1]))
        near(out["even_odd_ps"], 3.0, 0.01, "worse of clk and clkb")


def even_odd_own_tap():
    # the lagging path is timed from its own tap edge, so a wider odd tap with a span to
    # match reads no difference
    rise = [700.0 + 6.25 * weight for weight in range(9)]
    fall = [710.0 + 6.25 * weight for weight in range(9)]
    _, out = figures(odd_clk=(rise, fall), odd_tap_ps=50.0)
    near(out["even_minus_odd_clk_rise_lag_ps"], 0.0, 0.01, "rising clk lagging on a 50 ps odd tap")
    near(out["even_minus_odd_clk_fall_lag_ps"], 0.0, 0.01, "falling clk lagging on a 50 ps odd tap")
    near(out["even_minus_odd_clk_rise_lead_ps"], 0.0, 0.01, "rising clk leading")


def select_settling():
    late = [(start, end + 0.7e-9) for start, end in busy_windows()]
    expect(raises(lambda: figures(busy=late), "moved"), "select still moving at e accepted")
    early = [(start - 0.9e-9, end) for start, end in busy_windows()]
    expect(raises(lambda: figures(busy=early), "moved"), "select moving before clkb accepted")
    first = busy_windows() + [(PERIOD + 1.0e-9, PERIOD + 1.1e-9)]
    expect(raises(lambda: figures(busy=first), "moved"), "select moving at weight 0 accepted")
    first = busy_windows() + [(11 * PERIOD + 1.0e-9, 11 * PERIOD + 1.1e-9)]
    expect(raises(lambda: figures(busy=first), "moved"), "select moving at odd weight 0 accepted")
    for gap in (3, 12):
        lost = busy_windows()[:gap] + busy_windows()[gap + 1:]
        expect(raises(lambda: figures(busy=lost), "no select moved"), f"weight step {gap} without a select accepted")


def bad_edges():
    expect(raises(lambda: figures(clkb_sense=True), "wrong sense"), "clkb in phase with clk accepted")
    expect(raises(lambda: figures(drop_clk=True), "clk has"), "lost clk edge accepted")
    expect(raises(lambda: figures(extra_te=True), "even tap has"), "extra tap edge accepted")
    early = [700.0 + 5.0 * weight for weight in range(8)] + [-100.0]
    normal = [710.0 + 5.0 * weight for weight in range(9)]
    expect(raises(lambda: figures(clk=(early, normal)), "outside"), "clk edge ahead of its tap edge accepted")


def bad_files():
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / interp_steps.WAVE
        expect(raises(lambda: interp_steps.figures_of_wave(path, VDD), "missing"), "missing wave accepted")
        path.write_text("")
        expect(raises(lambda: interp_steps.figures_of_wave(path, VDD), "empty"), "empty wave accepted")
        path.write_text("time v(te) v(to) v(e) v(o) v(clk) v(clkb) busy\n0 0 0 0 0 0 0 0\n1e-12 0 0 0 x 0 0 0\n")
        expect(raises(lambda: interp_steps.figures_of_wave(path, VDD), "cannot read"), "garbled line accepted")
        columns = ["time"] + [name for name in interp_steps.COLUMNS if name != "busy"]
        write_wave(folder, columns=columns)
        expect(raises(lambda: interp_steps.figures_of_wave(path, VDD), "no column busy"), "missing column accepted")


def script_fails():
    # the post script exits non-zero on a bad wave and without its settings
    with tempfile.TemporaryDirectory() as folder:
        (pathlib.Path(folder) / interp_steps.WAVE).write_text("time v(te)\n0 0\n")
        environment = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_DIR=folder)
        run = subprocess.run([sys.executable, str(ROOT / "sim" / "interp_steps.py")], env=environment,
                             capture_output=True, text=True)
        expect(run.returncode != 0 and "= " not in run.stdout, f"exit code {run.returncode}, {run.stdout!r}")
        environment.pop("SIGNOFF_VDD")
        write_wave(folder)
        run = subprocess.run([sys.executable, str(ROOT / "sim" / "interp_steps.py")], env=environment,
                             capture_output=True, text=True)
        expect(run.returncode != 0 and "SIGNOFF_VDD" in run.stderr, f"exit code {run.returncode} without the supply")
        environment["SIGNOFF_VDD"] = str(VDD)
        run = subprocess.run([sys.executable, str(ROOT / "sim" / "interp_steps.py")], env=environment,
                             capture_output=True, text=True)
        expect(run.returncode == 0 and "clk_max_step_ps = 5" in run.stdout, f"good wave: {run.stdout[-200:]}")
        found = [line.split("=")[1] for line in run.stdout.splitlines() if line.startswith("even_odd_ps =")]
        expect(len(found) == 1 and abs(float(found[0])) < 0.01, f"even and odd figure: {found}")
        expect((pathlib.Path(folder) / "interp_delays.txt").exists(), "no delay table written")


case("known tables", known_tables)
case("rising, falling, clk and clkb kept apart", edges_apart)
case("worst step from either edge", worst_step_either_edge)
case("span against the tap", span_against_tap)
case("even and odd paths, known answer", even_odd_known)
case("even and odd paths, sign", even_odd_sign)
case("even and odd paths, edges apart", even_odd_edges)
case("even and odd paths, worst of unequal", even_odd_worst)
case("even and odd paths, own tap", even_odd_own_tap)
case("select settling", select_settling)
case("bad edges", bad_edges)
case("missing and garbled files", bad_files)
case("post script fails", script_fails)
finish()
