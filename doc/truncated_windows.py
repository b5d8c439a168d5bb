#!/usr/bin/env python3
# Centring of truncated delay windows with two insertion settings

import sys

PHASES = 4000
CASES = [  # range R, step s, window W, all in UI
    ("ff, the former 313 ps step", 1.187, 0.3126, 0.963),
    ("ff, the 489 ps step", 1.190, 0.4888, 0.959),
    ("ff_hot_high", 1.289, 0.5722, 0.95),
    ("tt", 1.486, 0.6417, 0.973),
]


def views(opening, window, low, high):
    # passing runs of the eyes that open at opening + n, seen inside [low, high]
    found = []
    for n in range(-3, 4):
        first, last = opening + n, opening + n + window
        if max(first, low) < min(last, high):
            found.append((n, max(first, low), min(last, high), low < first and last < high))
    return found


def scan(reach, step, window):
    # worst error of the widest-run rule, and the widest joint view where an edge is common to both sweeps
    worst = 0.0
    gain = 0.0
    truncated = 0
    for index in range(PHASES):
        opening = index / PHASES
        without = views(opening, window, 0.0, reach)
        with_step = views(opening, window, step, reach + step)
        if any(whole for *_, whole in without + with_step):
            continue
        truncated += 1
        widest = max(last - first for _, first, last, _ in without + with_step)
        worst = max(worst, (window - widest) / 2)

        # an edge inside both sweeps fixes the step in codes and joins each eye's two views
        edges = [opening + n + offset for n in range(-3, 4) for offset in (0.0, window)]
        if any(step < edge < reach for edge in edges):
            for n in range(-3, 4):
                joint = [(first, last) for eye, first, last, _ in without + with_step if eye == n]
                if joint:
                    gain = max(gain, max(last for _, last in joint) - min(first for first, _ in joint) - widest)
    return worst, gain, truncated


def main():
    print(f"truncated windows: {PHASES} insertion phases a case")
    failed = False
    for name, reach, step, window in CASES:
        worst, gain, truncated = scan(reach, step, window)
        expected = max((window - reach + step) / 4, (window + 1 - reach - step) / 4)
        print(f"{name}: R {reach} UI, s {step} UI, W {window} UI, {truncated} phases truncated at both settings, "
              f"worst {worst * 1000:.0f} ps against {max(expected, 0) * 1000:.0f} ps expected, "
              f"joint views wider by {gain * 1000:.0f} ps")
        failed |= gain > 1e-9 or abs(worst - max(expected, 0)) > 0.002
    print("truncated windows: " + ("the joint views or the formula disagree" if failed else "the joint views add no width"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
