lapwing comparator: input-referred offset by a converging servo (geometric steps), MSB and LSB common mode
* Each clock cycle, during the reset half-period, the differential input takes a step against the held decision.
* The step starts at 10 mV and shrinks by 0.75 a cycle (a redundant binary search over +-40 mV), so after 15 cycles it is
* below 0.14 mV and the input sits at the comparator's trip point: offset_mv is v(TOPP) - v(TOPN) where OUT flips,
* averaged over the last three cycles.
* Defaults for a run by hand; signoff's own .param lines come later and win.
.param vdd=0.9 vddd=1.2
.param cm_msb=0.2 s0=0.01 ratio=0.75 tper=5n thalf=75n t_win=0.5n
* In the running channel the plates' common mode falls by 0.152 to 0.155 VDDA from the input's
* 0.2 V by the LSB comparison (model bench transfer runs at tt, ss_cold and ff_hot).
.param cm_lsb = {cm_msb - 0.153 * vdd}
* The DAC bottom plates move t_dac after the comparator clock falls: clock gate, capture
* gate and flop from the kit's Liberty at the corner's logic rail, plus the output buffer
* and the DAC inverter. The kit buffer below adds about 0.1 ns to the source edge.
.param t_dac = {vddd < 1.14 ? 1.0n : (vddd > 1.26 ? 0.45n : 0.65n)}
.param t_step = {t_dac + 0.1n}
VVDDA vdda_s 0 {vdd}
RVDDA vdda_s vdda 1
VVDDD vddd_s 0 {vddd}
RVDDD vddd_s vddd 1
VVSS vss 0 0
.include "benches/reference.inc"
XREF vddd_s vss vref ibias chip_reference
VPD pd 0 0
VCK ck_s 0 PULSE(0 {vddd} 2.5n 50p 50p 2.45n 5n)
RCK ck_s ck_in 50
XCKBUF ck ck_in vddd vss sg13g2_buf_4
* step window: 0.5 ns, starting when the DAC would move after each falling clock edge (decision held by the SR latch)
VWIN win 0 PULSE(0 1 {5n+t_step} 20p 20p {t_win-20p} 5n)
* servo integrator: 1 pF, step = s(t) = s0*ratio^(cycles) against the decision; emptied and restarted at 75 ns for the LSB run,
* before the first LSB step window opens
VRST rst 0 PULSE(0 1 75.1n 20p 20p 0.3n 1)
BINT 0 dd I={1p/t_win*s0}*exp(-(time-{thalf}*(time>{thalf+0.2n}))/{tper}*ln(1/{ratio}))*(1-2*v(dec)/{vddd})*v(win) - {1p/50p}*v(dd)*v(rst)
CINT dd 0 1p
RINT dd 0 1G
VCM cm 0 PWL(0 {cm_msb} 75.1n {cm_msb} 75.15n {cm_lsb})
BSP srcp 0 V=v(cm)+0.5*v(dd)
BSN srcn 0 V=v(cm)-0.5*v(dd)
RSP srcp topp 125
RSN srcn topn 125
CTP topp vss 600f
CTN topn vss 600f
XDUT vdda vddd vss ibias pd vddd topp topn ck out out_b lapwing_comparator
XSH vdda vddd vss out out_b dec lapwing_shifter_dec
CDEC dec vss 10f
* the SR latch is symmetric: start it in a state so that the operating point is not its metastable one
.nodeset v(out)=0 v(out_b)={vdd}
.control
* 50 ps steps moved the offsets of three seeds at tt by at most 0.1 mV against 20 ps, in 0.75 of the time
tran 50p 150n
let os_msb = 10
let os_lsb = 10
meas tran os_msb avg v(dd) from=61n to=75n
meas tran os_lsb avg v(dd) from=136n to=150n
meas tran st_msb pp v(dd) from=61n to=75n
meas tran st_lsb pp v(dd) from=136n to=150n
meas tran cm_msb_read find v(cm) at=70n
meas tran cm_lsb_read find v(cm) at=145n
let cm_msb_mv = 1000*cm_msb_read
let cm_lsb_mv = 1000*cm_lsb_read
let offset_mv = 1000*os_msb
let offset_lsb_mv = 1000*os_lsb
let offset_cm_shift_mv = offset_lsb_mv - offset_mv
let settle_uv = 1e6*max(st_msb, st_lsb)
echo "offset_mv = $&offset_mv"
echo "cm_msb_mv = $&cm_msb_mv"
echo "cm_lsb_mv = $&cm_lsb_mv"
echo "offset_lsb_mv = $&offset_lsb_mv"
echo "offset_cm_shift_mv = $&offset_cm_shift_mv"
echo "offset_ripple_uv = $&settle_uv"
.endc
.end
