#!/usr/bin/env python3
# Interpolator step figures

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spice import BenchError, say, setting  # noqa: E402
from sweep import check_edges, crossings, select_windows, table_figures  # noqa: E402
from tables import read_wave  # noqa: E402

WAVE = "interp_wave.txt"
COLUMNS = ["v(te)", "v(to)", "v(e)", "v(o)", "v(clk)", "v(clkb)", "busy"]
WEIGHTS = 9
WARMUP_PERIODS = 1
PERIODS = WARMUP_PERIODS + WEIGHTS

# An output edge this long after its tap edge would belong to a later one: the tap edges
# come 1 ns apart and the slowest output follows its own edge within about 1.1 ns at ss.
LATEST_PS = 2000.0

# tap pair order, early and late tap, one after the other in the run
ORDERS = (("even", "te", "to"), ("odd", "to", "te"))

# table, output and which tap edge of a period drives it (0 rising, 1 falling)
TABLES = (("clk_rise", "clk", 0), ("clk_fall", "clk", 1), ("clkb_fall", "clkb", 0), ("clkb_rise", "clkb", 1))


def edge_index(order, weight, offset):
    # tap edge of a weight's period, counted over the whole run
    return 2 * (order * PERIODS + WARMUP_PERIODS + weight) + offset


def edge_table(times, wave, vdd):
    # crossings of every node at half the supply, one for each tap edge and in its order
    half = vdd / 2
    taps = crossings(times, wave["v(te)"], half)
    count = 2 * PERIODS * len(ORDERS)
    if len(taps) != count:
        raise BenchError(f"the even tap has {len(taps)} edges, {count} expected")
    if any(sense != (1 if index % 2 == 0 else -1) for index, (_, sense) in enumerate(taps)):
        raise BenchError("the even tap does not alternate from a rising edge")
    edges = {"te": [time for time, _ in taps]}
    for name, polarity in (("to", 1), ("e", 1), ("o", 1), ("clk", 1), ("clkb", -1)):
        edges[name] = check_edges(name, crossings(times, wave[f"v({name})"], half), taps, polarity)
    return edges


def delay_tables(edges):
    # delay from the early tap to clk and clkb at every weight on the late tap, in ps
    out = {}
    for order, (prefix, early, _) in enumerate(ORDERS):
        for name, output, offset in TABLES:
            delays = []
            for weight in range(WEIGHTS):
                index = edge_index(order, weight, offset)
                delay = (edges[output][index] - edges[early][index]) * 1e12
                if not 0 < delay < LATEST_PS:
                    raise BenchError(f"{prefix} {name} at weight {weight} reads {delay:.1f} ps,"
                                     f" outside 0 to {LATEST_PS:.0f}")
                delays.append(delay)
            out[f"{prefix}_{name}"] = delays
    return out


def tap_delays(edges):
    # late tap after early tap, for the rising and the falling tap edges of the timed periods
    out = {}
    for order, (prefix, early, late) in enumerate(ORDERS):
        for offset in (0, 1):
            gaps = [(edges[late][index] - edges[early][index]) * 1e12
                    for index in (edge_index(order, weight, offset) for weight in range(WEIGHTS))]
            if min(gaps) <= 0:
                raise BenchError(f"the late tap does not follow the early tap ({prefix} tap pair)")
            out[prefix, offset] = sum(gaps) / len(gaps)
    return out


def step_figures(tables, taps):
    # steps, backward steps and span of every table, and the worst of each output's tables
    out = {}
    errors = []
    for prefix, _, _ in ORDERS:
        for name, _, offset in TABLES:
            key = f"{prefix}_{name}"
            figures = table_figures(tables[key])
            ratio = figures["range_ps"] / taps[prefix, offset]
            out.update({f"{key}_span_ps": figures["range_ps"], f"{key}_max_step_ps": figures["max_step_ps"],
                        f"{key}_min_step_ps": figures["min_step_ps"], f"{key}_backward_steps": figures["backward_steps"],
                        f"{key}_span_ratio": ratio, f"{key}_weight0_ps": tables[key][0]})
            errors.append(abs(ratio - 1) * 100)
    for output in ("clk", "clkb"):
        keys = [f"{prefix}_{name}" for prefix, _, _ in ORDERS for name, source, _ in TABLES if source == output]
        out[f"{output}_max_step_ps"] = max(out[f"{key}_max_step_ps"] for key in keys)
        out[f"{output}_min_step_ps"] = min(out[f"{key}_min_step_ps"] for key in keys)
        out[f"{output}_backward_steps"] = sum(out[f"{key}_backward_steps"] for key in keys)
    out["span_error_pct"] = max(errors)
    for prefix, _, _ in ORDERS:
        out[f"{prefix}_tap_rise_ps"], out[f"{prefix}_tap_fall_ps"] = taps[prefix, 0], taps[prefix, 1]
    return out


def even_odd_figures(edges):
    # Time each output from the tap that carries every unit: e alone at weight 0 of the even
    # order and weight 8 of the odd order, o alone at the other two. Each path is held
    # against the other in the same position, both leading or both lagging, since the
    # idle input's edge one tap away pulls on the mixing node.
    out = {}
    last = WEIGHTS - 1
    for name, output, offset in TABLES:
        alone = {}
        for order, (prefix, early, late) in enumerate(ORDERS):
            for weight, tap in ((0, early), (last, late)):
                index = edge_index(order, weight, offset)
                path = "e" if tap == "te" else "o"
                position = "lead" if weight == 0 else "lag"
                alone[path, position] = (edges[output][index] - edges[tap][index]) * 1e12
        for position in ("lead", "lag"):
            out[f"even_minus_odd_{name}_{position}_ps"] = alone["e", position] - alone["o", position]
    out["even_odd_ps"] = max(abs(value) for value in out.values())
    return out


def settle_figures(times, wave, edges):
    # Every select must hold still from a timed period's first edge at e or o until its last
    # at clk and clkb, and every step between weights must move one. The warm-up periods
    # are left out, since no select moves between them and their neighbours.
    leads, margins = [], []
    for order in range(len(ORDERS)):
        groups = [(edge_index(order, weight, 0), edge_index(order, weight, 1)) for weight in range(WEIGHTS)]
        _, gaps, _ = select_windows({"time": times, "busy": wave["busy"]}, edges, groups)
        leads += [lead for lead, _ in gaps]
        margins += [margin for _, margin in gaps]
    return {"select_lead_ps": min(leads) * 1e12, "select_margin_ps": min(margins) * 1e12}


def write_delays(path, tables):
    keys = [f"{prefix}_{name}" for prefix, _, _ in ORDERS for name, _, _ in TABLES]
    rows = ["weight " + " ".join(f"{key}_ps" for key in keys)]
    rows += [f"{weight} " + " ".join(f"{tables[key][weight]:.4f}" for key in keys) for weight in range(WEIGHTS)]
    path.write_text("\n".join(rows) + "\n")


def figures_of_wave(path, vdd):
    times, wave = read_wave(path, COLUMNS)
    edges = edge_table(times, wave, vdd)
    tables = delay_tables(edges)
    out = step_figures(tables, tap_delays(edges))
    out.update(even_odd_figures(edges))
    out.update(settle_figures(times, wave, edges))
    return tables, out


def main(arguments):
    folder = pathlib.Path(arguments[1]) if len(arguments) > 1 else pathlib.Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    say(f"interp_steps: reading {folder / WAVE}")
    tables, out = figures_of_wave(folder / WAVE, vdd)
    write_delays(folder / "interp_delays.txt", tables)
    say(f"interp_steps: delay tables written to {folder / 'interp_delays.txt'}")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"interp_steps: {error}", file=sys.stderr)
        sys.exit(1)
