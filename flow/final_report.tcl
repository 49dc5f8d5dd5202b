# WORST PATHS AT EACH CORNER
# The stock sections give the worst path over both corners. Setup is judged at
# the slow corner and hold at the fast one, so each pair is added here.
set finish $::env(REPORTS_DIR)/6_finish.rpt
foreach {delay corner} {max slow min fast max fast min slow} {
  set channel [open $finish a]
  puts $channel "\n=========================================================================="
  puts $channel "finish report_checks -path_delay $delay -corner $corner"
  puts $channel "--------------------------------------------------------------------------"
  close $channel
  report_checks -path_delay $delay -corner $corner -fields {slew cap fanout} \
    -format full_clock_expanded >> $finish
}

# NAMED PATHS
proc report_section { file title args } {
  set channel [open $file a]
  puts $channel "\n=========================================================================="
  puts $channel $title
  puts $channel "--------------------------------------------------------------------------"
  close $channel
  report_checks {*}$args -group_path_count 8 -endpoint_path_count 1 \
    -fields {slew cap input_pins fanout} -format full_clock_expanded >> $file
}

set paths $::env(REPORTS_DIR)/6_named_paths.rpt
file delete $paths
set decision [get_ports DECISION]
set dp [get_pins {DP[*]*/D}]
set dn [get_pins {DN[*]*/D}]

# DP takes DECISION directly and DN through an inverter. Both must hold a
# settled decision at the same capture edge.
report_section $paths "decision to DP, setup, slow" -from $decision -to $dp \
  -path_delay max -corner slow
report_section $paths "decision to DN, setup, slow" -from $decision -to $dn \
  -path_delay max -corner slow
report_section $paths "decision to DP, hold, fast" -from $decision -to $dp \
  -path_delay min -corner fast
report_section $paths "decision to DN, hold, fast" -from $decision -to $dn \
  -path_delay min -corner fast

# At the k = 7 edge the output register takes DP while comparing falls and
# clears DP through its reset pin. The clear must arrive after that edge.
report_section $paths "DP clear to DOUT, hold, fast" \
  -through [get_pins {DP[*]*/RESET_B}] -to [get_pins {DOUT[*]*/D}] \
  -path_delay min -corner fast

# VDDS_HIGH reaches only its synchroniser and the pump phase register, one
# path to each
report_section $paths "VDDS_HIGH to its registers, setup, slow" -from [get_ports VDDS_HIGH] \
  -path_delay max -corner slow

# COMP_CLK from the falling CLK edge, the 0.3 ns that the DECISION budget counts
report_section $paths "CLK to COMP_CLK, setup, slow" -rise_to [get_ports COMP_CLK] \
  -path_delay max -corner slow
