lapwing-sar datasheet
=====================

lapwing-sar is one channel of a time-interleaved 5-bit, 25 MS/s SAR ADC on IHP SG13G2, for
the baseband of a duty-cycled impulse-radio UWB receiver. It samples a 0.5 Vpp differential
input at a 0.2 V common mode on the top plates of a binary cap_cmim DAC, through NMOS
switches whose gates swing to VDDS. VDDS is a 1.2 V rail that the channel's own charge pump
holds in a window of 1.12 to 1.26 V, because sg13_lv thresholds are too high for the 0.85 V
core or the 1.08 V logic rail to give the switches a constant overdrive. A conversion takes
eight periods of a 200 MHz clock, and the channel wakes from power-down in under 1 us.

Every figure below comes from ``.ci/run`` on a fresh clone of commit 86527e6 on 2026-12-21
(the CI run), unless it names another run. Each says what it was measured on:

- model: the real-number model of ``model/lapwing_adc_model.sv``, characterised at the same
  corner from block runs on the extracted core (below).
- extracted: the whole channel or a block with the drawn pump, gate shifter, driver,
  sampling switches and decision shifter simulated from their extracted netlists, and the
  DAC, comparator and regulator from their schematics with estimated wire loads.
- schematic: the named block from its schematic.
- routed: the logic after the kit's stock OpenROAD flow.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA
     - supply
     - 0.85 to 0.95 V analog core
   * - VDDD
     - supply
     - 1.08 to 1.32 V logic rail
   * - VSS
     - supply
     - ground
   * - VDDS
     - supply
     - 1.2 V boosted gate supply, regulated inside, brought out for decoupling and for a shared pump
   * - INP, INN
     - input
     - differential input at a 0.2 V common mode, full scale 2 x VDDA x 16/57.6
   * - VREF
     - input
     - 0.6 V from the chip's reference, for the VDDS regulator; must stay valid through
       power-down, and at power-on must have been at 0.6 V for at least 1 us before PD is
       released
   * - IBIAS
     - input
     - 10 uA into the pin from the chip's reference; must stay valid through power-down,
       where PD opens the pin and only the open switch's leakage flows
   * - CLK
     - input
     - 200 MHz, eight periods a conversion
   * - PD
     - input
     - power-down, high active, logic rail; must be high while the supplies ramp, because
       the logic has no power-on reset
   * - DOUT[4:0]
     - output
     - offset-binary code, valid while DVALID is high
   * - DVALID
     - output
     - high for one clock period after each conversion

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - VDDA
     - 0.85 V
     - 0.9 V
     - 0.95 V
   * - VDDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - CLK
     -
     - 200 MHz
     -
   * - Input common mode
     -
     - 0.2 V
     -
   * - VREF
     -
     - 0.6 V
     -
   * - IBIAS
     -
     - 10 uA
     -

The three corners of every figure below are tt (0.9 V, 1.2 V, 27 C), ss_cold (ss devices
and worst-case passives, 0.85 V, 1.08 V, -20 C) and ff_hot (ff devices and best-case
passives, 0.95 V, 1.32 V, 85 C).

Performance
-----------

The power rows are specified at the typical corner, and the logic's rows are timed by its
flow at the library's own slow and fast corners, so they have one figure each. The
comparator offset is the locked row's sigma at tt and an own row's at ss_cold and ff_hot.
The crossed-rail rows keep each corner's process, passives and temperature and set VDDA and
VDDD to opposite ends of their ranges. The comparator's headroom rows, crossed rails
included, are under Headroom, and the drawn blocks' own rows are in the layout note.

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 9 9 9 9

   * - Figure
     - Kind
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - model.sndr_db, -0.5 dBFS at 12.08 MHz, 4,096 samples
     - model
     - at least 28 dB
     - 30.94
     - 31.33
     - 31.43
     - met
   * - model.sndr_db, stretch
     - model
     - at least 29.5 dB
     - 30.94
     - 31.33
     - 31.43
     - met
   * - converter.model_gap_db, 32 samples at 11.72 MHz
     - model and extracted
     - at most 1.5 dB
     - 0.254
     - 0.018
     - 1.374
     - met
   * - converter.wake_code_error_lsb, first code after each release
     - model and extracted
     - at most 1 LSB
     - 0
     - 0
     - 0
     - met
   * - converter.code_error_lsb, VDDD-first ramp and discharged releases
     - extracted
     - at most 1 LSB
     - 1
     - 1
     - 1
     - met
   * - converter.wake_ns, worst of the same releases
     - extracted
     - at most 1000 ns
     - 212.9
     - 298.1
     - 177.8
     - met
   * - converter.wake_ns, stretch
     - extracted
     - at most 300 ns
     - 212.9
     - 298.1
     - 177.8
     - met
   * - converter.vdds_min_v while converting
     - extracted
     - at least 1.12 V
     - 1.1819
     - 1.1816
     - 1.1762
     - met
   * - converter.vdds_max_v while converting
     - extracted
     - at most 1.26 V
     - 1.2250
     - 1.2101
     - 1.2214
     - met
   * - wake.code_error_lsb, VDDA-first ramp, charged and part-way releases (own row)
     - extracted
     - at most 1 LSB
     - 1
     - 1
     - 1
     - met
   * - wake.wake_ns, the same releases (own row)
     - extracted
     - at most 1000 ns
     - 202.9
     - 288.1
     - 167.8
     - met
   * - wake.vdds_min_v / vdds_max_v (own rows)
     - extracted
     - 1.12 to 1.26 V
     - 1.1821 / 1.2274
     - 1.1836 / 1.2079
     - 1.1774 / 1.2268
     - met
   * - sampler.thd_dbc, VDDS from the pump
     - extracted
     - at most -40 dBc
     - -73.29
     - -66.96
     - -69.73
     - met
   * - comparator.resolve_ns, the first two comparisons after the bias returns included
     - schematic, decision shifter extracted
     - at most 2 ns
     - 0.739
     - 1.418
     - 0.490
     - met
   * - comparator.resolve_ns, VDDA 0.85 V with VDDD 1.32 V / 0.95 V with 1.08 V (own rows)
     - schematic, decision shifter extracted
     - at most 2 ns
     - 0.688 / 0.882
     - 0.922 / 1.265
     - 0.537 / 0.675
     - met
   * - comparator_offset.offset_mv, sigma of 30 seeds (tt locked, ss_cold and ff_hot own row)
     - schematic
     - at most 5 mV
     - 2.05
     - 1.78
     - 2.80
     - met
   * - comparator.headroom_pre_msb_mv (own row; crossed rails 116.3 mV at worst)
     - schematic
     - at least 50 mV
     - 264.4
     - 116.3
     - 430.4
     - met
   * - comparator.headroom_pre_lsb_mv at 0.2 V - 0.153 VDDA (own row; crossed 209.5 mV at worst)
     - schematic
     - at least 50 mV
     - 356.7
     - 203.3
     - 522.0
     - met
   * - comparator.headroom_latch_mv (own row; crossed 334.9 mV at worst)
     - schematic
     - at least 50 mV
     - 386.1
     - 343.5
     - 455.9
     - met
   * - dac.dnl_lsb / inl_lsb, worst of 30 seeds (own rows)
     - schematic, switches extracted
     - at most 0.5 LSB
     - 0.056 / 0.055
     - 0.062 / 0.061
     - 0.049 / 0.051
     - met
   * - regulator.vdds_peak_v with the boost's last step, worst of 30 seeds (own row)
     - schematic
     - at most 1.26 V
     - 1.2384
     - 1.2369
     - 1.2442
     - met
   * - regulator.vdds_trough_v, worst of 30 seeds (own row)
     - schematic
     - at least 1.12 V
     - 1.1603
     - 1.1604
     - 1.1542
     - met
   * - first_conversion.broken_conversions, VDDS 0.5 and 20 mV above the trip point just before the start (own row)
     - logic as kit cells, regulator schematic
     - 0
     - 0
     - 0
     - 0
     - met
   * - vdds_block.pump_stress_v, every pump device, whole run (own row)
     - pump extracted
     - at most 1.2 V
     - 1.155
     - 1.046
     - 1.202
     - missed at ff_hot (open)
   * - vdds_block.pump_junction_forward_converting_v (own row)
     - pump extracted
     - at most 0.3 V
     - 0.150
     - 0.148
     - 0.145
     - met
   * - vdds_block.pump_junction_forward_v, whole run (own row)
     - pump extracted
     - at most 0.3 V
     - 0.181
     - 0.254
     - 0.157
     - met
   * - power.power_uw, converting
     - extracted
     - at most 600 uW
     - 322.4
     -
     -
     - met
   * - power.power_uw, goal (own stretch row)
     - extracted
     - at most 250 uW
     - 322.4
     -
     -
     - missed
   * - powerdown.current_ua at 0.95 V, 1.32 V and 85 C, reference live
     - extracted
     - at most 5 uA
     - 0.252
     -
     -
     - met
   * - logic.failures, logic.reset_unknowns, around the model at tt
     - RTL and gate netlist
     - 0
     - 0, 0
     -
     -
     - met
   * - flow.setup_slack_ns (slow Liberty) / hold_slack_ns (fast Liberty), 5% derate
     - routed
     - at least 0 ns
     - 0.121 / 0.081
     -
     -
     - met
   * - flow.route_violations
     - routed
     - 0
     - 0
     -
     -
     - met

Every whole-channel run starts with VDDA and VDDD at 0 V and ramps them up one after the
other, with PD held high until both are up. The converter bench ramps VDDD first and the
wake bench VDDA first, so both orders are judged at every corner.

The converter and model benches also measure the DAC as the running channel uses it, from
the top plates at every comparison of their transfer run (see Model). Each transition level
that the conversions reach is compared with the nominal steps of 8, 4, 2 and 1 LSB, with the
LSB taken as VDDA/57.6. The converter bench runs without mismatch and the model bench with
the kit's mismatch sections at its fixed seed.

.. list-table::
   :header-rows: 1

   * - Running channel's DAC
     - Bench
     - tt
     - ss_cold
     - ff_hot
   * - Transition levels reached, of 30
     - converter / model
     - 25 / 26
     - 21 / 22
     - 24 / 24
   * - Largest transition error (LSB)
     - converter / model
     - 0.1618 / 0.2479
     - 0.4433 / 0.5129
     - 0.2983 / 0.2393
   * - Largest error with the levels' gain taken out, INL (LSB)
     - converter / model
     - 0.1525 / 0.1777
     - 0.2135 / 0.2185
     - 0.0925 / 0.0964
   * - Gain of the levels
     - converter / model
     - 1.0012 / 1.0088
     - 1.0227 / 1.0286
     - 0.9819 / 0.9863
   * - Plates' common mode at the LSB comparison, mean (V)
     - converter / model
     - 0.0623 / 0.0625
     - 0.0713 / 0.0713
     - 0.0518 / 0.0518

At the LSB comparison the plates sit 0.152 to 0.154 VDDA below the 0.2 V input common mode,
so the comparator decks and the model take the LSB common mode as 0.2 V - 0.153 VDDA.

Full scale
----------

The figures of this section come from the CI run of 8f239fc, before the power and wake-up
work; they were not read again from the CI run above.

The DAC's references are VDDA and VSS, so the full scale follows VDDA. Nominally it is
2 x VDDA x 16/57.6 (0.5 Vpp differential at 0.9 V), and the benches drive their tone at
-0.5 dBFS of that figure at their corner. The measured full scale below is 32 LSB, with the
LSB taken as VDDA times the mean of the model's unit steps at the corner (the DAC run's
weights at the running channel's scale, with the model's own mismatch draw).

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDA
     - Nominal full scale
     - Measured LSB
     - Measured full scale
   * - ss_cold
     - 0.85 V
     - 472 mVpp
     - 14.59 mV
     - 467 mVpp
   * - tt
     - 0.9 V
     - 500 mVpp
     - 15.26 mV
     - 488 mVpp
   * - ff_hot
     - 0.95 V
     - 528 mVpp
     - 15.99 mV
     - 512 mVpp

The measured full scale is 1 to 3 % below the nominal one, as if each top plate carried
about 59.0 units of capacitance at tt in place of the plan's 57.6. A pure gain error costs
no SNDR.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Drawn as
     - Area (um2)
   * - lapwing_pump
     - hand-drawn, klayout.db
     - 10806.8
   * - lapwing_shifter_up
     - hand-drawn
     - 41.26
   * - lapwing_driver
     - hand-drawn
     - 14.33
   * - lapwing_sampler
     - hand-drawn
     - 57.89
   * - lapwing_shifter_dec
     - hand-drawn
     - 53.21
   * - Drawn core
     -
     - 10974
   * - lapwing_sar (logic)
     - stock OpenROAD flow, 167 cells
     - 3210 of cells in a 7720 core (die 15,429)
   * - lapwing_dac, lapwing_comparator, lapwing_regulator
     - not drawn
     -

Areas of the drawn blocks are their bounding boxes. The logic's figures are those of the
flow bench in the CI run. The DAC, the comparator and the regulator are not drawn, so the
channel's whole area is not known yet.

Power
-----

At tt, converting, the power bench reads 322.4 uW over both rails and the bias (limit
600 uW, own stretch goal 250 uW), with the logic as the kit's cells at transistor level.
Each block's supply pins, and the logic's, go through meters of their own in the bench's
copy of the channel, and the comparator's VDDD current is split at its latch filter. The
figures are averages over two whole conversions.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (uW)
     - Supply
   * - Logic with its output cells
     - 159.5
     - VDDD
   * - Preamplifier with its bias mirror and enable (on 30 of the 40 ns)
     - 111.9
     - VDDD through its filter
   * - StrongARM and SR latch
     - 16.6
     - VDDD through its filter, VDDA
   * - Regulator (its divider is on VDDS)
     - 10.9
     - VDDD
   * - Bias, 9.5 uA into IBIAS, counted at VDDA
     - 8.5
     - IBIAS
   * - Pump, with every load on VDDS
     - 8.0
     - VDDA
   * - Decision shifter
     - 3.8
     - VDDA, VDDD
   * - DAC references
     - 3.1
     - VDDA
   * - Gate shifter
     - 0.1
     - VDDD
   * - Decoupling and rounding
     - -0.1
     -
   * - Total
     - 322.4
     -

On VDDS the pump carries the regulator's divider (1.93 uA), the gate shifter
(0.57 uA) and the switch driver (0.79 uA). Against the plan's budget of 404 uW the logic
takes less than its 250 uW and the preamplifier more than its 90 uW, because its tail runs
from the 1.2 V logic rail. Before the power work the channel took 382.1 uW (CI run of
8f239fc).

In power-down at typical process, 0.95 V, 1.32 V and 85 C the channel draws 0.252 uA
(limit 5 uA) with CLK running. The chip's reference stays on through power-down and PD
opens the IBIAS pin, so of that figure only about 1.6 nA, the opened pin's leakage, flows
from IBIAS. The power bench was not run at ss_cold or ff_hot on the drawn core.

Headroom
--------

The comparator bench gives the headroom of each input pair and its tail,
VDDP - (V_CM + V_SG + V_SW + V_SD,sat,tail) for the preamplifier, with VDDP its filtered VDDD
and V_SW the drop of the tail's enable switch, and
the same on its own filtered rail for the latch. The plan asks for at least 50 mV at every
corner. The LSB common mode is 0.2 V - 0.153 VDDA (62, 70 and 55 mV at tt, ss_cold and
ff_hot), where the running channel's plates sit at the LSB comparison. Every row is an own
row, run at the corner's own supplies and with the two rails crossed.

.. list-table::
   :header-rows: 1

   * - Headroom (mV)
     - VDDA / VDDD
     - tt
     - ss_cold
     - ff_hot
   * - Preamplifier at the MSB common mode (0.2 V)
     - corner's own
     - 264.4
     - 116.3
     - 430.4
   * -
     - 0.85 V / 1.32 V
     - 370.7
     - 323.4
     - 430.4
   * -
     - 0.95 V / 1.08 V
     - 159.2
     - 116.3
     - 215.1
   * - Preamplifier at the LSB common mode (0.2 V - 0.153 VDDA)
     - corner's own
     - 356.7
     - 203.3
     - 522.0
   * -
     - 0.85 V / 1.32 V
     - 455.5
     - 402.4
     - 515.5
   * -
     - 0.95 V / 1.08 V
     - 259.0
     - 209.5
     - 315.5
   * - Latch at the preamplifier's output common mode
     - corner's own
     - 386.1
     - 343.5
     - 455.9
   * -
     - 0.85 V / 1.32 V
     - 437.6
     - 441.1
     - 455.5
   * -
     - 0.95 V / 1.08 V
     - 334.9
     - 343.4
     - 343.0

Because both pairs run from VDDD, their headroom follows VDDD rather than VDDA and is least
with VDDD at 1.08 V.

Logic timing
------------

``flow/run.sh`` puts ``rtl/lapwing_sar.sv`` through the kit's stock OpenROAD flow, with
``flow/lapwing_sar.sdc`` and a one-level clock tree that keeps the DAC registers within
1.1 ns of the clock. Setup is timed with the slow Liberty (1.08 V, 125 C) and hold with the
fast one (1.32 V, -40 C), each with a 5% derate. DECISION is an input that arrives after
the falling edge by 0.55 ns for the comparator clock gate and output cell plus the
comparator's resolve time at ss_cold, which runs to the decision shifter's output, and
COMP_CLK is held to the same 0.55 ns, so the two checks share the half-period's spare time.
REG_CLK is held to 0.55 ns the same way. The flow script simulates the comparator bench for
the resolve time before each run. In the CI run the arrival was 1.968 ns. VDDS_HIGH is
counted 0.55 + 1.5 ns after the falling edge, a little more than the regulator's decision at
20 mV of overdrive at ss_cold (1.38 ns in the first_conversion bench). No arrival bounds a
StrongARM's decision, so VDDS_HIGH goes only to its synchroniser and to the pump phase
register, and that figure only keeps their two D paths short.
Each analog output carries its load behind its output cell (sg13g2_buf_4 for COMP_CLK,
sg13g2_buf_2 for SAMPLE, DP, DN and REG_CLK, sg13g2_buf_1 for the pump phases, BOOST and
PREAMP_ON). After the clock tree ``flow/hold_delays.tcl`` pads the D pins of the registers
and the enables of the clock gates to 0.3 ns of hold at the fast corner.

.. list-table::
   :header-rows: 1

   * - Path
     - Check
     - Worst slack (ns)
   * - Whole block (the DAC registers' outputs within their 1.1 ns)
     - setup, slow
     - 0.121
   * - Whole block (REG_CLK, its gate's own delay)
     - hold, fast
     - 0.081
   * - CLK to COMP_CLK within the 0.55 ns that DECISION counts
     - setup, slow
     - 0.179
   * - DECISION to the DP registers
     - setup, slow
     - 0.607
   * - DECISION through the inverter to the DN registers
     - setup, slow
     - 0.546
   * - DECISION to the DP registers
     - hold, fast
     - 2.414
   * - DECISION through the inverter to the DN registers
     - hold, fast
     - 2.435
   * - Clear of DP through its reset pin into the output register at the k = 7 edge
     - hold, fast
     - 0.618
   * - VDDS_HIGH to its synchroniser and the pump phase register (two paths)
     - setup, slow
     - 0.209

The aim of 0.25 ns of setup and hold on every path is met by DECISION's paths and by every
register and clock-gate hold but two, which are at least 0.29 ns after the hold delays
(the routed block of the CI run, timed again with every endpoint listed). The pump phase
register's own hold is 0.18 ns, because VDDS_HIGH's 2.05 ns leaves no room for a delay cell
at its D pin, and the release's removal check at the synchroniser's second register is
0.21 ns. The aim is also missed by COMP_CLK's setup, whose gate the placement put about
4 fF of wire further from its output cell once the synchroniser's two registers were added
(0.241 ns before), by the DAC registers' outputs, whose 1.1 ns comes from the array's
settling budget, and by the analog clocks' hold, which is their gates' own delay after the
same edge; see the design failures.

DP and DN of one bit are two registers, with an inverter ahead of DN. Because DECISION
settles at least 0.546 ns before the capture edge and holds at least 2.414 ns after it at
the library's corners, both registers take the same decision and DP and DN can never be set
together. The routed block has no routing violation.

Model
-----

The model is a real-number SystemVerilog front end around ``rtl/lapwing_sar.sv`` itself. At
the falling edge of SAMPLE it holds

    held = a0 + a1 x + a2 x^2 + a3 x^3 + (VDDS - VDDS0)(b0 + b1 x)

of the differential input x. The DAC takes its steps MSB first. Each step is
VDDA x w x (1 + g |r|/2), with w the capacitor's measured weight and r the residue before
the step, because the plate that a step pulls down starts |r|/2 above the common mode,
where the switch junctions and the preamplifier gates load it less. The comparator decides
r + n > offset, with the offset interpolated in the plates' common mode between its two
measured points, and n a seeded normal draw of the comparator's input-referred noise.

The model bench (``benches/model.py``) characterises each corner with the kit's mismatch
sections at a fixed seed:

- comparator offset from the offset deck at 0.2 V and at the LSB common mode,
  0.2 V - 0.153 VDDA;
- comparator input-referred noise from ``.noise`` of the preamplifier, an estimate, since
  ngspice has no periodic noise analysis and its devices are silent in a transient;
- the DAC's weights from the DAC deck near balance;
- the sampler's transfer and VDDS from a run of the whole channel with VDDS from the pump,
  in which VREF steps up by 30 mV after 500 ns to give a second set point. The same run gives
  the DAC's scale and step growth while the channel converts, the running channel's
  transition levels (under Performance), and the held samples' lag.

It then converts 4,096 samples of 12.08 MHz (1,979 cycles) at -0.5 dBFS with the noise on.
The converter bench characterises its corner the same way, without mismatch as its own
transistors run, and feeds the model the very inputs and VDDS at the very sampling instants
of its transistor conversions, with the noise off.

The parameters below come from the CI run of 8f239fc, before the power and wake-up work;
they were not read again from the CI run above.

.. list-table::
   :header-rows: 1

   * - Parameter (model bench)
     - tt
     - ss_cold
     - ff_hot
   * - Sampler gain a1
     - 0.9967
     - 0.9979
     - 0.9981
   * - Sampler a3 (1/V^2)
     - 0.014
     - 0.031
     - -0.001
   * - Sampler b1 (1/V)
     - -0.038
     - -0.047
     - -0.018
   * - Held samples' lag (ns), not in the model
     - 0.159
     - 0.191
     - 0.138
   * - VDDS while converting (V)
     - 1.1813 to 1.2007
     - 1.1847 to 1.1964
     - 1.1753 to 1.2002
   * - DAC MSB weight, P / N (share of VDDA)
     - 0.1357 / 0.1354
     - 0.1373 / 0.1370
     - 0.1347 / 0.1343
   * - DAC scale in the running channel
     - 0.9900
     - 0.9872
     - 0.9921
   * - DAC step growth g (1/V)
     - 0.31
     - 0.40
     - 0.17
   * - Comparator LSB common mode, comparator_cm_lsb_v (V)
     - 0.0623
     - 0.0700
     - 0.0547
   * - Comparator offset at 0.2 V (mV)
     - 2.288
     - 2.512
     - 2.151
   * - Comparator offset at the LSB common mode (mV)
     - 2.388
     - 2.524
     - 2.608
   * - Comparator noise, .noise estimate (mV rms)
     - 0.260
     - 0.239
     - 0.293
   * - SNDR (dB)
     - 31.11
     - 31.05
     - 31.47

The fixed seed is the first of the offset row's 30 seeds, whose offset (2.29 mV at tt)
lies just inside the sigma (2.45 mV at tt). An offset moves only the DC bin, so it costs no
SNDR. The ideal 5-bit SNDR at -0.5 dBFS is about 30.9 dB, and a record of 4,096 samples
reads it within a few tenths of a dB either way.

Plots
-----

.. image:: model_spectrum.png

The model's spectrum at tt (``make sndr``).

.. image:: wake_up.png

VDDS and the first codes after the discharged release, transistors and model, at tt
(``make wake`` on commit 86527e6, then ``make plots``).

.. image:: vdds_ripple.png

VDDS while the channel converts, at tt (same run).

.. image:: sndr_sweeps.png

The model's SNDR against input frequency and amplitude at each corner (``make sweeps``,
see ``sweeps.rst``). The model holds each sample as a function of its input alone, with no
lag, so its SNDR cannot fall with frequency. The transistors' sampled-signal THD is measured
at 11.72 MHz only, at -67.0 dBc or better.

.. image:: logic_layout.png

The routed logic from the stock OpenROAD flow (``make flow`` on commit 86527e6, then
``make plots``).

.. image:: core_layout.png

The drawn core: the pump, and at four times its scale the gate shifter, driver, sampling
switches and decision shifter (``make plots``).

Limits of these figures
-----------------------

- The decision shifter misses its own 0.2 ns row at ss_cold (0.244 ns with the
  comparator's output wires on its inputs) and, at ss_cold too, its crossed row with VDDA at
  0.85 V and VDDD at 1.32 V (0.282 ns). Both are on the pending list. The falling
  half-period still closes at 1.95 ns of 2.5 ns, and with those rails the comparator's
  decision through the shifter resolves in 0.927 ns at ss_cold.
- The wake-up stretch goal of 300 ns is met at every corner, at ss_cold by 1.9 ns. The
  first conversion starts one clock after the synchroniser takes VDDS_HIGH, and the
  VDDD-first power-on release at ss_cold still wakes in 298.1 ns.
- The power goal of 250 uW at tt (an own stretch row) is missed, at 322.4 uW.
- The pump stress row takes every pump device over the whole run and misses at ff_hot
  (1.202 V, on the pending list). The worst voltage
  falls on the output and well switches in the bench's first nanosecond, when the logic
  starts with both PUMP inputs low and VDDS at 0 V, so both output switches are off as the
  first edge boosts a flying node. From the release on every device stays within 1.2 V.
- The logic's setup and hold aim of 0.25 ns is missed by the DAC registers' outputs, the
  analog clocks' hold, COMP_CLK's setup, the pump phase register's own hold and the
  synchroniser's removal check (see Logic timing).
- The first_conversion bench judges the start with the regulator on its schematic and a
  bench source on VDDS, and the pump phase register's capture of a late decision is not
  judged by any bench: it rests on the flow's 2.05 ns for VDDS_HIGH.
- The extraction gives the pump's switched wells no junction to the substrate, so the pump
  junction figures flatter the drawn pump.
- The DAC, the comparator and the regulator are not drawn.
