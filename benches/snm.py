#!/usr/bin/env python3
"""Hold static noise margin from the two butterfly curves written by benches/hold.sp."""

import math
import os
import sys

CURVE_FILES = ("hold_q.txt", "hold_qb.txt")
MINIMUM_POINTS = 10

# a backward step larger than this along the rotated axis is not read as noise
BACKWARD_TOLERANCE = 1e-3


class CurveError(Exception):
    pass


def read_curve(path):
    """Return (forced, measured) pairs, the last two columns of each data row."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}")

    points = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if not points and number == 1:
                continue
            raise CurveError(f"{path}:{number}: not a number in '{line.strip()}'")
        if len(values) < 2:
            raise CurveError(f"{path}:{number}: expected at least two columns")
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}:{number}: value is not finite")
        points.append((values[-2], values[-1]))

    if not points:
        raise CurveError(f"{path} holds no data")
    if len(points) < MINIMUM_POINTS:
        raise CurveError(f"{path} holds {len(points)} points, fewer than {MINIMUM_POINTS}")
    return points


def rotate(points, path):
    """Map (x, y) points to (u, v) rotated by 45 degrees, u strictly increasing."""
    rotated = [((x - y) / math.sqrt(2), (x + y) / math.sqrt(2)) for x, y in points]
    if rotated[-1][0] < rotated[0][0]:
        rotated.reverse()
    if rotated[-1][0] - rotated[0][0] <= BACKWARD_TOLERANCE:
        raise CurveError(f"{path}: the curve does not fall, so it is not an inverter curve")

    kept = [rotated[0]]
    for u, v in rotated[1:]:
        if u < kept[-1][0] - BACKWARD_TOLERANCE:
            raise CurveError(f"{path}: the curve is not monotonic near u = {u:.4f} V")
        if u > kept[-1][0]:
            kept.append((u, v))
    return kept


def interpolate(curve, u):
    low, high = 0, len(curve) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if curve[middle][0] <= u:
            low = middle
        else:
            high = middle
    (u0, v0), (u1, v1) = curve[low], curve[high]
    if u1 == u0:
        return v0
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def hold_snm(forced_q, forced_qb, names=CURVE_FILES):
    """Side of the largest square in the smaller lobe, in volts.

    forced_q holds (q, qb) pairs with q forced, forced_qb holds (qb, q) pairs with
    qb forced. A monostable cell has one empty lobe and gives a figure of zero or below.
    """
    first = rotate(forced_q, names[0])
    second = rotate([(x, y) for y, x in forced_qb], names[1])

    start = max(first[0][0], second[0][0])
    stop = min(first[-1][0], second[-1][0])
    if stop - start <= BACKWARD_TOLERANCE:
        raise CurveError("the two curves do not overlap")

    # both curves are piecewise linear, so the extremes lie on their breakpoints
    grid = sorted({u for u, _ in first + second if start <= u <= stop} | {start, stop})
    separation = [interpolate(first, u) - interpolate(second, u) for u in grid]
    lobe_one = max(separation)
    lobe_two = max(-value for value in separation)
    return min(lobe_one, lobe_two) / math.sqrt(2)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        curves = [read_curve(os.path.join(folder, name)) for name in CURVE_FILES]
        snm = hold_snm(*curves)
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {snm * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
