* lapwing-sar pump wake-up from the start-up level
* The pump alone, one edge every 5 ns from the logic's output cells (sg13g2_buf_1), into the hold
* capacitor and a 5 uA load, with BOOST high throughout as it is from the release to the
* first valid VDDS_HIGH.

VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}
VPHASEA phase_a 0 pulse({vddd} 0 1n 50p 50p 4.95n 10n)
VPHASEB phase_b 0 pulse(0 {vddd} 1n 50p 50p 4.95n 10n)
XBUFA pump_a phase_a vddd 0 sg13g2_buf_1
XBUFB pump_b phase_b vddd 0 sg13g2_buf_1
VBOOST boost_in 0 {vddd}
XBUFC boost boost_in vddd 0 sg13g2_buf_1
XPUMP vdda 0 vdds pump_a pump_b boost lapwing_pump
ILOAD vdds 0 5u
.ic v(vdds)=0.6

* At ss and -20 C the pump's nodes see only leakage before the first edge, and the operating
* point fails without a path to ground.
.option rshunt=1e12

.tran 50p 600n

.control
set num_threads=1
save v(vdds)
stop when v(vdds) > 1.195
run
* A pump that never reaches the trip point leaves t_trip undefined and voids the run.
meas tran t_trip when v(vdds)=1.19 rise=1
let wake = (t_trip - 1n) * 1e9
echo wake_ns = $&wake
.endc
.end
