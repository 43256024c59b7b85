# Slack of the routed decimator at the slow and fast corners, with a 5 % derate
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(ROUTED_DB)
read_sdc $::env(SDC)

# parasitics of the routed wires
source $::env(PLATFORM_DIR)/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -group_path_count 3 -format end
    report_checks -corner $corner -path_delay min -group_path_count 3 -format end
    puts [format "corner %s setup %.4f hold %.4f" $corner \
        [sta::worst_slack -corner $corner -max] [sta::worst_slack -corner $corner -min]]
}
