# Worst slack of the routed sequencer at one Liberty corner

read_liberty $env(TIMING_LIBERTY)
read_db $env(TIMING_ODB)
read_sdc $env(TIMING_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Parasitics
# OpenRCX with the platform's rules, from the detailed routes. The rules hold one
# nominal RC corner, so the slow and fast runs differ in Liberty only.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(TIMING_RCX)
write_spef $env(TIMING_SPEF)
read_spef $env(TIMING_SPEF)
report_parasitic_annotation

# Slack
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "worst_slack [worst_slack -max] [worst_slack -min]"
