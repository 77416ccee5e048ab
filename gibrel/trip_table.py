"""Print each code's threshold, trip point and error from a trip record."""

import sys

from gibrel.decision import RecordError, read_record, trip_point


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m gibrel.trip_table RECORD", file=sys.stderr)
        return 2
    try:
        groups = read_record(argv[0])
        rows = [(int(float(key)), 1e3 * trip_point(record)) for key, record in groups.items()]
    except (OSError, RecordError, TypeError, ValueError) as error:
        print(f"trip_table: {error}", file=sys.stderr)
        return 1
    print(f"{'code':>4} {'threshold mV':>12} {'trip mV':>8} {'error mV':>8}")
    for code, error in rows:
        threshold = 20 + 5 * code
        print(f"{code:>4} {threshold:>12} {threshold + error:>8.2f} {error:>8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
