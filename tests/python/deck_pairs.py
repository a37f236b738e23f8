#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# deck_pairs.py    width and space pairs as the kit's deck finds them
# ----------------------------------------------------------------------------
# A second measure for test_route: each input line holds a width and a space
# limit and then rectangles, all in nm, as
#
#   WIDTH SPACE x0 y0 x1 y1 [x0 y0 x1 y1 ...]
#
# and the script prints one line per input line, "W S", the numbers of edge
# pairs found by the width and space checks of the kit's deck (Euclidian
# metric, the deck's other options at their defaults).
import sys

import klayout.db as db


def main(argv):
    if len(argv) != 2:
        print("usage: deck_pairs.py CASES", file=sys.stderr)
        return 2
    with open(argv[1]) as cases:
        for line in cases:
            numbers = [int(word) for word in line.split()]
            if not numbers:
                continue
            width, space, coords = numbers[0], numbers[1], numbers[2:]
            region = db.Region()
            for k in range(0, len(coords), 4):
                region.insert(db.Box(*coords[k:k + 4]))
            found_width = region.width_check(width, False, db.Metrics.Euclidian).count()
            found_space = region.space_check(space, False, db.Metrics.Euclidian).count()
            print(f"{found_width} {found_space}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
