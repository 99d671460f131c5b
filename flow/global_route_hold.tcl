# Hold slack of rxpll_logic after global routing, one corner loaded
#
# The flow bench runs this on 5_1_grt.odb before detailed routing, with the wires that global
# routing estimates. Hold repair has then acted twice, after the clock tree and after global
# routing, so a hold miss here is one that repair left and that detailed routing does not mend.

source [file join [file dirname [info script]] load_timing.tcl]
require_env FLOW_SET_RC
source $::env(FLOW_SET_RC)
if { ![grt::have_routes] } {
  error "the database holds no global routes"
}
estimate_parasitics -global_routing

puts "corner $::env(FLOW_CORNER)"
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_checks -path_delay min -group_path_count 1 -digits 1
