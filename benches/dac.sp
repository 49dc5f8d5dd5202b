* lapwing-sar DAC bench: top-plate steps of two mid-scale conversions
.param lsb = {vdd / 57.6}

* SUPPLIES THROUGH THE PINS
VVDDA vdda_pin 0 {vdd}
RVDDA vdda_pin vdda 1
VVDDD vddd_pin 0 {vddd}
RVDDD vddd_pin vddd 1

* REFERENCE AND BIAS
.include "benches/reference.inc"
XREF vddd_pin 0 vref ibias chip_reference

* CLOCK
* Stands for the logic's 200 MHz clock and loads nothing. The switch and DAC sources below follow its
* rising edges, and the comparator would fire at its falling edges, where the post script reads the plates.
VCLK clk 0 pulse(0 {vddd} 2.5n 50p 50p 2.45n 5n)

* INPUT
* +0.5 LSB for the first conversion (code 16) and -0.5 LSB for the second (code 15). Their paths
* switch every capacitor once with the residue within 8 LSB of balance, as at the major transition.
VINP inp_pin 0 pwl(0 {0.2 + lsb/4} 37.5n {0.2 + lsb/4} 37.55n {0.2 - lsb/4})
VINN inn_pin 0 pwl(0 {0.2 - lsb/4} 37.5n {0.2 - lsb/4} 37.55n {0.2 + lsb/4})
RINP inp_pin inp 50
RINN inn_pin inn 50

* SWITCH GATE
* 1.2 V stands for the regulated VDDS and 1 kohm for the driver's last stage. The switches track in k = 7, 0 and 1.
VGATE gate_pin 0 pwl(0 1.2 12.5n 1.2 12.55n 0 37.5n 0 37.55n 1.2 52.5n 1.2 52.55n 0)
RGATE gate_pin gate 1k

* SWITCH REGISTERS
* VDDD-level edges at k = 3 to 6, cleared at k = 7, each through a kit output cell as from the logic
VDP3 dp3_reg 0 pwl(0 0 17.5n 0 17.55n {vddd} 37.5n {vddd} 37.55n 0)
VDN2 dn2_reg 0 pwl(0 0 22.5n 0 22.55n {vddd} 37.5n {vddd} 37.55n 0)
VDN1 dn1_reg 0 pwl(0 0 27.5n 0 27.55n {vddd} 37.5n {vddd} 37.55n 0)
VDN0 dn0_reg 0 pwl(0 0 32.5n 0 32.55n {vddd} 37.5n {vddd} 37.55n 0)
VDN3 dn3_reg 0 pwl(0 0 57.5n 0 57.55n {vddd})
VDP2 dp2_reg 0 pwl(0 0 62.5n 0 62.55n {vddd})
VDP1 dp1_reg 0 pwl(0 0 67.5n 0 67.55n {vddd})
VDP0 dp0_reg 0 pwl(0 0 72.5n 0 72.55n {vddd})
XBP3 dp3 dp3_reg vddd 0 sg13g2_buf_2
XBP2 dp2 dp2_reg vddd 0 sg13g2_buf_2
XBP1 dp1 dp1_reg vddd 0 sg13g2_buf_2
XBP0 dp0 dp0_reg vddd 0 sg13g2_buf_2
XBN3 dn3 dn3_reg vddd 0 sg13g2_buf_2
XBN2 dn2 dn2_reg vddd 0 sg13g2_buf_2
XBN1 dn1 dn1_reg vddd 0 sg13g2_buf_2
XBN0 dn0 dn0_reg vddd 0 sg13g2_buf_2

* TOP PLATES AND THEIR LOADS
* The comparator is biased and held in reset (PD and CLK low), so only its input pair acts on the plates.
XSW 0 gate inp inn topp topn lapwing_sampler
XDAC vdda 0 topp topn dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 lapwing_dac
XCMP vdda vddd 0 ibias 0 vddd topp topn 0 cmp_out cmp_out_b lapwing_comparator

* the SR latch holds in reset, so start it away from its metastable point
.nodeset v(cmp_out)=0 v(cmp_out_b)={vdd}

.tran 10p 78n 0 100p
.control
save v(topp) v(topn) v(gate) v(clk)
run
set wr_singlescale
set wr_vecnames
wrdata dac.txt v(topp) v(topn) v(gate) v(clk)
rusage time
.endc
.end
