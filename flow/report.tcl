# Worst setup and hold slack of the routed apc_ctrl at each corner, from the flow's own results
# (6_final.odb, its SDC and the extracted SPEF). Run by flow/run.sh.
set results $::env(WORK)/results/ihp-sg13g2/apc_ctrl/base
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  set s [worst_slack -corner $corner -max]
  set h [worst_slack -corner $corner -min]
  puts [format "setup_slack_ns_%s = %.4f" $corner $s]
  puts [format "hold_slack_ns_%s = %.4f" $corner $h]
}
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
