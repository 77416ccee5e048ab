import subprocess
import sys
from pathlib import Path

import pytest

from gibrel.cover import CoverError, read_figures, read_parameter, ready_cover_ns, ready_slacks, settle_slacks

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gibrel_ready.sv"
SEQUENCER = ROOT / "rtl" / "gibrel_seq.sv"

MODULE = """`timescale 1ns / 10ps

module gibrel_ready #(
    // 128 edges and the two of the synchroniser give 520 ns
    parameter int READY_EDGES = {edges}
) (
    input  logic clk,
    output logic ready
);
    localparam int COUNT_BITS = $clog2(READY_EDGES + 1);
endmodule
"""

LOG = """Circuit: * run at ff_hot, 1.32 v, 125 c
No. of Data Rows : 2097
settle_us = 1.34321
good_us = 0.859567
after_good_ns = {after_good}
ratio_error_pct = 0.15577
vbn held at 0.0001 mV until 100 ns
after_good_restart_ns = {after_good_restart}
restart_us = 0.244812
"""


def rtl(path, edges="128"):
    path.write_text(MODULE.format(edges=edges))
    return path


def log(path, after_good="483.642", after_good_restart="21.5479"):
    path.write_text(LOG.format(after_good=after_good, after_good_restart=after_good_restart))
    return path


def test_known_answer(tmp_path):
    edges = read_parameter(rtl(tmp_path / "ready.sv"), "READY_EDGES")
    assert edges == 128
    assert ready_cover_ns(edges) == pytest.approx(504.0)


def test_project_rtl_is_read():
    assert read_parameter(RTL, "READY_EDGES") >= 1
    assert read_parameter(SEQUENCER, "LOAD_EDGES") > read_parameter(SEQUENCER, "STEP_EDGES")


@pytest.mark.parametrize("after_good, slack", [(501.0, 3.0), (506.0, -2.0)])
def test_two_nanoseconds_either_side(after_good, slack):
    # at 501 ns a cover without the synchroniser's two edges (496 ns) would fail, at 506 ns one
    # without the early phase of the first edge (508 ns) would pass
    figures = {"after_good_ns": after_good, "after_good_restart_ns": 0.0}
    assert ready_slacks(128, figures)["ready_slack_ns"] == pytest.approx(slack)


def test_short_count_fails_at_ff_hot():
    figures = {"after_good_ns": 483.642, "after_good_restart_ns": 21.5479}
    assert ready_slacks(64, figures) == pytest.approx({"ready_slack_ns": -235.642, "ready_slack_restart_ns": 226.4521})


def test_settle_known_answer():
    # 41 and 25 edges of 4 ns against five and three 32.3 ns time constants
    assert settle_slacks(44, 28, 32.3) == pytest.approx({"load_slack_ns": 2.5, "step_slack_ns": 3.1})


def test_settle_catches_factor_of_two():
    # a node twice as slow, or waits counted without the pipeline's three edges, must fail
    assert all(value < 0 for value in settle_slacks(44, 28, 64.6).values())
    assert all(value < 0 for value in settle_slacks(44 - 3, 28 - 3, 32.3).values())
    assert settle_slacks(28, 44, 32.3)["load_slack_ns"] < 0


def test_figures_from_log(tmp_path):
    figures = read_figures(log(tmp_path / "run.log"), ["after_good_ns", "after_good_restart_ns"])
    assert figures == {"after_good_ns": 483.642, "after_good_restart_ns": 21.5479}


@pytest.mark.parametrize("edges", ["", "12x8", "8'd128", "64 * 2", "0", "-128"])
def test_garbled_parameter_fails(tmp_path, edges):
    with pytest.raises(CoverError):
        read_parameter(rtl(tmp_path / "ready.sv", edges), "READY_EDGES")


@pytest.mark.parametrize("text", [
    "module gibrel_ready; endmodule\n",
    "// parameter int READY_EDGES = 128\nmodule gibrel_ready; endmodule\n",
    MODULE.format(edges="128") + MODULE.format(edges="64"),
])
def test_parameter_absent_or_twice_fails(tmp_path, text):
    path = tmp_path / "ready.sv"
    path.write_text(text)
    with pytest.raises(CoverError):
        read_parameter(path, "READY_EDGES")


@pytest.mark.parametrize("after_good", ["", "nan", "inf", "2.6e+02ns", "-18313"])
def test_garbled_figure_fails(tmp_path, after_good):
    with pytest.raises(CoverError):
        read_figures(log(tmp_path / "run.log", after_good=after_good), ["after_good_ns"])


def test_missing_or_repeated_figure_fails(tmp_path):
    path = log(tmp_path / "run.log")
    with pytest.raises(CoverError):
        read_figures(path, ["after_good_late_ns"])
    path.write_text(path.read_text() + "after_good_ns = 483.642\n")
    with pytest.raises(CoverError):
        read_figures(path, ["after_good_ns"])


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "gibrel.cover", *args], capture_output=True, text=True, cwd=ROOT)


def test_cli_prints_slacks(tmp_path):
    result = run_cli("ready", str(log(tmp_path / "run.log")), "--rtl", str(rtl(tmp_path / "ready.sv")))
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"ready_cover_ns", "ready_slack_ns", "ready_slack_restart_ns"}
    assert float(figures["ready_slack_ns"]) == pytest.approx(20.358)
    assert float(figures["ready_slack_restart_ns"]) == pytest.approx(482.4521)


@pytest.mark.parametrize("missing", ["log", "rtl"])
def test_cli_missing_input_fails(tmp_path, missing):
    paths = {"log": log(tmp_path / "run.log"), "rtl": rtl(tmp_path / "ready.sv")}
    paths[missing] = tmp_path / "absent"
    result = run_cli("ready", str(paths["log"]), "--rtl", str(paths["rtl"]))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cover:" in result.stderr


def settle_log(path, tau="32.27"):
    path.write_text(f"one-code step of 3.33 mV at the divided nodes\ntau_ns = {tau}\n")
    return path


def test_cli_prints_settle_slacks(tmp_path):
    result = run_cli("settle", str(settle_log(tmp_path / "run.log")))
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["load_slack_ns"]) == pytest.approx(164 - 5 * 32.27)
    assert float(figures["step_slack_ns"]) == pytest.approx(100 - 3 * 32.27)


@pytest.mark.parametrize("tau", ["", "0", "nan", "-30"])
def test_cli_garbled_time_constant_fails(tmp_path, tau):
    result = run_cli("settle", str(settle_log(tmp_path / "run.log", tau)))
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_sequencer_without_step_wait_fails(tmp_path):
    sequencer = tmp_path / "seq.sv"
    sequencer.write_text("module gibrel_seq #(parameter int LOAD_EDGES = 44) ();\nendmodule\n")
    result = run_cli("settle", str(settle_log(tmp_path / "run.log")), "--rtl", str(sequencer))
    assert result.returncode != 0
