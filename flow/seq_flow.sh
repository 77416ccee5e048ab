#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results} "$work"/timing_*.log "$work"/drc.*
results=$work/results/ihp-sg13g2/gibrel_logic/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell

# place and route
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "seq_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# the flow's DRC deck without its global density rules, which the whole chip's fill meets
klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" \
  -rd densityRules=false -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" >"$work/drc.log" 2>&1

# final timing, one corner an OpenSTA run, 5 % derate on the flow's parasitics
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  sta -no_init -no_splash <<EOF >"$work/timing_$corner.log" 2>&1
read_liberty ${liberty}_$corner.lib
read_verilog $results/6_final.v
link_design gibrel_logic
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "slack setup [worst_slack -max] hold [worst_slack -min]"
exit
EOF
done

python3 - "$work" <<'EOF'
import json, re, sys
import xml.etree.ElementTree as xml
from pathlib import Path

work = Path(sys.argv[1])
logs = work / "logs/ihp-sg13g2/gibrel_logic/base"
routing = int(json.loads((logs / "5_2_route.json").read_text())["detailedroute__route__drc_errors"])
klayout = len(xml.parse(work / "drc.lyrdb").getroot().find("items"))
final = json.loads((logs / "6_report.json").read_text())
setup, hold = [], []
for log in sorted(work.glob("timing_*.log")):
    text = log.read_text()
    found = re.findall(r"^slack setup (\S+) hold (\S+)$", text, re.M)
    if len(found) != 1 or re.search(r"^(Error|Warning)", text, re.M):
        sys.exit(f"seq_flow: {log} has an error or no slack")
    setup.append(float(found[0][0]))
    hold.append(float(found[0][1]))
if len(setup) != 2 or max(abs(x) for x in setup + hold) > 1e3:
    sys.exit("seq_flow: a corner is missing or has no constrained path")
print(f"violations = {routing + klayout}")
print(f"setup_slack_ns = {min(setup):.3f}")
print(f"hold_slack_ns = {min(hold):.3f}")
print(f"cells = {final['finish__design__instance__count__stdcell']}")
print(f"die_area_um2 = {final['finish__design__die__area']:.0f}")
EOF
