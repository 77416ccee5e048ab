import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONVERTER = ROOT / "tools" / "netlist_spice.py"
CASES = ROOT / "tests" / "cases" / "netlist_spice"
STDCELL = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
KIT_VERILOG = STDCELL / "verilog" / "sg13g2_stdcell.v"


def convert(tmp_path, case, cells=KIT_SPICE, ports=None):
    output = tmp_path / "out.sp"
    command = [sys.executable, str(CONVERTER), str(case), "--cells", str(cells), "--models", str(KIT_VERILOG),
               "--output", str(output)]
    if ports is not None:
        command += ["--ports", ports]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = output.read_text().splitlines() if result.returncode == 0 else []
    return result, [line for line in lines if not line.startswith("*")]


def test_kit_files_present():
    assert KIT_SPICE.is_file() and KIT_VERILOG.is_file(), f"kit cells not found under {STDCELL}"


def test_two_cells_in_kit_pin_order(tmp_path):
    # kit: sg13g2_inv_1 Y A VDD VSS, sg13g2_nand2_1 Y A B VDD VSS
    result, lines = convert(tmp_path, CASES / "pair.v")
    assert result.returncode == 0, result.stderr
    assert lines == [
        ".subckt pair vdd vss a b y",
        "xfirst n1 a vdd vss sg13g2_inv_1",
        "xsecond y n1 b vdd vss sg13g2_nand2_1",
        ".ends pair",
    ]


def test_pin_order_comes_from_the_cell_file(tmp_path):
    result, lines = convert(tmp_path, CASES / "pair.v", cells=CASES / "reordered_kit.spice")
    assert result.returncode == 0, result.stderr
    assert lines[1:3] == [
        "xfirst vss a vdd n1 sg13g2_inv_1",
        "xsecond b vss n1 y vdd sg13g2_nand2_1",
    ]


def test_requested_port_order(tmp_path):
    result, lines = convert(tmp_path, CASES / "pair.v", ports="y vdd a b vss")
    assert result.returncode == 0, result.stderr
    assert lines[0] == ".subckt pair y vdd a b vss"


def test_vectors_alias_and_open_output(tmp_path):
    # kit: sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS, sg13g2_buf_1 X A VDD VSS
    result, lines = convert(tmp_path, CASES / "flop.v")
    assert result.returncode == 0, result.stderr
    assert lines == [
        ".subckt flop vdd vss clk d1 d0 q1 q0 reset_n",
        "xinner_stage q0 xinner_stage_q_n_open clk d0 reset_n vdd vss sg13g2_dfrbp_1",
        "xout q1 d1 vdd vss sg13g2_buf_1",
        ".ends flop",
    ]


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing.v", "no file"),
        ("garbled.v", "expected"),
        ("unknown_cell.v", "unknown cell sg13g2_nand7_1"),
        ("open_input.v", "input B of second"),
        ("constant.v", "constant"),
        ("undriven.v", "no driver"),
    ],
)
def test_bad_input_fails(tmp_path, case, message):
    result, _ = convert(tmp_path, CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out.sp").exists()


def test_port_list_must_match(tmp_path):
    result, _ = convert(tmp_path, CASES / "pair.v", ports="vdd vss a b z")
    assert result.returncode != 0
    assert "port list differs" in result.stderr


def test_garbled_cell_file_fails(tmp_path):
    result, _ = convert(tmp_path, CASES / "pair.v", cells=CASES / "pair.v")
    assert result.returncode != 0
    assert "no .subckt" in result.stderr
