# Routed timing of clamp_selftest at each corner, run by the flow's "run" target

set report $::env(REPORTS_DIR)/seq_timing.rpt
file delete -force $report

# design and corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design $::env(DESIGN_NAME)
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# An unclocked register, an unconstrained endpoint or a loop voids the
# slack. check_setup returns 1 when it finds none of them.
if { ![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
        -loops -generated_clocks] } {
  error "timing setup is incomplete"
}

# worst path of each group, per corner and check
set out [open $report w]
close $out
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -group_path_count 1 \
      -format full -digits 3 >> $report
  }
}
