import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gibrel import model
from gibrel.decision import RecordError, read_record, trip_point
from gibrel.model import number

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
BLOCKS = ("divider", "dac", "noise", "comparator", "comparator_noise")
TRIP_RUNS = 4
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"error|timestep too small", re.IGNORECASE)
DIES = 20000
LIMIT = 3e-3


class BenchError(RuntimeError):
    pass


def simulate(deck, folder, environment):
    """Run one deck in its own folder, its log beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["ngspice", "-b", str(DECKS / f"{deck}.sp")]
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode or failures:
        raise BenchError(f"{deck} in {folder}: ngspice exited {result.returncode}; " + "; ".join(failures[:3]))


def block_figures(directory):
    """The figures that the block runs printed, name -> text."""
    figures = {}
    for block in BLOCKS:
        for line in (directory / block / "ngspice.log").read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = match.group(2)
    return figures


def trip_errors(folders):
    """Transistor trip error of each code (V) from the trip runs' records."""
    errors = {}
    for folder in folders:
        for key, record in read_record(folder / "record.txt").items():
            errors[int(float(key))] = trip_point(record)
    missing = [code for code in model.CODES if code not in errors]
    if missing:
        raise BenchError(f"no transistor trip point for code {', '.join(map(str, missing))}")
    return [errors[code] for code in model.CODES]


def spectrum(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2:
        raise model.ModelError(f"{path}: expected frequency and density columns")
    return data[:, 0], data[:, 1]


def show(name, value):
    print(f"{name} = {value:.6g}")


def trip_folders(directory):
    return [directory / f"trip{k}" for k in range(TRIP_RUNS)]


def simulate_all(directory, jobs):
    """Every block run and the trip searches, a few at once."""
    environment = dict(os.environ, ROOT=str(ROOT))

    # trip searches first, as they take longest; codes k, k + 4, k + 8 and k + 12 in run k
    for first, folder in enumerate(trip_folders(directory)):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "codes.sp").write_text(f".csparam code_first={first}\n.csparam code_step={TRIP_RUNS}\n")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(simulate, "trip", folder, environment) for folder in trip_folders(directory)]
        runs += [pool.submit(simulate, block, directory / block, environment) for block in BLOCKS]
        try:
            for future in runs:
                future.result()
        except BaseException:
            for future in runs:
                future.cancel()
            raise


def analyse(directory, rail, temperature):
    """The model's parameters and trip errors against the transistors', printed as figures."""
    figures = dict(block_figures(directory), rail=rail, temperature=temperature)
    groups = read_record(directory / "comparator" / "comparator.txt")
    window = number(figures, "window_ns") * 1e-9
    if not window > 0:
        raise BenchError("the comparator's integration window was not measured")
    band = 1 / (2 * window)
    node_noise = [model.integrated_noise(*spectrum(directory / "noise" / f"noise_code{code}.txt"), band)
                  for code in (0, 15)]
    parameters = model.extract(figures, groups, node_noise)

    transistors = trip_errors(trip_folders(directory))
    predicted = [model.trip_error(parameters, code) for code in model.CODES]
    agreement = max(abs(m - t) for m, t in zip(predicted, transistors))

    print(f"{'code':>4} {'threshold mV':>12} {'transistors mV':>14} {'model mV':>9}")
    for code in model.CODES:
        print(f"{code:>4} {1e3 * model.ideal(code):>12.1f} {1e3 * transistors[code]:>14.3f} {1e3 * predicted[code]:>9.3f}")
    for value in transistors:
        show("transistor_error_mv", 1e3 * value)
    for value in predicted:
        show("model_error_mv", 1e3 * value)
    show("agree_mv", 1e3 * agreement)

    # parameters of the model, extracted from the block runs
    show("iref_ua", number(figures, "iref_ua"))
    for name, value in model.printed(parameters).items():
        show(name, value)

    # noise at the shunt, estimated: .noise of the dividers and dac; the comparator's input pair, the
    # precharge kT/C of fn and fp and stage 2 from its transient's gm and fn's charge
    _, (pair, precharge, stage2) = model.comparator_noise(figures)
    show("noise_window_ns", 1e9 * window)
    show("noise_nodes_uv_est", 1e6 * node_noise[1] / parameters.ratio)
    show("noise_pair_uv_est", 1e6 * pair / parameters.ratio)
    show("noise_precharge_uv_est", 1e6 * precharge / parameters.ratio)
    show("noise_stage2_uv_est", 1e6 * stage2 / parameters.ratio)

    # random terms from the kit's mismatch, and what they do across dies
    sigmas = model.kit_sigmas(model.quad_offset_sigma(), number(figures, "unit_gm_id"))
    errors = model.die_errors(parameters, sigmas, DIES)
    show("offset_sigma_mv_est", 1e3 * sigmas.offset)
    show("unit_sigma_pct_est", 100 * sigmas.unit)
    show("resistor_sigma_pct_est", 100 * sigmas.resistor)
    show("trip_sigma_mv_est", 1e3 * max(model.trip_sigma(parameters, sigmas, code) for code in model.CODES))
    show("yield_3mv_pct_est", 100 * model.yield_within(errors, LIMIT)[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench: block figures, the model's trip errors and the transistors'")
    parser.add_argument("--jobs", type=int, default=2, choices=range(1, 5), help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VCM", "SIGNOFF_TEMP"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set: run the bench through signoff")
        directory = Path(os.environ["SIGNOFF_DIR"])
        start = time.monotonic()
        simulate_all(directory, args.jobs)
        analyse(directory, float(os.environ["SIGNOFF_VCM"]), float(os.environ["SIGNOFF_TEMP"]))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"ngspice: {usage.ru_utime + usage.ru_stime:.0f} s of cpu, {time.monotonic() - start:.0f} s of wall time")
    except (BenchError, model.ModelError, RecordError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
