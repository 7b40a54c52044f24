# Timing at both corners and violations of the routed varve_ctrl. The flow's
# folders and Liberty files come from scripts/logic_flow.py.
set results $::env(FLOW_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}

# every output timed at both corners
foreach corner {slow fast} {
  foreach delay {max min} {
    foreach port [all_outputs] {
      set path [find_timing_paths -to $port -path_delay $delay -corner $corner]
      if {[llength $path] == 0} {
        error "no $delay path to [get_full_name $port] at $corner"
      }
    }
    set path [find_timing_paths -path_delay $delay -corner $corner]
    puts [format "slack %s %s %.3f %s" $corner $delay [get_property $path slack] \
      [get_full_name [get_property $path endpoint]]]
  }
}

# kept cells
set block [ord::get_db_block]
foreach {pattern master} {
  delay_line* sky130_fd_sc_hd__clkdlybuf4s50_1
  aim_line* sky130_fd_sc_hd__clkdlybuf4s50_1
  trim_buffer* sky130_fd_sc_hd__buf_2
} {
  set count 0
  foreach inst [$block getInsts] {
    if {[string match $pattern [$inst getName]] && [[$inst getMaster] getName] eq $master} {
      incr count
    }
  }
  puts "kept $pattern $count"
}

# violations
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)
check_antennas
puts "antenna_nets [ant::antenna_violation_count]"

set open 0
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL"} {
    continue
  }
  set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terms > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr open
  }
}
puts "unrouted_nets $open"
