* SIMULATOR TOLERANCE
* Whole-channel runs take reltol = 1e-3 in place of the configuration's 1e-4. Over 300 ns of
* the sampler bench at tt it moved the top plates by 0.3 mV or less over 99% of the run (up to
* 10 mV within a switch edge, a few ps of timing) and VDDS by 0.2 mV, against an LSB of 28 mV,
* and took 0.55 of the time. The converter bench's 43 codes at tt came out the same at both
* tolerances but one, whose input lay 0.04 LSB from its transition. The power benches, with
* the logic as kit cells, take 1e-4 back.
.options reltol=1e-3

* OUTSIDE SOURCES
.include sources.inc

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
+ pump_a pump_b reg_clk boost preamp_on decision vdds_high lapwing_adc
