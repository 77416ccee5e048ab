#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

PINS = ("clk", "rst_n", "test", "refgood", "flag_latch", "code", "dac_code", "flag", "ready", "sdo", "done")
SUPPLY = 1.2
# a node holds the state if it sits within this share of the supply from opposite rails in the two states
LEVEL = 0.1


class IdleStateError(Exception):
    pass


def spice_cards(text):
    """SPICE cards with their + continuations joined."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def subcircuits(text, source):
    """Pins and instances (name, nodes, cell) of every .subckt."""
    found, current = {}, None
    for card in spice_cards(text):
        words = card.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            found[current][1].append((words[0], words[1:-1], words[-1]))
    if not found:
        raise IdleStateError(f"{source}: no .subckt")
    return found


def liberty_groups(body):
    """(head, inner text) of every group at the top level of a Liberty body."""
    groups, depth, start, head_start = [], 0, 0, 0
    for index, character in enumerate(body):
        if character == "{":
            if depth == 0:
                head_start = max(body.rfind(";", 0, index), body.rfind("}", 0, index)) + 1
                start = index + 1
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                groups.append((" ".join(body[head_start:start - 1].split()), body[start:index]))
    return groups


def liberty_attributes(body):
    """Simple attributes at the top level of a Liberty group."""
    flat, depth = [], 0
    for character in body:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            flat.append(character)
    return {name: value.strip().strip('"') for name, value in re.findall(r"(\w+)\s*:\s*([^;]+);", "".join(flat))}


def sequential_cells(text, wanted, source):
    """Storage group and pins of every wanted cell of the Liberty that has a ff or latch group."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    cells = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        name = match.group(1)
        if name not in wanted:
            continue
        depth, index = 1, match.end()
        while depth:
            if index == len(text):
                raise IdleStateError(f"{source}: cell {name} is not closed")
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        groups = liberty_groups(text[match.end():index - 1])
        storage = [(head, body) for head, body in groups if re.match(r"(ff|latch)\s*\(", head)]
        if not storage:
            continue
        head, body = storage[0]
        pins = {}
        for pin_head, pin_body in groups:
            pin = re.fullmatch(r"pin\s*\(\s*\"?(\w+)\"?\s*\)", pin_head)
            if pin:
                pins[pin.group(1)] = liberty_attributes(pin_body)
        states = [word.strip() for word in head[head.index("(") + 1:head.rindex(")")].split(",")]
        cells[name] = {"kind": head.split("(")[0].strip(), "states": states,
                       "function": liberty_attributes(body), "pins": pins}
    return cells


def single_pin(expression, cell, role):
    """(pin, active high) of an expression that names one pin, inverted or not."""
    match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", expression or "")
    if not match:
        raise IdleStateError(f"{cell}: {role} {expression!r} is not a single pin, so its states cannot be found")
    return match.group(2), match.group(1) != "!"


def roles(cell, description):
    """Clock, data, clear and preset pins with their active levels, and the pin and polarity of the state."""
    function = description["function"]
    clock_key, data_key = ("clocked_on", "next_state") if description["kind"] == "ff" else ("enable", "data_in")
    clock = single_pin(function.get(clock_key), cell, clock_key)
    data = single_pin(function.get(data_key), cell, data_key)
    if not data[1]:
        raise IdleStateError(f"{cell}: inverted {data_key} is not handled")
    controls = {"clock": clock, "data": data}
    for role in ("clear", "preset"):
        if role in function:
            controls[role] = single_pin(function[role], cell, role)
    inputs = {pin for pin, attributes in description["pins"].items() if attributes.get("direction") == "input"}
    others = inputs - {pin for pin, _ in controls.values()}
    if others:
        raise IdleStateError(f"{cell}: inputs {', '.join(sorted(others))} have no role that is handled")
    true_state, inverse_state = description["states"][0], description["states"][1]
    for pin, attributes in description["pins"].items():
        if attributes.get("direction") == "output" and attributes.get("function") in (true_state, inverse_state):
            return controls, (pin, attributes["function"] == true_state)
    raise IdleStateError(f"{cell}: no output pin gives the stored state")


def read_raw(path):
    """Vectors of an ascii ngspice raw file."""
    lines = Path(path).read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables")).split()[-1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    return [dict(zip(names, values[index:index + count])) for index in range(0, len(values), count)]


def state_nodes(cell, description, pins, kit, work):
    """Inner nodes of a sequential cell that hold its state, each with its level (True high) in state 1.

    The cell alone is cleared or clocked to state 0, then clocked to state 1, with the same inputs at both samples
    and the clock at rest; a node at opposite rails in the two samples belongs to the state."""
    controls, (output, true_output) = roles(cell, description)
    clock, clock_high = controls["clock"]
    data, _ = controls["data"]
    rest = 0 if clock_high else SUPPLY
    sources = {
        clock: f"pwl(0 {rest} 2n {rest} 2.1n {SUPPLY - rest} 3n {SUPPLY - rest} 3.1n {rest} "
               f"10n {rest} 10.1n {SUPPLY - rest} 12n {SUPPLY - rest} 12.1n {rest})",
        data: f"pwl(0 0 4n 0 4.1n {SUPPLY})",
    }
    if "clear" in controls:
        pin, high = controls["clear"]
        sources[pin] = f"pwl(0 {SUPPLY if high else 0} 1n {SUPPLY if high else 0} 1.1n {0 if high else SUPPLY})"
    if "preset" in controls:
        pin, high = controls["preset"]
        sources[pin] = f"dc {0 if high else SUPPLY}"
    nodes = [{"VDD": "vdd", "VSS": "0"}.get(pin, pin.lower()) for pin in pins]
    models = Path(kit) / "libs.tech" / "ngspice"
    deck = [
        f"{cell} state nodes",
        f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt",
        f".include {Path(kit) / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}",
        f"vdd vdd 0 {SUPPLY}",
        *(f"v{pin.lower()} {pin.lower()} 0 {source}" for pin, source in sources.items()),
        f"x1 {' '.join(nodes)} {cell}",
        ".control",
        "set filetype=ascii",
        "tran 10p 20n",
        "linearize",
        "write states.raw",
        ".endc",
        ".end",
    ]
    folder = Path(work) / cell
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {models / 'osdi' / 'psp103.osdi'}\n")
    (folder / "states.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "states.sp"], cwd=folder, capture_output=True, text=True)
    if run.returncode or not (folder / "states.raw").is_file():
        raise IdleStateError(f"{cell}: ngspice failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    points = read_raw(folder / "states.raw")
    zero = min(points, key=lambda point: abs(point["time"] - 9e-9))
    one = min(points, key=lambda point: abs(point["time"] - 19e-9))
    probe = f"v({output.lower()})"
    if (one[probe] > SUPPLY / 2) != true_output or (zero[probe] > SUPPLY / 2) == true_output:
        raise IdleStateError(f"{cell}: the cell alone did not take state 0 and then state 1")
    low, high = LEVEL * SUPPLY, (1 - LEVEL) * SUPPLY
    held = {}
    for name, in_zero in zero.items():
        inner = re.fullmatch(r"v\(x1\.([^#()]+)\)", name)
        if inner and in_zero < low and one[name] > high:
            held[inner.group(1)] = True
        elif inner and in_zero > high and one[name] < low:
            held[inner.group(1)] = False
    if not held:
        raise IdleStateError(f"{cell}: no inner node holds the state")
    return held


def verilog_reference(instance, pin):
    name = instance[1:]
    plain = re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name)
    return f"dut.{name}.{pin}" if plain else f"dut.\\{name} .{pin}"


def testbench(module, flops, limit):
    connections = ", ".join(f".{pin}({pin})" for pin in PINS)
    shows = "\n".join(f'        $display("state {instance} %b", {verilog_reference(instance, pin)});'
                      for instance, pin in flops)
    return f"""`timescale 1ns / 1ps
module idle_state_tb;
    reg clk = 0, rst_n = 0, test = 0, refgood = 1, flag_latch = 0;
    reg [3:0] code = 0;
    wire [3:0] dac_code;
    wire flag, ready, sdo, done;
    integer edges = 0;

    {module} dut ({connections});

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


def idle_state(netlist, spice, liberty, kit, models, top="gibrel_logic", limit=10000):
    found = subcircuits(Path(spice).read_text(), str(spice))
    if top not in found:
        raise IdleStateError(f"{spice}: no subcircuit {top}")
    instances = found[top][1]
    used = {cell for _, _, cell in instances}
    cells = sequential_cells(Path(liberty).read_text(), used, str(liberty))
    kit_cells = subcircuits((Path(kit) / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text(),
                            "the kit's cells")
    flops = [(name, cell) for name, _, cell in instances if cell in cells]
    if not flops:
        raise IdleStateError(f"{spice}: no flip-flop or latch")
    with tempfile.TemporaryDirectory() as work:
        nodes = {cell: state_nodes(cell, cells[cell], kit_cells[cell][0], kit, work) for cell in sorted(cells)}
        states = {cell: roles(cell, cells[cell])[1] for cell in nodes}
        bench = Path(work) / "idle_state_tb.v"
        bench.write_text(testbench(top, [(name, states[cell][0]) for name, cell in flops], limit))
        compiled = Path(work) / "idle_state.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, models), str(netlist), str(bench)],
                               capture_output=True, text=True)
        if build.returncode:
            raise IdleStateError(f"iverilog failed:\n{build.stderr}")
        run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
        if run.returncode:
            raise IdleStateError(f"vvp failed:\n{run.stdout}{run.stderr}")
    shown, ready = {}, None
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["ready"]:
            ready = words[1]
        elif words[:1] == ["state"] and len(words) == 3:
            shown[words[1]] = words[2]
    if ready != "1":
        raise IdleStateError(f"ready did not rise within {limit} edges")
    values = {}
    for name, cell in flops:
        value = shown.get(name)
        if value not in ("0", "1"):
            raise IdleStateError(f"{name}: state {value!r} in the idle state")
        stored = (value == "1") == states[cell][1]
        for node, high in nodes[cell].items():
            values[f"{name.lower()}.{node}"] = high == stored
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="initial conditions of the logic's idle state, ready high and test low")
    parser.add_argument("netlist", help="gate-level Verilog of the logic")
    parser.add_argument("--spice", required=True, help="its SPICE subcircuit")
    parser.add_argument("--liberty", required=True, help="the kit's Liberty, for the storage of each cell")
    parser.add_argument("--kit", required=True, help="the kit's root ($PDK_ROOT/ihp-sg13g2)")
    parser.add_argument("--models", nargs="+", required=True, help="the kit's Verilog cell models")
    parser.add_argument("--instance", required=True, help="the subcircuit's instance in the benches")
    parser.add_argument("--output", "-o", required=True)
    arguments = parser.parse_args(argv)
    try:
        for path in [arguments.netlist, arguments.spice, arguments.liberty, *arguments.models]:
            if not Path(path).is_file():
                raise IdleStateError(f"no file {path}")
        values = idle_state(arguments.netlist, arguments.spice, arguments.liberty, arguments.kit, arguments.models)
    except IdleStateError as error:
        sys.exit(f"idle_state: {error}")
    # the operating point holds these nodes and the transient releases them. A .nodeset was tried first and lost
    # in gmin stepping. A substituted {vdd} breaks the line, so a high state is held at 1 V, above half of every
    # corner's supply
    lines = [f"* idle state of {Path(arguments.netlist).name} after ready, written by tools/idle_state.py"]
    for node, high in sorted(values.items()):
        lines.append(f".ic v({arguments.instance}.{node})={1 if high else 0}")
    Path(arguments.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
