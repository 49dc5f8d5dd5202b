* lapwing-sar switch driver delay
* VDDS at the bottom of its window. The input comes from an inverter the size of the gate
* shifter's output stage, and the output drives the two sampling switches, tracking at the
* input common mode, and their wire.
.include spice/lapwing_sizing.inc

.param vdds=1.12
VDDS vdds 0 {vdds}
VSOURCE source 0 pulse({vdds} 0 0.5n 50p 50p 1.95n 4n)
XSP in source vdds vdds sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XSN in source 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XDRV vdds 0 in out lapwing_driver

* SAMPLING SWITCHES AND WIRE
VCM cm 0 0.2
XSWP cm out cm 0 sg13_lv_nmos w={sampler_w} l={sampler_l} ng=1 as={sampler_w*0.29u} ad={sampler_w*0.29u} ps={2*sampler_w+0.58u} pd={2*sampler_w+0.58u}
XSWN cm out cm 0 sg13_lv_nmos w={sampler_w} l={sampler_l} ng=1 as={sampler_w*0.29u} ad={sampler_w*0.29u} ps={2*sampler_w+0.58u} pd={2*sampler_w+0.58u}
CWIRE out 0 5f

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
