"""Trip points from records of comparator decisions.

A record holds one line per clock edge or probe: ``input decision``, or
``key input decision`` when one file holds several searches (one per DAC
code, say).  The input is in volts, the decision is 1 when the inp side won.
The trip point is the input where the decision changes, positive when inp
must exceed inn by that much.
"""

import argparse
import math
import sys
from collections import OrderedDict


class RecordError(ValueError):
    pass


def read_record(path):
    """Return an ordered mapping key -> list of (input, decision)."""
    groups = OrderedDict()
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) == 2:
                key, value, decision = None, fields[0], fields[1]
            elif len(fields) == 3:
                key, value, decision = fields
            else:
                raise RecordError(f"{path}:{number}: expected 2 or 3 fields, got {len(fields)}")
            try:
                value = float(value)
                decision = float(decision)
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {text!r}") from None
            if not math.isfinite(value) or decision not in (0.0, 1.0):
                raise RecordError(f"{path}:{number}: bad input or decision: {text!r}")
            groups.setdefault(key, []).append((value, int(decision)))
    if not groups:
        raise RecordError(f"{path}: empty record")
    return groups


def trip_point(record):
    """Input where the decision changes from 0 (below) to 1 (above).

    The threshold is placed where a step function misclassifies the fewest
    points, so a stray decision near the crossing (a late, metastable edge)
    moves it by no more than the spacing of the inputs.  When several splits
    tie, the middle of them is taken.
    """
    points = sorted(record)
    if not points:
        raise RecordError("no points")
    decisions = [d for _, d in points]
    if all(decisions) or not any(decisions):
        raise RecordError("the decision never changes: the record does not straddle the trip point")

    # errors(k): ones at or below index k-1 plus zeros from index k on
    ones_below = 0
    zeros_above = decisions.count(0)
    best, splits = None, []
    for k in range(len(points) + 1):
        if k > 0:
            if decisions[k - 1] == 1:
                ones_below += 1
            else:
                zeros_above -= 1
        if 0 < k < len(points) and points[k - 1][0] == points[k][0]:
            continue
        errors = ones_below + zeros_above
        if best is None or errors < best:
            best, splits = errors, [k]
        elif errors == best:
            splits.append(k)

    thresholds = []
    for k in splits:
        if k == 0 or k == len(points):
            raise RecordError("the best split lies outside the record")
        thresholds.append(0.5 * (points[k - 1][0] + points[k][0]))
    return 0.5 * (min(thresholds) + max(thresholds))


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise RecordError("no values")
    return max(values, key=abs)


def shifts(points):
    """Size of the change within each pair of trip points, in file order."""
    if len(points) % 2:
        raise RecordError(f"{len(points)} keys do not make pairs")
    return [abs(second - first) for first, second in zip(points[0::2], points[1::2])]


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the trip point of a decision record")
    parser.add_argument("record")
    parser.add_argument("name", help="figure name to print")
    parser.add_argument("--scale", type=float, default=1.0, help="factor applied to the input, e.g. 1000 for mV")
    parser.add_argument("--shift", action="store_true",
                        help="print the size of the change between the two records of each pair of keys")
    args = parser.parse_args(argv)
    try:
        groups = read_record(args.record)
        points = [args.scale * trip_point(record) for record in groups.values()]
        if args.shift:
            points = shifts(points)
    except (OSError, RecordError) as error:
        print(f"decision: {error}", file=sys.stderr)
        return 1
    for point in points:
        print(f"{args.name} = {point:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
