# Timing of the final block at one corner

set corner $::env(CTRL_CORNER)
set out $::env(CTRL_STA_DIR)
set report $out/$corner.rpt

proc section {report name} {
  set stream [open $report a]
  puts $stream "== $name"
  close $stream
}

# Load one corner alone
read_liberty $::env(CTRL_LIBERTY)
read_verilog $::env(CTRL_RESULTS)/6_final.v
link_design ldo_ctrl
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $out/$corner.spef

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report
close [open $report w]
section $report annotation
report_parasitic_annotation -report_unannotated >> $report
section $report check_setup
check_setup -verbose >> $report
section $report paths
report_checks -path_delay max -fields {slew cap fanout} -digits 4 >> $report
report_checks -path_delay min -fields {slew cap fanout} -digits 4 >> $report
report_clock_skew -digits 4 >> $report
section $report "worst slack"
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
