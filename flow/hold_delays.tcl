# Register and clock-enable holds are padded here, ahead of routing, so that
# about 0.25 ns is left at the fast corner once routed. The stock hold repair
# cannot be given this margin, because it also takes on the output ports,
# whose buffers are kept, and stops there (RSZ-3009). A delay cell goes in only
# where the path keeps 0.2 ns of setup slack at the slow corner with it.
# The clocks are still ideal when this step runs, which hides the gated
# clocks' latency, so they are propagated first.
set_propagated_clock [all_clocks]
estimate_parasitics -placement

set target 0.3
set setup_target 0.2
# Each delay cell with its delay in ns at the fast and at the slow corner
set delays {
  sg13g2_dlygate4sd1_1 0.09 0.23
  sg13g2_dlygate4sd2_1 0.12 0.31
  sg13g2_dlygate4sd3_1 0.25 0.59
}

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set inserted {}

# DATA PINS
# The D pins of flops and latches, and the enable pins of the capture and
# wake-up clock gates, which the latches drive
set pins [get_pins -of_objects [all_registers] -filter "direction == input"]
set pins [lsearch -all -inline -glob [lmap pin $pins {get_full_name $pin}] */D]
foreach latch [all_registers -level_sensitive] {
  set net [get_nets -of_objects [get_pins -of_objects $latch -filter "direction == output"]]
  foreach load [get_pins -of_objects $net -filter "direction == input"] {
    lappend pins [get_full_name $load]
  }
}

# Every slack is read before the first cell goes in
set short {}
foreach name $pins {
  set pin [get_pins $name]
  set hold [get_property $pin slack_min]
  if {$hold < $target} {
    lappend short [list $name $hold [get_property $pin slack_max]]
  }
}

foreach entry $short {
  lassign $entry name hold setup
  set pin [get_pins $name]

  # SMALLEST CELL THAT COVERS THE SHORTFALL
  set choice ""
  foreach {cell fast slow} $delays {
    if {$setup - $slow < $setup_target} {
      break
    }
    set choice $cell
    if {$hold + $fast >= $target} {
      break
    }
  }
  if {$choice == ""} {
    puts "hold delays: none fits [get_full_name $pin] (hold [format %.3f $hold] ns, setup [format %.3f $setup] ns)"
    continue
  }

  set location [[sta::sta_to_db_inst [get_cells -of_objects $pin]] getLocation]
  set buffer [insert_buffer -buffer_cell $choice -load_pins $pin \
    -location [list [expr {[lindex $location 0] / double($dbu)}] \
    [expr {[lindex $location 1] / double($dbu)}]] \
    -buffer_name hold_delay -net_name hold_delay_net]
  set_dont_touch $buffer
  lappend inserted "[get_full_name $pin] $choice ([format %.3f $hold] ns)"
}

puts "hold delays: [llength $inserted]"
foreach line $inserted {
  puts "  $line"
}
detailed_placement
check_placement
