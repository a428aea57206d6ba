# ------------------------------------------------------------------------------------------
# check.tcl    Routed calibration logic: slack at one corner, antennas
# ------------------------------------------------------------------------------------------
# flow/run.sh runs it in a session of its own for each corner (CHECK=timing) and for the
# layout (CHECK=layout).
proc need { name } {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    puts "check.tcl: $name is not set or not readable"
    exit 1
  }
  return $::env($name)
}

proc figure { name value } {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    puts "check.tcl: $name is not a finite number ($value)"
    exit 1
  }
  puts [format "%s = %.4f" $name $value]
}

if { ![info exists ::env(CHECK)] || $::env(CHECK) ni {timing layout} } {
  puts "check.tcl: CHECK must be timing or layout"
  exit 1
}
read_db [need CHECK_ODB]

# ---------------------------------------------------------------- timing at one corner
if { $::env(CHECK) eq "timing" } {
  read_liberty [need CHECK_LIB]
  read_sdc [need CHECK_SDC]
  set_propagated_clock [all_clocks]
  read_spef [need CHECK_SPEF]
  # The 5 % derate of the judgement, whatever the SDC holds.
  set_timing_derate -early 0.95
  set_timing_derate -late  1.05

  # Every driver with a load carries the extracted wiring; CTS's dummy loads drive nothing.
  sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
  set bare 0
  foreach line [split $annotation "\n"] {
    set pin [string trim $line]
    if { $pin eq "" || [string match "Found *" $pin] } { continue }
    set net [get_nets -quiet -of_objects [get_pins -quiet $pin]]
    if { $net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction==input"]] > 0 } {
      puts "check.tcl: no parasitics on $pin"
      incr bare
    }
  }
  if { $bare > 0 } { exit 1 }

  # Setup includes recovery, hold includes removal; an unconstrained design reads as INF.
  figure setup_ns [worst_slack -max]
  figure hold_ns  [worst_slack -min]
  report_checks -path_delay max -digits 3
  report_checks -path_delay min -digits 3
}

# ---------------------------------------------------------------- layout
if { $::env(CHECK) eq "layout" } {
  set antenna_nets [check_antennas]
  puts "antenna_nets = $antenna_nets"

  # Cells of the netlist (fillers and taps aside) and their area.
  set cells 0
  set area  0.0
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if { [$master getType] in {CORE_SPACER CORE_WELLTAP} } { continue }
    incr cells
    set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
  }
  set die [[ord::get_db_block] getDieArea]
  puts "cells = $cells"
  figure cell_area_um2 $area
  figure die_area_um2 [expr { double([$die dx]) * [$die dy] / $dbu / $dbu }]
}
