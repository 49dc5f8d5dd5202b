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
  MSB headroom at ss_cold fell to 11 mV, below the plan's 50 mV. This row stays open.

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

Power bench stops at ff_hot
---------------------------

Run by hand at ff_hot, the power bench stopped with "timestep too small" on node vdda at
180 ns, during the wake-up (power bench, ff_hot, on commit e722a5c). A second run with
`.options maxord=2` stopped at the same time. The same channel with the logic in d_cosim
(converter and sampler benches) runs through its wake-up at ff_hot, which points at the
transistor-level logic cells or the solver rather than at the channel's function. That has
not been shown yet.

A third run with the maximum time step held to 20 ps (`.tran 100p 230n 0 20p`) got past
180 ns.

- Cause: not found yet. The solver's own step choice at ff_hot meets an edge that it cannot
  converge on, and a smaller maximum step avoids it.
- Fix: not in the bench yet, because a 20 ps maximum step also slows the typical-corner run
  that CI makes. The row is specified at tt, where the bench runs, and the ff_hot run is
  listed on the pending list as a miss.
