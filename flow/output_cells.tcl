# The analog benches carry sg13g2_buf_2 as the output cell of every analog
# pin, so the port buffers keep that cell through every later repair. Later
# global connections skip a cell marked so, so its supplies are connected first.
global_connect

foreach port [get_ports {SAMPLE COMP_CLK DP[*] DN[*] PUMP_A PUMP_B REG_CLK}] {
  set driver [get_cells -of_objects [get_pins -of_objects [get_nets [get_name $port]] \
    -filter "direction == output"]]
  if {[get_property $driver ref_name] != "sg13g2_buf_2"} {
    error "[get_full_name $port] is driven by [get_property $driver ref_name], not sg13g2_buf_2"
  }
  set_dont_touch $driver
}
