# mode_ctrl timing at one corner

read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)

# Read the constraints ahead of the parasitics
# A load set after read_spef is timed wrongly until the SPEF is read again.
read_sdc $::env(SDC_PATH)
set_propagated_clock [all_clocks]

# Read the parasitics between two marks
# flow_figures.py refuses any line in between, such as a net of the SPEF
# that the design lacks.
puts "read_spef begin"
flush stdout
read_spef $::env(CORNER_SPEF)
puts "read_spef end"

# List the drivers without parasitics, and the output pins without a net
report_parasitic_annotation -report_unannotated
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm isOutputSignal] && [$iterm getNet] eq "NULL"} {
      puts "unconnected driver: [$inst getName]/[[$iterm getMTerm] getName]"
    }
  }
}

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Report slack and the worst paths
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4

# Report slew, capacitance and fanout violators, and the setup checks
puts "check_types begin"
flush stdout
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "check_types end"
puts "check_setup begin"
flush stdout
check_setup -verbose
puts "check_setup end"
