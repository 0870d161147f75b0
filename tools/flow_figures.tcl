# Checks of the trim decoder's routed block, run by tools/flow_figures.py in
# openroad on the flow's final database:
#   openroad -exit -no_init -no_splash -threads 1 tools/flow_figures.tcl
# with FIG_ODB (6_final.odb), FIG_SDC (6_final.sdc), FIG_SPEF (6_final.spef),
# FIG_SLOW_LIB and FIG_FAST_LIB set. It prints lines "fig NAME VALUE" that the
# Python script reads, and "fig done 1" last; any Tcl error stops it without that line.
#
#   unconnected_nets    signal nets with fewer than two connections (a driver and a
#                       load, or a port), signal nets with connections but no routed
#                       wire, and signal pins of cells that are on no net; power and
#                       ground pins of cells that are on no net count too
#   antenna_violations  nets that check_antennas finds over the ratio on the final
#                       database
#   antenna_cells_odb   instances of sg13g2_antennanp in the final database
#   slack_slow_ns, slack_fast_ns   the worst max-delay (setup) slack from trim to
#                       sel_n, each corner's Liberty alone with the flow's extracted
#                       parasitics and a 5 % derate (late 1.05, early 0.95)

foreach var {FIG_ODB FIG_SDC FIG_SPEF FIG_SLOW_LIB FIG_FAST_LIB} {
  if { ![info exists ::env($var)] || ![file readable $::env($var)] } {
    error "flow_figures.tcl: $var is unset or not readable"
  }
}

read_db $::env(FIG_ODB)
set block [ord::get_db_block]

set unconnected 0
foreach net [$block getNets] {
  set type [$net getSigType]
  if { $type == "POWER" || $type == "GROUND" } { continue }
  set n [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $n < 2 } {
    puts "note: net [$net getName] has $n connection(s)"
    incr unconnected
  } elseif { [$net getWire] == "NULL" } {
    puts "note: net [$net getName] is not routed"
    incr unconnected
  }
}
set antenna_cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getName] == "sg13g2_antennanp" } { incr antenna_cells }
  foreach iterm [$inst getITerms] {
    if { [$iterm getNet] != "NULL" } { continue }
    set mterm [$iterm getMTerm]
    # Every pin of a cell is on a net: its signal pins and its supply pins.
    puts "note: pin [$inst getName]/[$mterm getName] ([$master getName]) is on no net"
    incr unconnected
  }
}
puts "fig unconnected_nets $unconnected"
puts "fig antenna_cells_odb $antenna_cells"

set report [file join [file dirname $::env(FIG_SPEF)] flow_figures_antennas.log]
check_antennas -report_file $report
set antenna [ant::antenna_violation_count]
puts "fig antenna_violations $antenna"

# Timing: each corner's Liberty, the final constraints (the max-delay from trim to
# sel_n) and the extracted parasitics, with a 5 % derate.
define_corners slow fast
read_liberty -corner slow $::env(FIG_SLOW_LIB)
read_liberty -corner fast $::env(FIG_FAST_LIB)
read_sdc $::env(FIG_SDC)
read_spef -corner slow $::env(FIG_SPEF)
read_spef -corner fast $::env(FIG_SPEF)
set_timing_derate -late 1.05
set_timing_derate -early 0.95
foreach corner {slow fast} {
  set paths [find_timing_paths -path_delay max -corner $corner -from [get_ports {trim[*]}] -to [get_ports {sel_n[*]}]]
  if { [llength $paths] == 0 } { error "flow_figures.tcl: no timed path from trim to sel_n at $corner" }
  set slack [get_property [lindex $paths 0] slack]
  puts "fig slack_${corner}_ns [format %.4f $slack]"
}
puts "fig done 1"
