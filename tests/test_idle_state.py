import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
CASES = ROOT / "tests" / "cases" / "idle_state"
STDCELL = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
MODELS = [STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v"]
PINS = ("vdd vss clk rst_n test refgood flag_latch code3 code2 code1 code0 "
        "dac_code3 dac_code2 dac_code1 dac_code0 flag ready sdo done")


def idle_state(tmp_path, case):
    spice = tmp_path / "logic.sp"
    convert = subprocess.run([sys.executable, str(TOOLS / "netlist_spice.py"), str(case),
                              "--cells", str(STDCELL / "spice" / "sg13g2_stdcell.spice"), "--models", str(MODELS[0]),
                              "--ports", PINS, "--output", str(spice)], capture_output=True, text=True)
    assert convert.returncode == 0, convert.stderr
    output = tmp_path / "idle.sp"
    result = subprocess.run([sys.executable, str(TOOLS / "idle_state.py"), str(case), "--spice", str(spice),
                             "--models", *map(str, MODELS), "--instance", "xlogic", "--output", str(output)],
                            capture_output=True, text=True)
    lines = output.read_text().splitlines()[1:] if result.returncode == 0 else []
    return result, lines


def test_ready_flop_and_held_flop(tmp_path):
    # ready takes refgood (high) on the first edge after reset, done keeps a tied-low input;
    # the kit's dfrbpq_1 has Q = net5 and net1 = net2 = not Q
    result, lines = idle_state(tmp_path, CASES / "ready_flop.v")
    assert result.returncode == 0, result.stderr
    assert lines == [
        ".ic v(done)=0",
        ".ic v(ready)=1",
        ".ic v(xlogic.xheld_reg.net1)=1",
        ".ic v(xlogic.xheld_reg.net2)=1",
        ".ic v(xlogic.xheld_reg.net5)=0",
        ".ic v(xlogic.xready_reg.net1)=0",
        ".ic v(xlogic.xready_reg.net2)=0",
        ".ic v(xlogic.xready_reg.net5)=1",
    ]


def test_ready_never_rises(tmp_path):
    result, _ = idle_state(tmp_path, CASES / "never_ready.v")
    assert result.returncode != 0
    assert "ready did not rise" in result.stderr


def test_flop_without_known_latch_nodes(tmp_path):
    result, _ = idle_state(tmp_path, CASES / "other_flop.v")
    assert result.returncode != 0
    assert "latch nodes are not known" in result.stderr


def test_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(TOOLS / "idle_state.py"), str(tmp_path / "none.v"),
                             "--spice", str(tmp_path / "none.sp"), "--models", *map(str, MODELS),
                             "--instance", "xlogic", "--output", str(tmp_path / "idle.sp")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no file" in result.stderr
