set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
set libraries $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Neither slow library is the slower for every edge (rises are slower cold, falls hot), so both
# are timed, and both fast ones. A slow corner takes the kit's maximum RC, a fast one its minimum.
set corners {
  ss_n40C_1v60 max
  ss_100C_1v60 max
  ff_n40C_1v95 min
  ff_100C_1v95 min
}

# the figures appear under their name only once every one is written
file delete $reports/figures.txt
set figures [open $reports/figures.partial w]

read_db $results/6_final.odb
define_corners {*}[dict keys $corners]
foreach corner [dict keys $corners] {
  read_liberty -corner $corner $libraries/sky130_fd_sc_hd__$corner.lib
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

# parasitics: one extraction for each set of rules
define_process_corner -ext_model_index 0 X
foreach limit [lsort -unique [dict values $corners]] {
  extract_parasitics -ext_model_file $rules.$limit.calibre
  write_spef $reports/final_$limit.spef
}

# A load set after the parasitics is timed wrongly until they are read again, and the port
# delays need the parasitics to find the clock's mean arrival: read them before and after.
proc read_parasitics {corners} {
  dict for {corner limit} $corners {
    read_spef -corner $corner $::env(REPORTS_DIR)/final_$limit.spef
  }
}
read_parasitics $corners
set ::clock_tree_built 1
source $::env(SKEWRING_SDC)
read_parasitics $corners
if {![check_setup -verbose]} { error "the constraints leave paths untimed" }

# timing
foreach corner [dict keys $corners] {
  foreach {check side} {setup max hold min} {
    set slack [worst_slack -$side -corner $corner]
    if {abs($slack) > 1e3} { error "no constrained $check path at the $corner corner" }
    puts $figures [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
  }
}
close $figures
file rename $reports/figures.partial $reports/figures.txt

foreach corner [dict keys $corners] {
  report_checks -path_delay max -corner $corner -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
  report_checks -path_delay min -corner $corner -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
