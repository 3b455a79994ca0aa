# Worst setup and hold slack of the routed demodulator, each Liberty corner on its own
# (one corner in the session, as sign-off judges it), with the flow's extracted parasitics.
# Run by benches/flow_bench.py: openroad -exit -no_init flow/report.tcl, with LUFSD_RESULTS
# the flow's results folder, LUFSD_LIB the corner's Liberty and LUFSD_CORNER its name.
read_liberty $::env(LUFSD_LIB)
read_db $::env(LUFSD_RESULTS)/6_final.odb
read_sdc $::env(LUFSD_RESULTS)/6_final.sdc
read_spef $::env(LUFSD_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# The derate read back from the timing engine: the worst path's data-path delay (its last
# point's arrival less its first's) under the derate in force, over the same path's with
# the derate unset; the derate is then set again as it was.
proc path_delay {pe} {
  set pts [get_property $pe points]
  return [expr {[get_property [lindex $pts end] arrival] - [get_property [lindex $pts 0] arrival]}]
}
proc read_back {what} {
  foreach kind {max min} {
    set pes [find_timing_paths -path_delay $kind -group_path_count 1]
    if {[llength $pes] == 0} { error "no $kind path to read the derate from" }
    set pts [get_property [lindex $pes 0] points]
    set ends($kind) [list [get_property [lindex $pts 0] pin] [get_property [lindex $pts end] pin]]
    set with($kind) [path_delay [lindex $pes 0]]
  }
  unset_timing_derate
  foreach kind {max min} {
    lassign $ends($kind) from to
    set pes [find_timing_paths -path_delay $kind -from $from -to $to -group_path_count 1]
    set ratio($kind) [expr {$with($kind) / [path_delay [lindex $pes 0]]}]
  }
  set_timing_derate -early $ratio(min)
  set_timing_derate -late $ratio(max)
  puts [format "derate read back %s early = %.4f late = %.4f" $what $ratio(min) $ratio(max)]
}
# the flow's own SDC carries the derate of its repair steps
read_back "from the flow's SDC"
# the 5 % derate of the specification, set again in case the written SDC dropped it
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_back "at the report"
puts "corner = $::env(LUFSD_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
# Every endpoint constrained (the asynchronous lufsd_out by its max delay): check_setup
# prints nothing when it is clean.
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"
