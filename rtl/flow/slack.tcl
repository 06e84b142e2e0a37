# Slack of the routed sequencer at one Liberty corner (SLACK_LIB), with the flow's parasitics
read_liberty $::env(SLACK_LIB)
read_verilog $::env(SLACK_RESULTS)/6_final.v
link_design sequencer
read_sdc $::env(SEQUENCER_ROOT)/rtl/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_RESULTS)/6_final.spef

report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
