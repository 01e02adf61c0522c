#!/usr/bin/env python3
"""Hold margin of the fb_pixcfg master pair from the half-curves that pixcfg_pair.sp writes."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from margin import CurveError, lobe_margins, read_curve  # noqa: E402


def hold_margins(folder):
    """Return (high, low) in volts.

    Condition A (driver D low) attacks m high, so only its lobe 1 counts. Condition B
    (driver D high) attacks m low, so only its lobe 0 counts."""
    folder = Path(folder)
    curves = {}
    for condition in ("a", "b"):
        curves[condition] = lobe_margins(read_curve(folder / f"hold_{condition}_mb_of_m.txt"),
                                         read_curve(folder / f"hold_{condition}_m_of_mb.txt"))
    return curves["a"][1], curves["b"][0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="run folder holding hold_{a,b}_{mb_of_m,m_of_mb}.txt")
    args = parser.parse_args(argv)

    try:
        high, low = hold_margins(args.folder)
    except CurveError as error:
        print(f"pixcfg_hold: {error}", file=sys.stderr)
        return 1

    print(f"hold_high_mv = {1e3 * high:.3f}")
    print(f"hold_low_mv = {1e3 * low:.3f}")
    print(f"hold_margin_mv = {1e3 * min(high, low):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
