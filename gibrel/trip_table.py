"""Print each code's threshold, trip point and error from trip records.

With --run it runs the trip bench itself, one code a run on several cores, and prints each
code as soon as its run has ended.
"""

import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import threading
import time

from gibrel.decision import RecordError, read_record, trip_point

HEADER = f"{'code':>4} {'threshold mV':>12} {'trip mV':>8} {'error mV':>8}"
CODES = range(16)


def rows(path):
    """(code, error in mV) for each key of a trip record."""
    try:
        groups = read_record(path)
        return [(int(float(key)), 1e3 * trip_point(record)) for key, record in groups.items()]
    except (TypeError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None


def row(code, error):
    threshold = 20 + 5 * code
    return f"{code:>4} {threshold:>12} {threshold + error:>8.2f} {error:>8.2f}"


def table(paths):
    found = sorted(code_error for path in paths for code_error in rows(path))
    print(HEADER)
    for code, error in found:
        print(row(code, error))


def run(corner, cores, out):
    """Run the trip bench one code a run; each run's post step marks its record complete."""
    command = ["signoff", "sim", "signoff/gibrel.toml", "trip", "--corner", corner,
               "--at", "code=" + ",".join(map(str, CODES)), "-j", str(cores), "--out", str(out)]
    print(" ".join(command), flush=True)
    shutil.rmtree(out, ignore_errors=True)
    print(HEADER, flush=True)
    output, shown, found, failed = [], set(), set(), False
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    reader = threading.Thread(target=lambda: output.extend(process.stdout))
    reader.start()
    while True:
        running = process.poll() is None
        for post in sorted(out.glob("spec/trip/*/post.log")):
            if post in shown:
                continue
            shown.add(post)
            try:
                for code, error in rows(post.with_name("record.txt")):
                    found.add(code)
                    print(row(code, error), flush=True)
            except (OSError, RecordError) as error:
                failed = True
                print(f"{post.parent.name}: {error}", flush=True)
        if not running:
            break
        time.sleep(1)
    reader.join()

    missing = [code for code in CODES if code not in found]
    if missing:
        print(f"no trip point for code {', '.join(map(str, missing))}")
    if process.returncode or missing or failed:
        print("".join(output), end="")
        return process.returncode or 1
    print("".join(line for line in output if line.startswith("row ")), end="")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="print each code's trip point and error")
    parser.add_argument("records", nargs="*", help="trip records (record.txt of the trip bench)")
    parser.add_argument("--run", action="store_true", help="run the trip bench, one code a run, and print each code as it ends")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cores", type=int, default=os.cpu_count())
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/run"))
    args = parser.parse_args(argv)
    if args.run == bool(args.records):
        parser.error("give either records or --run")
    if args.run:
        return run(args.corner, args.cores, args.out)
    try:
        table(args.records)
    except (OSError, RecordError) as error:
        print(f"trip_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
