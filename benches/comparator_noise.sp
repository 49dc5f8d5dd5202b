lapwing comparator: input-referred noise estimate (.noise of the preamplifier, 1 kHz to 2 GHz, over its low-frequency gain)
* The latch's own noise (divided by the preamp gain of about 3.5) is not in this figure: a clocked noise run would be needed.
.param vdd=0.9 vddd=1.2
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vddd}
VVSS vss 0 0
.include "benches/reference.inc"
XREF vddd vss vref ibias chip_reference
VPD pd 0 0
* CLK held at 0 (reset): the latch input pair then loads the preamp as in the reset half-period
VCK ck 0 0
* differential input: VIN drives TOPP up and TOPN down by half each (E sources), common mode 0.2 V
VCM cm 0 0.2
VIN vin 0 DC 0 AC 1
EP topp cm vin 0 0.5
EN topn cm vin 0 -0.5
XDUT vdda vddd vss ibias pd vddd topp topn ck out out_b lapwing_comparator
.nodeset v(out)=0 v(out_b)={vdd}
.control
op
* ngspice gives noise densities in V/sqrt(Hz) and the totals in V rms.
* The band ends at 2 GHz: the preamplifier pole is near 0.9 GHz and the latch integrates for a few 100 ps.
noise v(xdut.dp,xdut.dn) vin dec 20 1k 2G 1
setplot noise1
let g = abs(onoise_spectrum/inoise_spectrum)
let gain0 = g[0]
set s_gain = "$&gain0"
setplot noise2
let innoise_mv = 1000*onoise_total/$s_gain
let outnoise_mv = 1000*onoise_total
echo "preamp_gain = $s_gain"
echo "preamp_out_noise_mv_rms = $&outnoise_mv"
echo "noise_in_mv_rms = $&innoise_mv"
.endc
.end
