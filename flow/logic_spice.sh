#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 3 ]; then
  echo "usage: flow/logic_spice.sh NETLIST OUTPUT \"PINS\"" >&2
  exit 2
fi
export LOGIC_NETLIST=$1 LOGIC_OUTPUT=$2 LOGIC_PINS=$3
export STDCELL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
log=$(dirname "$LOGIC_OUTPUT")/openroad.log
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export LOGIC_CDL=$work/logic.cdl

cat >"$work/logic_spice.tcl" <<'EOF'
read_lef $::env(STDCELL)/lef/sg13g2_tech.lef
read_lef $::env(STDCELL)/lef/sg13g2_stdcell.lef
read_liberty $::env(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $::env(LOGIC_NETLIST)
link_design gibrel_logic

# every cell's supply pins on vdd and vss, in the pin order of the kit's cdl
add_global_connection -net vdd -pin_pattern {^VDD$} -power
add_global_connection -net vss -pin_pattern {^VSS$} -ground
global_connect
write_cdl -masters $::env(STDCELL)/cdl/sg13g2_stdcell.cdl $::env(LOGIC_CDL)

# ports in the benches' order, vdd and vss among them. write_cdl sorts the ports by name, leaves the supplies
# out and writes bus bits in brackets (code[3] for code3)
set names [lmap bterm [[ord::get_db_block] getBTerms] {$bterm getName}]
set ports {}
foreach pin $::env(LOGIC_PINS) {
  if {$pin in {vdd vss} || $pin in $names} {
    lappend ports $pin
  } elseif {[regexp {^(.*\D)(\d+)$} $pin -> bus bit] && "$bus\[$bit\]" in $names} {
    lappend ports "$bus\[$bit\]"
  } else {
    error "logic_spice: gibrel_logic has no port $pin"
  }
}
foreach name [concat vdd vss $names] {
  set count [llength [lsearch -exact -all $ports $name]]
  if {$count == 0} {
    error "logic_spice: the port list lacks $name"
  } elseif {$count > 1} {
    error "logic_spice: the port list names $name $count times"
  }
}

# the cdl with its .SUBCKT card replaced
set input [open $::env(LOGIC_CDL)]
set lines [split [read $input] "\n"]
close $input
set start [lsearch -regexp $lines {^\.SUBCKT gibrel_logic\M}]
set end [expr {$start + 1}]
while {[string index [lindex $lines $end] 0] eq "+"} {
  incr end
}
set card ".SUBCKT gibrel_logic"
set header {}
foreach port $ports {
  if {[string length "$card $port"] > 100} {
    lappend header $card
    set card "+"
  }
  append card " $port"
}
lappend header $card
set output [open $::env(LOGIC_OUTPUT) w]
puts $output "* [file tail $::env(LOGIC_NETLIST)] in the kit's cells by OpenROAD's write_cdl, ports in the benches' order"
puts $output [join [concat [lrange $lines 0 [expr {$start - 1}]] $header [lrange $lines $end end]] "\n"]
close $output
EOF

rm -f "$LOGIC_OUTPUT"
if ! openroad -exit -no_init -no_splash "$work/logic_spice.tcl" >"$log" 2>&1 || ! [ -s "$LOGIC_OUTPUT" ]; then
  tail -n 20 "$log"
  echo "logic_spice: OpenROAD failed, see $log" >&2
  exit 1
fi
