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

DAC full scale 10 % small
-------------------------

The differential step of the 8-unit capacitor was 7.2 LSB instead of 8 in a DAC bench at tt
with the comparator as load.

- Cause: the preamplifier input pair (60/0.3 um) has about 84 fF of gate capacitance a side
  at its operating point, where the plan assumed 60 fF.
- Fix: the attenuation capacitor was cut from 5.2 um to 4.1 um a side.

Clock gate drew current in power-down
-------------------------------------

The synthesised logic drew 1.94 uA in power-down with CLK running (logic netlist at
transistor level, tt).

- Cause: the clock gate was mapped to a NOR cell whose internal inverter toggled with CLK.
- Fix: the gate is kept as one sg13g2_and2 cell, so nothing toggles behind it while PD is
  high. The netlist then drew 0.28 uA.
