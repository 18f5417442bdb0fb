# Flow report cases

The STA reports, the routing report, the final metrics and the tail of the KLayout DRC log come from runs of `make -s flow-rows` (`flow/ctrl_flow.sh`) with the flow as committed in ed831c3. `sta_unconstrained.rpt` is the slow corner's report of such a run, timed with the output delays removed from the SDC. `route_drc_six.rpt` and `route_metrics_six.json` are the router's report and metrics from the same flow stopped after one detailed-routing iteration (`DETAILED_ROUTE_END_ITERATION=1`). `sta_garbled.rpt` and `route_drc_cut.rpt` are copies with one line broken or cut, and `drc_three_markers.lyrdb` is written by hand in the layout of the kit deck's report database.
