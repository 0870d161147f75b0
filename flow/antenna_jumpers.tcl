# After global routing (POST_GLOBAL_ROUTE_TCL, flow/config.mk): repair antenna
# violations by layer changes only (jumpers to a higher layer), never with a diode
# cell (design review G4: sg13g2_antennanp's diode goes to the cell's supply, and the
# decoder's inputs come from another supply domain). The flow's own diode repair is
# off (SKIP_ANTENNA_REPAIR, SKIP_ANTENNA_REPAIR_POST_DRT).
puts "sescap_trim: antenna repair by jumpers only"
repair_antennas -jumper_only -iterations 5
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas.log
