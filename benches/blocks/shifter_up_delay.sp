* lapwing-sar gate shifter delay
* SAMPLE at the logic rail into the shifter, VDDS at the bottom of its window,
* each output loaded by the first driver stage.

.param vdds=1.12
VDDD vddd 0 {vddd}
VDDS vdds 0 {vdds}
VIN in 0 pulse(0 {vddd} 0.5n 50p 50p 1.95n 4n)
XSH vddd vdds 0 in out out_b lapwing_shifter_up
COUT out 0 2f
COUTB out_b 0 2f

.tran 1p 4.6n
.control
run
let in_half = v(vddd)[0] / 2
let out_half = v(vdds)[0] / 2
meas tran rise_delay trig v(in) val=$&in_half rise=1 targ v(out) val=$&out_half rise=1
meas tran fall_delay trig v(in) val=$&in_half fall=1 targ v(out) val=$&out_half fall=1
let delay_ns = max(rise_delay, fall_delay) * 1e9
print delay_ns
.endc
.end
