#!/bin/bash
# usage: icarus.sh BENCH FIGURE [NETLIST]; without a gate-level netlist the RTL is simulated
set -u -o pipefail
bench=$1
figure=$2
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/$bench}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"

design=("$root/rtl/gibrel_seq.sv" "$root/rtl/gibrel_ready.sv" "$root/rtl/gibrel_logic.sv")
defines=()
if [ $# -gt 2 ]; then
    design=("$3")
    defines=(-DNETLIST
        -DLOAD_EDGES="$(grep -oP 'LOAD_EDGES = \K[0-9]+' "$root/rtl/gibrel_seq.sv")"
        -DSTEP_EDGES="$(grep -oP 'STEP_EDGES = \K[0-9]+' "$root/rtl/gibrel_seq.sv")"
        -DREADY_EDGES="$(grep -oP 'READY_EDGES = \K[0-9]+' "$root/rtl/gibrel_ready.sv")")
fi

if ! iverilog -g2012 "${defines[@]}" -s "$bench" -o "$out/$bench.vvp" "$cells/sg13g2_stdcell.v" \
        "$cells/sg13g2_udp.v" "${design[@]}" "$root/benches/logic/$bench.sv" 2> "$out/iverilog.log"; then
    cat "$out/iverilog.log" >&2
    exit 1
fi
vvp -n "$out/$bench.vvp" | tee "$out/$bench.log" || exit 1
grep -q "^$figure = [0-9]\+\$" "$out/$bench.log"
