"""Substrate tie distance (LU.b)

Every part of an N+ area outside a well must lie within 20 um of a substrate
tie. The worst distance is the least radius r at which the ties, grown by r,
cover all N+ area. The kit's deck asks only that each N+ shape touch the grown
ties somewhere, so a long device can pass it with its middle far from any tie.
"""
import argparse
import math
import os
import sys

import klayout.db as db

LIMIT_UM = 20.0

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
NSD_BLOCK, PWELL_BLOCK = (7, 21), (46, 21)

# radius resolution in database units (5 nm in the kit); the circle's 128 sides
# add at most 0.03 % on top
STEP = 5
SIDES = 128


class RuleError(Exception):
    """The layout can't be judged."""


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} can't be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def areas(layout, top):
    """N+ area and substrate ties outside the wells, as the kit's deck derives them
    (its 1 nm DigiSub edge aside)."""
    def layer(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    activ = layer(ACTIV)
    chip = db.Region(top.bbox()).sized(1000)
    pwell = chip - layer(NWELL) - layer(PWELL_BLOCK)
    nplus = ((activ - layer(PSD) - layer(NSD_BLOCK)) & pwell).merged()
    ties = ((activ & layer(PSD)) & pwell).merged()
    return nplus, ties


def circle(radius):
    """Polygon inscribed in a circle, so that a grown tie never reaches further than radius."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])


def beyond(nplus, ties, radius):
    """N+ area further than radius from every tie."""
    if radius <= 0:
        return nplus.dup()
    return nplus - ties.minkowski_sum(circle(radius))


def worst(nplus, ties):
    """Worst distance in database units, and a point of N+ area that lies that far."""
    if nplus.is_empty():
        raise RuleError("the layout holds no N+ area outside a well")
    if ties.is_empty():
        raise RuleError("the layout holds N+ area and no substrate tie")
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height()) / math.cos(math.pi / SIDES)) + STEP
    if not beyond(nplus, ties, high).is_empty():
        raise RuleError("the grown ties do not cover the N+ area at the layout's own diagonal")

    # bisect on the radius
    while high - low > STEP:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    spot = next(beyond(nplus, ties, low).each()).bbox().center()
    return high, spot


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst distance from N+ area to a substrate tie")
    parser.add_argument("gds")
    parser.add_argument("--limit", type=float, default=LIMIT_UM, help="um")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds)
        nplus, ties = areas(layout, top)
        distance, spot = worst(nplus, ties)
    except RuleError as error:
        print(f"latchup: FAIL: {error}")
        return 1

    dbu = layout.dbu
    verdict = "PASS" if distance * dbu <= args.limit else "FAIL"
    print(f"latchup: {top.name}: {nplus.count()} N+ areas, {ties.count()} substrate ties")
    print(f"latchup: worst N+ part is {distance * dbu:.2f} um from a tie, near "
          f"({spot.x * dbu:.2f}, {spot.y * dbu:.2f}) um; limit {args.limit:.2f} um: {verdict}")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
