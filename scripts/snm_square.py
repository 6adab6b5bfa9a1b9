#!/usr/bin/env python3
"""Hold SNM as the largest square in each lobe of the butterfly."""

import math
import os
import sys
from pathlib import Path

Q_SWEEP = "butterfly_q.txt"
QB_SWEEP = "butterfly_qb.txt"


def read_curve(path):
    """Return (forced, response) from a wrdata file of two vectors."""
    forced, response = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) < 4:
            raise ValueError(f"{path}:{number}: expected 4 columns, found {len(words)}")
        try:
            first, second = float(words[1]), float(words[3])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not (math.isfinite(first) and math.isfinite(second)):
            raise ValueError(f"{path}:{number}: not finite: {line.strip()}")
        forced.append(first)
        response.append(second)
    if len(forced) < 3:
        raise ValueError(f"{path}: fewer than 3 points")
    return forced, response


def interpolate(x, xs, ys):
    """Linear interpolation in a table whose xs increase, clamped at its ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    span = xs[high] - xs[low]
    share = (x - xs[low]) / span if span > 0 else 0.0
    return ys[low] + share * (ys[high] - ys[low])


def diagonal_table(points):
    """Sort points (x, y) by x - y, which grows along a falling transfer curve."""
    table = sorted(((x - y, x) for x, y in points))
    keys, values = [], []
    for key, value in table:
        if keys and key <= keys[-1]:
            continue
        keys.append(key)
        values.append(value)
    return keys, values


def separation(qb_of_q, q_of_qb, steps=4000):
    """Return (keys, sides): along each 45 degree line q - qb = key, the q of the
    first curve less the q of the second. Positive sides are squares of the lobe
    with Q low, negative ones squares of the lobe with Q high."""
    keys_a, values_a = diagonal_table(qb_of_q)
    keys_b, values_b = diagonal_table(q_of_qb)
    low, high = max(keys_a[0], keys_b[0]), min(keys_a[-1], keys_b[-1])
    if not low < high:
        raise ValueError("the two curves share no diagonal")
    keys = [low + (high - low) * step / steps for step in range(steps + 1)]
    sides = [interpolate(key, keys_a, values_a) - interpolate(key, keys_b, values_b) for key in keys]
    return keys, sides


def split(sides):
    """Index of the metastable point, where the lobe with Q low gives way to the one with Q high."""
    falling = [index for index in range(1, len(sides)) if sides[index - 1] > 0 >= sides[index]]
    if falling:
        return max(falling, key=lambda index: min(max(sides[:index]), -min(sides[index:])))
    rising = [index for index in range(1, len(sides)) if sides[index - 1] < 0 <= sides[index]]
    return rising[0] if rising else None


def hold_snm(q_forced, qb_response, qb_forced, q_response):
    """Return (smaller lobe, lobe with Q low, lobe with Q high), in volts.

    The first curve is QB against a forced Q, the second Q against a forced QB.
    A lobe that is closed gives zero or less.
    """
    keys, sides = separation(list(zip(q_forced, qb_response)), list(zip(q_response, qb_forced)))
    middle = split(sides)
    if middle is None:
        low, high = max(sides), -min(sides)
    else:
        low, high = max(sides[:middle]), -min(sides[middle:])
    return min(low, high), low, high


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading butterfly from {folder}", file=sys.stderr)
    try:
        q_forced, qb_response = read_curve(folder / Q_SWEEP)
        qb_forced, q_response = read_curve(folder / QB_SWEEP)
        snm, low, high = hold_snm(q_forced, qb_response, qb_forced, q_response)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"lobe_low_mv = {low * 1000:.3f}")
    print(f"lobe_high_mv = {high * 1000:.3f}")
    print(f"hold_mv = {snm * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
