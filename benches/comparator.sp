lapwing comparator: resolve time for +-1 mV after a full-scale decision of the other sign, MSB and LSB common mode
* Defaults for a run by hand; signoff's own .param lines come later and win.
.param vdd=0.9 vddd=1.2
.param cm_msb=0.2 dfs=0.1 dsmall=0.001
* In the running channel the plates' common mode falls by 0.152 to 0.155 VDDA from the input's
* 0.2 V by the LSB comparison (model bench transfer runs at tt, ss_cold and ff_hot).
.param cm_lsb = {cm_msb - 0.153 * vdd}
* The DAC bottom plates move t_dac after the comparator clock falls: clock gate, capture
* gate and flop from the kit's Liberty at the corner's logic rail, plus the output buffer
* and the DAC inverter. The kit buffer below adds about 0.1 ns to the source edge.
.param t_dac = {vddd < 1.14 ? 1.0n : (vddd > 1.26 ? 0.45n : 0.65n)}
.param t_step = {t_dac + 0.1n}
* Supplies through 1 ohm; the comparator's VDDD pin has its own source so that its current is seen alone
VVDDA vdda_s 0 {vdd}
RVDDA vdda_s vdda 1
VVDDD vddd_s 0 {vddd}
RVDDD vddd_s vddd 1
VVDDC vdddc_s 0 {vddd}
RVDDC vdddc_s vdddc 1
VVSS vss 0 0
* Reference and bias from the chip's reference model; PD = 0
.include "benches/reference.inc"
XREF vddd_s vss vref ibias chip_reference
VPD pd 0 0
* Clock: 200 MHz, 50 ps edges through 50 ohm into the logic's COMP_CLK output cell (sg13g2_buf_4) on VDDD.
* As in the channel, it stops for the three periods from the LSB capture to the sampling edge (k = 7, 0, 1).
VCK ck_s 0 PWL(0 0 2.5n 0 2.55n {vddd} 5n {vddd} 5.05n 0 7.5n 0 7.55n {vddd} 10n {vddd} 10.05n 0
+ 12.5n 0 12.55n {vddd} 15n {vddd} 15.05n 0 17.5n 0 17.55n {vddd} 20n {vddd} 20.05n 0
+ 22.5n 0 22.55n {vddd} 25n {vddd} 25.05n 0 27.5n 0 27.55n {vddd} 30n {vddd} 30.05n 0
+ 32.5n 0 32.55n {vddd} 35n {vddd} 35.05n 0 37.5n 0 37.55n {vddd} 40n {vddd} 40.05n 0
+ 42.5n 0 42.55n {vddd} 45n {vddd} 45.05n 0 62.5n 0 62.55n {vddd} 65n {vddd} 65.05n 0
+ 67.5n 0 67.55n {vddd} 70n {vddd} 70.05n 0)
RCK ck_s ck_in 50
XCKBUF ck ck_in vddd vss sg13g2_buf_4
* Preamplifier enable: off at the LSB capture (45 ns) and on again one period ahead of the sampling edge
* (55 ns), each after the logic's clock-to-output delay at the corner's logic rail, through its output cell
.param t_pre = {vddd < 1.14 ? 0.593n : (vddd > 1.26 ? 0.269n : 0.39n)}
VPRE pre_s 0 PWL(0 {vddd} {45n+t_pre} {vddd} {45.05n+t_pre} 0 {55n+t_pre} 0 {55.05n+t_pre} {vddd})
XPREBUF pre pre_s vddd vss sg13g2_buf_1
* Inputs: common mode (PWL) and differential (PWL), each moved t_dac after a falling clock edge;
* VCMOFF moves the common mode for the operating points. Each top plate: 125 ohm source (the DAC switches), 600 fF.
VCM cm cmx PWL(0 {cm_msb} {25n+t_step} {cm_msb} {25.05n+t_step} {cm_lsb} {45n+t_step} {cm_lsb}
+ {45.05n+t_step} {cm_msb})
VCMOFF cmx 0 DC 0
VLSBSHIFT lsb_shift 0 DC {cm_lsb - cm_msb}
RLSBSHIFT lsb_shift 0 1meg
VDIF dd 0 PWL(0 0 {t_step} 0 {0.05n+t_step} {dfs} {5n+t_step} {dfs} {5.05n+t_step} {-dfs}
+ {10n+t_step} {-dfs} {10.05n+t_step} {dsmall} {15n+t_step} {dsmall} {15.05n+t_step} {dfs}
+ {20n+t_step} {dfs} {20.05n+t_step} {-dsmall} {25n+t_step} {-dsmall} {25.05n+t_step} {-dfs}
+ {30n+t_step} {-dfs} {30.05n+t_step} {dsmall} {35n+t_step} {dsmall} {35.05n+t_step} {dfs}
+ {40n+t_step} {dfs} {40.05n+t_step} {-dsmall} {45n+t_step} {-dsmall} {45.05n+t_step} {-dfs}
+ {60n+t_step} {-dfs} {60.05n+t_step} {dsmall} {65n+t_step} {dsmall} {65.05n+t_step} {-dsmall})
BSP srcp 0 V=v(cm)+0.5*v(dd)
BSN srcn 0 V=v(cm)-0.5*v(dd)
RSP srcp topp 125
RSN srcn topn 125
CTP topp vss 600f
CTN topn vss 600f
* Device under test and its load
XDUT vdda vdddc vss ibias pd pre topp topn ck out out_b lapwing_comparator
XSH vdda vddd vss out out_b dec lapwing_shifter_dec
CDEC dec vss 10f
* the SR latch is symmetric: start it in a state so that the operating point is not its metastable one
.nodeset v(out)=0 v(out_b)={vdd}
.control
save all @n.xdut.xmlt.nsg13_lv_pmos[ids]

* ---- operating point at the MSB common mode (0.2 V, no differential input)
op
let hpm = 1000*(v(xdut.vddp) - v(xdut.taild) - @n.xdut.xmpt.nsg13_lv_pmos[vdss])
let itail = 1e6*@n.xdut.xmpt.nsg13_lv_pmos[ids]
let vsgm = 1000*(v(xdut.tail) - v(topp))
let vocm = 500*(v(xdut.dp)+v(xdut.dn))
let vthli = @n.xdut.xmlip.nsg13_lv_pmos[vth]
let vthcn = 1000*@n.xdut.xmlcnp.nsg13_lv_nmos[vth]
let vthli_mv = 1000*vthli
let vddp = 1000*v(xdut.vddp)
set s_hpm = "$&hpm"
let vdsst = 1000*@n.xdut.xmpt.nsg13_lv_pmos[vdss]
set s_vdsst = "$&vdsst"
set s_itail = "$&itail"
set s_vsgm = "$&vsgm"
set s_vocm = "$&vocm"
set s_vthli = "$&vthli"
set s_vthli_mv = "$&vthli_mv"
set s_vthcn = "$&vthcn"
set s_vddp = "$&vddp"

* ---- operating point at the LSB common mode
let lsb_shift = v(lsb_shift)
let cm_lsb_mv = 1000*(v(cm) + lsb_shift)
set s_cm_lsb = "$&cm_lsb_mv"
alter vcmoff dc = $&lsb_shift
op
let hpl = 1000*(v(xdut.vddp) - v(xdut.taild) - @n.xdut.xmpt.nsg13_lv_pmos[vdss])
let vsgl = 1000*(v(xdut.tail) - v(topp))
let vocml = 500*(v(xdut.dp)+v(xdut.dn))
set s_hpl = "$&hpl"
set s_vsgl = "$&vsgl"
set s_vocml = "$&vocml"
alter vcmoff dc = 0

* ---- transient
tran 10p 70n
let hv = v(vddd_s)[0]/2
* guards: a failed measure keeps the value below, which fails the limit
let c2 = 0
let c4 = 0
let c6 = 0
let c8 = 0
let c10 = 0
let c12 = 0
let d2 = 1u
let d4 = 1u
let d6 = 1u
let d8 = 1u
let d10 = 1u
let d12 = 1u
* each test is fired by the first rising comparator clock after its input step
meas tran c2 when v(ck)=$&hv rise=1 td=12.3n
meas tran d2 when v(dec)=$&hv rise=1 td=12.3n
meas tran c4 when v(ck)=$&hv rise=1 td=22.3n
meas tran d4 when v(dec)=$&hv fall=1 td=22.3n
meas tran c6 when v(ck)=$&hv rise=1 td=32.3n
meas tran d6 when v(dec)=$&hv rise=1 td=32.3n
meas tran c8 when v(ck)=$&hv rise=1 td=42.3n
meas tran d8 when v(dec)=$&hv fall=1 td=42.3n
* the first two comparisons after the preamplifier's bias returns
meas tran c10 when v(ck)=$&hv rise=1 td=62.3n
meas tran d10 when v(dec)=$&hv rise=1 td=62.3n
meas tran c12 when v(ck)=$&hv rise=1 td=67.3n
meas tran d12 when v(dec)=$&hv fall=1 td=67.3n
* the decisions before each test must be of the other sign, and each test must end right
meas tran b1 find v(dec) at=12.4n
meas tran b2 find v(dec) at=14.9n
meas tran b3 find v(dec) at=22.4n
meas tran b4 find v(dec) at=24.9n
meas tran b5 find v(dec) at=32.4n
meas tran b6 find v(dec) at=34.9n
meas tran b7 find v(dec) at=42.4n
meas tran b8 find v(dec) at=44.9n
meas tran b9 find v(dec) at=62.4n
meas tran b10 find v(dec) at=64.9n
meas tran b11 find v(dec) at=67.4n
meas tran b12 find v(dec) at=69.9n
let r2 = d2 - c2
let r4 = d4 - c4
let r6 = d6 - c6
let r8 = d8 - c8
let r10 = d10 - c10
let r12 = d12 - c12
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
if r10 > rmax
  let rmax = r10
end
if r12 > rmax
  let rmax = r12
end
if b1 > hv or b2 < hv or b3 < hv or b4 > hv or b5 > hv or b6 < hv or b7 < hv or b8 > hv
  let rmax = 1u
end
if b9 > hv or b10 < hv or b11 < hv or b12 > hv
  let rmax = 1u
end
let resolve = rmax*1e9
let r2ns = r2*1e9
let r4ns = r4*1e9
let r6ns = r6*1e9
let r8ns = r8*1e9
let r10ns = r10*1e9
let r12ns = r12*1e9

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

* supply currents over one whole clock cycle (reset and evaluate), MSB common mode
meas tran iavg avg i(VVDDA) from=12.5n to=17.5n
meas tran iavgd avg i(VVDDC) from=12.5n to=17.5n
let idda_ua = -iavg*1e6
let iddd_ua = -iavgd*1e6
* static currents late in a reset half-period (latch off, SR latch holding)
meas tran ireset avg i(VVDDA) from=16.5n to=17.4n
meas tran iresetd avg i(VVDDC) from=16.5n to=17.4n
let idop = -ireset*1e6
let iddop = -iresetd*1e6
* latch current once decided: its tail switch late in the evaluate half-period
meas tran ilatch avg @n.xdut.xmlt.nsg13_lv_pmos[ids] from=14.5n to=15n
let ilatch_ua = abs(ilatch)*1e6

echo "resolve_ns = $&resolve"
echo "resolve_msb_rise_ns = $&r2ns"
echo "resolve_msb_fall_ns = $&r4ns"
echo "resolve_lsb_rise_ns = $&r6ns"
echo "resolve_lsb_fall_ns = $&r8ns"
echo "resolve_bias_return_rise_ns = $&r10ns"
echo "resolve_bias_return_fall_ns = $&r12ns"
echo "headroom_pre_msb_mv = $s_hpm"
echo "headroom_pre_lsb_mv = $s_hpl"
echo "headroom_latch_mv = $&hlatch"
echo "tail_vdsat_mv = $s_vdsst"
echo "tail_supply_mv = $s_vddp"
echo "vsg_pre_msb_mv = $s_vsgm"
echo "vsg_pre_lsb_mv = $s_vsgl"
echo "preamp_out_cm_mv = $s_vocm"
echo "preamp_out_cm_lsb_mv = $s_vocml"
echo "cm_lsb_mv = $s_cm_lsb"
echo "itail_ua = $s_itail"
echo "idda_static_ua = $&idop"
echo "iddd_static_ua = $&iddop"
echo "idda_clocked_ua = $&idda_ua"
echo "iddd_clocked_ua = $&iddd_ua"
echo "latch_decided_ua = $&ilatch_ua"
echo "latch_split_ns = $&tsplit_ns"
echo "latch_vgs_ncross_mv = $&vgsn"
echo "latch_vth_ncross_mv = $s_vthcn"
echo "latch_vsg_input_mv = $&vsgin"
echo "latch_vth_input_mv = $s_vthli_mv"
.endc
.end
