# Blocks bench

from tables import lane_delay_table, aperture, steps, vref_table, zq_code


def blocks(runner):
    out = {}
    _, found = runner.bench("ron_table")
    out.update({k: v for k, v in found.items() if k.startswith("ron_")})
    zq, ron = zq_code(runner)
    out["zq_code"] = zq
    out["ron_pulldown_ohm"] = ron
    _, found = vref_table(runner)
    out.update({k: v for k, v in found.items() if k.startswith("vref_")})
    _, code0 = lane_delay_table(runner)
    out["t0_ps"] = code0 + aperture(runner)
    out.update(steps(runner, zq))
    return out
