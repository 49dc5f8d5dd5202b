* lapwing-sar switch driver delay
* VDDS at the bottom of its window, into the two switch gates and their wire.

.param vdds=1.12
VDDS vdds 0 {vdds}
VIN in 0 pulse(0 {vdds} 0.5n 50p 50p 1.95n 4n)
XDRV vdds 0 in out lapwing_driver
CGATE out 0 22f

.tran 1p 4.6n
.control
run
let half = v(vdds)[0] / 2
meas tran rise_delay trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran fall_delay trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1
let delay_ns = max(rise_delay, fall_delay) * 1e9
print delay_ns
.endc
.end
