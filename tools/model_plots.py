#!/usr/bin/env python3
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gibrel import model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "plots"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CYCLES = 10000
DIES = 20000
SIZE = (6, 4)
DPI = 100


def rows(path):
    """signoff's values.csv: row, where, value, unit, netlist."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise model.ModelError(f"{path}: not signoff's values.csv (no row, where and value columns)")
        return list(reader)


def bench_figures(path):
    """The model bench's printed figures, from its log beside values.csv: name -> list of values."""
    if not path.is_file():
        raise model.ModelError(f"{path}: the run holds no model bench log")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def measured_offset_sigma(values, corner):
    """comp_offset's offset sigma at the corner (mV), or None where the run holds none."""
    for row in values:
        if row["row"] == "offset_sigma" and row["where"].split(",")[0].strip() == corner:
            return float(row["value"])
    return None


def probability_plot(parameters, code, run, path):
    threshold = model.ideal(code)
    trip = model.trip_point(parameters, code)
    sigma = model.noise(parameters, code)
    shunt = trip + np.linspace(-4, 4, 201) * sigma
    sampled = trip + np.linspace(-3.5, 3.5, 15) * sigma
    fraction = model.trip_fraction(sampled, trip, sigma, CYCLES)

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(1e3 * shunt, model.trip_probability(shunt, trip, sigma), label="model, closed form")
    axes.plot(1e3 * sampled, fraction, "o", markersize=4, label=f"model, {CYCLES} cycles a point, fixed seed")
    axes.axvline(1e3 * threshold, color="grey", linestyle=":", label=f"threshold {1e3 * threshold:.0f} mV")
    axes.set_xlabel("shunt voltage (mV)")
    axes.set_ylabel("trips per cycle")
    axes.set_title(f"Trip probability, code {code}, model (noise {1e6 * sigma:.0f} uV rms, estimated)\n{run}",
                   fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def yield_plot(parameters, sigmas, source, run, path):
    """Plots the share of dies within each limit and returns the share within +-3 mV."""
    errors = model.die_errors(parameters, sigmas, DIES)
    limits = np.linspace(0, 8e-3, 161)
    shares = model.yield_within(errors, limits)

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(1e3 * limits, 100 * shares, label=f"model, {DIES} dies, fixed seed, untrimmed")
    axes.axvline(3, color="grey", linestyle=":", label="+-3 mV")
    axes.set_xlabel("trip error limit at the shunt, every code (+-mV)")
    axes.set_ylabel("dies within the limit (%)")
    axes.set_title(f"Trip error yield across dies, model (offset sigma {1e3 * sigmas.offset:.2f} mV, {source})\n"
                   f"{run}", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return model.yield_within(errors, 3e-3)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots of the model from a signoff run")
    parser.add_argument("values", type=Path, help="spec/values.csv of a run that holds the model bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=6, choices=model.CODES)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        values = rows(args.values)
        printed = bench_figures(args.values.parent / "model" / args.corner / "command.log")
        single = {name: found[-1] for name, found in printed.items()}
        parameters = model.from_printed(single)
        offset = measured_offset_sigma(values, args.corner)
        source = "comp_offset, measured"
        if offset is None:
            offset, source = model.number(single, "offset_sigma_mv_est"), "kit estimate"
        sigmas = model.Sigmas(offset=1e-3 * offset, unit=model.number(single, "unit_sigma_pct_est") / 100,
                              resistor=model.number(single, "resistor_sigma_pct_est") / 100)
    except (OSError, ValueError, csv.Error) as error:
        print(f"model_plots: {error}", file=sys.stderr)
        return 1

    run = f"run {args.values.parent.parent}, {args.corner}"
    args.out.mkdir(parents=True, exist_ok=True)
    probability_plot(parameters, args.code, run, args.out / "trip_probability.png")
    share = yield_plot(parameters, sigmas, source, run, args.out / "trip_yield.png")
    print(f"wrote {args.out / 'trip_probability.png'} and {args.out / 'trip_yield.png'}")
    print(f"dies within +-3 mV at every code, untrimmed: {100 * share:.1f} % (offset sigma {offset:.2f} mV, {source})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
