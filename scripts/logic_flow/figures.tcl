# the finished controller at slow and fast Liberty, with the derate that the SDC sets
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set drc_file $::env(REPORTS)/final_drc.rpt
drt::check_drc -output_file $drc_file
set channel [open $drc_file]
set drc [llength [regexp -all -inline -line {^violation type} [read $channel]]]
close $channel
set antenna [check_antennas -report_file $::env(REPORTS)/final_antennas.log]

# an undriven sink, an input that reaches nothing, or a net of several pins with no wire
set unconnected 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set drivers 0
  set sinks 0
  foreach iterm [$net getITerms] {
    if {[$iterm getIoType] eq "OUTPUT"} { incr drivers } else { incr sinks }
  }
  foreach bterm [$net getBTerms] {
    if {[$bterm getIoType] eq "INPUT"} { incr drivers } else { incr sinks }
  }
  set open [expr {$drivers + $sinks > 1 && [$net getWire] eq "NULL"}]
  set unread [expr {[llength [$net getBTerms]] > 0 && $sinks == 0}]
  if {$drivers == 0 || $unread || $open} {
    puts stderr "unconnected net [$net getName]"
    incr unconnected
  }
}

check_setup -verbose > $::env(REPORTS)/final_check_setup.rpt
report_checks -corner slow -path_delay max -group_path_count 5 > $::env(REPORTS)/final_setup_slow.rpt
report_checks -corner fast -path_delay min -group_path_count 5 > $::env(REPORTS)/final_hold_fast.rpt

# A latch that borrows shows a slack of exactly zero at its D, and the path from its Q carries the
# borrowed time, so such an end is left to that path.
proc worst {path_delay corner} {
  set worst ""
  foreach end [find_timing_paths -path_delay $path_delay -corner $corner -sort_by_slack \
      -group_path_count 100000 -endpoint_path_count 1] {
    set slack [sta::time_sta_ui [$end slack]]
    if {[$end is_latch_check] && $slack == 0.0} continue
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
  if {$worst eq ""} {
    puts stderr "no constrained $path_delay path at $corner"
    exit 1
  }
  return $worst
}

set setup [expr {min([worst max slow], [worst max fast])}]
set hold [expr {min([worst min slow], [worst min fast])}]
foreach corner {slow fast} {
  puts stderr "$corner setup [worst max $corner] hold [worst min $corner]"
}

# neither the Liberty nor the SDC sets a fanout limit, and the fanout count crashes without one
set slew [sta::max_slew_violation_count]
set capacitance [sta::max_capacitance_violation_count]

puts stderr "drc $drc antenna $antenna unconnected $unconnected slew $slew capacitance $capacitance"
puts "violations = [expr {$drc + $antenna + $unconnected + $slew + $capacitance}]"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
