lapwing comparator: resolve time for +-1 mV after a full-scale decision of the other sign, MSB and LSB common mode
* Defaults for a run by hand; signoff's own .param lines come later and win.
.param vdd=0.9 vddd=1.2
.param cm_msb=0.2 cm_lsb=0.083 dfs=0.1 dsmall=0.001
* Supplies through 1 ohm
VVDDA vdda_s 0 {vdd}
RVDDA vdda_s vdda 1
VVDDD vddd_s 0 {vddd}
RVDDD vddd_s vddd 1
VVSS vss 0 0
* Bias: 10 uA pushed into IBIAS, 1 Mohm in parallel; PD = 0
IBIAS 0 ibias 10u
RIBIAS ibias 0 1Meg
VPD pd 0 0
* Clock: 200 MHz, 50 ps edges through 50 ohm into a kit buffer on VDDD; its output is the comparator CLK
VCK ck_s 0 PULSE(0 {vddd} 2.5n 50p 50p 2.45n 5n)
RCK ck_s ck_in 50
XCKBUF ck ck_in vddd vss sg13g2_buf_2
* Inputs: common mode (PWL) and differential (PWL) set just after each falling clock edge;
* VCMOFF moves the common mode for the operating points. Each top plate: 125 ohm source (the DAC switches), 600 fF.
VCM cm cmx PWL(0 {cm_msb} 25.2n {cm_msb} 25.25n {cm_lsb})
VCMOFF cmx 0 DC 0
VDIF dd 0 PWL(0 0 0.2n 0 0.25n {dfs} 5.2n {dfs} 5.25n {-dfs} 10.2n {-dfs} 10.25n {dsmall} 15.2n {dsmall} 15.25n {dfs}
+ 20.2n {dfs} 20.25n {-dsmall} 25.2n {-dsmall} 25.25n {-dfs} 30.2n {-dfs} 30.25n {dsmall} 35.2n {dsmall} 35.25n {dfs}
+ 40.2n {dfs} 40.25n {-dsmall})
BSP srcp 0 V=v(cm)+0.5*v(dd)
BSN srcn 0 V=v(cm)-0.5*v(dd)
RSP srcp topp 125
RSN srcn topn 125
CTP topp vss 600f
CTN topn vss 600f
* Device under test and its load
XDUT vdda vss ibias pd topp topn ck out out_b lapwing_comparator
XSH vdda vddd vss out out_b dec lapwing_shifter_dec
CDEC dec vss 10f
* the SR latch is symmetric: start it in a state so that the operating point is not its metastable one
.nodeset v(out)=0 v(out_b)={vdd}
.control
* ---- operating point at the MSB common mode (0.2 V, no differential input)
op
let hpm = 1000*(v(vdda) - v(xdut.tail) - @n.xdut.xmpt.nsg13_lv_pmos[vdss])
let itail = 1e6*@n.xdut.xmpt.nsg13_lv_pmos[ids]
let vsgm = 1000*(v(xdut.tail) - v(topp))
let vocm = 500*(v(xdut.dp)+v(xdut.dn))
let vthli = @n.xdut.xmlip.nsg13_lv_pmos[vth]
let vthcn = 1000*@n.xdut.xmlcnp.nsg13_lv_nmos[vth]
let vthli_mv = 1000*vthli
set s_hpm = "$&hpm"
let vdsst = 1000*@n.xdut.xmpt.nsg13_lv_pmos[vdss]
set s_vdsst = "$&vdsst"
set s_itail = "$&itail"
set s_vsgm = "$&vsgm"
set s_vocm = "$&vocm"
set s_vthli = "$&vthli"
set s_vthli_mv = "$&vthli_mv"
set s_vthcn = "$&vthcn"
* ---- operating point at the LSB common mode (0.083 V)
alter vcmoff dc = -0.117
op
let hpl = 1000*(v(vdda) - v(xdut.tail) - @n.xdut.xmpt.nsg13_lv_pmos[vdss])
let vsgl = 1000*(v(xdut.tail) - v(topp))
let vocml = 500*(v(xdut.dp)+v(xdut.dn))
set s_hpl = "$&hpl"
set s_vsgl = "$&vsgl"
set s_vocml = "$&vocml"
alter vcmoff dc = 0
* ---- transient
tran 10p 45n
let hv = v(vddd_s)[0]/2
* guards: a failed measure keeps the value below, which fails the limit
let c2 = 0
let c4 = 0
let c6 = 0
let c8 = 0
let d2 = 1u
let d4 = 1u
let d6 = 1u
let d8 = 1u
meas tran c2 when v(ck)=$&hv rise=1 td=12.3n
meas tran d2 when v(dec)=$&hv rise=1 td=12.3n
meas tran c4 when v(ck)=$&hv rise=1 td=22.3n
meas tran d4 when v(dec)=$&hv fall=1 td=22.3n
meas tran c6 when v(ck)=$&hv rise=1 td=32.3n
meas tran d6 when v(dec)=$&hv rise=1 td=32.3n
meas tran c8 when v(ck)=$&hv rise=1 td=42.3n
meas tran d8 when v(dec)=$&hv fall=1 td=42.3n
* the decisions before each test must be of the other sign, and each test must end right
meas tran b1 find v(dec) at=12.4n
meas tran b2 find v(dec) at=14.9n
meas tran b3 find v(dec) at=22.4n
meas tran b4 find v(dec) at=24.9n
meas tran b5 find v(dec) at=32.4n
meas tran b6 find v(dec) at=34.9n
meas tran b7 find v(dec) at=42.4n
meas tran b8 find v(dec) at=44.9n
let r2 = d2 - c2
let r4 = d4 - c4
let r6 = d6 - c6
let r8 = d8 - c8
let rmax = r2
if r4 > rmax
  let rmax = r4
end
if r6 > rmax
  let rmax = r6
end
if r8 > rmax
  let rmax = r8
end
if b1 > hv or b2 < hv or b3 < hv or b4 > hv or b5 > hv or b6 < hv or b7 < hv or b8 > hv
  let rmax = 1u
end
let resolve = rmax*1e9
let r2ns = r2*1e9
let r4ns = r4*1e9
let r6ns = r6*1e9
let r8ns = r8*1e9
* latch when its outputs have split by 100 mV (MSB, +1 mV case): gate-source voltages of the pairs
let dl = v(xdut.lp) - v(xdut.ln)
let tsplit = 1
meas tran tsplit when dl=0.1 rise=1 td=12.3n
meas tran lpx find v(xdut.lp) at=$&tsplit
meas tran lnx find v(xdut.ln) at=$&tsplit
meas tran tx find v(xdut.t) at=$&tsplit
meas tran dpx find v(xdut.dp) at=$&tsplit
let vgsn = 500*(lpx+lnx)
let vsgin = 1000*(tx - dpx)
let hlatch = 1000*(tx - dpx - $s_vthli)
let tsplit_ns = (tsplit - c2)*1e9
* supply current over one whole clock cycle (reset and evaluate), MSB common mode
meas tran iavg avg i(VVDDA) from=12.5n to=17.5n
let idda_ua = -iavg*1e6
* static current: late in a reset half-period (latch tail off, SR latch holding; the op may sit it at its metastable point)
meas tran ireset avg i(VVDDA) from=16.5n to=17.4n
let idop = -ireset*1e6
echo "resolve_ns = $&resolve"
echo "resolve_msb_rise_ns = $&r2ns"
echo "resolve_msb_fall_ns = $&r4ns"
echo "resolve_lsb_rise_ns = $&r6ns"
echo "resolve_lsb_fall_ns = $&r8ns"
echo "headroom_pre_msb_mv = $s_hpm"
echo "headroom_pre_lsb_mv = $s_hpl"
echo "headroom_latch_mv = $&hlatch"
echo "tail_vdsat_mv = $s_vdsst"
echo "vsg_pre_msb_mv = $s_vsgm"
echo "vsg_pre_lsb_mv = $s_vsgl"
echo "preamp_out_cm_mv = $s_vocm"
echo "preamp_out_cm_lsb_mv = $s_vocml"
echo "itail_ua = $s_itail"
echo "idda_static_ua = $&idop"
echo "idda_clocked_ua = $&idda_ua"
echo "latch_split_ns = $&tsplit_ns"
echo "latch_vgs_ncross_mv = $&vgsn"
echo "latch_vth_ncross_mv = $s_vthcn"
echo "latch_vsg_input_mv = $&vsgin"
echo "latch_vth_input_mv = $s_vthli_mv"
.endc
.end
