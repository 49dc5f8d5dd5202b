* SUPPLIES THROUGH THE PINS
VVDDA vdda_pin 0 {vdd}
RVDDA vdda_pin vdda 1
VVDDD vddd_pin 0 {vddd}
RVDDD vddd_pin vddd 1

* REFERENCE AND BIAS
* The reference is live through power-down. VIBIAS reads the pin current for the power figures.
.include reference.inc
.param vref_step = 0 vref_step_time = 1
XREF vddd_pin 0 vref ibias_source chip_reference vref_step={vref_step} vref_step_time={vref_step_time}
VIBIAS ibias_source ibias 0

* CLOCK
* 200 MHz with 50 ps edges, first rising edge at 2.5 ns
VCLK clk_pin 0 pulse(0 {vddd} 2.5n 50p 50p 2.45n 5n)
RCLK clk_pin clk 50

* INPUT TONE
* 15 cycles in 32 samples at 25 MS/s, -0.5 dBFS of the full scale 2 VDDA 16/57.6
.param fin = 11.71875meg
.param ampl = {0.118 * vdd / 0.9}
VINP inp_pin 0 sin(0.2 {ampl} {fin} 0 0 0)
VINN inn_pin 0 sin(0.2 {-ampl} {fin} 0 0 0)
RINP inp_pin inp 50
RINN inn_pin inn 50

* CHANNEL
XADC vdda vddd 0 vdds inp inn vref ibias pd sample comp_clk dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0
+ pump_a pump_b reg_clk decision vdds_high lapwing_adc
