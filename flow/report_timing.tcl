# One Liberty corner a session, on the routed design with the flow's own SPEF.
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
set reports $::env(TIMING_REPORTS)
set corner $::env(TIMING_CORNER)
check_setup -verbose > $reports/check_$corner.rpt
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4 > $reports/setup_$corner.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4 > $reports/hold_$corner.rpt
