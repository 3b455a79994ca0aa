# Worst setup and hold slack of the routed demodulator, each Liberty corner on its own
# (one corner in the session, as sign-off judges it), with the flow's extracted parasitics.
# Run by benches/flow_bench.py: openroad -exit -no_init flow/report.tcl, with LUFSD_RESULTS
# the flow's results folder, LUFSD_LIB the corner's Liberty and LUFSD_CORNER its name.
read_liberty $::env(LUFSD_LIB)
read_db $::env(LUFSD_RESULTS)/6_final.odb
read_sdc $::env(LUFSD_RESULTS)/6_final.sdc
read_spef $::env(LUFSD_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
# the 5 % derate of the specification, set again in case the written SDC dropped it
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "derate early = 0.95 late = 1.05"
puts "corner = $::env(LUFSD_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
# Every endpoint constrained (the asynchronous lufsd_out by its max delay): check_setup
# prints nothing when it is clean.
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"
