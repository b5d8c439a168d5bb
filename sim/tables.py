# Block tables at one corner

from spice import ROOT, BenchError, code_params, need, read_pairs, read_table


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
