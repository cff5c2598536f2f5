# Routed sequencer at one corner, with the routing violations left in its database

set corner $::env(SEQ_CORNER)
set results $::env(SEQ_RESULTS)

read_liberty $::env(SEQ_LIB)
read_db $results/6_final.odb
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
sta::set_recovery_removal_checks_enabled 1

# parasitics
# A driver with no load (a spare adder output, the tree's dummy load) has nothing to annotate,
# so only drivers of nets with loads count as missing.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if {![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial] || $partial != 0} {
  error "parasitics: partially annotated drivers\n$annotation"
}
set missing {}
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> name]} continue
  set pin [get_pins -quiet $name]
  if {$pin eq ""} {
    lappend missing $name
    continue
  }
  set net [get_nets -quiet -of_objects $pin]
  if {$net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
    lappend missing $name
  }
}
if {[llength $missing] > 0} { error "parasitics: no routed parasitics on [join $missing {, }]" }

# constraints and electrical limits
with_output_to_variable setup_report { check_setup -verbose }
if {[string trim $setup_report] ne ""} { error "constraints:\n$setup_report" }
with_output_to_variable limit_report {
  report_check_types -max_slew -max_capacitance -max_fanout -violators
}
if {[string trim $limit_report] ne ""} { error "electrical limits:\n$limit_report" }

# slacks
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
  if {abs($value) > 1e3} { error "a path group has no constrained path (slack $value)" }
}

report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

# routing violations
set drc [[ord::get_db_block] findMarkerCategory DRC]
if {$drc eq "NULL" || $drc eq ""} { error "the database holds no detailed-route DRC results" }
set violations [$drc getMarkerCount]

set out [open $::env(SEQ_OUT) w]
puts $out "route_violations = $violations"
puts $out [format "setup_slack_%s_ns = %.4f" $corner $setup]
puts $out [format "hold_slack_%s_ns = %.4f" $corner $hold]
close $out
