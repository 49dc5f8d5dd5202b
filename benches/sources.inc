* SUPPLIES THROUGH THE PINS
* A deck can start either rail at 0 V and ramp it to its level in supply_ramp from its own
* start time, by setting supply_from to 0. By default both rails are flat from t = 0.
.param supply_from = 1 supply_ramp = 20n vdda_ramp_start = 1 vddd_ramp_start = 1
VVDDA vdda_pin 0 pwl(0 {supply_from * vdd} {vdda_ramp_start} {supply_from * vdd}
+ {vdda_ramp_start + supply_ramp} {vdd})
RVDDA vdda_pin vdda 1
VVDDD vddd_pin 0 pwl(0 {supply_from * vddd} {vddd_ramp_start} {supply_from * vddd}
+ {vddd_ramp_start + supply_ramp} {vddd})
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
