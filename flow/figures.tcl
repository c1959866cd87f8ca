# run through ORFS's 'make run', so the flow's own variables hold

set dir $::env(FIGURES_DIR)
if { [lsort $::env(CORNERS)] ne {fast slow} } {
  error "CORNERS is '$::env(CORNERS)', not slow and fast"
}
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
# the SDC sets these too; the figures must not depend on it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $dir/6_final.spef
read_spef $dir/6_final.spef

# worst paths at each corner, then the worst slacks over both
set timing $dir/timing.rpt
file delete $timing
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -scenes $corner -format full_clock_expanded -digits 3 >> $timing
  }
}
# slew, capacitance and fanout limits: listed only where broken
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $timing
report_worst_slack -max -digits 3 >> $timing
report_worst_slack -min -digits 3 >> $timing

# the count is the tool's own line in the log: Found N net violations
check_antennas -report_file $dir/antennas.rpt

# a signal net with two or more pins and no wire is unrouted
set unrouted {}
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins >= 2 && [$net getWire] eq "NULL" } {
    lappend unrouted [$net getName]
  }
}
set out [open $dir/unrouted.rpt w]
puts $out "unrouted nets: [llength $unrouted]"
foreach name $unrouted {
  puts $out $name
}
close $out
