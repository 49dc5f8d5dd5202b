lapwing decision shifter: delay from the SR latch's complementary outputs to OUT at 50% of VDDD
* Defaults for a run by hand; signoff's own .param lines come later and win.
.param vdd=0.9 vddd=1.2

* The inputs swing to VDDA, the supply of the comparator's SR latch
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}
* Each input comes from an inverter as strong as the latch's NAND output (2 um PMOS, two
* 2 um NMOS in series).
VSET set 0 PULSE({vdd} 0 1n 50p 50p 1.95n 4n)
VRESET reset 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
XSP in set vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN in set 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRP in_b reset vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRN in_b reset 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the wires of the comparator's OUT and OUT_B, as its schematic estimates them
CIN in 0 5f
CINB in_b 0 5f
XDEC vdda vddd 0 in in_b out lapwing_shifter_dec
* a flop's D pin and its wire
COUT out 0 10f

.control
save v(in) v(out) v(vdda) v(vddd)
tran 1p 5n
let cross = v(vdda)[0] / 2
let half = v(vddd)[0] / 2
* guards: a failed measure keeps the value below, which fails the limit
let in_rise = 0
let in_fall = 0
let out_rise = 1u
let out_fall = 1u
meas tran in_rise when v(in)=$&cross rise=1
meas tran out_rise when v(out)=$&half rise=1
meas tran in_fall when v(in)=$&cross fall=1
meas tran out_fall when v(out)=$&half fall=1
let rise_ns = (out_rise - in_rise) * 1e9
let fall_ns = (out_fall - in_fall) * 1e9
let delay_ns = max(rise_ns, fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
