lapwing-sar datasheet
=====================

lapwing-sar is one channel of a time-interleaved 5-bit, 25 MS/s SAR ADC on IHP SG13G2, for
the baseband of a duty-cycled impulse-radio UWB receiver. It samples a 0.5 Vpp differential
input at a 0.2 V common mode on the top plates of a binary cap_cmim DAC, through NMOS
switches whose gates swing to VDDS. VDDS is a 1.2 V rail that the channel's own charge pump
holds in a window of 1.12 to 1.26 V, because sg13_lv thresholds are too high for the 0.85 V
core or the 1.08 V logic rail to give the switches a constant overdrive. A conversion takes
eight periods of a 200 MHz clock, and the channel wakes from power-down in under 1 us.

Every figure below comes from ``.ci/run`` on a fresh clone of commit 82e2496 on 2026-12-20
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
       power-down
   * - IBIAS
     - input
     - 10 uA into the pin from the chip's reference; must stay valid through power-down,
       where PD opens the pin and the channel draws nothing from it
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
The drawn blocks' own rows are in the layout note.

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
   * - SNDR at -0.5 dBFS, 12.08 MHz, 4,096 samples
     - model
     - at least 28 dB (stretch 29.5)
     - 30.78
     - 31.33
     - 31.44
     - met, stretch met
   * - Model against transistors, 32 samples at 11.72 MHz
     - model and extracted
     - at most 1.5 dB
     - 0.053
     - 0.851
     - 0.031
     - met
   * - Largest code error, power-on and discharged releases
     - extracted
     - at most 1 LSB
     - 1
     - 1
     - 1
     - met
   * - Wake-up from a discharged VDDS to VDDS in its window and the first code
     - extracted
     - at most 1000 ns (stretch 300)
     - 362.9
     - 443.1
     - 282.8
     - met, stretch met at ff_hot only
   * - First code after each release against the model
     - extracted and model
     - at most 1 LSB
     - 0
     - 0
     - 0
     - met
   * - VDDS while converting, lowest
     - extracted
     - at least 1.12 V
     - 1.1812
     - 1.1831
     - 1.1771
     - met
   * - VDDS while converting, highest
     - extracted
     - at most 1.26 V
     - 1.2062
     - 1.1979
     - 1.2067
     - met
   * - Sampled-signal THD at 11.72 MHz, VDDS from the pump
     - extracted
     - at most -40 dBc
     - -68.45
     - -64.85
     - -69.00
     - met
   * - Comparator offset, sigma of 30 seeds
     - schematic
     - at most 5 mV
     - 1.98
     - 1.80
     - 2.78
     - met
   * - Comparator resolves 1 mV after its clock edge, with wire loads (``signoff sim`` on
       2dbef6b)
     - schematic, decision shifter extracted
     - at most 2 ns
     - 0.743
     - 1.427
     - 0.489
     - met
   * - Power over both rails and the bias, converting
     - extracted
     - at most 600 uW
     - 379.3
     -
     -
     - met
   * - Power-down current at 0.95 V, 1.32 V and 85 C (typical process)
     - extracted
     - at most 5 uA
     - 0.221
     -
     -
     - met
   * - Wake-up over power-on, a charged and a part-way power-down (own row)
     - extracted
     - at most 1000 ns
     - 282.9
     - 323.1
     - 242.8
     - met
   * - DAC DNL / INL, worst of 30 seeds (own rows)
     - schematic, switches extracted
     - at most 0.5 LSB
     - 0.053 / 0.054
     - 0.059 / 0.058
     - 0.045 / 0.048
     - met
   * - Regulator trip point plus one pump step, worst of 30 seeds (own row)
     - schematic
     - at most 1.26 V
     - 1.2154
     - 1.2147
     - 1.2253
     - met
   * - Regulator trip point less one conversion's droop, worst of 30 seeds (own row)
     - schematic
     - at least 1.12 V
     - 1.1593
     - 1.1616
     - 1.1502
     - met
   * - Pump core gate stress, wake-up included (own row)
     - extracted pump
     - at most 1.2 V
     - 0.949
     - 0.914
     - 0.952
     - met
   * - Pump junction forward bias while converting (own row)
     - extracted pump
     - at most 0.3 V
     - 0.114
     - 0.132
     - 0.102
     - met
   * - Logic bench failures and unknown outputs after reset
     - RTL and gate netlist around the model
     - 0
     - 0, 0
     -
     -
     - met
   * - Worst setup slack (slow Liberty) and hold slack (fast Liberty), 5% derate (flow
       bench on 2dbef6b)
     - routed
     - at least 0 ns
     - 0.026 / 0.080
     -
     -
     - met
   * - Routing violations
     - routed
     - 0
     - 0
     -
     -
     - met

Full scale
----------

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
     - 14.65 mV
     - 469 mVpp
   * - tt
     - 0.9 V
     - 500 mVpp
     - 15.32 mV
     - 490 mVpp
   * - ff_hot
     - 0.95 V
     - 528 mVpp
     - 16.05 mV
     - 514 mVpp

The measured full scale is 1 to 3 % below the nominal one, as if each top plate carried
about 58.7 units of capacitance at tt in place of the plan's 57.6. A pure gain error costs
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
     - 9662.5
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
     - 9829
   * - lapwing_sar (logic)
     - stock OpenROAD flow, 123 cells
     - 2540 of cells in a 7105 core (die 14,573)
   * - lapwing_dac, lapwing_comparator, lapwing_regulator
     - not drawn
     -

Areas of the drawn blocks are their bounding boxes. The logic's figures are those of the
flow bench in the CI run. The DAC, the comparator and the regulator are not drawn, so the
channel's whole area is not known yet.

Power
-----

At tt, converting, the power bench reads 379.3 uW over both rails and the bias (limit
600 uW), with the logic as the kit's cells at transistor level.

.. list-table::
   :header-rows: 1

   * - Supply
     - Power (uW)
     - Draws it
   * - VDDD
     - 362.2
     - logic with its output cells, comparator preamplifier and latch on their filtered
       VDDD, regulator
   * - VDDA
     - 8.1
     - DAC references, pump, SR latch and decision shifter
   * - IBIAS
     - 9.0
     - 10 uA at VDDA, counted as the chip's reference would draw it
   * - Total
     - 379.3
     -

In power-down at typical process, 0.95 V, 1.32 V and 85 C the channel draws 0.221 uA
(limit 5 uA) with CLK running. The power bench was not run at ss_cold or ff_hot on the
drawn core.

Headroom
--------

The comparator bench gives the headroom of each input pair and its tail,
VDDA - (V_CM + V_SG + V_SD,tail) for the preamplifier and the same on its filtered rail for
the latch. The plan asks for at least 50 mV at every corner.

.. list-table::
   :header-rows: 1

   * - Headroom (mV)
     - tt
     - ss_cold
     - ff_hot
   * - Preamplifier at the MSB common mode (0.2 V)
     - 282.6
     - 130.4
     - 453.1
   * - Preamplifier at the LSB common mode (0.083 V)
     - 390.8
     - 237.0
     - 559.3
   * - Latch at the preamplifier's output common mode
     - 376.8
     - 341.4
     - 445.3

Logic timing
------------

``flow/run.sh`` puts ``rtl/lapwing_sar.sv`` through the kit's stock OpenROAD flow, with
``flow/lapwing_sar.sdc`` and a one-level clock tree that keeps the DAC registers within
1.1 ns of the clock. Setup is timed with the slow Liberty (1.08 V, 125 C) and hold with the
fast one (1.32 V, -40 C), each with a 5% derate. DECISION is an input that arrives after
the falling edge by 0.3 ns for the comparator clock gate and output cell plus the
comparator's resolve time at ss_cold, which runs to the decision shifter's output. The flow
script simulates the comparator bench for it before each run. In the flow bench on 2dbef6b
the resolve time was 1.427 ns and the arrival 1.727 ns. Every analog output carries its load
behind a kit sg13g2_buf_2. The slacks below are from that run.

.. list-table::
   :header-rows: 1

   * - Path
     - Check
     - Worst slack (ns)
   * - Whole block (CLK to COMP_CLK within the 0.3 ns that DECISION counts)
     - setup, slow
     - 0.026
   * - Whole block (REG_CLK output)
     - hold, fast
     - 0.080
   * - DECISION to the DP registers
     - setup, slow
     - 0.880
   * - DECISION through the inverter to the DN registers
     - setup, slow
     - 0.786
   * - DECISION to the DP registers
     - hold, fast
     - 2.405
   * - DECISION through the inverter to the DN registers
     - hold, fast
     - 2.435
   * - Clear of DP through its reset pin into the output register at the k = 7 edge
     - hold, fast
     - 0.375

DP and DN of one bit are two registers, with an inverter ahead of DN. Because DECISION
settles at least 0.78 ns before the capture edge and holds at least 2.4 ns after it at the
library's corners, both registers take the same decision and DP and DN can never be set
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

- comparator offset at 0.2 V and 0.083 V common mode from the offset deck;
- comparator input-referred noise from ``.noise`` of the preamplifier, an estimate, since
  ngspice has no periodic noise analysis and its devices are silent in a transient;
- the DAC's weights from the DAC deck near balance;
- the sampler's transfer and VDDS from a run of the whole channel with VDDS from the pump,
  in which VREF steps up by 30 mV after 500 ns to give a second set point. The same run gives
  the DAC's scale and step growth while the channel converts, and the held samples' lag.

It then converts 4,096 samples of 12.08 MHz (1,979 cycles) at -0.5 dBFS with the noise on.
The converter bench characterises its corner the same way, without mismatch as its own
transistors run, and feeds the model the very inputs and VDDS at the very sampling instants
of its transistor conversions, with the noise off.

.. list-table::
   :header-rows: 1

   * - Parameter (model bench)
     - tt
     - ss_cold
     - ff_hot
   * - Sampler gain a1
     - 0.9966
     - 0.9973
     - 0.9984
   * - Sampler a3 (1/V^2)
     - 0.017
     - 0.043
     - -0.005
   * - Sampler b1 (1/V)
     - -0.038
     - -0.054
     - -0.017
   * - Held samples' lag (ns), not in the model
     - 0.156
     - 0.189
     - 0.134
   * - VDDS while converting (V)
     - 1.1816 to 1.1946
     - 1.1751 to 1.1900
     - 1.1739 to 1.1981
   * - DAC MSB weight, P / N (share of VDDA)
     - 0.1363 / 0.1359
     - 0.1381 / 0.1375
     - 0.1352 / 0.1348
   * - DAC scale in the running channel
     - 0.9949
     - 0.9921
     - 0.9966
   * - DAC step growth g (1/V)
     - 0.29
     - 0.37
     - 0.14
   * - Comparator offset at 0.2 V (mV)
     - 0.044
     - 0.062
     - 0.156
   * - Comparator noise, .noise estimate (mV rms)
     - 0.266
     - 0.245
     - 0.300
   * - SNDR (dB)
     - 30.78
     - 31.33
     - 31.44

The fixed seed is the first of the offset row's 30 seeds, whose offset happens to lie far
inside the sigma (1.98 mV at tt). An offset moves only the DC bin, so it costs no SNDR. The
ideal 5-bit SNDR at -0.5 dBFS is about 30.9 dB, and a record of 4,096 samples reads it
within a few tenths of a dB either way.

Plots
-----

.. image:: model_spectrum.png

The model's spectrum at tt (``make sndr``).

.. image:: wake_up.png

VDDS and the first codes after the discharged release, transistors and model, at tt
(``make wake``, then ``make plots``).

.. image:: vdds_ripple.png

VDDS while the channel converts, at tt (same run).

.. image:: sndr_sweeps.png

The model's SNDR against input frequency and amplitude at each corner (``make sweeps``,
see ``sweeps.rst``). The model holds each sample as a function of its input alone, with no
lag, so its SNDR cannot fall with frequency. The transistors' sampled-signal THD is measured
at 11.72 MHz only, at -64.9 dBc or better.

.. image:: logic_layout.png

The routed logic from the stock OpenROAD flow, 123 cells in a 120.7 um square die
(``make flow``, then ``make plots``).

.. image:: core_layout.png

The drawn core: the pump, and at four times its scale the gate shifter, driver, sampling
switches and decision shifter (``make plots``).

Limits of these figures
-----------------------

- The decision shifter misses its own 0.2 ns row at ss_cold (0.244 ns with the
  comparator's output wires on its inputs, on the pending list). The falling half-period
  still closes at 1.95 ns of 2.5 ns.
- The wake-up stretch goal of 300 ns is met only at ff_hot.
- The extraction gives the pump's switched wells no junction to the substrate, so the pump
  junction figures flatter the drawn pump.
- The pump stress figure leaves out the gate clamps (1.24 to 1.26 V) and the well switches.
- The DAC, the comparator and the regulator are not drawn.
