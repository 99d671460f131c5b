# Database, libraries and constraints of one corner, for the bench's timing scripts

proc require_env {names} {
  foreach name $names {
    if { ![info exists ::env($name)] || $::env($name) == "" } {
      error "$name is not set"
    }
  }
}

require_env {FLOW_ODB FLOW_SDC FLOW_LIBS FLOW_CORNER}
read_db $::env(FLOW_ODB)
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_sdc $::env(FLOW_SDC)

# The specification's 5% derate is set here as well as in the SDC, so the judged slack keeps
# it whatever the flow's constraints say.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_propagated_clock [all_clocks]
