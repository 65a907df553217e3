# ready_timer figures from the routed database, run in the flow's environment

proc fail {message} {
  puts stderr "figures: $message"
  exit 1
}

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set timing_report $reports/6_figures_timing.rpt
set corners {slow fast}

# libraries and parasitics
# The flow's final report reads the SPEF for its first corner only, so we read
# it once for each corner here.
define_corners {*}$corners typical
foreach corner $corners {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
foreach lib $::env(TYPICAL_LIB_FILES) {
  read_liberty -corner typical $lib
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
foreach corner [concat $corners typical] {
  read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]

if {![check_setup -verbose]} {
  fail "the constraints leave paths unclocked or unconstrained"
}

# slack at each corner
set setup {}
set hold {}
file delete $timing_report
foreach corner $corners {
  foreach {delay kind} {max setup min hold} {
    set paths [find_timing_paths -path_delay $delay -scenes $corner \
                 -sort_by_slack -group_path_count 1]
    if {[llength $paths] == 0} {
      fail "no $kind path at the $corner corner"
    }
    set slack [get_property [lindex $paths 0] slack]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
      fail "no finite $kind slack at the $corner corner ($slack)"
    }
    lappend $kind $slack
    puts [format "%s corner, worst %s slack %.4f ns" $corner $kind $slack]
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap} >> $timing_report
  }
}

# power at the typical library
# EN, RST_N and CYCLES hold still while the timer counts and after READY rises,
# so only CLK32K and the logic it clocks toggle.
set_power_activity -input -activity 0
set power [sta::design_power [sta::find_scene typical]]
set power_w [lindex $power 3]
if {![string is double -strict $power_w] || $power_w <= 0} {
  fail "no power at the typical library ($power_w)"
}

# area
set block [ord::get_db_block]
set microns [$block getDbUnitsPerMicron]
set die_um2 [expr {[[$block getDieArea] area] / double($microns * $microns)}]
set cells_um2 [expr {[rsz::design_area] * 1e12}]

# figures
set out [open $reports/6_figures.txt w]
puts $out [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts $out [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts $out [format "power_uw = %.5f" [expr {$power_w * 1e6}]]
puts $out [format "area_um2 = %.1f" $die_um2]
puts $out [format "cell_area_um2 = %.1f" $cells_um2]
close $out
