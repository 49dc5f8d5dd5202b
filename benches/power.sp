* lapwing-sar power bench
.include "spice/lapwing_adc.sp"
.include "rtl/lapwing_sar_cells.sp"
.include "benches/channel_sources.inc"

* POWER-DOWN
VPD pd_pin 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)
RPD pd_pin pd 50

* LOGIC AS KIT CELLS
XSAR vddd 0 clk pd decision vdds_high sample comp_clk dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0
+ pump_a pump_b reg_clk boost preamp_on dout4 dout3 dout2 dout1 dout0 dvalid lapwing_sar_cells

* DVALID COUNTER
* Each 5 ns DVALID pulse adds 5 mV, so the run stops early in the third pulse, once two
* whole conversions lie between the first and the third DVALID.
BCOUNT 0 dvalid_count I={1u / vddd} * v(dvalid)
CCOUNT dvalid_count 0 1p
RCOUNT dvalid_count 0 1g
.ic v(dvalid_count)=0

* With the drawn pump, gate shifter, driver and switches extracted together, the operating
* point with PD high found no solution from its default start and the run stopped. VDDS is
* held there only by the start-up diode and leakage, so the search starts it at the diode's
* level.
.nodeset v(vdds)=0.6

* A channel that never converts runs to the end and fails the window's measures.
.tran 100p 700n
.control
save i(VVDDA) i(VVDDD) i(VIBIAS) v(dvalid) v(dvalid_count) v(vdds) v(vdda_pin) v(vddd_pin)
stop when v(dvalid_count) > 12m
run
let half = v(vddd_pin)[0] / 2
meas tran first_valid when v(dvalid)=$&half rise=1
meas tran third_valid when v(dvalid)=$&half rise=3
meas tran ia avg i(VVDDA) from=$&first_valid to=$&third_valid
meas tran id avg i(VVDDD) from=$&first_valid to=$&third_valid
meas tran ib avg i(VIBIAS) from=$&first_valid to=$&third_valid
meas tran va avg v(vdda_pin) from=$&first_valid to=$&third_valid
meas tran vd avg v(vddd_pin) from=$&first_valid to=$&third_valid
meas tran vdds_low min v(vdds) from=$&first_valid to=$&third_valid
* bias current counted at VDDA, as the chip's reference would draw it
let power_uw = (-ia * va - id * vd + ib * va) * 1e6
let vdda_uw = -ia * va * 1e6
let vddd_uw = -id * vd * 1e6
let bias_uw = ib * va * 1e6
let bias_ua = ib * 1e6
let window_ns = (third_valid - first_valid) * 1e9
let first_valid_ns = first_valid * 1e9
echo "power_uw = $&power_uw"
echo "bias_ua = $&bias_ua"
echo "vdda_uw = $&vdda_uw"
echo "vddd_uw = $&vddd_uw"
echo "bias_uw = $&bias_uw"
echo "window_ns = $&window_ns"
echo "first_valid_ns = $&first_valid_ns"
echo "vdds_low_v = $&vdds_low"
rusage time
.endc
.end
