import struct
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "datasheet.py"
HEADER = "row,where,value,unit,netlist\n"

LIMITS = """
[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name = "comp_delay"
figure = "comp_delay.delay_ns"
max = 1.5
unit = "ns"
about = "Delay at 2 mV"

[[spec]]
name = "trip_error"
figure = "trip.error_mv"
min = -3.0
max = 3.0
unit = "mV"
about = "Trip error"

[[spec]]
name = "offset_sigma"
figure = "comp_offset.offset_mv"
samples = 3
statistic = "sigma"
max = 3.0
unit = "mV"
about = "Offset sigma"

[[spec]]
name = "vtoi_phase_margin"
figure = "vtoi_loop.phase_margin_deg"
min = 45
unit = "deg"
about = "Phase margin"

[[spec]]
name = "comp_delay_stretch"
figure = "comp_delay.delay_1mv_ns"
max = 0.8
unit = "ns"
stretch = true
about = "Delay at 1 mV"

[[spec]]
name = "model_agreement"
figure = "model.agree_mv"
max = 1.0
unit = "mV"
about = "Model agreement"
"""

CONFIG = """
include = "{limits}"

[[cell]]
name = "core"
layout = "build/gds/core.gds"
schematic = ["ip/core.sp"]

[[bench]]
name = "comp_delay"
deck = "{folder}/with_core.sp"

[[bench]]
name = "comp_offset"
deck = "{folder}/with_core.sp"

[[bench]]
name = "trip"
deck = "{folder}/with_core.sp"

[[bench]]
name = "vtoi_loop"
deck = "{folder}/without_core.sp"

[[bench]]
name = "dac_unit"
deck = "{folder}/without_core.sp"

[[bench]]
name = "model"
command = "true"

[[spec]]
name = "dac_leakage"
figure = "dac_unit.leak_na"
max = 10
unit = "nA"
about = "Leakage"

[[spec]]
name = "comp_delay_5mv"
figure = "comp_delay.delay_5mv_ns"
max = 1.5
unit = "ns"
about = "Delay at 5 mV"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Delay at 2 mV | at most 1.5 | | ns | | | | met on the schematic |
| Trip error | at least -3, at most 3 | | mV | | | | met on the schematic |
| Offset sigma | at most 3 | | mV | | | | met on the schematic |
| Phase margin | at least 45 | | deg | | | | met on the schematic |
| Delay at 1 mV | at most 0.8 | | ns | | | | missed on the schematic (stretch) |
| Model agreement | at most 1 | | mV | | | | not measured |
| Leakage | at most 10 | | nA | | | | met on the schematic |
| Delay at 5 mV | at most 1.5 | | ns | | | | met on the schematic |
"""

# worst last in the file, then first: comp_delay at ss_cold, trip_error at ff_hot, phase margin at ff_hot
VALUES = [
    "comp_delay,tt,0.72,ns,schematic",
    "comp_delay,ff_hot,0.67,ns,schematic",
    "comp_delay,ss_cold,1.06,ns,schematic",
    "trip_error,tt,0.4,mV,schematic",
    "trip_error,ss_cold,-0.4,mV,schematic",
    "trip_error,ff_hot,-0.5,mV,schematic",
    'offset_sigma,"tt, sigma of 3 samples",1.6,mV,schematic',
    'offset_sigma,"ff_hot, sigma of 3 samples",2.3,mV,schematic',
    "vtoi_phase_margin,tt,71.2,deg,schematic",
    "vtoi_phase_margin,ss_cold,75.0,deg,schematic",
    "vtoi_phase_margin,ff_hot,68.0,deg,schematic",
    "comp_delay_stretch,tt,0.74,ns,schematic",
    "comp_delay_stretch,ss_cold,1.1,ns,schematic",
    "dac_leakage,ss_cold,0.99,nA,schematic",
]


@pytest.fixture
def project(tmp_path):
    (tmp_path / "with_core.sp").write_text("bench\n.include $ROOT/ip/core.sp\n.end\n")
    (tmp_path / "without_core.sp").write_text("bench\nxdut a b c bias\n.end\n")
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "gibrel.toml"
    config.write_text(CONFIG.format(limits=limits, folder=tmp_path))
    return config


POWER_LOG = """vdd_uw = 165.3
sensep_uw = 31.4
sensen_uw = 25.4
power_uw = 222.1
vdd_ua = 137.8
sensep_ua = 27.8
sensen_ua = 23.8
sensep_code15_ua = 28.9
sensen_code15_ua = 24.2
trace_code15_uv_per_ohm = 28.9
trace_code0_uv_per_ohm = 25.6
"""


def make_run(folder, lines, table=TABLE, power=POWER_LOG):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    (spec / "table.md").write_text(table)
    for corner in ("tt", "ss_cold", "ff_hot"):
        (spec / "power" / corner).mkdir(parents=True)
        (spec / "power" / corner / "run.log").write_text(power)
    return folder


def datasheet(config, run, out, *extra):
    command = [sys.executable, str(SCRIPT), str(run), "test run", "--config", str(config), "--out", str(out),
               "--no-model", *extra]
    return subprocess.run(command, capture_output=True, text=True)


def rows(path):
    """The generated list-table: row name -> its cells after the name."""
    table, name = {}, None
    for line in path.read_text().splitlines():
        if line.startswith("   * - "):
            name = line[7:].strip("`")
            table[name] = []
        elif line.startswith("     -") and name:
            table[name].append(line[6:].strip())
    return table


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_value_and_corner_in_both_orders(project, tmp_path, order):
    run = make_run(tmp_path / "run", VALUES[::order])
    result = datasheet(project, run, tmp_path / "doc")
    table = rows(tmp_path / "doc" / "datasheet_rows.rst")
    assert table["comp_delay"][2:4] == ["1.06 ns (0.67 to 1.06)", "ss_cold"]
    assert table["trip_error"][2:4] == [r"\-0.5 mV (-0.5 to 0.4)", "ff_hot"]
    assert table["offset_sigma"][2:4] == ["2.3 mV (1.6 to 2.3)", "ff_hot, sigma of 3 samples"]
    assert table["vtoi_phase_margin"][2:4] == ["68 deg (68 to 75)", "ff_hot"]
    assert table["comp_delay_stretch"][4:] == ["stretch", "extracted core", "missed"]
    assert table["dac_leakage"][4:] == ["project's own", "schematic", "met"]
    assert "generated by tools/datasheet.py" in (tmp_path / "doc" / "datasheet_rows.rst").read_text().lower()
    assert "test run" in (tmp_path / "doc" / "datasheet_rows.rst").read_text().splitlines()[0]

    # no trip or offset logs in this run, so those plots fail the run
    assert result.returncode != 0 and "trip_error.png" in result.stderr


def test_positive_worst_beats_smaller_negative(project, tmp_path):
    run = make_run(tmp_path / "run", ["trip_error,ff_hot,-0.5,mV,schematic", "trip_error,tt,0.6,mV,schematic"])
    datasheet(project, run, tmp_path / "doc")
    assert rows(tmp_path / "doc" / "datasheet_rows.rst")["trip_error"][2:4] == ["0.6 mV (-0.5 to 0.6)", "tt"]


def test_rows_missing_from_the_run_are_not_run(project, tmp_path):
    run = make_run(tmp_path / "run", VALUES)
    datasheet(project, run, tmp_path / "doc")
    table = rows(tmp_path / "doc" / "datasheet_rows.rst")
    assert table["model_agreement"][2:] == ["not run", "", "binding", "model", "not run"]
    assert table["comp_delay_5mv"][2] == "not run" and table["comp_delay_5mv"][-1] == "not run"


def test_source_from_the_run_before_the_deck(project, tmp_path):
    run = make_run(tmp_path / "run", VALUES)
    for corner, text in (("tt", "* core, extracted by Magic\n"), ("ff_hot", "* core\n")):
        (run / "spec" / "trip" / corner).mkdir(parents=True)
        (run / "spec" / "trip" / corner / "cells.spice").write_text(text + ".subckt core a b\n.ends\n")
    (run / "spec" / "comp_delay" / "tt").mkdir(parents=True)
    (run / "spec" / "comp_delay" / "tt" / "cells.spice").write_text("* core\n.subckt core a b\n.ends\n")
    datasheet(project, run, tmp_path / "doc")
    table = rows(tmp_path / "doc" / "datasheet_rows.rst")
    assert table["trip_error"][5] == "extracted core"
    assert table["comp_delay"][5] == "schematic"
    assert table["offset_sigma"][5] == "extracted core"
    assert table["vtoi_phase_margin"][5] == "schematic"


def test_plots_from_the_run(project, tmp_path):
    run = make_run(tmp_path / "run", VALUES + ["comp_delay_5mv,tt,0.6,ns,schematic"])
    for corner, offset in (("tt", -0.3), ("ss_cold", -0.4), ("ff_hot", -0.5)):
        folder = run / "spec" / "trip" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("".join(f"error_mv = {offset + 0.01 * code:.4f}\n" for code in range(16)))
        for sample, value in enumerate((1.2, -0.8, 2.5), start=1):
            folder = run / "spec" / "comp_offset" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"offset_mv = {value}\n")
    result = datasheet(project, run, tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    for name in ("trip_error.png", "offset_histogram.png", "delay_overdrive.png"):
        assert png_size(tmp_path / "doc" / "plots" / name) == (600, 400)


def test_short_trip_log_fails(project, tmp_path):
    run = make_run(tmp_path / "run", VALUES)
    folder = run / "spec" / "trip" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"error_mv = {0.01 * code}\n" for code in range(15)))
    result = datasheet(project, run, tmp_path / "doc")
    assert result.returncode != 0 and "15 error_mv lines" in result.stderr


def test_missing_values_fail(project, tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text(TABLE)
    result = datasheet(project, run, tmp_path / "doc")
    assert result.returncode != 0 and "values.csv" in result.stderr
    assert not (tmp_path / "doc" / "datasheet_rows.rst").exists()


@pytest.mark.parametrize("line", [
    "comp_delay,tt,fast,ns,schematic",
    "comp_delay,tt,1.06",
    "comp_delay,tt,nan,ns,schematic",
    ",tt,1.06,ns,schematic",
    "comp_delay,tt,1.06,ns,schematic,extra",
])
def test_garbled_line_fails(project, tmp_path, line):
    run = make_run(tmp_path / "run", VALUES[:3] + [line] + VALUES[3:])
    result = datasheet(project, run, tmp_path / "doc")
    assert result.returncode != 0 and "line 5" in result.stderr
    assert not (tmp_path / "doc" / "datasheet_rows.rst").exists()


def test_garbled_header_fails(project, tmp_path):
    run = make_run(tmp_path / "run", VALUES)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where", "row;where", 1))
    result = datasheet(project, run, tmp_path / "doc")
    assert result.returncode != 0 and "header" in result.stderr


def test_source_names_each_extracted_cell():
    sys.path.insert(0, str(SCRIPT.parent))
    import datasheet as tool

    drawn = {"core": [], "divider": [], "dac": []}
    assert tool.extracted_label({"dac", "core", "divider"}, drawn) == "extracted core, divider and dac"
    assert tool.extracted_label({"dac"}, drawn) == "extracted dac"
    assert tool.extracted_label(set(), drawn) == "schematic"


def test_supply_table_at_every_corner(project, tmp_path):
    run = make_run(tmp_path / "run", VALUES)
    datasheet(project, run, tmp_path / "doc")
    text = (tmp_path / "doc" / "datasheet_supply.rst").read_text()
    assert "     - tt\n     - ss_cold\n     - ff_hot" in text
    assert "   * - Supply power\n     - 222.1\n     - 222.1\n     - 222.1\n     - uW" in text


def test_supply_figure_missing_fails(project, tmp_path):
    run = make_run(tmp_path / "run", VALUES, power=POWER_LOG.replace("vdd_ua = 137.8\n", ""))
    result = datasheet(project, run, tmp_path / "doc")
    assert result.returncode != 0 and "0 values of vdd_ua" in result.stderr
