* vdds_block: pump, regulator, shifter, driver and switches, wake-up then converting

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=5n
.param t_release=10n

* SUPPLIES
vvdda vdda_pin 0 {vdd}
rvdda vdda_pin vdda 1
vvddd vddd_pin 0 {vddd}
rvddd vddd_pin vddd 1
vvref vref_pin 0 0.6
rvref vref_pin vref 10k

* CLOCK
vclk clk_pin 0 pulse(0 {vddd} 2.5n 50p 50p {period/2-50p} 5n)
rclk clk_pin clk 50
vpd pd_src 0 pwl(0 {vddd} {t_release} {vddd} {t_release+50p} 0)

* INPUT TONE
* 11.72 MHz at -0.5 dBFS, 0.2 V common mode
vinp inp_src 0 sin(0.2 {0.118*vdd/0.9} 11.72meg)
vinn inn_src 0 sin(0.2 {-0.118*vdd/0.9} 11.72meg)
rinp inp_src inp 50
rinn inn_src inn 50

* CONTROL LOGIC
* k counter, wake and converting flags, pump-phase register. Flops carry 0.3 ns of
* clock-to-output delay.
aclk [clk pd_src] [clk_d pd_d] adc_in
avh [vdds_high] [vh_d] adc_in
.model adc_in adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=10p fall_delay=10p)
.model dff d_dff(clk_delay=300p set_delay=300p reset_delay=300p ic=0)
.model gate d_and(rise_delay=20p fall_delay=20p)
.model orgate d_or(rise_delay=20p fall_delay=20p)
.model xorgate d_xor(rise_delay=20p fall_delay=20p)
.model inv d_inverter(rise_delay=20p fall_delay=20p)

ak0 k0_n clk_d NULL pd_d k0 k0_b dff
ak1 k1_n clk_d NULL pd_d k1 k1_b dff
ak2 k2_n clk_d NULL pd_d k2 k2_b dff
ak0n k0 k0_n inv
ak1n [k1 k0] k1_n xorgate
ak01 [k1 k0] k01 gate
ak2n [k2 k01] k2_n xorgate

ais67 [k2 k1] k67 gate
ais0 [k2_b k1_b k0_b] k0x gate
ais01 [k2_b k1_b] k01x gate
ais670 [k67 k0x] k670 orgate
ais70 [k67 k0] k7 gate
ais701 [k7 k01x] k701 orgate
ais6 [k67 k0_b] k6 gate

* A registered VDDS_HIGH = 1 since release starts the conversions at the next k = 7
aseen_n [seen vh_d] seen_n orgate
aseen seen_n clk_d NULL pd_d seen seen_b dff
aconv_s [seen_n k6] conv_s gate
aconv_n [conv conv_s] conv_n orgate
aconv conv_n clk_d NULL pd_d conv conv_b dff

* Pump edges on every clock in wake-up, at the edges that start k = 7, 0, 1 when converting
aallow [conv_b k670] allow orgate
avhn vh_d vh_b inv
aen [allow vh_b] pump_en gate
aph_n [phase pump_en] phase_n xorgate
aph phase_n clk_d NULL pd_d phase phase_b dff

aclkb clk_d clk_b inv
areg [clk_b allow pd_b] reg_d gate
apdb pd_d pd_b inv
asmp [conv k701] sample_d gate

aout [phase phase_b reg_d sample_d pd_d conv] [pa_l pb_l reg_l sample_l pd_l conv_l] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)

* OUTPUT CELLS
xbpa pump_a pa_l vddd 0 sg13g2_buf_2
xbpb pump_b pb_l vddd 0 sg13g2_buf_2
xbreg reg_clk reg_l vddd 0 sg13g2_buf_2
xbsmp sample sample_l vddd 0 sg13g2_buf_2
xbpd pd pd_l vddd 0 sg13g2_buf_2

* DEVICE UNDER TEST
xpump vdda 0 vdds pump_a pump_b lapwing_pump
vsense vdds vdds_load 0
xreg vddd 0 vdds_load vref reg_clk pd vdds_high lapwing_regulator
xshift vddd vdds_load 0 sample gate_in gate_in_b lapwing_shifter_up
xdrive vdds_load 0 gate_in gate lapwing_driver
xsamp 0 gate inp inn topp topn lapwing_sampler
xcp topp 0 cap_cmim w=10u l=10u          ; DAC top plate, 150 fF
xcn topn 0 cap_cmim w=10u l=10u          ; DAC top plate, 150 fF

.ic v(vdds)=0

* At ss and -20 C the pump's nodes see only leakage before the first edge, and the operating
* point fails without a path to ground. 1 Tohm from every node costs 1 pA.
.option rshunt=1e12
.save v(vdds) v(xpump.flya) v(xpump.flyb) v(xpump.bota) v(xpump.botb) v(pump_a) v(pump_b)
+ v(xpump.auxa) v(xpump.auxb) v(xpump.gatea) v(xpump.gateb) v(xpump.kicka) v(xpump.kickb)
+ v(vdda) v(vddd) v(clk) v(vdds_high) v(conv_l) v(pa_l) v(gate) v(topp) v(inp) v(reg_clk) v(xreg.tap)
+ i(vvdda) i(vvddd) i(vsense)

.control
set num_threads=1
tran 0.1n 1.2u
let half = mean(v(vddd)) / 2

* WAKE-UP FROM RELEASE
* The control section cannot read .param values, so the release at 10 ns and the stop
* time are written out here.
meas tran t_high when v(vdds_high)=$&half rise=1
meas tran t_window when v(vdds)=1.12 rise=1
meas tran t_conv when v(conv_l)=$&half rise=1
let wake = (t_high - 10e-9) * 1e9
let window = (t_window - 10e-9) * 1e9
let conv_ns = (t_conv - 10e-9) * 1e9
echo wake_ns = $&wake
echo window_ns = $&window
echo conv_start_ns = $&conv_ns

* WHILE CONVERTING
meas tran vmin min v(vdds) from=$&t_conv to=1.2u
meas tran vmax max v(vdds) from=$&t_conv to=1.2u
meas tran idda avg i(vvdda) from=$&t_conv to=1.2u
meas tran iddd avg i(vvddd) from=$&t_conv to=1.2u
meas tran idds avg i(vsense) from=$&t_conv to=1.2u
let ia = -idda * 1e6
let id = -iddd * 1e6
let is = idds * 1e6
echo vdds_min_v = $&vmin
echo vdds_max_v = $&vmax
echo vdda_current_ua = $&ia
echo vddd_current_ua = $&id
echo vdds_current_ua = $&is

* PUMP DEVICE STRESS
* Gate to source and gate to drain of each pump device, over the whole run and while
* converting. The phase drivers' gates swing to VDDD like any logic gate.
let converting = v(conv_l) / mean(v(vddd))
let aux_vdda = vecmax(abs(v(xpump.auxa) - v(vdda)))
let aux_vdda_c = vecmax(abs(v(xpump.auxa) - v(vdda)) * converting)
let aux_pair = vecmax(abs(v(xpump.auxa) - v(xpump.auxb)))
let aux_pair_c = vecmax(abs(v(xpump.auxa) - v(xpump.auxb)) * converting)
let aux_fly = vecmax(abs(v(xpump.auxb) - v(xpump.flya)))
let aux_fly_c = vecmax(abs(v(xpump.auxb) - v(xpump.flya)) * converting)
let gate_vdds = vecmax(abs(v(xpump.gatea) - v(vdds)))
let gate_vdds_c = vecmax(abs(v(xpump.gatea) - v(vdds)) * converting)
let gate_pair = vecmax(abs(v(xpump.gatea) - v(xpump.gateb)))
let gate_pair_c = vecmax(abs(v(xpump.gatea) - v(xpump.gateb)) * converting)
let gate_fly = vecmax(abs(v(xpump.gatea) - v(xpump.flya)))
let gate_fly_c = vecmax(abs(v(xpump.gatea) - v(xpump.flya)) * converting)
let diode = vecmax(abs(v(vdda) - v(vdds)))
let clamp = vecmax(abs(v(xpump.gatea)))
let driver_vgs = vecmax(abs(v(pump_a)))
let driver_vgd = vecmax(abs(v(pump_a) - v(xpump.bota)))
echo vgs_boost_pair_v = $&aux_vdda
echo vgd_boost_pair_v = $&aux_pair
echo vgd_precharge_v = $&aux_fly
echo vgs_output_switch_v = $&gate_vdds
echo vgd_gate_pair_v = $&gate_pair
echo vgd_output_switch_v = $&gate_fly
echo vgs_start_diode_v = $&diode
echo vgs_gate_clamp_v = $&clamp
echo vgs_phase_driver_v = $&driver_vgs
echo vgd_phase_driver_v = $&driver_vgd
echo vgs_boost_pair_converting_v = $&aux_vdda_c
echo vgd_boost_pair_converting_v = $&aux_pair_c
echo vgd_precharge_converting_v = $&aux_fly_c
echo vgs_output_switch_converting_v = $&gate_vdds_c
echo vgd_gate_pair_converting_v = $&gate_pair_c
echo vgd_output_switch_converting_v = $&gate_fly_c
* worst of the pump core, the devices that see the boosted nodes
let core = aux_vdda
if aux_pair > core
  let core = aux_pair
end
if aux_fly > core
  let core = aux_fly
end
if gate_vdds > core
  let core = gate_vdds
end
if gate_pair > core
  let core = gate_pair
end
if gate_fly > core
  let core = gate_fly
end
echo pump_core_stress_v = $&core

* STEP PER PUMP EDGE
* Linearised to 0.1 ns, so a sample index is a time in tenths of a nanosecond. The new plot
* cannot see this one's vectors, so the first edge and the threshold go over as variables.
let first = 25 + 50 * floor((t_conv * 1e10 - 25) / 50 + 1)
set first_edge = "$&first"
set threshold = "$&half"
linearize v(vdds) v(pa_l)
let step = 0
let edges = 0
let edge = $first_edge
while edge < 11950
  let before = edge - 1
  let after = edge + 25
  if abs(pa_l[after] - pa_l[before]) > $threshold
    let step = step + vdds[after] - vdds[before]
    let edges = edges + 1
  end
  let edge = edge + 50
end
let ripple = step / edges * 1e3
echo pump_edges = $&edges
echo ripple_mv = $&ripple
.endc

.end
