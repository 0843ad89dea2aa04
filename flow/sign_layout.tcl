# FINAL LAYOUT
# The fill cells go in after detailed routing, so the rule and antenna checks are run again on the final database.
set results $::env(LAYOUT_RESULTS)
set reports $::env(LAYOUT_REPORTS)

read_db $results/6_final.odb

file delete $reports/final_drc.rpt $reports/final_antenna.rpt $reports/layout.rpt
drt::check_drc -output_file $reports/final_drc.rpt
check_antennas -report_file $reports/final_antenna.rpt

set channel [open $reports/layout.rpt w]
puts $channel "antenna_violations [ant::antenna_violation_count]"
close $channel
