# DRC markers of the routed controller, from the detailed router's own checker

set results $::env(FIGURES_RESULTS)
read_db $results/6_final.odb
drt::check_drc -output_file $::env(FIGURES_OUT).drc

set count 0
foreach category [[ord::get_db_block] getMarkerCategories] {
    incr count [$category getMarkerCount]
}
set report [open $::env(FIGURES_OUT) w]
puts $report "route_violations = $count"
close $report
