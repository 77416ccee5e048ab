#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist_spice import NetlistError, parse_netlist, spice_lines, spice_name  # noqa: E402

FLOP = re.compile(r"^sg13g2_(s?df\w*)$")

# the slave latch of each kit flip-flop: its inner nodes and whether each equals Q (True) or its inverse,
# all held so that the operating point cannot settle the latch the other way
SLAVE = {"sg13g2_dfrbpq_1": {"net5": True, "net2": False, "net1": False}}
PINS = ("clk", "rst_n", "test", "refgood", "flag_latch", "code", "dac_code", "flag", "ready", "sdo", "done")


def verilog_reference(bit):
    name, index = bit
    plain = re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name)
    reference = f"dut.{name}" if plain else f"dut.\\{name} "
    return reference if index is None else f"{reference}[{index}]"


def flop_outputs(module):
    """(spice instance, Q bit) of every flip-flop of the netlist."""
    flops = []
    for cell, instance, pins in module.instances:
        if FLOP.match(cell):
            if pins.get("Q") is None:
                raise NetlistError(f"{instance} ({cell}) has no Q connection")
            flops.append(("x" + spice_name((instance, None)), pins["Q"]))
    if not flops:
        raise NetlistError(f"{module.name}: no flip-flop")
    return flops


def spice_q_nodes(text, source):
    """Q node (first pin) of every flip-flop instance of the SPICE subcircuit."""
    nodes, ports = {}, set()
    for line in spice_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports.update(words[2:])
        elif words and words[0].lower().startswith("x") and FLOP.match(words[-1]):
            if words[-1] not in SLAVE:
                raise NetlistError(f"{source}: {words[0]} is a {words[-1]}, whose latch nodes are not known")
            nodes[words[0]] = (words[1], words[-1])
    if not nodes:
        raise NetlistError(f"{source}: no flip-flop instance")
    return nodes, ports


def testbench(module, flops, limit):
    connections = ", ".join(f".{pin}({pin})" for pin in PINS)
    shows = "\n".join(f'        $display("state {spice} %b", {verilog_reference(bit)});' for spice, bit in flops)
    return f"""`timescale 1ns / 1ps
module idle_state_tb;
    reg clk = 0, rst_n = 0, test = 0, refgood = 1, flag_latch = 0;
    reg [3:0] code = 0;
    wire [3:0] dac_code;
    wire flag, ready, sdo, done;
    integer edges = 0;

    {module.name} dut ({connections});

    always #2 clk = ~clk;

    initial begin
        #9 rst_n = 1;
        while (ready !== 1'b1 && edges < {limit}) begin
            @(posedge clk);
            edges = edges + 1;
        end
        repeat (8) @(posedge clk);
        #1;
        $display("ready %b after %0d edges", ready, edges);
{shows}
        $finish;
    end
endmodule
"""


def idle_state(netlist, spice, models, limit=10000):
    module = parse_netlist(Path(netlist).read_text(), str(netlist))[0]
    flops = flop_outputs(module)
    nodes, ports = spice_q_nodes(Path(spice).read_text(), str(spice))
    missing = [instance for instance, _ in flops if instance not in nodes]
    if missing:
        raise NetlistError(f"{spice}: no instance {', '.join(missing)}")
    with tempfile.TemporaryDirectory() as work:
        bench = Path(work) / "idle_state_tb.v"
        bench.write_text(testbench(module, flops, limit))
        compiled = Path(work) / "idle_state.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, models), str(netlist), str(bench)],
                               capture_output=True, text=True)
        if build.returncode:
            raise NetlistError(f"iverilog failed:\n{build.stderr}")
        run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
        if run.returncode:
            raise NetlistError(f"vvp failed:\n{run.stdout}{run.stderr}")
    states = {}
    ready = None
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["ready"]:
            ready = words[1]
        elif words[:1] == ["state"] and len(words) == 3:
            states[words[1]] = words[2]
    if ready != "1":
        raise NetlistError(f"ready did not rise within {limit} edges")
    values = {}
    for instance, _ in flops:
        value = states.get(instance)
        if value not in ("0", "1"):
            raise NetlistError(f"{instance}: state {value!r} in the idle state")
        q, cell = nodes[instance]
        values[(q, q in ports)] = value == "1"
        for node, same in SLAVE[cell].items():
            values[(f"{instance}.{node}", False)] = (value == "1") == same
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="initial conditions of the logic's idle state, ready high and test low")
    parser.add_argument("netlist", help="gate-level Verilog of the logic")
    parser.add_argument("--spice", required=True, help="its SPICE subcircuit")
    parser.add_argument("--models", nargs="+", required=True, help="the kit's Verilog cell models")
    parser.add_argument("--instance", required=True, help="the subcircuit's instance in the benches")
    parser.add_argument("--output", "-o", required=True)
    arguments = parser.parse_args(argv)
    try:
        for path in [arguments.netlist, arguments.spice, *arguments.models]:
            if not Path(path).is_file():
                raise NetlistError(f"no file {path}")
        values = idle_state(arguments.netlist, arguments.spice, arguments.models)
    except NetlistError as error:
        sys.exit(f"idle_state: {error}")
    # the operating point holds these nodes and the transient releases them. A .nodeset was tried first and lost
    # in gmin stepping. A substituted {vdd} breaks the line, so a high state is held at 1 V, above half of every
    # corner's supply. A port's node carries the bench's net of the same name
    lines = [f"* idle state of {Path(arguments.netlist).name} after ready, written by tools/idle_state.py"]
    for (node, port), high in sorted(values.items()):
        name = node if port else f"{arguments.instance}.{node}"
        lines.append(f".ic v({name})={1 if high else 0}")
    Path(arguments.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
