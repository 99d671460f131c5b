# Routed rxpll_logic at one corner, one corner loaded

source [file join [file dirname [info script]] load_timing.tcl]
require_env FLOW_SPEF
read_spef $::env(FLOW_SPEF)
puts "annotation begin"
report_parasitic_annotation -report_unannotated
puts "annotation end"

# Constraint check
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

# Slack
puts "corner $::env(FLOW_CORNER)"
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_tns -digits 2
report_checks -path_delay max -group_path_count 3 -digits 1 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -digits 1 -fields {slew cap fanout}

# Size and power
# Fill, decap and tap cells are left out of the count and the area.
set block [ord::get_db_block]
set microns [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] == "CORE_WELLTAP" || [$master isEndCap] } {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $microns / $microns}]
}
puts "cell count $cells"
puts [format "cell area %.2f um2" $area]

# Clock gates and the flops behind them
# A gated flop is found by walking each gate's GCLK net through the clock tree's buffers and
# inverters. It counts as timed when STA sees CKL at its clock pin. Names are compared without
# escapes, because STA and the database escape brackets differently.
set clocked {}
foreach register [all_registers -clock ckl -cells] {
  dict set clocked [string map {\\ {}} [get_full_name $register]] 1
}
set gates 0
set gated 0
set timed 0
foreach inst [$block getInsts] {
  if { ![string match ICG* [[$inst getMaster] getName]] } {
    continue
  }
  incr gates
  set nets [list [[$inst findITerm GCLK] getNet]]
  while { [llength $nets] > 0 } {
    set net [lindex $nets 0]
    set nets [lrange $nets 1 end]
    if { $net == "NULL" } {
      continue
    }
    foreach iterm [$net getITerms] {
      if { ![$iterm isInputSignal] } {
        continue
      }
      set load [$iterm getInst]
      set master [[$load getMaster] getName]
      if { [string match DFF* $master] } {
        incr gated
        if { [dict exists $clocked [string map {\\ {}} [$load getName]]] } {
          incr timed
        }
      } elseif { [string match BUF* $master] || [string match INV* $master] } {
        lappend nets [[$load findITerm Y] getNet]
      }
    }
  }
}
puts "clock gates $gates"
puts "gated flops $gated"
puts "gated flops timed $timed"

# Power, with the registers and ports switching as in the RTL testbench
if { [info exists ::env(FLOW_ACTIVITY)] && $::env(FLOW_ACTIVITY) != "" } {
  source $::env(FLOW_ACTIVITY)
  report_power
  puts "instance power begin"
  report_power -instances [get_cells *] -digits 6
  puts "instance power end"
}
