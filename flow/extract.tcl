# mode_ctrl extraction and checks

read_db $::env(ROUTED_ODB)

# Extract the routed parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF_FILE)

# Check antennas
check_antennas -report_file $::env(ANTENNA_REPORT)

# Count signal nets with pins but no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted net: [$net getName]"
    incr unrouted
  }
}
puts "unrouted nets: $unrouted"

# Report the cells and their area
report_design_area
report_cell_usage
