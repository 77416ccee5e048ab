#!/usr/bin/env python3
import argparse
import csv
import datetime
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "gibrel.toml"
OUTPUT = ROOT / "doc"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")
CODES = 16
SIZE = (6, 4)
DPI = 100

# command benches run no deck, so their source is known by name
COMMAND_SOURCES = {"model": "model", "seq_bench": "Icarus", "seq_reset": "Icarus", "seq_flow": "OpenROAD flow"}

# delay rows and their overdrive beyond the core's own trip point (mV)
DELAY_ROWS = (("comp_delay_stretch", 1), ("comp_delay", 2), ("comp_delay_5mv", 5), ("comp_delay_10mv", 10))


class DatasheetError(Exception):
    pass


def load_config(path):
    """Rows of the included (locked) files and of the configuration itself, its benches and drawn cells."""
    try:
        config = tomllib.loads(path.read_text())
        included = config.get("include", [])
        included = [included] if isinstance(included, str) else included
        locked = [tomllib.loads((ROOT / name).read_text()) for name in included]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"configuration: {error}") from None

    rows = []
    for part in locked:
        rows += [dict(spec, kind="stretch" if spec.get("stretch") else "binding") for spec in part.get("spec", [])]
    rows += [dict(spec, kind="stretch" if spec.get("stretch") else "project's own") for spec in config.get("spec", [])]
    corners = [corner["name"] for part in [*locked, config] for corner in part.get("corner", [])]
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    drawn = {}
    for cell in config.get("cell", []):
        if cell.get("layout"):
            schematic = cell.get("schematic", [])
            drawn[cell["name"]] = [schematic] if isinstance(schematic, str) else schematic
    return {"rows": rows, "corners": corners, "benches": benches, "drawn": drawn}


def read_values(run):
    """signoff's spec/values.csv of the run, every line checked."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no values.csv, so {run} is not the output folder of a signoff run")
    values = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise DatasheetError(f"{path}: the header is {header}, not {','.join(COLUMNS)}")
        for line in reader:
            number = reader.line_num
            if len(line) != len(COLUMNS):
                raise DatasheetError(f"{path} line {number}: {len(line)} fields, not {len(COLUMNS)}: {line}")
            row, where, value, unit, netlist = line
            try:
                value = float(value)
            except ValueError:
                value = math.nan
            if not re.fullmatch(r"\w+", row) or not where.strip() or not math.isfinite(value) or not netlist:
                raise DatasheetError(f"{path} line {number}: garbled: {','.join(line)}")
            values.append({"row": row, "where": where.strip(), "value": value, "unit": unit, "netlist": netlist})
    return values


def read_statuses(run):
    """Each row's status from signoff's spec/table.md, keyed by the row's about (or its name)."""
    path = run / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path}: no table.md, so the run holds no status of its rows")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("| Row |"):
        raise DatasheetError(f"{path}: not signoff's table (no Row column)")
    width = len(re.split(r"(?<!\\)\|", lines[0].strip())) - 2
    statuses = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != width or not line.startswith("|"):
            raise DatasheetError(f"{path} line {number}: garbled: {line}")
        statuses[cells[0].replace(r"\|", "|")] = cells[-1].split(" on the ")[0].replace(" (stretch)", "")
    return statuses


def margin(value, spec):
    """Distance to the nearer limit; the smallest is the worst."""
    margins = []
    if "max" in spec:
        margins.append(spec["max"] - value)
    if "min" in spec:
        margins.append(value - spec["min"])
    return min(margins) if margins else -abs(value)


def worst(found, spec):
    """The worst (value, where) over every corner and value; the first in the file on a tie."""
    if not found:
        raise DatasheetError(f"row {spec['name']}: no values to pick a worst from")
    return min(((line["value"], line["where"]) for line in found), key=lambda pair: margin(pair[0], spec))


def extracted_in(log, drawn):
    """The drawn cells that a run's netlist holds as extracted."""
    lines = log.read_text(errors="replace").splitlines()
    return {cell for cell in drawn if any(line.startswith(f"* {cell}, extracted by") for line in lines)}


def in_words(names):
    """core; core and dac; core, divider and dac."""
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def extracted_label(cells, drawn):
    names = [cell for cell in drawn if cell in cells]
    return "extracted " + in_words(names) if names else "schematic"


def deck_holds(deck, drawn, seen=None):
    """Whether a deck or a file that it includes instantiates a drawn cell or includes its schematic."""
    seen = set() if seen is None else seen
    if deck in seen or not deck.is_file():
        return False
    seen.add(deck)
    schematics = {(ROOT / name).resolve() for files in drawn.values() for name in files}
    for line in deck.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() in (".include", ".inc", ".lib") and len(words) > 1:
            target = Path(words[1].strip("'\"").replace("$ROOT", str(ROOT)))
            target = target if target.is_absolute() else deck.parent / target
            if target.resolve() in schematics or deck_holds(target.resolve(), drawn, seen):
                return True
        elif words[0][0].lower() == "x":
            names = [word for word in words[1:] if "=" not in word]
            if names and names[-1].lower() in drawn:
                return True
    return False


def source(spec, found, run, config):
    """model, Icarus or OpenROAD flow for command benches; otherwise extracted CELL or schematic."""
    bench = spec["figure"].split(".")[0]
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    drawn = config["drawn"]
    entry = config["benches"].get(bench)
    if entry is None or "deck" not in entry:
        raise DatasheetError(f"row {spec['name']}: no deck for bench {bench}, so its source is not known")
    logs = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if logs:
        return extracted_label(set().union(*(extracted_in(log, drawn) for log in logs)), drawn)
    deck = (ROOT / entry["deck"]).resolve()
    return extracted_label({cell for cell in drawn if deck_holds(deck, {cell: drawn[cell]})}, drawn)


def number(value):
    return f"{value:.4g}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {number(spec['max'])}{unit}"
    elif "max" in spec:
        text = f"at most {number(spec['max'])}{unit}"
    elif "min" in spec:
        text = f"at least {number(spec['min'])}{unit}"
    else:
        text = "none"
    if spec.get("statistic"):
        text += f", {spec['statistic']}" + (f" of {spec['samples']} samples" if "samples" in spec else "")
    return text


def source_or_blank(spec, found, run, config):
    """A row that was not run may name a bench that is not configured yet, which leaves its source blank."""
    try:
        return source(spec, found, run, config)
    except DatasheetError:
        return ""


def table_rows(config, values, statuses, run):
    lines = []
    for spec in config["rows"]:
        found = [line for line in values if line["row"] == spec["name"]]
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        if not found:
            figure, where, status = "not run", "", "not run"
            kind_source = source_or_blank(spec, found, run, config)
        else:
            value, where = worst(found, spec)
            numbers = [line["value"] for line in found]
            figure = f"{number(value)}{unit}"
            if min(numbers) != max(numbers):
                figure += f" ({number(min(numbers))} to {number(max(numbers))})"
            status = statuses.get(spec.get("about") or spec["name"])
            if status is None:
                raise DatasheetError(f"row {spec['name']}: signoff's table.md holds no status for it")
            kind_source = source(spec, found, run, config)
        lines.append([f"``{spec['name']}``", spec.get("about", ""), limit_text(spec), figure, where, spec["kind"],
                      kind_source, status])
    return lines



def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)
    return "\\" + text if text.startswith(("-", "+")) else text


def write_table(path, lines, run_name, folder, model_name):
    header = ["Row", "Description", "Limit", "Figure", "Worst at", "Class", "Source", "Status"]
    body = []
    for cells in [header, *lines]:
        first, *rest = cells
        body.append(f"   * - {first}")
        body += [f"     - {escape(cell) if cell else ''}".rstrip() for cell in rest]
    where = f" ({folder})" if folder else ""
    text = f""".. Generated by tools/datasheet.py from the run "{run_name}"{where}; edit the generator, not this file.

.. |run| replace:: {escape(run_name)}
.. |model_run| replace:: {escape(model_name)}

:Run: {escape(run_name)}{escape(where)}

Each figure is the worst over every corner and value of its row, with the range in parentheses
where the values differ. Binding rows are the specification's, stretch rows gate nothing, and the
project's own rows hold budgets of the design. The status is signoff's for that run, and a row
without a figure in the run is marked as not run.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 14 12 8 10 8

{chr(10).join(body)}
"""
    path.write_text(text)


def figures(path, name):
    """Every value printed as NAME = number in a log, in order."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                found.append(float(match.group(2)))
            except ValueError:
                raise DatasheetError(f"{path}: garbled: {line.strip()}") from None
    return found


SUPPLY = [("vdd_uw", "Power from vdd", "uW"), ("sensep_uw", "Power from sensep", "uW"),
          ("sensen_uw", "Power from sensen", "uW"), ("power_uw", "Supply power", "uW"),
          ("vdd_ua", "Supply current, vdd", "uA"), ("sensep_ua", "Input current, sensep", "uA"),
          ("sensen_ua", "Input current, sensen", "uA"),
          ("sensep_code15_ua", "Input current, sensep, dc at code 15", "uA"),
          ("sensen_code15_ua", "Input current, sensen, dc at code 15", "uA"),
          ("trace_code15_uv_per_ohm", "Error per ohm of Kelvin trace mismatch, code 15", "uV"),
          ("trace_code0_uv_per_ohm", "Error per ohm of Kelvin trace mismatch, code 0", "uV")]


def write_supply(run, corners, run_name, path):
    """The power bench's split at each corner that the run holds, as a table."""
    folders = [run / "spec" / "power" / corner for corner in corners]
    missing = [str(folder) for folder in folders if not (folder / "run.log").is_file()]
    if missing:
        raise DatasheetError(f"no power bench log in {', '.join(missing)}")
    columns = []
    for folder in folders:
        column = []
        for name, _, _ in SUPPLY:
            found = figures(folder / "run.log", name)
            if len(found) != 1:
                raise DatasheetError(f"{folder / 'run.log'}: {len(found)} values of {name}, not one")
            column.append(found[0])
        columns.append(column)
    body = ["   * - Parameter", *[f"     - {corner}" for corner in corners], "     - Unit"]
    for index, (_, text, unit) in enumerate(SUPPLY):
        body += [f"   * - {text}", *[f"     - {column[index]:.1f}" for column in columns], f"     - {unit}"]
    widths = " ".join(["40"] + ["15"] * len(corners) + ["10"])
    path.write_text(f""".. Generated by tools/datasheet.py from the power bench of the run "{run_name}"; edit the generator,
   not this file.

.. list-table::
   :header-rows: 1
   :widths: {widths}

{chr(10).join(body)}
""")


def ordered(names, corners):
    return sorted(names, key=lambda name: (corners.index(name) if name in corners else len(corners), name))


def colour(name, corners):
    index = corners.index(name) if name in corners else len(corners) + sum(map(ord, name)) % 5
    return f"C{index % 10}"


def trip_records(run):
    """Trip error of each code, in the bench's print order (code 0 first), by run folder."""
    logs = sorted((run / "spec" / "trip").glob("*/post.log"))
    if not logs:
        raise DatasheetError(f"{run / 'spec' / 'trip'}: no trip bench logs (*/post.log) in the run")
    records = {}
    for log in logs:
        errors = figures(log, "error_mv")
        if len(errors) != CODES:
            raise DatasheetError(f"{log}: {len(errors)} error_mv lines, not one for each of the {CODES} codes")
        records[log.parent.name] = errors
    return records


def offset_samples(run):
    """comp_offset's offset of each sample (mV), by corner."""
    logs = sorted((run / "spec" / "comp_offset").glob("*/post.log"))
    if not logs:
        raise DatasheetError(f"{run / 'spec' / 'comp_offset'}: no comp_offset sample logs (*/post.log) in the run")
    samples = {}
    for log in logs:
        match = SAMPLE.match(log.parent.name)
        found = figures(log, "offset_mv")
        if not match or len(found) != 1:
            raise DatasheetError(f"{log}: not one offset_mv of one sample")
        samples.setdefault(match.group(1), []).append((int(match.group(2)), found[0]))
    return {corner: [value for _, value in sorted(found)] for corner, found in samples.items()}


def delays(values):
    """The slowest delay of each delay row at each corner (ns), by row."""
    table = {}
    for row, _ in DELAY_ROWS:
        for line in values:
            if line["row"] == row:
                at = table.setdefault(row, {})
                at[line["where"]] = max(line["value"], at.get(line["where"], -math.inf))
    return table


def save(figure, axes, path):
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def trip_plot(records, corners, source_name, run_name, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for name in ordered(records, corners):
        axes.plot(range(CODES), records[name], "o-", markersize=3, color=colour(name, corners), label=name)
    axes.set_xticks(range(CODES))
    axes.set_xlabel("code (threshold 20 + 5 x code mV)")
    axes.set_ylabel("trip error at the shunt (mV)")
    axes.set_title(f"Trip error against code, {source_name}\n{run_name}", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, axes, path)


def offset_plot(samples, sigmas, corners, source_name, run_name, path):
    every = np.concatenate([samples[name] for name in samples])
    edges = np.arange(math.floor(every.min() * 2) / 2, math.ceil(every.max() * 2) / 2 + 0.5, 0.5)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for name in ordered(samples, corners):
        label = f"{name}, {len(samples[name])} samples"
        if name in sigmas:
            label += f", sigma {sigmas[name]:.2f} mV"
        axes.hist(samples[name], bins=edges, histtype="step", linewidth=1.5, color=colour(name, corners), label=label)
    axes.set_xlabel("comparator offset (mV)")
    axes.set_ylabel("samples in a 0.5 mV bin")
    axes.set_title(f"Comparator offset, fixed-seed mismatch samples, {source_name}\n{run_name}", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, axes, path)


def delay_plot(table, limits, corners, source_name, run_name, path):
    wheres = ordered({where for at in table.values() for where in at}, corners)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for where in wheres:
        points = [(overdrive, table[row][where]) for row, overdrive in DELAY_ROWS if where in table.get(row, {})]
        axes.plot(*zip(*points), "o-", markersize=4, color=colour(where, corners), label=where)
    marked = [(overdrive, limits[row]) for row, overdrive in DELAY_ROWS if row in limits]
    if marked:
        axes.plot(*zip(*marked), "v", color="grey", label="limit of each row")
    missing = [f"{overdrive} mV" for row, overdrive in DELAY_ROWS if row not in table]
    note = "\nnot in this run: " + ", ".join(missing) if missing else ""
    highest = max([value for at in table.values() for value in at.values()] + [limit for _, limit in marked])
    axes.set_ylim(0, 1.1 * highest)
    axes.set_xscale("log")
    axes.set_xticks([overdrive for _, overdrive in DELAY_ROWS], [str(overdrive) for _, overdrive in DELAY_ROWS])
    axes.set_xlabel("overdrive beyond the core's own trip point (mV)")
    axes.set_ylabel("clock to comparator output, slower polarity (ns)")
    axes.set_title(f"Comparator delay against overdrive, {source_name}\n{run_name}{note}", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, axes, path)


def row_source(name, config, values, run):
    spec = next((spec for spec in config["rows"] if spec["name"] == name), None)
    if spec is None:
        raise DatasheetError(f"row {name} is in no configuration, so the plot's source is not known")
    return source(spec, [line for line in values if line["row"] == name], run, config)


def plots(run, run_name, config, values, folder):
    """The three plots of the run; returns the list of those that could not be made."""
    folder.mkdir(parents=True, exist_ok=True)
    corners = config["corners"]
    failures = []

    try:
        path = folder / "trip_error.png"
        trip_plot(trip_records(run), corners, row_source("trip_error", config, values, run), run_name, path)
        print(f"wrote {path}")
    except DatasheetError as error:
        failures.append(f"trip_error.png: {error}")

    try:
        path = folder / "offset_histogram.png"
        sigmas = {line["where"].split(",")[0].strip(): line["value"] for line in values if line["row"] == "offset_sigma"}
        offset_plot(offset_samples(run), sigmas, corners, row_source("offset_sigma", config, values, run), run_name,
                    path)
        print(f"wrote {path}")
    except DatasheetError as error:
        failures.append(f"offset_histogram.png: {error}")

    try:
        path = folder / "delay_overdrive.png"
        table = delays(values)
        if not table:
            raise DatasheetError("the run holds none of the rows " + ", ".join(row for row, _ in DELAY_ROWS))
        limits = {spec["name"]: spec["max"] for spec in config["rows"] if "max" in spec}
        delay_plot(table, limits, corners, row_source("comp_delay", config, values, run), run_name, path)
        print(f"wrote {path}")
    except DatasheetError as error:
        failures.append(f"delay_overdrive.png: {error}")
    return failures


def model_plots(run, folder):
    sys.path.insert(0, str(ROOT / "tools"))
    import model_plots as plotter

    if plotter.main([str(run / "spec" / "values.csv"), "--out", str(folder)]) != 0:
        return ["model plots: tools/model_plots.py failed on the run (message above)"]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table and plots from signoff's reports of one run")
    parser.add_argument("run", type=Path, help="signoff's output folder of one configuration, e.g. build/signoff/gibrel")
    parser.add_argument("name", nargs="?", help="the run's name in the table and the plots")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUTPUT, help="folder of datasheet_rows.rst and plots/")
    parser.add_argument("--no-model", action="store_true", help="leave the model plots to tools/model_plots.py")
    args = parser.parse_args(argv)

    run = args.run.resolve()
    try:
        config = load_config(args.config)
        values = read_values(run)
        statuses = read_statuses(run)
        lines = table_rows(config, values, statuses, run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    folder = run.relative_to(ROOT) if run.is_relative_to(ROOT) else ""
    stamp = datetime.date.fromtimestamp((run / "spec" / "values.csv").stat().st_mtime)
    name = args.name or f"{folder or run} of {stamp}"
    folder = folder if args.name else ""
    unknown = sorted({line["row"] for line in values} - {spec["name"] for spec in config["rows"]})
    if unknown:
        print(f"datasheet: rows of the run left out, as no configuration holds them: {', '.join(unknown)}",
              file=sys.stderr)

    args.out.mkdir(parents=True, exist_ok=True)
    model_name = "the run named in the plot's title" if args.no_model else name
    table = args.out / "datasheet_rows.rst"
    write_table(table, lines, name, folder, model_name)
    print(f"wrote {table}")
    supply = args.out / "datasheet_supply.rst"
    failures = []
    try:
        write_supply(run, ordered(set(config["corners"]), config["corners"]), name, supply)
        print(f"wrote {supply}")
    except DatasheetError as error:
        failures.append(str(error))

    failures += plots(run, name, config, values, args.out / "plots")
    if not args.no_model:
        failures += model_plots(run, args.out / "plots")
    for failure in failures:
        print(f"datasheet: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
