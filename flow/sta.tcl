# Read-back of jb_ctrl's routed layout, run by flow/run.sh in openroad:
#   openroad -no_init -exit flow/sta.tcl
# with JB_ODB (the flow's 6_final.odb), JB_SPEF (its 6_final.spef) and
# JB_SDC (flow/constraint.sdc) set, and JB_LIB naming one Liberty file:
#   JB_LIB empty: prints "antenna_nets N" and "unrouted_nets N" of the layout;
#   JB_LIB set:   times the layout at that one library corner and prints
#                 "setup_slack_ns X" and "hold_slack_ns X" (worst, in ns).
# One corner per session, so no corner's latency mixes with another's.
# Any error, or a corner with no timed path, exits non-zero.

proc need {name {file 1}} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
  if {$file && ![file readable $::env($name)]} {
    puts stderr "sta.tcl: $name: $::env($name) cannot be read"
    exit 1
  }
  return $::env($name)
}

set odb [need JB_ODB]
set lib [expr {[info exists ::env(JB_LIB)] ? $::env(JB_LIB) : ""}]

if {$lib eq ""} {
  # Layout checks: antenna nets by the router's own checker, and signal nets
  # with two or more pins but no routed wire.
  read_db $odb
  set antenna [check_antennas]
  if {![string is integer -strict $antenna]} {
    puts stderr "sta.tcl: check_antennas returned '$antenna'"
    exit 1
  }
  set unrouted 0
  set signal 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins < 2} continue
    incr signal
    set wire [$net getWire]
    if {$wire eq "" || $wire eq "NULL"} {
      puts "unrouted: [$net getName]"
      incr unrouted
    }
  }
  if {$signal == 0} {
    puts stderr "sta.tcl: no signal net found in $odb"
    exit 1
  }
  puts "antenna_nets $antenna"
  puts "unrouted_nets $unrouted"
  exit 0
}

need JB_LIB
set spef [need JB_SPEF]
set sdc [need JB_SDC]

read_liberty $lib
read_db $odb
read_spef $spef
read_sdc $sdc
set_propagated_clock [all_clocks]

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
  # A corner with nothing timed gives an infinite slack: that is no figure.
  if {![string is double -strict $value] || abs($value) > 1e6} {
    puts stderr "sta.tcl: no $name path timed at [file tail $lib] ($value)"
    exit 1
  }
}
puts [format "setup_slack_ns %.4f" $setup]
puts [format "hold_slack_ns %.4f" $hold]
exit 0
