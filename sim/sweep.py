# Strobe delay sweep bench

from spice import BenchError, read_pairs


def sweep(runner):
    folder, found = runner.bench("delay_sweep")
    out = {k: v for k, v in found.items() if k.startswith("delay_")}
    rows = read_pairs(folder / "delay.txt")
    if [code for code, _ in rows] != list(range(256)):
        raise BenchError("delay_sweep did not write codes 0 to 255")
    return out
