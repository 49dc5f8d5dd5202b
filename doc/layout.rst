Drawn core
==========

The pump, the gate shifter, the switch driver, the sampling switches and the decision
shifter are drawn. Each block is one short script in ``layout/`` that places the kit's
PCells (sg13_lv nmos and pmos, cap_cmim, via stacks) and hand-placed metal through the
helpers of ``layout/common.py``, and ``make layout`` writes them to
``build/layout/CELL.gds``. Every port is labelled on metal in the block's top cell. The
widths and lengths that ``make sizing`` chooses (sampler and driver) are read from
``spice/lapwing_sizing.inc``, so a new sizing redraws those blocks.

Each block has a configuration of its own, ``signoff/CELL.toml`` (kind analog, the
channel's three corners with their passives and logic rail), in which ``signoff`` runs the
kit's KLayout DRC deck, LVS (Magic's extraction against the schematic, matched by netgen),
a capacitance-only extraction and one row on the block alone. In ``signoff/lapwing.toml``
each drawn block has its ``layout`` key, so every bench of the channel simulates its
extracted netlist in place of its schematic. The DAC, the comparator and the regulator are
not drawn and are simulated from their schematics.

.. image:: core_layout.png

The pump is drawn at its own scale, and the other four blocks beside it at four times
theirs (from top to bottom: gate shifter, driver, sampling switches, decision shifter).
``make plots`` draws the picture from the GDS files.

Blocks
------

The figures are those of the CI run named in the README, the pump's included (areas are
the bounding boxes). The crossed-rail rows keep each corner's process, passives and
temperature and set the block's two rails to opposite ends of their ranges. The gate
shifter has no VDDA, so VDDD is crossed against the ends of the VDDS window. The decision
shifter misses its row at ss_cold by 44 ps and its crossed row with VDDA at 0.85 V and VDDD
at 1.32 V there by 82 ps. Both are on the pending list, with the three attempts in the
design failures note.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Wiring (fF)
     - Own row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - lapwing_pump
     - 10806.8
     - 195.5
     - pump_wake: VDDS from 0.6 V to the 1.19 V trip point, pump alone with BOOST high, 5 uA
       load (commit 9986b61); pump_wake_boost holds the same run to 200 ns
     - at most 500 ns
     - 107.1
     - 163.1
     - 91.0
   * - lapwing_shifter_up
     - 41.26
     - 4.58
     - shifter_up_delay: SAMPLE to the driver's input, worst edge, VDDS at 1.12 V
     - at most 0.25 ns
     - 0.1639
     - 0.2364
     - 0.1204
   * -
     -
     -
     - shifter_up_delay_vddd_high_vdds_low: the same with VDDD at 1.32 V and VDDS at 1.12 V
     - at most 0.25 ns
     - 0.1532
     - 0.1931
     - 0.1204
   * -
     -
     -
     - shifter_up_delay_vddd_low_vdds_high: the same with VDDD at 1.08 V and VDDS at 1.26 V
     - at most 0.25 ns
     - 0.1606
     - 0.2041
     - 0.1261
   * - lapwing_driver
     - 14.33
     - 2.16
     - driver_delay: into the two switch gates and 5 fF of wire, worst edge, VDDS at 1.12 V
     - at most 0.25 ns
     - 0.1359
     - 0.1684
     - 0.1098
   * - lapwing_sampler
     - 57.89
     - 4.76
     - sampler_tau: on-resistance at 0.325 V with the gate at 1.12 V, times 600 fF
     - at most 0.2 ns
     - 0.1576
     - 0.1992
     - 0.1367
   * - lapwing_shifter_dec
     - 53.21
     - 8.46
     - shifter_dec_delay: decision to the registers' D pins, worst edge, 10 fF, with the
       comparator's 5 fF output wires on its inputs
     - at most 0.2 ns
     - 0.1274
     - 0.2439 (missed, pending)
     - 0.0743
   * -
     -
     -
     - shifter_dec_delay_vdda_low_vddd_high: the same with VDDA at 0.85 V and VDDD at 1.32 V
     - at most 0.2 ns
     - 0.1680
     - 0.2823 (missed, pending)
     - 0.1052
   * -
     -
     -
     - shifter_dec_delay_vdda_high_vddd_low: the same with VDDA at 0.95 V and VDDD at 1.08 V
     - at most 0.2 ns
     - 0.1041
     - 0.1471
     - 0.0723

Each bench feeds its block from a real source and loads it with its next stage: the gate
shifter from the logic's sg13g2_buf_2 into the driver's first stage, the driver from an
inverter the size of the shifter's output into the two switch gates and 5 fF of wire, the
decision shifter from inverters as strong as the SR latch's NAND outputs into 10 fF, and the
pump from two sg13g2_buf_2. The sampling switches are judged by their on-resistance at the
top of the range, as make sizing defines tau_samp.

The drawn core takes 10,974 um2, of which the pump's 12 pF hold capacitor is about 8,000 (pump
configuration run on commit 9986b61).
The delay limits split the timing budget's 0.5 ns of tracking between the gate shifter and
the driver, and give the decision shifter its 0.2 ns of the falling half-period.

Matching and placement
----------------------

- Pump: the B phase is drawn once in a cell of its own and the A phase is that cell mirrored
  about the vertical axis, so both phases get the same wires. Only the cross-coupled pairs
  (gatea with gateb, auxa with auxb, levela with levelb) cross the axis, one on Metal3 and
  the other on Metal4. The flying nodes carry 3.06 fF of wiring each. The transistors sit on
  the axis with each phase's flying, boost and gate-shift capacitors in a column beside
  them, and the hold capacitor (7.95 and 4.06 pF) fills the rest of the square. A substrate
  ring surrounds the block and ties the hold capacitor's bottom plate.
- Pump wells: the four wells of the core rows (VDDA, the gate well, wella, wellb) each have
  their own ntap and keep 1.8 um apart. The gate well holds the gate-shift pair, the gate
  clamps and the two pairs of PMOS that take it to the higher of VDDA and VDDS. VDDS reaches
  the core rows on a Metal3 line of its own from the hold capacitor's top plate, not through
  the well's tie.
- Pump level shift: it has a row of its own below the precharge row, in space that the hold
  capacitor left free, with its PMOS pair in a VDDA well on the axis and a substrate tie
  beneath. Each level node runs up to its kick driver and input inverter on Metal5, and each
  clamp reaches the kick node under its capacitor on Metal5 from the drivers' kick wire.
  Nothing else between the capacitor columns uses Metal5.
- Pump wake-up boost: the boost stage is a strip of its own between the core and the lower
  hold capacitor, with its devices left of the VDDS strap and its 0.44 pF flying capacitor
  right of it. Its rows follow the core's (substrate tie, NMOS, a channel of Metal3 tracks,
  the VDDA PMOS), and its gate-shift capacitors, gate well and output switch well lie below
  them. It takes levela and auxa from the A side's column and VDDA from the level shift's
  tie, so it adds no wire to the main gate nodes. To make room, the lower hold capacitor is
  split into 3.26 and 0.80 pF, and the hold capacitance stays 12 pF.
- Gate shifter: the cross-coupled pair and the output inverters are mirrored about the
  axis; one crossing cannot be, so ``low`` runs on Metal1 and ``high`` over it on Metal2.
  The shifter is ratioed, so OUT and OUT_B do not switch alike; only OUT drives the driver.
- Sampling switches: each switch is one 6.16 um finger, as make sizing sizes it, because
  split fingers simulate weaker at the slow and fast corners (see the design failures).
  The two are mirrored about the differential axis with equal wires to TOPP and TOPN, and
  each top plate takes the inner strip through a column of vias.
- Decision shifter: the two halves are mirrored, and the input crossings are balanced so
  that NA and NB carry 2.13 fF each and IN and IN_B 2.06 fF each.

What the extraction leaves out
------------------------------

- Wire resistance: the extraction is capacitance only.
- The switched wells' junctions to the substrate (wella, wellb and the gate well). Neither
  the kit's models nor Magic's extraction give a well one, so the schematic's 20 fF estimates had to go (LVS refuses
  ideal elements). The drawn wells are 19.8 um2 with 18.5 um of edge each. The simulated
  well then follows its flying node a little more easily than the real one. With the
  estimates on the schematic, the pump junction's largest forward bias over the whole run
  (vdds_block bench, wake-up included) was about 0.29 to 0.31 V at the three corners, and
  0.128 / 0.141 / 0.126 V while converting (CI run of 44a2666). On the drawn pump of commit
  0b7dc42, without them, it is 0.125 / 0.107 / 0.144 V over the whole run and
  0.125 / 0.105 / 0.125 V while converting (tt / ss_cold / ff_hot, ``signoff sim
  signoff/lapwing.toml vdds_block``). Both are now judged at most 0.3 V, the whole run by its
  own row (pump_junction_wake), but the figures on the extracted pump flatter the real
  circuit, most of all during the wake-up.

Boost nodes against the substrate
---------------------------------

The boost nodes (auxa, auxb) swing between about VDDA and 2 VDDA, 0.92 to 1.81 V against the
substrate at ff_hot while converting (vdds_block bench on commit 0b7dc42). They reach the
gates of the boost pair and of the precharge NMOS, and the drains of the boost pair and the
sources of the start-up diodes, all NMOS in the substrate.

The SG13G2 Process Specification, section 2.1, allows the thin-oxide MOS a VGS of at most
1.65 V at 125 C, a drain-source breakdown of at least 2.0 V and a junction breakdown of 12 V.
We allow the 1.81 V gate-to-bulk peak for these reasons:

- Each of the four NMOS with its gate on a boost node has its other side at VDDA (boost pair
  and precharge sources). Whenever its gate is above 1.65 V, its gate-source voltage is at
  least 0.7 V, well above threshold, so its channel is inverted and the oxide sees the
  gate-to-channel voltage, which lies between its gate-source and gate-drain voltages. The
  stress row holds those below 1.2 V (0.90 V for the boost pair and 0.92 V for the precharge
  at ff_hot). When the gate is low, at about VDDA, the gate-to-bulk voltage is below 1 V.
- The drains and sources on a boost node are n+ junctions reverse biased by at most 1.81 V,
  against 12 V.
- No drain-source voltage on these devices exceeds 0.95 V (stress row), against 2.0 V.

Layout fault
------------

``tests/faults/sampler_via_left_out.patch`` leaves out the via column from each switch's
inner strip to its Metal2 bar, as a line dropped in an edit would be. The top plates are
then no longer joined to the switches, and LVS in signoff/lapwing_sampler.toml fails on it.
