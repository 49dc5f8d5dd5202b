# The DAC registers must drive their pins within 1.1 ns of the CLK edge, which
# leaves no room for the two or three buffer levels of the stock H-tree ahead
# of the capture gates. The tree is built here with one level instead: the
# capture gates stay on the clock gate's output, and every other clock load
# goes to one of a few sg13g2_buf_8, at most eight loads each. The clock tree
# step then finds the net buffered and leaves it.
repair_clock_inverters

# The clock gate drives eight loads, so it gets the double-drive cell. So does
# the wake-up gate, whose nine flops would otherwise clock late enough to cut
# into the hold of the paths from the conversion registers.
replace_cell [get_cells clock_gate/*] sg13g2_and2_2
replace_cell [get_cells -of_objects [get_pins -of_objects [get_nets wake_clock] \
  -filter "direction == output"]] sg13g2_and2_2

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set clock_net [$block findNet clock]

# LOADS BY HEIGHT
set loads {}
foreach iterm [$clock_net getITerms] {
  if {[$iterm isOutputSignal]} {
    continue
  }
  set inst [$iterm getInst]
  if {[string match sg13g2_and2* [[$inst getMaster] getName]]} {
    continue
  }
  set location [$inst getLocation]
  lappend loads [list [lindex $location 1] [lindex $location 0] \
    [get_pins "[$inst getName]/[[$iterm getMTerm] getName]"]]
}
set loads [lsort -integer -index 0 $loads]

# ONE BUFFER A GROUP
set groups [expr {([llength $loads] + 7) / 8}]
set size [expr {([llength $loads] + $groups - 1) / $groups}]
for {set group 0} {$group < $groups} {incr group} {
  set members [lrange $loads [expr {$group * $size}] [expr {($group + 1) * $size - 1}]]
  set x 0.0
  set y 0.0
  set pins {}
  foreach load $members {
    set y [expr {$y + [lindex $load 0]}]
    set x [expr {$x + [lindex $load 1]}]
    lappend pins [lindex $load 2]
  }
  set count [llength $members]
  insert_buffer -buffer_cell sg13g2_buf_8 -net clock -load_pins $pins \
    -location [list [expr {$x / $count / $dbu}] [expr {$y / $count / $dbu}]] \
    -buffer_name clkbuf_regs_$group -net_name clock_regs_$group
}

set fanout [llength [get_pins -of_objects [get_nets clock] -filter "direction == input"]]
if {$fanout > 8} {
  error "clock gate drives $fanout loads, above the Liberty limit of 8"
}
