# Worst slacks of the routed controller at one Liberty corner

set results $::env(FIGURES_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(FIGURES_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Recovery and removal on rst_n count with setup and hold
set report [open $::env(FIGURES_OUT) w]
puts $report "setup_slack_ns = [sta::worst_slack -max]"
puts $report "hold_slack_ns = [sta::worst_slack -min]"
close $report
