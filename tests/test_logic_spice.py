import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "logic_spice.sh"
CASE = ROOT / "tests" / "cases" / "logic_spice" / "gibrel_logic.v"


def convert(tmp_path, pins):
    output = tmp_path / "logic.sp"
    result = subprocess.run(["bash", str(SCRIPT), str(CASE), str(output), pins], capture_output=True, text=True,
                            cwd=ROOT)
    lines = output.read_text().splitlines() if result.returncode == 0 else []
    return result, [line for line in lines if line and not line.startswith("*")]


def test_ports_in_listed_order_and_cells_in_kit_pin_order(tmp_path):
    # kit: sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS, sg13g2_nand2_1 Y A B VDD VSS, sg13g2_tiehi L_HI VDD VSS
    result, lines = convert(tmp_path, "vdd vss clk rst_n code1 code0 flag done")
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[0] == ".SUBCKT gibrel_logic vdd vss clk rst_n code[1] code[0] flag done"
    assert sorted(lines[1:-1]) == [
        "Xcombine done code[0] high vdd vss sg13g2_nand2_1",
        "Xinvert next code[1] vdd vss sg13g2_inv_1",
        "Xstate.flop flag clk next rst_n vdd vss sg13g2_dfrbpq_1",
        "Xtie high vdd vss sg13g2_tiehi",
    ]
    assert lines[-1] == ".ENDS gibrel_logic"


def test_unlisted_port(tmp_path):
    result, _ = convert(tmp_path, "vdd vss clk rst_n code1 flag done")
    assert result.returncode != 0
    assert "the port list lacks code[0]" in result.stdout


def test_unknown_port(tmp_path):
    result, _ = convert(tmp_path, "vdd vss clk rst_n code2 code1 code0 flag done")
    assert result.returncode != 0
    assert "gibrel_logic has no port code2" in result.stdout


def test_supply_missing(tmp_path):
    result, _ = convert(tmp_path, "vdd clk rst_n code1 code0 flag done")
    assert result.returncode != 0
    assert "the port list lacks vss" in result.stdout
