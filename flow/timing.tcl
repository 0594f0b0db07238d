# mode_ctrl timing at one corner

read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)

# Read the constraints ahead of the parasitics
# A load set after read_spef is timed wrongly until the SPEF is read again.
read_sdc $::env(SDC_PATH)
set_propagated_clock [all_clocks]
read_spef $::env(CORNER_SPEF)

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
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
