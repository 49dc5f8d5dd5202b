* lapwing-sar sampler bench
.include "spice/lapwing_adc.sp"
.include "rtl/lapwing_sar_cosim.sp"
.include "benches/channel_sources.inc"

* POWER-DOWN
VPD pd_pin 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)
RPD pd_pin pd 50

* LOGIC
XSAR vddd 0 clk pd decision vdds_high sample comp_clk dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0
+ pump_a pump_b reg_clk boost preamp_on dout4 dout3 dout2 dout1 dout0 dvalid lapwing_sar_cosim

.tran 100p 1700n
.control
save v(xadc.topp) v(xadc.topn) v(xadc.gate) v(comp_clk) v(vdds)
run
set wr_singlescale
set wr_vecnames
wrdata sampler.txt v(xadc.topp) v(xadc.topn) v(xadc.gate) v(comp_clk) v(vdds)
rusage time
.endc
.end
