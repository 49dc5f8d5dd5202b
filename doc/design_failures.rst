Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and its fix.
The figures name the bench and corner that showed them.

Comparator latch stalled at ss_cold
-----------------------------------

The PMOS-input StrongARM with both cross-coupled pairs took 6.5 ns to resolve 1 mV at
ss_cold (comparator bench), and in the falling case at the LSB common mode it had not
resolved by the end of the 2.5 ns evaluate phase. At tt it took 1.52 ns.

- Cause: Vtn + |Vtp| is about 1.02 V at ss and -20 C, above the 0.85 V rail, so the outputs
  stalled near Vtn and the pairs regenerated in weak inversion.
- Fix: the PMOS cross pair was removed. The PMOS input pair drives the outputs directly and
  only the NMOS cross pair regenerates, in strong inversion (Vgs 622 mV against a Vth of
  524 mV at the split, ss_cold). The losing side now carries current until reset, about
  45 uA of average supply current at tt. The bench then read 1.22 ns at ss_cold.
- Later fix: the full StrongARM came back on a filtered VDDD, where Vtn + |Vtp| is well
  inside the rail (see "StrongARM offset at ff_hot" below). It resolves 1 mV in 1.365 ns at
  ss_cold and draws 0.23 uA once decided.

Plain doubler stalled below twice VDDA
--------------------------------------

The plain cross-coupled doubler did not regulate VDDS at 1.19 V (vdds_block bench).

- Cause: with VDDS well below 2 VDDA the pumped node settles near VDDS, so the
  cross-coupled precharge NMOS had too little gate drive to refill the flying capacitors,
  and the output PMOS gates, taken from the other flying node, did not switch cleanly.
- Fix: the precharge gates come from a small unloaded doubler (gate boost), and the output
  PMOS gates swing between VDDS and VDDS - VDDA from a cross-coupled PMOS pair on VDDS
  (gate shift) with fast-rise, slow-fall drivers.

Regulator kickback onto VREF
----------------------------

The regulator reported VDDS_HIGH = 1 at VDDS = 0.83 V during wake-up (vdds_block bench, tt).

- Cause: kickback from the 8 um2 StrongARM input pair onto VREF, which the bench feeds
  through 10 kohm as the chip does.
- Fix: 0.86 pF of cap_cmim decoupling on VREF inside the regulator.

Operating point at ss_cold
--------------------------

The operating point failed at ss_cold with the pump in the circuit (vdds_block bench).

- Cause: the kit's MOS models add no DC path from capacitor-coupled pump nodes, and at
  -20 C their leakage is too small for the solver.
- Fix: `rshunt=1e12` in the simulator options of every bench (1 pA a node at 1 V). The
  shunt pulls floating nodes to about 0 V in power-down, so diodes from VDDA hold the boost
  nodes, which a chip does the same way through junction leakage.

DAC steps shrunk by the preamplifier's gate charge
--------------------------------------------------

The whole channel converted with errors of up to 6 LSB at tt (converter bench). The codes
spread towards 0 and 31, as if the DAC steps were about half their size. The static bench
`benches/sar_dc.sp` at a single DC input of 0.1 V (tt) showed why: when the 8-unit
capacitor pulled TOPP down by 114 mV, TOPN followed it by 43 mV.

- Cause: the preamplifier pair (60/0.3 um, bodies on the common tail) carried about 160 fF
  of gate capacitance a side to its tail, against 70 fF of array and attenuation. The tail
  follows the lower input, so the inversion charge of the pair moves from one gate to the
  other with the input. The charge sampled on each floating top plate then depended
  strongly and nonlinearly on the differential input, and each DAC step was shared with the
  other plate. An 84 fF estimate of the gate capacitance had also set the attenuation too
  small at first (10 % full-scale error).
- Fix: the DAC unit was raised from 2.6 fF to 10.3 fF (0.6 pF a top plate), the pair was
  cut to 24/0.2 um (4.8 um2), and the attenuation and sampling switch were resized to match
  (`make sizing` with 600 fF). The static bench `benches/sar_dc.sp` (VDDS from a bench source,
  tt) then converted twelve DC inputs from -0.23 V to +0.23 V to exactly their ideal codes,
  and the sampler bench's THD went from -44.6 dBc to -66.1 dBc at tt.

Preamplifier too slow to recover
--------------------------------

A first resize ran the smaller pair at 20 uA a side into 9 kohm rsil loads. The comparator
bench then resolved 1 mV after a full-scale decision of the other sign only in the next
evaluation (5.4 ns at tt).

- Cause: the long rsil loads and their parasitic capacitance gave the preamplifier an
  output time constant near 0.5 ns, too slow to recover from a saturated decision.
- Fix: back to a 100 uA tail and 3.6 kohm loads (resolve_ns 0.50 to 1.23 ns over the
  corners). The cost is headroom: the smaller pair needs more gate-source voltage, and the
  MSB headroom at ss_cold fell to 11 mV, below the plan's 50 mV.
- Later fix: the bias and the preamplifier tail moved to a filtered VDDD, which gives the
  tail 130 mV of headroom at ss_cold (comparator bench), and the loads went to 5 kohm.

Benches started with VDDS forced by an initial condition
--------------------------------------------------------

With `.ic v(vdds)=1.19` the pump did not refill VDDS for the first 400 ns, and VDDS sagged
to 1.116 V (sampler bench, tt).

- Cause: an initial condition on VDDS alone leaves the pump's capacitor-coupled inner nodes
  at an operating point that no pump history gives, and the pump only recovered once those
  nodes had drifted back.
- Fix: the whole-channel benches power up from a discharged VDDS, as the chip does, and the
  wake-up is part of every run.

Clock gate drew current in power-down
-------------------------------------

The synthesised logic drew 1.94 uA in power-down with CLK running (logic netlist at
transistor level, tt).

- Cause: the clock gate was mapped to a NOR cell whose internal inverter toggled with CLK.
- Fix: the gate is kept as one sg13g2_and2 cell, so nothing toggles behind it while PD is
  high. The netlist then drew 0.28 uA.

Power bench stopped with a looser tolerance
-------------------------------------------

With `.options reltol=1e-3` in its own deck to save time, the power bench stopped at 166 ns
with "timestep too small" on node vdda (power bench, tt, in a CI run on a fresh clone).

- Cause: the looser tolerance let the solver step into the fast edges of the transistor-level
  logic with too little accuracy to converge.
- Fix: the power and power-down benches keep the project's tolerance of 1e-4 and pay for it
  in CPU time.
- Seen again: once the whole-channel runs with the logic in d_cosim took reltol = 1e-3, the
  power bench ran through at tt on two logic netlists and stopped on a third at 143 ns, on
  node vdda again (power bench at tt, after the merge of commit 4749fcc). The power and
  power-down benches now set 1e-4 again after the shared sources.

Power bench stops at ff_hot
---------------------------

Run by hand at ff_hot, the power bench stopped with "timestep too small" on node vdda at
180 ns, during the wake-up (power bench, ff_hot, on commit e722a5c). A second run with
`.options maxord=2` stopped at the same time, and a third with the maximum time step held
to 20 ps got past 180 ns. The same channel with the logic in d_cosim ran through its
wake-up at ff_hot.

- Cause: not found. The solver's own step choice at ff_hot met an edge that it could not
  converge on.
- Outcome: on the blocks and bench of this landing (the bias source that follows PD, the
  window from the first to the third DVALID, and the changed comparator, regulator and
  pump), the bench runs to its end at tt, ss_cold and ff_hot with the project's own solver
  settings, and no maximum step was added. The old deck was not rerun on the new blocks,
  so which change took the failure away is not known, and the bench may meet it again.

Divider tap remembered VDDS through power-down
----------------------------------------------

After power-on the channel converted with VDDS at 0.985 V (tt), 0.912 V (ss_cold) and
1.087 V (ff_hot), below the 1.12 V limit (converter bench waveforms of the first landing,
review case L1).

- Cause: PD opened the divider at its foot, so the tap floated up to VDDS. After release it
  decayed with about 0.14 us, and the first comparisons, which the logic takes as valid,
  reported VDDS high while it was still at the start-up diode level.
- Fix: PD opens the divider at its top through a 32 um PMOS that also feeds the top
  compensation capacitor, and an NMOS holds the top node at VSS in power-down. The
  capacitors then put the tap at its share of VDDS at the instant of release. The first
  decision after release agreed with the settled one from 0.7 V, 0.9 V, 1.18 V, 1.20 V and
  1.25 V at every corner (regulator deck outside CI). In the wake bench the channel now
  starts converting with VDDS at 1.18 V or more after every release.

Regulator kick remembered after a pause
---------------------------------------

After a 30 ns power-down the first comparison reported VDDS high 20 mV below the trip point
(regulator deck, tt).

- Cause: the input pair's kick leaves about 15 mV on the tap, which recovers through the
  divider's 148 kohm, while VREF recovered through the chip's 10 kohm in 9 ns.
- Fix: the reference input gets the tap's source resistance (a 138 kohm rhigh after the
  chip's 10 kohm) and its 0.885 pF, so the kick and its decay are common mode.

Divider switch moved the trip point
-----------------------------------

With an 8 um top switch the trip point rose by 10 mV (regulator deck, tt).

- Cause: the switch also feeds the top capacitor, and its resistance let the kick pull the
  tap down more than the reference while the latch decided.
- Fix: a 32 um switch in 8 fingers, about 70 ohm.

Regulator latch mismatch
------------------------

The trip point's sigma was 10.5 mV at tt over 30 seeds (regulator bench), against the
plan's 4.7 mV.

- Cause: the long input pair has little gain ahead of the latch, so the 1/0.13 um latch
  NMOS passed their mismatch almost whole to the input.
- Fix: 2/0.3 um latch NMOS, 6.3 mV at tt and 8.0 mV at ff_hot. At 2/0.5 um the decision took
  2.1 ns at ss_cold, too close to the 2.5 ns pulse. The window rows hold in every sample,
  but the spread is wider than the plan's VDDS table assumed (19 to 25 mV at 3 sigma
  against 14 mV).

StrongARM offset at ff_hot
--------------------------

The first full StrongARM on a filtered VDDD (6 um tail, 3.6 kohm loads) gave an offset
sigma of 4.67 mV at ff_hot over 30 seeds (comparator_offset bench), against 5 mV.

- Cause: on VDDD the latch input pair runs at about 1.06 V of source-gate voltage at ff_hot,
  so the integration on its X nodes has little gain before the PMOS cross pair turns on.
  The cross pair's 2 nm length mismatch at 0.13 um then referred about 2.2 mV a device to
  the input.
- Fix: 5 kohm rsil loads (preamplifier gain 3.6 at tt) and a 3 um tail switch, 2.78 mV at
  ff_hot. A 4/0.3 um PMOS cross pair was slower (1.70 ns at ss_cold) with worse offset, and
  6.5 kohm loads raised the offset at the LSB common mode, so neither was kept.

Pump output switch forward biased at each edge
----------------------------------------------

The flying node rose 0.39 V above VDDS at each pump edge while converting and 0.67 V during
the wake-up (vdds_block bench, tt). It forward biased the output PMOS's drain junction to
its VDDS well.

- Cause: the phase drivers took the logic's fast VDDD edges directly and lifted the bottom
  plate 0.7 V within 0.2 ns, before the slow gate-shift edge had turned the output switch
  on. During the wake-up the precharged flying node also sits at VDDA, above VDDS.
- Fix: a small VDDA inverter on the opposite phase drives each phase driver, so the bottom
  plate starts after the switch gate, and each output switch sits in a well of its own that
  two cross-connected PMOS take to the higher of its flying node and VDDS. The figure is
  now 0.13 to 0.14 V while converting and 0.29 to 0.31 V over the wake-up.

Pump kick node and gate clamps below VSS
----------------------------------------

The kick node went 0.25 V below VSS while converting, and the gate nodes 0.62 V below VSS at
the first edge after power-on, onto the NMOS clamps' junctions (vdds_block bench, tt).

- Cause: the slow-fall 0.3/1 um NMOS dumped its channel charge into the lightly loaded kick
  node as it turned off. At power-on the first edge drove the gate nodes below ground with
  VDDS still discharged.
- Fix: a 0.15/0.5 um NMOS (the same ratio with a quarter of the channel charge), about
  0.10 V below VSS now, and PMOS clamps in the VDDS well, whose junctions a gate node below
  ground reverse biases.

Power bench window counter started charged
------------------------------------------

The power bench stopped before its third DVALID at ff_hot, so the window's measures found
nothing (power bench, ff_hot, first run with the DVALID counter).

- Cause: the counter integrates DVALID into 1 pF with 1 Gohm across it, and the operating
  point put 3.4 mV on it from the few microvolts on DVALID, so the stop level was reached in
  the second pulse.
- Fix: `.ic v(dvalid_count)=0` in the bench.

Part-way discharge depended on the corner
-----------------------------------------

The wake bench's part-way case left VDDS at 0.78 V at tt and 1.01 V at ss_cold, outside the
0.8 to 1.0 V that it names, so the bench stopped (wake bench).

- Cause: the bench pulled VDDS down for a fixed time through an NMOS, whose current follows
  the corner and VDDD.
- Fix: a bench PMOS to a 0.9 V bench level, which VDDS settles to at every corner.

Comparator clock stuck high through a power-down
------------------------------------------------

The first conversion after the discharged power-down gave code 16 for an input of code 5
at ss_cold (converter bench, 11 LSB). The comparator clock had stayed high from the PD edge
at 640 ns to the next conversion, 460 ns later, and the SR latch kept the decision that the
comparator had made while the switches were still tracking.

- Cause: PD rose right at a falling CLK edge, so the logic put out a COMP_CLK pulse of about
  50 ps. The d_cosim wrapper delayed the output with the slow Liberty's 111 ps rise and
  65 ps fall, and XSPICE delays are transport delays, so the pulse's fall was scheduled
  before its rise and the output stayed high. The transistor logic would give a runt pulse
  at most.
- Fix: every output of the wrapper has one delay for both edges, the delay of the edge
  that starts a settling, so no edge can overtake another.

Decision shifter slow on the falling edge
-----------------------------------------

The decision shifter took 0.353 ns (extracted) against its 0.2 ns share of the falling
half-period at ss_cold (shifter_dec_delay bench of signoff/lapwing_shifter_dec.toml), and
0.321 ns on the schematic. The rising edge took 0.159 ns.

- Cause: OUT was an inverter on NB. When IN_B rises, NA is pulled down at once, but NB then
  has to be lifted by the weak 0.5 um keeper before the inverter can pull OUT low.
- Tried: sizing alone, on the schematic at ss_cold. Keepers at 1 um gave 0.947 ns, halved
  output and dummy inverters 0.290 ns, and 4 um pull-downs with 1 um keepers 0.245 ns.
- Fix: the output NMOS takes its gate from IN_B, so OUT falls without waiting for NB, and
  it is sized (2 um) to overpower the 1.5 um output PMOS until NB has risen. The dummy stage
  mirrors this (PMOS on NA, NMOS on IN), so NA and NB, and IN and IN_B, stay equally loaded.
  The pull-downs went to 3 um, which took 40 to 50 ps off each edge.
- After: 0.150 ns extracted at ss_cold (rise 0.117 ns), 0.086 ns at tt and 0.060 ns at
  ff_hot. The comparator bench, which loads the comparator with this shifter, resolves in
  0.633 ns at tt and 1.242 ns at ss_cold, against 0.700 ns and 1.365 ns before. Each input
  now drives 5 um of NMOS gate instead of 2 um.

Power bench operating point with the drawn core
-----------------------------------------------

With the pump, gate shifter, driver and sampling switches all extracted, the power bench
stopped at tt before its first step (CI run of 2bd5cc8): gmin stepping, source stepping and
the transient operating point all failed, with every node at NaN. The converter, wake and
sampler benches, which run the logic through d_cosim, found their operating points, and so
did the power bench with any one of those four blocks put back to its schematic.

- Cause: with PD high, VDDS is held only by the start-up diode and leakage through
  1e12 ohm shunts, and the search from all nodes at zero did not find that level once the
  four blocks' wiring capacitance and finger splits were in (a fragile start, not a fault of
  one block).
- Fix: ``.nodeset v(vdds)=0.6`` in the power bench, the start-up diode's level, as a
  starting guess for the search. The bench then ran at tt on the drawn core and gave
  379.6 uW.
- Missed again with a real input drive: once its bench fed IN and IN_B from inverters as
  strong as the SR latch's NAND outputs (2 um PMOS, two 2 um NMOS in series) in place of
  ideal 50 ps edges, the same drawing gave 0.218 ns at ss_cold (rise 0.197 ns), 0.114 ns at
  tt and 0.068 ns at ff_hot, and 0.191 ns on the schematic at ss_cold. The slow input edge at the
  0.85 V rail now sets both edges.
- Third attempt, on the schematic at ss_cold with this drive: 4 um pull-downs, 3 um output
  and dummy NMOS and 0.3 um keepers gave 0.165 / 0.176 ns (rise / fall), the best of fifteen
  sizings tried (2 to 4 um pull-downs, 1.5 to 3 um output NMOS, 1 to 2 um output PMOS, 0.3
  or 0.5 um keepers, one to four fingers). The drawing adds about 27 ps at ss_cold, so none of them clears 0.2 ns
  once drawn, and the row stays on the pending list with its best drawn figure (0.218 ns).
  The falling half-period still closes at ss_cold (see the wire loads below).

Sampling switches weaker at ss once split into fingers
------------------------------------------------------

The first drawing split each 6.16 um switch into four 1.54 um fingers. Its on-resistance at
0.325 V with the gate at 1.12 V was 428 ohm at ss_cold and 320 ohm at ff_hot, against 332
and 228 ohm for the schematic's single 6.16 um device, while tt agreed (264 against 263 ohm;
sampler_tau bench of signoff/lapwing_sampler.toml). tau_samp at ss_cold was 0.257 ns against
its 0.2 ns target.

- Cause: the kit's slow and fast corners shift a narrow device more than a wide one, so
  four 1.54 um devices are weaker at ss than one 6.16 um device. The same four devices
  written as one with ng=4 or m=4 simulate alike, so it is the finger width that counts.
  make sizing measures a single finger. Two 3.08 um fingers gave 376 ohm.
- Fix: each switch is drawn as one 6.16 um finger, as sized, mirrored about the axis with
  its top plate on the inner strip. tau_samp is 0.199 ns at ss_cold.
- The first form of the bench, a step through the channel's 50 ohm source, read 0.194 ns at
  ss_cold on the four-finger drawing and hid this, because the step's average resistance
  over the swing is lower than at its top. The bench now measures the on-resistance at the
  top of the range, which is what make sizing sizes.

DRC slips while drawing
-----------------------

The first drawings failed the kit's DRC deck in three ways, each mended in the drawing
scripts before any block was signed off.

- Two tie pieces that meet each inset their Metal1 by 0.02 um, which left a 0.04 um notch
  at each corner of the sampler's ring (M1.b). The ring now draws its Metal1 as four whole
  sides, and blocks that join tie pieces draw one Metal1 box over the joint.
- A via stack from Metal1 to Metal5 leaves pads below the minimum area on Metal2 to Metal4
  (M2.d to M4.d). The pump pads each metal that a stack passes.
- Ties and via stacks placed at coordinates off the 10 nm grid put their contacts off the
  5 nm grid (cont_drw_Offgrid). Their places are rounded to 10 nm.

Sampler transfer fitted without its lag
---------------------------------------

The first fit of the held top plates against the input (model characterisation, transfer run
at tt) gave a gain of 0.98 and a dependence on VDDS of 0.3 per volt, with 1.6 mV rms left
over, while the sampler bench showed -68 dBc of THD.

- Cause: the top plates follow the input through the switches' time constant, so each held
  sample lags its input by about 0.15 ns, up to 2.6 mV at the tone's steepest point. A
  polynomial in the input alone cannot take that up, and with sixteen samples the leftover
  leaked into the gain and the VDDS terms.
- Fix: the fit carries the input's slope as one more term and reports the lag apart
  (sampler_lag_ns). The slope was first taken from the sampled waveform at the opening, where
  the switches' kick on the pins made it up to twice the tone's steepest slope. It is now the
  difference across 1 ns on each side of the opening. The residual fell to 0.03 mV, the lag
  to 0.156 ns (the sampler's own tau is 0.158 ns at tt), and the gain to 0.997.

Stock clock tree too deep for the DAC registers
-----------------------------------------------

With the flow's own clock tree the DAC switch registers sat behind two or three buffer
levels and DP missed its 1.1 ns output bound by 0.74 ns (flow bench, slow Liberty).

- Cause: the tree builder treats the gated clock as an ordinary net and builds an H-tree for
  its 27 sinks, which puts the capture gates far down the tree.
- Fix: the tree is built ahead of that step in `flow/clock_tree.tcl`. The five capture gates
  hang directly off the clock gate, and the other 22 clock pins share three sg13g2_buf_8. The
  stock step then finds the net buffered and leaves it. Every DP and DN output now meets its
  bound, and the block's worst setup slack is 0.040 ns (flow bench, CI run of 82e2496).

Model codes apart from the transistors near full scale
------------------------------------------------------

With the DAC weights from the DAC deck alone, the model gave 7 of 47 codes one LSB apart from
the transistors at ff_hot, all near full scale, and its 32-sample SNDR came out 4.07 dB above
theirs (converter bench, ff_hot; the row allows 1.5 dB).

- Cause: the DAC deck measures the steps near balance with the comparator held in reset. In
  the running channel the plate that a step pulls down starts |r|/2 above the common mode,
  where the switch junctions and the preamplifier's gates load it less, so its step grows
  with the residue r. Reading the plates at every comparison of the transfer run showed the
  MSB step 2 to 6 % larger at full scale than near balance, and every step 0.3 to 0.8 % smaller
  near balance than in the DAC deck. The transistors' codes matched a model with its input
  gain taken 1.0 to 2.0 % lower.
- Fix: the characterisation fits step = nominal (scale + g |r|/2) over every step of the
  transfer run, and the model takes the DAC deck's weights times the scale and grows each
  step by g |r|/2 (g = 0.29, 0.37 and 0.14 per volt at tt, ss_cold and ff_hot in the model
  bench). Replayed on the same ff_hot run the model then missed one code of 47, and the CI run
  of 82e2496 gave gaps of 0.053, 0.851 and 0.031 dB.

Bias pin shorted in power-down
------------------------------

With the chip's reference live through power-down, the power-down bench read 10.22 uA at
tt, 0.95 V, 1.32 V and 85 C, against 5 uA. The benches had switched their bias source off
with PD, so no bench showed it, and a reference that really restarts at each release makes
the regulator's reference input lag (about 131 ns), which let VDDS_HIGH fire with VDDS at
0.64 V.

- Cause: the comparator took the IBIAS diode to VSS in power-down, so the reference's
  10 uA kept flowing into VSS. The benches' ideal 10 uA source with 1 Mohm would also have
  lifted an opened pin to 10 V, so opening the pin could not be shown either.
- Fix: the pin reaches the mirror through a PMOS switch whose gate is PD, and PD pulls only
  the mirror's gate to VSS. The pin table requires VREF and IBIAS to stay valid through
  power-down. Every bench takes VREF and IBIAS from one reference model that stays on, with
  its current output's compliance at the reference's own supply. The power-down bench then
  reads 0.224 uA with 1.6 nA through the opened pin (`signoff sim signoff/lapwing.toml
  powerdown --corner tt` on commit 1573cad).

Comparator and regulator simulated without wire loads
-----------------------------------------------------

The comparator resolved 1 mV in 1.268 ns at ss_cold (comparator bench through
``signoff sim``, commit 1573cad), but its schematic and the regulator's carried no wire
loads, although the documents said that they did. Only the DAC had them. The flow's SDC
then copied 1.27 ns into DECISION's arrival and added the decision shifter's 0.22 ns to
it, although the comparator bench measures from the comparator's clock to the shifter's
output and so already holds the shifter.

- Cause: the wire loads were planned for all three schematics and written into the DAC
  alone, and the arrival was a constant copied from one run.
- Fix: both schematics carry estimated wire loads (2 to 3 fF on the comparator's inner
  nets, 5 fF on OUT and OUT_B, 1 to 3 fF on the regulator's nets with 3 fF on its tap and
  reference input). The comparator then resolves in 0.743, 1.427 and 0.489 ns at tt,
  ss_cold and ff_hot, against 0.646, 1.268 and 0.425 ns without them (commit 2dbef6b). At
  ss_cold this is still under the 1.5 ns design target, so the sizes stand. The offset's
  sigma over 10 seeds at tt went from 2.83 to 2.74 mV. The latch headroom moved by at most
  7.5 mV and the preamplifier's not at all.
- The flow now simulates the comparator bench at ss_cold first and counts 0.3 ns of
  comparator clock path plus its resolve time, 1.727 ns against 1.79 ns before. The DN
  registers' worst setup slack went from 0.726 to 0.786 ns.
- The decision shifter's own bench now carries the comparator's 5 fF output wires on its
  inputs, and its extracted delay at ss_cold went from 0.218 to 0.244 ns (0.127 ns at tt,
  0.074 ns at ff_hot). The row stays on the pending list. The falling half-period closes at
  ss_cold at 1.95 ns of 2.5 ns: 0.25 ns of clock gate, 1.427 ns from the comparator's clock
  to the shifter's output and 0.27 ns of flop setup.

Pump inputs above the logic rail
--------------------------------

Once the stress figure took every pump device, the input inverters and kick drivers, whose
gates took PUMP_A and PUMP_B straight from the logic, saw 1.286 / 1.196 / 1.396 V
(tt / ss_cold / ff_hot) against the 1.2 V limit, and PUMP_A rose 0.086 / 0.116 / 0.075 V
above VDDD (vdds_block bench on the drawn pump of commit eac0626).

- Cause: the logic rail is itself 1.2 V at tt and 1.32 V at ff_hot. On top of it, each
  falling edge of a sg13g2_buf_2 output starts with a bump. The cell's inner node rises
  within about 20 ps and couples through the gate-drain capacitance of the output devices
  into the output before the output NMOS pulls it down, and the pump's inputs load it with
  only about 7 fF. One buffer into the extracted pump reached 1.395 V at ff_hot, 1.388 V into
  a bare 7 fF and 1.346 V into 40 fF, while VDDD behind its 1 ohm moved by less than 0.1 mV
  (a scratch deck of the cell alone), so supply bounce plays no part.
- Fix: each input passes through an NMOS whose gate sits at VDDA (1/0.13 um) onto a level
  node, and a cross-coupled PMOS pair on VDDA (0.5/0.13 um) lifts the high node from
  VDDA - Vth to VDDA. The input inverters and kick drivers take their gates from the level
  nodes. The pass device sees at most the bump above VDDA across two terminals, and no pump
  device sees the logic rail.
- After: the level shift carries at most 0.960 / 0.925 / 1.003 V and the input inverters and
  kick drivers 0.948 / 0.914 / 0.992 V (vdds_block bench on the drawn pump of commit
  0b7dc42). The edges stay in time at ss_cold, where the bench's wake_ns is 371.7 ns against
  376.4 ns before. On the final pump, pump_wake reads 221.0 / 282.9 / 190.8 ns against
  230.7 / 291.1 / 200.5 ns before (signoff run signoff/lapwing_pump.toml on commit 0b7dc42).

Gate clamps across VDDS
-----------------------

With every pump device in the stress figure, the gate clamps (PMOS diodes from each gate
node to VSS) carried 1.244 / 1.241 / 1.256 V (tt / ss_cold / ff_hot, vdds_block bench on the
drawn pump of commit eac0626), and 1.247 V at ss_cold once the input level shift was in.

- Cause: a clamp to VSS has the whole gate node across it, which is VDDS plus a kick of about
  40 mV at each edge. VDDS itself peaks at 1.201 V at tt and 1.207 V at ff_hot while
  converting, and the regulator's window allows 1.26 V, so no restore of the gate-shift pair,
  however strong, could bring a clamp to VSS under 1.2 V.
- First attempt: each clamp from its gate node to the kick node under its capacitor, which
  is low whenever the gate node is low, in a well of its own that two cross-connected PMOS take
  to the higher of VDDA and VDDS. The gate-shift pair stayed in the VDDS well. On the
  schematic at tt (vdds_block with ``--schematic``) the clamps carried 0.568 V and the whole pump 1.159 V, but the forward bias
  over the whole run rose to 0.669 V: during the wake-up the clamps lifted the gate nodes to
  VDDA - Vth while VDDS was still low, onto the gate-shift pair's drain junctions in the VDDS
  well.
- Second attempt, kept: the gate-shift pair moved into the clamps' well as well. On the
  schematic the whole pump then carried 1.141 / 1.095 / 1.074 V and the junctions at most
  0.242 / 0.246 / 0.136 V over the whole run, with wake_ns at 276.0 / 351.5 / 220.8 ns.
  Drawn (commit 0b7dc42), the clamps carry 0.546 / 0.567 / 0.485 V and the junctions at most
  0.125 / 0.107 / 0.144 V over the whole run.
- Left open: the drawn pump reaches 1.181 / 1.027 / 1.226 V over the whole run, now on the
  output switches and their well switches, so the stress row still misses at ff_hot. The
  figure is set in the bench's first nanosecond (at 0.73 ns at ff_hot, from the waveforms).
  The logic's outputs start with both PUMP_A and PUMP_B low and VDDS at 0 V, so both kick
  nodes sit at VDDA and both clamps hold their gate nodes near VDDA - Vth, which turns both
  output switches off. When PUMP_B then rises, bota lifts flya to 1.26 V with its switch still
  off. In the power-down that the logic holds, one kick node is low and its flying node's
  switch is on, and from the release onwards the flying nodes stay within 0.67 V of VDDS
  (waveforms to 400 ns at ff_hot). A chip whose VDDA rises before VDDD would meet the same
  start. The row is on the pending list with these three attempts (the input level shift,
  the clamp well, the gate-shift pair in it).

Preamplifier at 70 uA
---------------------

To save power, the preamplifier's tail went from 100 uA to 70 uA, with its rsil loads
lengthened to 7.1 kohm to keep the 0.25 V output common mode (comparator bench at tt and
ss_cold, run by hand on the working copy after commit 64d5117). At tt the resolve time was
0.769 ns and the offset at ff_hot 2.60 mV (sigma of 30 samples). At ss_cold the MSB cases took
5.9 ns to resolve and the first comparison after the bias returned 2.25 ns, against the 2 ns
limit, with the tail at 62 uA.

- Cause: the longer loads carry more of their own capacitance, and at ss_cold the smaller
  current leaves the preamplifier too slow to recover from a full-scale decision of the other
  sign within the reset half-period.
- Fix: the tail stays at 100 uA, and the power is cut by switching the tail off outside the
  comparisons instead (PREAMP_ON, 30 of the 40 ns of a conversion).

Tail current overshoot at the preamplifier's turn-on
----------------------------------------------------

With the tail switched at its drain and 0.5 pF from the mirror gate to its source, the tail
ran at 147 uA on average over the first 4 ns after PREAMP_ON rose, against 103 uA steady
(comparator bench at tt with the tail current saved, on the working copy after commit
64d5117). The comparator's VDDD current while the tail was off was still 33 uA.

- Cause: the tail's drain rises to VDDP while the switch is open, and falls by about 0.3 V as
  it closes. Through the tail's gate-drain capacitance this pulls the mirror gate down, and
  the 10 uA diode takes about 9 ns to restore it. The current while off is the preamplifier
  filter's capacitor recharging, which the tail takes back when it turns on.
- First fix: 1.5 pF from the mirror gate to VDDP. The overshoot fell to 120 uA averaged over
  the same 4 ns, and the comparator bench was met, but the larger capacitor also slowed the
  mirror's recovery. In the channel the tail was still about 10% high at the sampling edge,
  and three of the 32 codes of the converter bench at tt moved by one LSB against the same
  channel with the preamplifier always on (converter bench at tt, run by hand on commits
  22c1a9b and cb27ea3, the second also on a copy with PREAMP_ON tied high). The input pair's gate charge is taken at the
  sampled input with the current of that moment, so a current that settles during the
  conversion shifts the top plates differentially, by about 3 mV at the LSB decision.
- Fix: 0.5 pF from the mirror gate to VDDP, and 20 fF from PREAMP_ON to the mirror gate, which
  rises as the drain falls and returns the same charge. The tail is then within 1% of its
  steady current 5 ns after PREAMP_ON rises, at the sampling edge, against 12% without it
  (comparator bench at tt with the tail current saved).

Stock hold repair at a 0.3 ns margin
------------------------------------

With `HOLD_SLACK_MARGIN = 0.3` in flow/config.mk (0.25 as well), the flow stopped in the
clock tree step with `[ERROR RSZ-3009] insert_buffer failed on drvr_pin 'DN[0]$_DFF_PN0_/Q'`.

- Cause: the stock hold repair works on every endpoint below the margin, the output ports
  included. Each port's output cell is kept (set_dont_touch), so the repair found no load
  to put a delay cell in front of, and stopped instead of passing over the port.
- Fix: the margin stays at 0.05 ns, and flow/hold_delays.tcl pads the D pins of the flops
  and latches and the enable pins of the clock gates after the clock tree step, to 0.3 ns
  at the fast corner, with the smallest delay cell that covers the shortfall and 0.2 ns of
  setup slack kept. Its first cut read the slacks with the clocks still ideal, which hid the
  gated clocks' latency (DOUT read 0.13 ns against 0.07 ns routed), so it now propagates the
  clocks first. Routed, every register and clock-gate hold is at least 0.29 ns and the
  release's removal check 0.247 ns (flow bench, commit of this entry).

Analog clock margins short of 0.25 ns
-------------------------------------

The margin aimed at on every path was 0.25 ns of setup and of hold. COMP_CLK kept
0.030 ns of setup, and COMP_CLK and REG_CLK 0.079 and 0.084 ns of hold (flow bench).

- Cause: both checks run from a CLK edge to the same gate's output. DECISION's arrival
  counts 0.3 ns for the comparator clock gate and its output cell, so 0.25 ns of setup
  would leave 0.05 ns for a NOR gate driving 20 fF. The hold check on each analog clock
  is its gate's own fall delay from the rising edge at the fast corner, and any delay
  added there comes out of the setup budget at the slow corner, where the same cells are
  about 2.5 times slower.
- Tried: the sg13g2_nor2b_2 gate with an sg13g2_buf_4 output cell on COMP_CLK in place of
  the sg13g2_buf_2 (0.018 to 0.030 ns of setup, hold 0.082 to 0.079 ns). The Liberty
  tables give about 0.10 ns of setup and 0.05 ns of hold for the NOR gate driving the pin
  with no output cell, which was not run through the flow.
- Fix for setup: the SDC counts 0.55 ns for each analog clock gate, in its own output check
  and in the arrival of the comparator's or the regulator's decision, so the spare time of
  the half-period is shared between the two checks instead of all lying on the decision's
  side. COMP_CLK then kept 0.251 ns of setup and the DP and DN registers 0.529 ns from
  DECISION (flow bench on commit eb10cf9), and the block's worst setup became the DAC
  registers' own outputs, 0.117 ns inside their 1.1 ns settling bound.
- Left open: the analog clocks' hold (0.078 ns) is their gates' own delay after the same
  edge, and the DAC registers' output setup (0.117 ns) is set by the settling budget of the
  array, so both stay under the 0.25 ns aimed at.

Wake-up boost plate driven from its own kick node
-------------------------------------------------

The first wake-up boost drove C's bottom plate with an inverter from kickc, the NAND that
also kicks C's output switch gate. In the pump's block bench at ss_cold (schematic, BOOST
high) each B edge added about 15 mV but the A edge that followed only about 0.5 mV, against
10 mV without the boost.

- Cause: kickc turns the output switch off and the plate driver on together, so C's plate
  fell while its switch still conducted and pulled charge back out of VDDS at the end of
  every transfer. A weaker plate pull-down (0.5/0.3 um) let the plate rise back to 0.3 to
  0.45 V when C's precharge lifted its top plate, and the wake-up took 176 ns instead of
  131 ns.
- Fix: the plate driver is a NOR of its own inverted phase (phasec) and the inverted
  BOOST, one inverter after kickc, with 2 um of pull-down. The switch is off before the plate
  falls, and the A edges are back to about 10 mV.

Wake-up boost level shift stuck at ss_cold
------------------------------------------

At ss_cold the keeper of the BOOST level shift had still not latched 12 ns after BOOST rose,
with either inverter sizing tried (1/0.13 um against 0.3/0.13 um, then 2/0.13 um against
0.3/0.5 um), so the boost started late (pump block bench, schematic).

- Cause: the pass NMOS with its gate at VDDA lifts the level node only to VDDA - Vth, which
  is 0.41 V at ss_cold and exactly the trip point of the keeper's inverter (0.40 V with a
  2/0.13 um NMOS against a 0.3/0.5 um PMOS), so the keeper never latched.
- Fix: an NMOS follower from VDDA with BOOST on its gate lifts the node to BOOST - Vth, about
  0.5 V at ss_cold, and the keeper latches about 4.5 ns after BOOST rises, inside the first
  phase. The wake-up in that bench fell from 148 ns to 128 ns.

Wake-up boost switch stressed at its first transfers
----------------------------------------------------

With C's plate driver on 8/0.13 um PMOS the whole pump reached 1.157 V at ss_cold over the
run (vdds_block bench, drawn pump of commit 3a198ae), against 1.027 V before the boost, all
of it in the boost stage. The pump alone from a discharged VDDS at ss_cold put 1.223 V across
C's output switch and its well switches at 7.6 ns.

- Cause: the NOR lifted C's plate in a fraction of a nanosecond, ahead of the slow fall of
  kickc, so flyc reached nearly 2 VDDA before the output switch conducted while VDDS was
  still near 0.5 V.
- Fix: the NOR's PMOS are 8/0.3 um, long like the main phase drivers, so C moves charge
  during its plate edge. The pump alone then reached 1.083 V at ss_cold. A faster kickc
  (1 um NAND NMOS) instead moved the worst device to the NOR itself (1.152 V) and was not
  kept.
- In the channel (vdds_block bench, drawn pump of commit 56f863c) the whole pump then
  reached 1.087 V at ss_cold, all of it in the boost stage, and 1.202 V at ff_hot, where the
  main output switches' first-nanosecond figure still governs (the boost stage carries
  1.118 V there).

Wake-up stretch goal missed after the power-on ramp
---------------------------------------------------

With the boost, the converter bench at ss_cold (drawn pump, commit 56f863c) woke in 283.1 ns
after the discharged release but in 323.1 ns after the power-on ramp (VDDD first), against
the 300 ns stretch goal.

- Cause: a conversion starts only at k = 6, once every 40 ns. After the ramp VDDS crossed the
  1.19 V trip point 246 ns after the release (230 ns after the discharged one), 3 ns after a
  k = 6 edge, so the first conversion waited a whole frame. The long NOR PMOS that cured the
  boost switch's stress (above) cost about 6 ns of the pump's start-up at ss_cold (pump block
  bench, 157.4 ns before, 163.3 ns after).
- Not taken: a larger C would take those nanoseconds back (0.52 pF gives a last step of
  41 mV at ff, 1.256 V with the regulator's offset), as would a faster BOOST level shift,
  whose keeper latches about 4.5 ns after BOOST rises at ss_cold.
- Fix: the logic starts the first conversion at the first edge that allows it, with k set
  to 7, instead of waiting for k = 6. The power-on release then woke in 298.1 ns at ss_cold,
  the discharged one in 283.1 ns, and 207.9 and 172.8 ns at tt and ff_hot (converter bench
  on commit d78c950, run by hand at each corner). The same change let BOOST wait for the
  first fresh low comparison, so the blind first step after a release is never a boosted
  one.

vdds_block stopped after its run was shortened
----------------------------------------------

With its run cut from 1.2 to 0.9 us to save CI time, the vdds_block bench stopped at every
corner with "upper limit 9050 should be 9000" in the CI run of e775e9c, so the pump stress
and junction rows gave no value.

- Cause: the loop over the pump edges, which runs on the linearised waveform in 0.1 ns
  samples, kept its bound of 11950 samples from the 1.2 us run.
- Fix: the loop runs to the waveform's own length less one edge (commit 21946b7). Run by
  hand at each corner with ``signoff sim``, the bench then gave 1.155 / 1.045 / 1.202 V of
  pump stress and 0.146 / 0.153 / 0.144 V of junction forward bias while converting.

First conversion split by a late VDDS_HIGH
------------------------------------------

With VDDS stepped 0.5 and 20 mV above the trip point just before the comparison that allows
the start, the first conversion at ss_cold lost its tracking: it made 4 and 6 comparisons
with no SAMPLE pulse or one of 10 ns, then gave a DVALID (first_conversion bench at ss_cold
by hand with ``signoff sim``, on the logic of commit 374f0a6; a 5 mV step did the same in an
earlier cut of the bench). The whole-channel benches never showed it, because the logic's
registers in d_cosim have no setup time.

- Cause: VDDS_HIGH went straight into the start, which sets k, converting, SAMPLE,
  PREAMP_ON and the wake-up registers through paths of their own. The regulator took 1.38 ns
  (20 mV) to 1.78 ns (0.5 mV) from REG_CLK to decide, so VDDS_HIGH reached the logic 0.93 to
  0.53 ns before the start edge, inside the setup window of some of those registers, and
  they split. The flow budgeted 1.0 ns for the decision, and a StrongARM's decision time has
  no bound as its overdrive falls, so no budget can hold.
- Fix: one synchroniser register takes VDDS_HIGH, beside one that records whether a
  comparison came ahead of the edge, and the start, awake and the boost take its copy a
  clock later. The pump phase register still takes VDDS_HIGH itself, so one fresh comparison
  gates the very next pump edge. The bench then gave whole first conversions at every
  corner, and the first conversion starts one clock later (CI run of 86527e6: wake-up
  212.9 / 298.1 / 177.8 ns at tt / ss_cold / ff_hot, against 207.9 / 298.1 / 172.8 ns in
  the CI run of e775e9c).
- Cost in the routed logic (same run): the SDC now counts 1.5 ns for the decision, which
  leaves no room for a hold delay cell at the pump phase register's D pin (hold 0.18 ns),
  the synchroniser's second register has a removal check of 0.21 ns, and COMP_CLK's setup
  fell from 0.241 to 0.179 ns because the placement put its gate about 4 fF of wire further
  from its output cell. All three are under the 0.25 ns aimed at and above zero.
