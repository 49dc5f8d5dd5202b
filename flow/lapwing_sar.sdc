# CLOCK
# 25 MS/s with five decisions and tracking in eight clocks
create_clock -name clk -period 5.0 [get_ports CLK]

# Liberty corners taken by the flow, each with 5% on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every input is driven from a kit cell of moderate drive
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Loads beyond each output cell, gate and wire together
set_load 0.010 [get_ports {DP[*] DN[*]}]     ;# DAC inverter, up to 3.6 um of gate on the MSB
set_load 0.010 [get_ports SAMPLE]            ;# input inverter and pull-down of the gate shifter
set_load 0.020 [get_ports COMP_CLK]          ;# comparator clock inverter, 7 um of gate
set_load 0.012 [get_ports REG_CLK]           ;# regulator tail and reset switches, 4 um of gate
set_load 0.010 [get_ports {PUMP_A PUMP_B}]   ;# input inverter and kick inverter of the pump phase drivers
set_load 0.010 [get_ports PREAMP_ON]         ;# preamplifier enable inverter on VDDD, about 3 um of gate
set_load 0.008 [get_ports BOOST]             ;# level-down pass device and inverter in the pump, about 2 um of gate
set_load 0.010 [get_ports {DOUT[*] DVALID}]  ;# a digital flop and its wire

# POWER-DOWN
# PD is a static level from the chip's power control, with no timing to CLK.
# Its release passes through the two-stage reset synchroniser, and a release
# in the high half of CLK only shortens one pulse of the gated clock, which
# the hold-off count allows for, so no path from PD is timed. The input delay
# is there only so that every input counts as constrained.
set_input_delay -clock clk 0.0 [get_ports PD]
set_false_path -from [get_ports PD]

# The synchroniser's output falls only through PD's asynchronous clear, never
# at a clock edge, so the clears that it starts are not timed. Its rise, the
# release, keeps its recovery and removal checks.
set_false_path -fall_through [get_pins {release_sync[1]*/Q}]

# DECISION
# Launched by the falling edge of CLK, through the comparator clock gate and its
# output cell, then the comparator and the decision level shifter. The gate and
# output cell take 0.27 ns in the routed flow at the slow corner with the
# derate. 0.55 ns is counted, and COMP_CLK is held to it below, which splits the
# half-period's spare time between the two checks: COMP_CLK keeps about 0.28 ns
# and the bit registers about 0.5 ns. The rest is
# the comparator bench's resolve time at ss_cold, which runs from the
# comparator's clock pin to the shifter's output and so already holds the
# shifter. flow/run.sh simulates it and passes it in LAPWING_RESOLVE_NS.
# Captured by the bit registers at the next rising edge.
if {![info exists ::env(LAPWING_RESOLVE_NS)]
    || ![string is double -strict $::env(LAPWING_RESOLVE_NS)]} {
  error "lapwing_sar.sdc: LAPWING_RESOLVE_NS must hold the comparator's simulated resolve time in ns"
}
set_input_delay -clock clk -clock_fall -max [expr {0.55 + $::env(LAPWING_RESOLVE_NS)}] [get_ports DECISION]

# The SR latch holds the decision until the next falling edge, plus the gate and
# output cell (0.08 ns in the flow at the fast corner, 0.05 ns counted). The
# resolve time is left out, because a large input resolves far faster than the
# 1 mV case that was measured.
set_input_delay -clock clk -clock_fall -min 0.05 [get_ports DECISION]

# VDDS_HIGH
# The regulator fires on REG_CLK at the falling edge (0.55 ns budget, checked on
# REG_CLK below). Its StrongARM decides ever later as its overdrive falls, so no
# arrival bounds VDDS_HIGH. It goes only to its synchroniser and to the pump
# phase register, so a decision that reaches them inside their setup window
# can delay the start by one clock or leave one pump edge to the decision
# before, but cannot split the registers that the start drives. The arrival
# below counts 1.5 ns, a little more than the regulator's decision at 20 mV of
# overdrive at ss_cold (1.38 ns in the first_conversion bench), which keeps
# both D paths short. The SR latch holds the result until the next falling edge.
set_input_delay -clock clk -clock_fall -max [expr {0.55 + 1.5}] [get_ports VDDS_HIGH]
set_input_delay -clock clk -clock_fall -min 0.05 [get_ports VDDS_HIGH]

# DAC AND SAMPLING OUTPUTS
# A switch register must settle at the DAC inverter input within 1.1 ns of the
# rising edge that launches it, because the inverter (0.2 ns) and the array
# (1.2 ns) must settle before the comparator fires at 2.5 ns. SAMPLE times the
# sampling instant and gets the same bound. Nothing samples these pins at the
# rising edge, so any change after it holds.
set_output_delay -clock clk -max [expr {5.0 - 1.1}] [get_ports {DP[*] DN[*] SAMPLE}]
set_output_delay -clock clk -min 0.0 [get_ports {DP[*] DN[*] SAMPLE}]

# The clear at the k = 7 edge returns every switch to VDDA while the array
# tracks, so it has the three clocks up to the sampling edge.
set_multicycle_path -setup 3 -through [get_pins {DP[*]*/RESET_B DN[*]*/RESET_B}] \
  -to [get_ports {DP[*] DN[*]}]
set_multicycle_path -hold 2 -through [get_pins {DP[*]*/RESET_B DN[*]*/RESET_B}] \
  -to [get_ports {DP[*] DN[*]}]

# ANALOG CLOCKS
# Both follow the falling edge of CLK. COMP_CLK must rise within the 0.55 ns
# that the DECISION budget counts, REG_CLK within the 0.55 ns of VDDS_HIGH.
set_output_delay -clock clk -max [expr {2.5 - 0.55}] [get_ports COMP_CLK]
set_output_delay -clock clk -max [expr {2.5 - 0.55}] [get_ports REG_CLK]
set_output_delay -clock clk -min 0.0 [get_ports {COMP_CLK REG_CLK}]

# PUMP PHASES
# The flying capacitors have the rest of the period, so half of it is ample
set_output_delay -clock clk -max 2.5 [get_ports {PUMP_A PUMP_B}]
set_output_delay -clock clk -min 0.0 [get_ports {PUMP_A PUMP_B}]

# PREAMPLIFIER BIAS AND PUMP BOOST
# Both are static between clock edges and only need to settle within the period
set_output_delay -clock clk -max 0.0 [get_ports {PREAMP_ON BOOST}]
set_output_delay -clock clk -min 0.0 [get_ports {PREAMP_ON BOOST}]

# DIGITAL OUTPUTS
# Read by the chip's digital block on the next rising edge, with half a period
# left for its wiring and setup
set_output_delay -clock clk -max 2.5 [get_ports {DOUT[*] DVALID}]
set_output_delay -clock clk -min 0.0 [get_ports {DOUT[*] DVALID}]
