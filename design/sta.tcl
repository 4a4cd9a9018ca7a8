# Times the mapped design with the gates' library and one method's library at one corner.
# Environment: CORNER, GATES_LIB, FLOPS_LIB, NETLIST, OUT (a folder), COUNT (endpoints a check),
# and PINS (a file of endpoint pins) and CHECK (max or min) for the second pass.

# Clock period a corner (ns), set once a little above method c's worst setup path in the first
# slack run (2026-12-22, on 3b99649 with the design's first files), where periods of 2.0, 4.0,
# 4.0 and 1.5 ns left 0.234, 0.760, 1.225 and 0.146 ns; never moved after a later result.
set periods {
  tt_025C_1v80 1.80
  ss_n40C_1v60 3.25
  ss_125C_1v60 2.80
  ff_125C_1v95 1.40
}
# Clock and data input transitions, inside every corner's table range (ns).
set transition 0.1

set corner $::env(CORNER)
set out $::env(OUT)
read_liberty $::env(GATES_LIB)
read_liberty $::env(FLOPS_LIB)
read_verilog $::env(NETLIST)
link_design registers

create_clock -name clk -period [dict get $periods $corner] [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $transition [all_inputs]

if {[info exists ::env(PINS)]} {
  # slack at each endpoint of the union
  set stream [open $::env(PINS)]
  set pins [split [string trim [read $stream]] "\n"]
  close $stream
  set check $::env(CHECK)
  file delete $out/at_$check.txt
  foreach pin $pins {
    report_checks -path_delay $check -to [get_pins $pin] -format end -digits 4 >> $out/at_$check.txt
  }
} else {
  set count $::env(COUNT)
  foreach check {max min} {
    report_checks -path_delay $check -group_path_count $count -format end -digits 4 > $out/worst_$check.txt
    report_checks -path_delay $check -group_path_count $count -fields {input_pin slew cap} \
      -format full_clock_expanded -digits 4 > $out/paths_$check.txt
  }
  set channel [open $out/totals.txt w]
  puts $channel "wns_max [sta::format_time [sta::worst_slack_cmd max] 4]"
  puts $channel "wns_min [sta::format_time [sta::worst_slack_cmd min] 4]"
  puts $channel "tns_max [sta::format_time [sta::total_negative_slack_cmd max] 4]"
  puts $channel "tns_min [sta::format_time [sta::total_negative_slack_cmd min] 4]"
  close $channel
  write_sdf -no_timestamp -no_version $out/design.sdf
}
