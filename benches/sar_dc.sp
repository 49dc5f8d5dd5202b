* lapwing-sar static transfer at twelve DC inputs, VDDS from a bench source
.include "rtl/lapwing_sar_cosim.sp"
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}
VVDDS vdds 0 1.19
.include "benches/reference.inc"
XREF vddd 0 vref ibias chip_reference
VCLK clk_pin 0 pulse(0 {vddd} 2.5n 50p 50p 2.45n 5n)
RCLK clk_pin clk 50
VPD pd 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)
* v(d) is half the differential input, stepped after each sampling edge
VDIF d 0 pwl(0 0 160n 0 160.1n -0.115 200n -0.115 200.1n -0.075 240n -0.075 240.1n -0.05 280n -0.05 280.1n -0.025 320n -0.025 320.1n -0.006 360n -0.006 360.1n 0.006 400n 0.006 400.1n 0.025 440n 0.025 440.1n 0.05 480n 0.05 480.1n 0.075 520n 0.075 520.1n 0.115 560n 0.115 560.1n 0.1 600n 0.1 600.1n -0.1)
BINP inp 0 v=0.2+v(d)
BINN inn 0 v=0.2-v(d)
VH vdds_high 0 pwl(0 0 21n 0 21.1n {vddd})
XSHIFT vddd vdds 0 sample gate_in gate_in_b lapwing_shifter_up
XDRV vdds 0 gate_in gate lapwing_driver
XSW 0 gate inp inn topp topn lapwing_sampler
XDAC vdda 0 topp topn dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 lapwing_dac
XCMP vdda vddd 0 ibias pd preamp_on topp topn comp_clk cmp_out cmp_out_b lapwing_comparator
XDEC vdda vddd 0 cmp_out cmp_out_b decision lapwing_shifter_dec
XSAR vddd 0 clk pd decision vdds_high sample comp_clk dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0
+ pump_a pump_b reg_clk boost preamp_on dout4 dout3 dout2 dout1 dout0 dvalid lapwing_sar_cosim
.tran 100p 700n
.control
run
set wr_singlescale
set wr_vecnames
wrdata sar_dc.txt v(d) v(gate) v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
