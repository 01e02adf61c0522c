#!/usr/bin/env python3
"""Static noise margin of a 6T cell from its two half-cell transfer curves.

Each curve file is a whitespace table of two columns, the forced storage node and the
other node, in volts, one point a line; lines starting with '#' are comments. The first
file holds QB against Q and the second Q against QB. The second curve is mirrored onto the
first's axes, and the side of the largest square that fits in each lobe of the butterfly
is found along 45-degree lines, where opposite corners of the square touch the two curves.
Lobe 0 is the state with Q low, lobe 1 the state with Q high.
"""

import argparse
import sys

import numpy as np


class CurveError(ValueError):
    pass


def read_curve(path):
    points = []
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from error

    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise CurveError(f"{path}:{number}: expected two columns, found {len(fields)}")
        try:
            point = [float(field) for field in fields]
        except ValueError as error:
            raise CurveError(f"{path}:{number}: not a number: {text!r}") from error
        if not all(np.isfinite(point)):
            raise CurveError(f"{path}:{number}: not a finite number: {text!r}")
        points.append(point)

    if len(points) < 2:
        raise CurveError(f"{path}: fewer than two points")
    return np.array(points)


def _x_along_diagonals(x, y, offsets, name):
    # x where the curve meets each line y = x + offset; a falling curve meets each once
    offset = y - x
    steps = np.diff(offset)
    if np.all(steps < 0):
        offset, x = offset[::-1], x[::-1]
    elif not np.all(steps > 0):
        raise CurveError(f"{name}: not a falling transfer curve (rises faster than unity gain)")
    return np.interp(offsets, offset, x)


def lobe_margins(qb_of_q, q_of_qb):
    """Largest square side in each lobe, (lobe 0, lobe 1), in the curves' unit.

    A lobe that has closed (the cell lost that state) gives zero or less: the negative
    value is how far the curves stay apart where that lobe would be."""
    qb_of_q = np.asarray(qb_of_q, dtype=float)
    q_of_qb = np.asarray(q_of_qb, dtype=float)

    # butterfly plane: x = Q, y = QB
    x_first, y_first = qb_of_q[:, 0], qb_of_q[:, 1]
    x_second, y_second = q_of_qb[:, 1], q_of_qb[:, 0]

    offsets_first = y_first - x_first
    offsets_second = y_second - x_second
    low = max(offsets_first.min(), offsets_second.min())
    high = min(offsets_first.max(), offsets_second.max())
    if not low < high:
        raise CurveError("the two curves share no range")

    # Both curves are piecewise linear in the offset between their own vertices, so the
    # separation is exact when sampled at every vertex of either curve.
    offsets = np.concatenate([offsets_first, offsets_second, [low, high]])
    offsets = np.unique(offsets[(offsets >= low) & (offsets <= high)])
    separation = (_x_along_diagonals(x_first, y_first, offsets, "first curve")
                  - _x_along_diagonals(x_second, y_second, offsets, "second curve"))

    # split at the metastable crossing
    # The separation rises through zero there and falls through zero at the two stable
    # points. With no rising crossing the cell is monostable, and the line Q = QB splits
    # the plane instead.
    rising = np.nonzero((separation[:-1] < 0) & (separation[1:] >= 0))[0]
    if len(rising):
        crossings = [offsets[k] - separation[k] * (offsets[k + 1] - offsets[k])
                     / (separation[k + 1] - separation[k]) for k in rising]
        split = min(crossings, key=abs)
    else:
        split = min(max(0.0, low), high)

    at_split = np.interp(split, offsets, separation) if not len(rising) else 0.0
    offsets = np.append(offsets, split)
    separation = np.append(separation, at_split)
    lobe0 = separation[offsets >= split].max()
    lobe1 = (-separation[offsets <= split]).max()
    return float(lobe0), float(lobe1)


def static_noise_margin(qb_of_q, q_of_qb):
    return min(lobe_margins(qb_of_q, q_of_qb))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("qb_of_q", help="table of QB against forced Q")
    parser.add_argument("q_of_qb", help="table of Q against forced QB")
    parser.add_argument("--prefix", default="snm", help="figure name prefix (default: snm)")
    args = parser.parse_args(argv)

    try:
        lobe0, lobe1 = lobe_margins(read_curve(args.qb_of_q), read_curve(args.q_of_qb))
    except CurveError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1

    print(f"{args.prefix}_lobe0_mv = {1e3 * lobe0:.3f}")
    print(f"{args.prefix}_lobe1_mv = {1e3 * lobe1:.3f}")
    print(f"{args.prefix}_mv = {1e3 * min(lobe0, lobe1):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
