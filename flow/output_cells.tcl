# The analog benches carry the output cells that rtl/cells_netlist.py writes, so
# each port buffer is set to the same cell here and kept through every later
# repair. Later global connections skip a cell marked so, so its supplies are
# connected first.
global_connect

set output_cells {
  SAMPLE sg13g2_buf_2
  COMP_CLK sg13g2_buf_4
  DP[3] sg13g2_buf_2 DP[2] sg13g2_buf_2 DP[1] sg13g2_buf_2 DP[0] sg13g2_buf_2
  DN[3] sg13g2_buf_2 DN[2] sg13g2_buf_2 DN[1] sg13g2_buf_2 DN[0] sg13g2_buf_2
  PUMP_A sg13g2_buf_1 PUMP_B sg13g2_buf_1
  REG_CLK sg13g2_buf_2
  BOOST sg13g2_buf_1 PREAMP_ON sg13g2_buf_1
  DOUT[4] sg13g2_buf_1 DOUT[3] sg13g2_buf_1 DOUT[2] sg13g2_buf_1 DOUT[1] sg13g2_buf_1
  DOUT[0] sg13g2_buf_1 DVALID sg13g2_buf_1
}

foreach {name cell} $output_cells {
  set port [get_ports $name]
  set driver [get_cells -of_objects [get_pins -of_objects [get_nets [get_name $port]] \
    -filter "direction == output"]]
  if {![string match sg13g2_buf_* [get_property $driver ref_name]]} {
    error "$name is driven by [get_property $driver ref_name], not a port buffer"
  }
  if {[get_property $driver ref_name] != $cell} {
    replace_cell $driver $cell
  }
  set_dont_touch $driver
}

# The hold check on each analog clock is its gate's own delay from the CLK edge
# that also starts it, so any delay that hold repair puts there comes out of the
# setup budget of the next edge. Both nets are kept as they are.
foreach name {COMP_CLK REG_CLK} {
  set buffer [get_cells -of_objects [get_pins -of_objects [get_nets $name] -filter "direction == output"]]
  set_dont_touch [get_nets $name]
  set_dont_touch [get_nets -of_objects [get_pins -of_objects $buffer -filter "direction == input"]]
}
