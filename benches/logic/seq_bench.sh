#!/bin/bash
# usage: seq_bench.sh [NETLIST]; without a gate-level netlist the RTL is simulated
set -u -o pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/seq_bench}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"

design=("$root/rtl/gibrel_seq.sv" "$root/rtl/gibrel_ready.sv" "$root/rtl/gibrel_logic.sv")
defines=()
if [ $# -gt 0 ]; then
    design=("$1")
    defines=(-DNETLIST
        -DSETTLE_EDGES="$(grep -oP 'SETTLE_EDGES = \K[0-9]+' "$root/rtl/gibrel_seq.sv")"
        -DREADY_EDGES="$(grep -oP 'READY_EDGES = \K[0-9]+' "$root/rtl/gibrel_ready.sv")")
fi

if ! iverilog -g2012 "${defines[@]}" -s seq_bench -o "$out/seq_bench.vvp" "$cells/sg13g2_stdcell.v" \
        "$cells/sg13g2_udp.v" "${design[@]}" "$root/benches/logic/seq_bench.sv" 2> "$out/iverilog.log"; then
    cat "$out/iverilog.log" >&2
    exit 1
fi
vvp -n "$out/seq_bench.vvp" | tee "$out/seq_bench.log" || exit 1
grep -q '^failures = [0-9]\+$' "$out/seq_bench.log"
