set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# the figures appear under their name only once every one is written
file delete $reports/figures.txt
set figures [open $reports/figures.partial w]

read_db $results/6_final.odb
define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# routing
set unrouted {}
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { lappend unrouted [$net getName] }
}
if {[llength $unrouted]} {
  error "[llength $unrouted] nets are not routed, such as [lindex $unrouted 0]"
}

drt::check_drc -output_file $reports/final_drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} { error "the design rule check left no marker category" }
puts $figures "route_drc_violations = [$category getMarkerCount]"
puts $figures "antenna_violations = [check_antennas -report_file $reports/final_antennas.rpt]"

# parasitics: the kit's maximum RC for the slow corner, its minimum for the fast one
define_process_corner -ext_model_index 0 X
foreach {corner limit} {slow max fast min} {
  extract_parasitics -ext_model_file $rules.$limit.calibre
  write_spef $reports/final_$corner.spef
}

# A load set after the parasitics is timed wrongly until they are read again, and the port
# delays need the parasitics to find the clock's mean arrival: read them before and after.
proc read_parasitics {} {
  foreach corner {slow fast} {
    read_spef -corner $corner $::env(REPORTS_DIR)/final_$corner.spef
  }
}
read_parasitics
set ::clock_tree_built 1
source $::env(SKEWRING_SDC)
read_parasitics
if {![check_setup -verbose]} { error "the constraints leave paths untimed" }

# timing
foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    set slack [worst_slack -$side -corner $corner]
    if {abs($slack) > 1e3} { error "no constrained $check path at the $corner corner" }
    puts $figures [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
  }
}
close $figures
file rename $reports/figures.partial $reports/figures.txt

foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
  report_checks -path_delay min -corner $corner -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
