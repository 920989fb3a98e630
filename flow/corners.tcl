# ------------------------------------------------------------------------------------------------------------------
# corners.tcl   each timing corner's worst slack and path
# ------------------------------------------------------------------------------------------------------------------
# The flow's final step runs this after its own report (POST_FINAL_REPORT_TCL, flow/run.sh): the design routed, its
# parasitics extracted and read, both corners loaded. The stock report gives the worst slack over both corners at
# once; this writes each corner's worst setup and hold slack, and each one's worst path, to 6_corners.rpt.
set rpt $::env(REPORTS_DIR)/6_corners.rpt
set f [open $rpt w]
puts $f "# worst slack of each corner after detailed routing and extraction, set_timing_derate as the SDC sets it"
close $f
foreach name $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    set f [open $rpt a]
    puts $f "corner $name $check worst_slack [format %.4f [sta::worst_slack -corner $name $side]]"
    close $f
  }
}
foreach name $::env(CORNERS) {
  foreach side {max min} {
    set f [open $rpt a]
    puts $f "\n==== corner $name, path_delay $side"
    close $f
    report_checks -path_delay $side -corner $name -fields {slew cap input net fanout} \
      -format full_clock_expanded >> $rpt
  }
}
