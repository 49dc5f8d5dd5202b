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
* The product's RTL through d_cosim. No comparator is here, so DECISION stays low and
* every conversion switches the P side.
.include "rtl/lapwing_sar_cosim.sp"
vdecision decision 0 0
xsar vddd 0 clk pd decision vdds_high sample comp_clk dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0
+ pump_a pump_b reg_clk dout4 dout3 dout2 dout1 dout0 dvalid lapwing_sar_cosim
rpd pd_src pd 50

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
+ v(vdda) v(vddd) v(clk) v(vdds_high) v(sample) v(gate) v(topp) v(inp) v(reg_clk) v(xreg.tap)
+ i(vvdda) i(vvddd) i(vsense)
+ v(xpump.phasea) v(xpump.phaseb) v(xpump.wella) v(xpump.wellb)

.control
set num_threads=1
tran 0.1n 1.2u
let half = mean(v(vddd)) / 2

* WAKE-UP FROM RELEASE
* The control section cannot read .param values, so the release at 10 ns and the stop
* time are written out here.
meas tran t_high when v(vdds_high)=$&half rise=1
meas tran t_window when v(vdds)=1.12 rise=1
meas tran t_conv when v(sample)=$&half rise=1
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
* converting. The input inverters' gates swing to VDDD like any logic gate.
let converting = time gt t_conv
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
let driver_vgs = vecmax(abs(v(pump_b)))
let driver_vgd = vecmax(abs(v(pump_b) - v(xpump.phasea)))
echo vgs_boost_pair_v = $&aux_vdda
echo vgd_boost_pair_v = $&aux_pair
echo vgd_precharge_v = $&aux_fly
echo vgs_output_switch_v = $&gate_vdds
echo vgd_gate_pair_v = $&gate_pair
echo vgd_output_switch_v = $&gate_fly
echo vgs_start_diode_v = $&diode
echo vgs_gate_clamp_v = $&clamp
echo vgs_input_inverter_v = $&driver_vgs
echo vgd_input_inverter_v = $&driver_vgd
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

* PUMP JUNCTIONS
* Forward bias of every drain and source junction in the pump: NMOS bodies at VSS, the phase
* drivers' and their input inverters' PMOS bodies at VDDA, the gate-shift and clamp PMOS bodies
* at VDDS, and each output switch with its well switches in a well of its own (wella, wellb).
* The control language has no two-vector max, so (a + b + |a - b|) / 2 stands for it.
let below = -v(vdds)
let above_vdda = v(xpump.bota) - v(vdda)
let above_vdds = v(xpump.gatea) - v(vdds)
let above_well = v(xpump.flya) - v(xpump.wella)
foreach node bota botb phasea phaseb kicka kickb auxa auxb flya flyb
  let below = (below - v(xpump.$node) + abs(below + v(xpump.$node))) / 2
end
foreach node botb phasea phaseb kicka kickb
  let excess = v(xpump.$node) - v(vdda)
  let above_vdda = (above_vdda + excess + abs(above_vdda - excess)) / 2
end
let excess = v(xpump.gateb) - v(vdds)
let above_vdds = (above_vdds + excess + abs(above_vdds - excess)) / 2
foreach side a b
  let excess = v(xpump.fly$side) - v(xpump.well$side)
  let above_well = (above_well + excess + abs(above_well - excess)) / 2
  let excess = v(vdds) - v(xpump.well$side)
  let above_well = (above_well + excess + abs(above_well - excess)) / 2
end
let above = (above_vdda + above_vdds + abs(above_vdda - above_vdds)) / 2
let above = (above + above_well + abs(above - above_well)) / 2
let junction = (below + above + abs(below - above)) / 2
let junction_all = vecmax(junction)
let junction_conv = vecmax(junction * converting - 1 * (1 - converting))
let below_all = vecmax(below)
let above_vdda_all = vecmax(above_vdda)
let above_vdds_all = vecmax(above_vdds)
let above_well_all = vecmax(above_well)
echo pump_junction_below_vss_v = $&below_all
echo pump_junction_above_vdda_v = $&above_vdda_all
echo pump_junction_above_vdds_v = $&above_vdds_all
echo pump_junction_above_well_v = $&above_well_all
echo pump_junction_forward_v = $&junction_all
echo pump_junction_forward_converting_v = $&junction_conv

* STEP PER PUMP EDGE
* Linearised to 0.1 ns, so a sample index is a time in tenths of a nanosecond. The new plot
* cannot see this one's vectors, so the first edge and the threshold go over as variables.
let first = 25 + 50 * floor((t_conv * 1e10 - 25) / 50 + 1)
set first_edge = "$&first"
set threshold = "$&half"
linearize v(vdds) v(pump_a)
let step = 0
let edges = 0
let edge = $first_edge
while edge < 11950
  let before = edge - 1
  let after = edge + 25
  if abs(pump_a[after] - pump_a[before]) > $threshold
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
