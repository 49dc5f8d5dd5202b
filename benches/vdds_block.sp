* vdds_block: pump, regulator, shifter, driver and switches, wake-up then converting

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param t_release=10n

* SUPPLIES, REFERENCE AND CLOCK
.include "benches/sources.inc"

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
+ pump_a pump_b reg_clk boost preamp_on dout4 dout3 dout2 dout1 dout0 dvalid lapwing_sar_cosim
rpd pd_src pd 50

* DEVICE UNDER TEST
xpump vdda 0 vdds pump_a pump_b boost lapwing_pump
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
+ v(xpump.phasea) v(xpump.phaseb) v(xpump.wella) v(xpump.wellb) v(xpump.levela) v(xpump.levelb) v(xpump.gatewell)
+ v(boost) v(xpump.levelc) v(xpump.offc) v(xpump.kickc) v(xpump.stackc) v(xpump.phasec) v(xpump.pullc)
+ v(xpump.botc) v(xpump.flyc) v(xpump.gatec) v(xpump.wellc) v(xpump.kickr) v(xpump.gater) v(xpump.gatewellc)

.control
set num_threads=1
tran 0.1n 0.9u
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
meas tran vmin min v(vdds) from=$&t_conv to=0.9u
meas tran vmax max v(vdds) from=$&t_conv to=0.9u
meas tran idda avg i(vvdda) from=$&t_conv to=0.9u
meas tran iddd avg i(vvddd) from=$&t_conv to=0.9u
meas tran idds avg i(vsense) from=$&t_conv to=0.9u
let ia = -idda * 1e6
let id = -iddd * 1e6
let is = idds * 1e6
echo vdds_min_v = $&vmin
echo vdds_max_v = $&vmax
echo vdda_current_ua = $&ia
echo vddd_current_ua = $&id
echo vdds_current_ua = $&is

* PUMP DEVICE STRESS
* |Vgs|, |Vgd| and |Vds| of every pump device over the whole run, the wake-up included. Each
* device is listed by drain, gate and source with its group, and its worst is the largest
* difference between two of those terminals.
let n_vss = 0 * v(vdda)
let n_vdda = v(vdda)
let n_vdds = v(vdds)
let n_pump_a = v(pump_a)
let n_pump_b = v(pump_b)
let n_boost = v(boost)
foreach node levela levelb phasea phaseb kicka kickb bota botb auxa auxb flya flyb gatea gateb
+ wella wellb gatewell levelc offc kickc stackc phasec pullc botc flyc gatec wellc kickr gater
+ gatewellc
  let n_$node = v(xpump.$node)
end
set drains = ( pump_a pump_b levela levelb phasea phasea phaseb phaseb kicka kicka kickb kickb
+ bota bota botb botb auxa auxb flya flyb vdda vdda vdda
+ gatea gateb gatea gateb flya flyb wella wella wellb wellb
+ gatewell gatewell gatewell gatewell
+ boost vdda levelc offc offc kickc kickc kickc stackc phasec phasec
+ pullc botc botc botc flyc gatec gatec flyc wellc wellc
+ kickr kickr gater gater gatewellc gatewellc )
set gates = ( vdda vdda levelb levela levelb levelb levela levela levela levela levelb levelb
+ phasea phasea phaseb phaseb auxb auxa auxb auxa vdda vdda vdda
+ gateb gatea gatea gateb gatea gateb flya vdds flyb vdds
+ vdda vdda vdds vdds
+ vdda boost offc levelc levelc levela levelc levela levelc levela levela
+ offc phasec phasec offc auxa gater gatec gatec flyc vdds
+ phasec phasec gatec gater vdda vdds )
set sources = ( levela levelb vdda vdda vdda vss vdda vss vdda vss vdda vss
+ vdda vss vdda vss vdda vdda vdda vdda vdds auxa auxb
+ vdds vdds kickb kicka vdds vdds vdds flya vdds flyb
+ vdds vdds vdda vdda
+ levelc levelc vdda vdda vss vdda vdda stackc vss vdda vss
+ vdda pullc vss vss vdda vdds kickc vdds vdds flyc
+ vdda vss vdds kickr vdds vdda )
set groups = ( level_shift level_shift level_shift level_shift
+ input_inverter input_inverter input_inverter input_inverter
+ kick_driver kick_driver kick_driver kick_driver
+ phase_driver phase_driver phase_driver phase_driver boost_pair boost_pair
+ precharge precharge start_diode start_diode start_diode
+ gate_shift gate_shift gate_clamp gate_clamp output_switch output_switch
+ well_switch well_switch well_switch well_switch
+ well_switch well_switch well_switch well_switch
+ wake_boost wake_boost wake_boost wake_boost wake_boost wake_boost wake_boost wake_boost wake_boost
+ wake_boost wake_boost wake_boost wake_boost wake_boost wake_boost wake_boost wake_boost wake_boost
+ wake_boost wake_boost wake_boost wake_boost wake_boost wake_boost wake_boost wake_boost wake_boost )
set group_names = ( level_shift input_inverter kick_driver phase_driver boost_pair precharge
+ start_diode gate_shift gate_clamp output_switch well_switch wake_boost )
foreach group $group_names
  let s_$group = 0
end
let device = 1
let devices = $#drains
while device <= devices
  set drain = n_$drains[$&device]
  set gate = n_$gates[$&device]
  set source = n_$sources[$&device]
  set group = $groups[$&device]
  let worst = vecmax(abs($gate - $source))
  let other = vecmax(abs($gate - $drain))
  if other > worst
    let worst = other
  end
  let other = vecmax(abs($drain - $source))
  if other > worst
    let worst = other
  end
  if worst > s_$group
    let s_$group = worst
  end
  let device = device + 1
end
let stress = 0
foreach group $group_names
  let worst = s_$group
  echo stress_{$group}_v = $&worst
  if worst > stress
    let stress = worst
  end
end
echo pump_stress_v = $&stress

* BOOST NODES AGAINST THE SUBSTRATE, WHILE CONVERTING
let converting = time gt t_conv
let boost_high = vecmax(v(xpump.auxa) * converting)
let boost_low = vecmin(v(xpump.auxa) + 10 * (1 - converting))
echo boost_node_max_v = $&boost_high
echo boost_node_min_v = $&boost_low

* LOGIC EDGES ABOVE THEIR RAIL
let pump_over = vecmax(v(pump_a) - v(vddd))
let pump_under = vecmax(-v(pump_a))
let vddd_peak = vecmax(v(vddd))
echo pump_a_above_vddd_v = $&pump_over
echo pump_a_below_vss_v = $&pump_under
echo vddd_max_v = $&vddd_peak

* PUMP JUNCTIONS
* Forward bias of every drain and source junction in the pump: NMOS bodies at VSS, the level
* shift's, phase drivers' and input inverters' PMOS bodies at VDDA, the gate-shift pair, the
* gate clamps and their well switches in the gate well, and each output switch with its well
* switches in a well of its own (wella, wellb, wellc). The wake-up boost's PMOS sit in the VDDA
* well, apart from its gate-shift pair and clamps (gatewellc) and its output switch (wellc).
* The control language has no two-vector max, so (a + b + |a - b|) / 2 stands for it.
let below = -v(vdds)
let above_vdda = v(xpump.bota) - v(vdda)
let above_gate_well = v(vdds) - v(xpump.gatewell)
let above_well = v(xpump.flya) - v(xpump.wella)
let below = (below - v(pump_a) + abs(below + v(pump_a))) / 2
let below = (below - v(pump_b) + abs(below + v(pump_b))) / 2
let below = (below - v(boost) + abs(below + v(boost))) / 2
foreach node levela levelb bota botb phasea phaseb kicka kickb auxa auxb flya flyb
+ levelc offc kickc stackc phasec botc flyc kickr
  let below = (below - v(xpump.$node) + abs(below + v(xpump.$node))) / 2
end
foreach node levela levelb botb phasea phaseb kicka kickb levelc offc kickc phasec pullc botc kickr
  let excess = v(xpump.$node) - v(vdda)
  let above_vdda = (above_vdda + excess + abs(above_vdda - excess)) / 2
end
let excess = v(vdda) - v(xpump.gatewell)
let above_gate_well = (above_gate_well + excess + abs(above_gate_well - excess)) / 2
foreach node gatea gateb kicka kickb
  let excess = v(xpump.$node) - v(xpump.gatewell)
  let above_gate_well = (above_gate_well + excess + abs(above_gate_well - excess)) / 2
end
foreach node vdda vdds xpump.gatec xpump.gater xpump.kickc xpump.kickr
  let excess = v($node) - v(xpump.gatewellc)
  let above_gate_well = (above_gate_well + excess + abs(above_gate_well - excess)) / 2
end
foreach side a b c
  let excess = v(xpump.fly$side) - v(xpump.well$side)
  let above_well = (above_well + excess + abs(above_well - excess)) / 2
  let excess = v(vdds) - v(xpump.well$side)
  let above_well = (above_well + excess + abs(above_well - excess)) / 2
end
let above = (above_vdda + above_gate_well + abs(above_vdda - above_gate_well)) / 2
let above = (above + above_well + abs(above - above_well)) / 2
let junction = (below + above + abs(below - above)) / 2
let junction_all = vecmax(junction)
let junction_conv = vecmax(junction * converting - 1 * (1 - converting))
let below_all = vecmax(below)
let above_vdda_all = vecmax(above_vdda)
let above_gate_well_all = vecmax(above_gate_well)
let above_well_all = vecmax(above_well)
echo pump_junction_below_vss_v = $&below_all
echo pump_junction_above_vdda_v = $&above_vdda_all
echo pump_junction_above_gate_well_v = $&above_gate_well_all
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
let last_edge = length(vdds) - 50
while edge < last_edge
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
