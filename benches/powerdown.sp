* lapwing-sar power-down bench
.include "spice/lapwing_adc.sp"
.include "rtl/lapwing_sar_cells.sp"
.include "benches/channel_sources.inc"

* The logic as kit cells takes the project's reltol of 1e-4, as in the power bench
.options reltol=1e-4

* POWER-DOWN HELD WITH THE CLOCK RUNNING
VPD pd_pin 0 {vddd}
RPD pd_pin pd 50

* LOGIC AS KIT CELLS
XSAR vddd 0 clk pd decision vdds_high sample comp_clk dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0
+ pump_a pump_b reg_clk boost preamp_on dout4 dout3 dout2 dout1 dout0 dvalid lapwing_sar_cells

.ic v(vdds)=1.19
.tran 100p 200n
.control
save i(VVDDA) i(VVDDD) i(VIBIAS)
run
meas tran ia avg i(VVDDA) from=100n to=200n
meas tran id avg i(VVDDD) from=100n to=200n
meas tran ib avg i(VIBIAS) from=100n to=200n
* bias current counted as the power bench counts it
let current_ua = (-ia - id + ib) * 1e6
let bias_ua = ib * 1e6
echo "bias_ua = $&bias_ua"
echo "current_ua = $&current_ua"
rusage time
.endc
.end
