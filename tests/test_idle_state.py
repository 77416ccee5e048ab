import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "idle_state"
KIT = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
MODELS = [STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v"]
PINS = ("vdd vss clk rst_n test refgood flag_latch code3 code2 code1 code0 "
        "dac_code3 dac_code2 dac_code1 dac_code0 flag ready sdo done")


def run_tool(netlist, spice, output):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "idle_state.py"), str(netlist), "--spice", str(spice),
                           "--liberty", str(LIBERTY), "--kit", str(KIT), "--models", *map(str, MODELS),
                           "--instance", "xlogic", "--output", str(output)], capture_output=True, text=True)


def idle_state(tmp_path, case):
    spice = tmp_path / "logic.sp"
    convert = subprocess.run(["bash", str(ROOT / "flow" / "logic_spice.sh"), str(case), str(spice), PINS],
                             capture_output=True, text=True, cwd=ROOT)
    assert convert.returncode == 0, convert.stdout + convert.stderr
    output = tmp_path / "idle.sp"
    result = run_tool(case, spice, output)
    lines = output.read_text().splitlines()[1:] if result.returncode == 0 else []
    return result, lines


def test_ready_flop_and_held_flop(tmp_path):
    # ready takes refgood (high) on the first edge after reset, done keeps a tied-low input;
    # the kit's dfrbpq_1 keeps its state on net5 (Q) and net1 and net2 (not Q)
    result, lines = idle_state(tmp_path, CASES / "ready_flop.v")
    assert result.returncode == 0, result.stderr
    assert lines == [
        ".ic v(xlogic.xheld_reg.net1)=1",
        ".ic v(xlogic.xheld_reg.net2)=1",
        ".ic v(xlogic.xheld_reg.net5)=0",
        ".ic v(xlogic.xready_reg.net1)=0",
        ".ic v(xlogic.xready_reg.net2)=0",
        ".ic v(xlogic.xready_reg.net5)=1",
    ]


def test_other_flop_cell(tmp_path):
    # done from a dfrbp_1, whose Q_N is left open
    result, lines = idle_state(tmp_path, CASES / "other_flop.v")
    assert result.returncode == 0, result.stderr
    held = [line for line in lines if "xheld_reg." in line]
    assert held and all(line.endswith(("=0", "=1")) for line in held)
    assert ".ic v(xlogic.xready_reg.net5)=1" in lines


def test_ready_never_rises(tmp_path):
    result, _ = idle_state(tmp_path, CASES / "never_ready.v")
    assert result.returncode != 0
    assert "ready did not rise" in result.stderr


def test_flop_with_scan_input(tmp_path):
    result, _ = idle_state(tmp_path, CASES / "scan_flop.v")
    assert result.returncode != 0
    assert "sg13g2_sdfbbp_1: next_state" in result.stderr and "is not a single pin" in result.stderr


def test_missing_netlist(tmp_path):
    result = run_tool(tmp_path / "none.v", tmp_path / "none.sp", tmp_path / "idle.sp")
    assert result.returncode != 0
    assert "no file" in result.stderr
