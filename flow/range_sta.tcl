# flow/range_sta.tcl: OpenSTA (inside openroad) on the flow's routed block,
# one corner's Liberty loaded at a time, with the flow's own extracted
# parasitics and the project's SDC (its 5 % derate included).
# Run by flow/range_flow.sh: openroad -no_init -exit flow/range_sta.tcl with
#   STA_CORNER   name of the corner (slow, fast)
#   STA_LIBS     its Liberty files
#   STA_RESULTS  the flow's results folder (6_final.odb, 6_final.spef)
#   STA_SDC      flow/constraint.sdc
#   STA_REPORT   the report to write
foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef

set rpt $::env(STA_REPORT)
report_checks -path_delay max -fields {slew cap} -digits 3 > $rpt
report_checks -path_delay min -fields {slew cap} -digits 3 >> $rpt
report_check_types -max_slew -max_capacitance -violators >> $rpt

# Every output must be timed: an unconstrained one would read as no slack.
set f [open $rpt a]
puts $f "corner $::env(STA_CORNER)"
foreach port {sel_light sel_light_b sel_bare} {
  puts $f "port $port slack_max [get_property [get_ports $port] slack_max]\
 slack_min [get_property [get_ports $port] slack_min]"
}
# OpenSTA's times are in seconds.
puts $f [format "worst_setup_slack_ns %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts $f [format "worst_hold_slack_ns %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]
close $f
