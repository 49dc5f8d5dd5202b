* lapwing-sar power bench
.include "spice/lapwing_adc.sp"
.include "rtl/lapwing_sar_cells.sp"
.include "benches/channel_sources.inc"

* POWER-DOWN
VPD pd_pin 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)
RPD pd_pin pd 50

* LOGIC AS KIT CELLS
XSAR vddd 0 clk pd decision vdds_high sample comp_clk dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0
+ pump_a pump_b reg_clk dout4 dout3 dout2 dout1 dout0 dvalid lapwing_sar_cells

.tran 100p 440n
.control
save i(VVDDA) i(VVDDD) v(dvalid) v(vdds) v(vdda_pin) v(vddd_pin)
run
* two whole conversions once converting, bias current counted at VDDA
meas tran ia avg i(VVDDA) from=360n to=440n
meas tran id avg i(VVDDD) from=360n to=440n
meas tran valid_count integ v(dvalid) from=360n to=440n
meas tran va avg v(vdda_pin) from=360n to=440n
meas tran vd avg v(vddd_pin) from=360n to=440n
let power_uw = (-ia * va - id * vd + 10u * va) * 1e6
let dvalid_pulses = valid_count / (5n * vd)
echo "power_uw = $&power_uw"
echo "dvalid_pulses = $&dvalid_pulses"
rusage time
.endc
.end
