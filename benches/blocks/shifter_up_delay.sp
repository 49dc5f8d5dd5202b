* lapwing-sar gate shifter delay
* SAMPLE from the logic's output buffer into the shifter, VDDS at the bottom of its window,
* OUT loaded by the driver's first stage and OUT_B left open, as in the channel.
.include spice/lapwing_sizing.inc

.param vdds=1.12
VDDD vddd 0 {vddd}
VDDS vdds 0 {vdds}
VSAMPLE sample 0 pulse(0 {vddd} 0.5n 50p 50p 1.95n 4n)
XBUF in sample vddd 0 sg13g2_buf_2
XSH vddd vdds 0 in out out_b lapwing_shifter_up

* DRIVER FIRST STAGE
XLP load out vdds vdds sg13_lv_pmos w={driver_wp1} l={driver_l} ng=1 as={driver_wp1*0.29u} ad={driver_wp1*0.29u} ps={2*driver_wp1+0.58u} pd={2*driver_wp1+0.58u}
XLN load out 0 0 sg13_lv_nmos w={driver_wn1} l={driver_l} ng=1 as={driver_wn1*0.29u} ad={driver_wn1*0.29u} ps={2*driver_wn1+0.58u} pd={2*driver_wn1+0.58u}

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
