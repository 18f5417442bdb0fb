# Parasitics and routing check of the final block

set results $::env(CTRL_RESULTS)
set out $::env(CTRL_STA_DIR)
read_db $results/6_final.odb

# Count signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
set report [open $out/routing.rpt w]
puts $report "unrouted nets: $unrouted"
close $report

# Extract once and scale for each corner
# The flow's rule file has one interconnect corner, so the slow corner takes its wires 10%
# heavier and the fast corner 10% lighter.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
adjust_rc -res_factor 1.1 -cc_factor 1.1 -gndc_factor 1.1
write_spef $out/slow.spef
adjust_rc -res_factor 0.9 -cc_factor 0.9 -gndc_factor 0.9
write_spef $out/fast.spef
