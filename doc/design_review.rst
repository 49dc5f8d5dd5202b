Design review
=============

The plan was reviewed before any design work, by reading and hand calculation with the
kit's Liberty, model and rule files. A second set of cases was later worked through the
plan in the same way. Each finding below has its failing case, its severity, the fix and
the run that covers it. Nothing was simulated in either review, so a finding stands only
as far as the covering run shows it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One regulator comparison gated two or three pump edges and the sharing ratio was
       0.054, so one edge at ff added 38 mV and VDDS reached 1.27 to 1.30 V.
     - Blocks vdds_max
     - A fresh comparison at the falling edge before every pump edge gates exactly that
       edge. Sharing ratio at most 0.02, set point 1.19 V.
     - converter.vdds_max_v at ff_hot; the logic bench counts comparisons per pump edge
   * - R2
     - With pump edges only in k = 7, 0, 1 during wake-up as well, 60 transfers took about
       900 ns at ss.
     - Blocks wake at ss
     - No conversion runs before the first valid VDDS_HIGH, and the pump is driven on every
       clock edge until then.
     - converter.wake_ns at ss_cold; the logic bench checks pumping on every edge
   * - R3
     - PD asserted during a conversion left the regulator latch at 1. After a long
       power-down the logic read the stale 1 and converted with the switches off.
     - Blocks wake and wake_code
     - PD clears the latch, and the logic ignores VDDS_HIGH until it has registered a
       comparison made after the release. The bench enters power-down from a running
       conversion and discharges VDDS through a switch on its pin.
     - converter wake-up sequence; the logic bench holds VDDS_HIGH at 1 through power-down;
       planted fault drop_r3_guard
   * - R4
     - The 150 kohm divider tap lagged VDDS by 30 to 45 mV during the wake-up burst.
     - Blocks vdds_max after wake-up
     - cap_cmim compensation across each rhigh resistor in the resistor ratio.
     - converter.vdds_max_v, whose window includes the first conversion after wake-up
   * - R5
     - With slow-corner setup, a steering gate before D and the clock gate, the falling
       half-period needed 2.56 ns of 2.5 ns.
     - Blocks function at ss
     - Comparator designed to 1.5 ns at ss, no gate between DECISION and the D pins, the
       flow constrains DECISION and the analog outputs, and the transistor benches carry
       clock-to-output delays.
     - comparator.resolve_ns at ss_cold, converter.code_error_lsb at ss_cold; flow bench
       setup_slack_ns (0.040 ns, DECISION to DN 0.726 ns)
   * - R6
     - The slow clock-to-output of 0.45 to 0.53 ns left the 8-unit step at 0.32 LSB.
     - Costs margin
     - Rising half-period rebudgeted from the slow Liberty, 1.93 ns of 2.5 ns.
     - converter.code_error_lsb at ss_cold; flow bench, every DP and DN output within its
       1.1 ns bound at the slow corner (worst setup slack of the block 0.040 ns)
   * - R7
     - PMOS input pairs at ss and -20 C had 0 to 30 mV left for their tails.
     - Blocks comparator rows at ss
     - Near-threshold pairs of 0.3 to 0.5 um, preamplifier output near 0.18 V, an NMOS
       regulator pair, and a headroom table from the comparator bench.
     - headroom figures printed by the comparator bench at every corner
   * - R8
     - Under d_cosim the logic draws nothing, so the power rows could not see it.
     - Figure not a transistor figure
     - The power and power-down benches run the logic as its synthesised netlist of kit
       cells at transistor level.
     - power.power_uw, powerdown.current_ua
   * - R9
     - rhigh and NMOS pair mismatch gave 29 mV of trip-point error at 3 sigma, against a
       20 mV budget.
     - Costs margin
     - rhigh at least 1 um wide and a pair of at least 8 um2 a device (14 mV at 3 sigma).
     - regulator trip point over 300 seeds in make sweeps (sigma 6.8 mV at tt, 20 mV at
       3 sigma, so the 14 mV plan figure is not met; every seed stays in the window)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After a short power-down VDDS is still charged, so VDDS_HIGH can be valid on the
       third clock and the MSB is compared about 35 ns after release, while 10 uA is still
       recharging the comparator's bias lines.
     - Wrong first code
     - The logic holds off the first conversion for 24 clocks (120 ns) after release as well
       as waiting for a fresh VDDS_HIGH. The converter bench starts with a short power-down
       at a charged VDDS before the long one.
     - converter.code_error_short_lsb (own row wake_charged), converter.wake_ns; the logic
       bench checks the hold-off
   * - S2
     - The sampled-signal bench read the top plates 1 ns after the clock edge, when the
       slow-corner switch gate is still falling, so charge injection and the
       signal-dependent turn-off were left out of the THD.
     - Passes a bad switch
     - The top plates are read 50 ps before the comparator clock rises in k = 2, and the
       bench fails unless the switch gate is then below 5 % of VDDS.
     - sampler.thd_dbc
   * - S3
     - Regulated well below 2 VDDA, the doubler's cross-coupled devices could see up to
       1.66 V at a pump edge at ff.
     - Device stress
     - Phase drivers with 0.3 um channels give 1 ns edges, the precharge gates come from a
       separate boost doubler and the output PMOS gates from a gate-shift pair, so no core
       device spans more than about VDDA. The largest core figure is 1.11 V at ff_hot,
       wake-up included.
     - vdds_block.pump_stress_v (own row pump_stress)
   * - S4
     - The comparator's StrongARM on VDDA must regenerate with only 0.28 V of NMOS
       gate-source voltage at ss and -20 C.
     - Blocks comparator rows at ss
     - Confirmed: the full StrongARM took 6.5 ns at ss_cold. The PMOS cross pair was
       first removed, so the NMOS pair regenerated in strong inversion. Case L2 below later
       restored the full StrongARM on a filtered VDDD, and the latch headroom joined the
       table.
     - comparator.resolve_ns at ss_cold, comparator.headroom_latch_mv (own row
       latch_headroom)

Review of the first landing
---------------------------

The first landing (the whole channel at three corners on schematics) was read as a design
review: its netlists, its benches and the converter bench's waveforms from a CI run on a
fresh clone. Nothing else was simulated for these cases. The covering runs below are the
ones that now show each case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - PD opened the divider at its foot, so the tap floated up to VDDS and the first
       comparisons after a release reported VDDS high. After power-on the channel converted
       with VDDS at 0.985 V (tt), 0.912 V (ss_cold) and 1.087 V (ff_hot).
     - Blocks vdds_min and wake
     - PD opens the divider at its top through a PMOS from VDDS and grounds the top node, so
       the compensated divider puts the tap at its share of VDDS at the instant of release.
       The reference input of the StrongARM sees the same resistance and capacitance as
       the tap, so its kick decays alike after a pause. The converter and wake benches judge
       every converting stretch: power-on from the start-up diode level, a discharged VDDS,
       a 1 us power-down with VDDS charged, and one with VDDS fallen part-way.
     - converter.vdds_min_v, converter.wake_ns and converter.code_error_lsb (power-on and
       discharged releases); own rows wake_function, wake_release, wake_vdds_min and
       wake_vdds_max (power-on, charged and part-way releases)
   * - L2
     - The latch had no PMOS cross pair, so its losing side carried current until reset
       (150 uA clocked against 104 uA static at tt).
     - Not the specified topology
     - A full StrongARM (both cross pairs and four reset switches) on a filtered VDDD, where
       its pairs have the gate drive that VDDA lacks at ss and -20 C. It resolves 1 mV in
       1.365 ns at ss_cold and draws 0.23 uA once decided.
     - comparator.resolve_ns at every corner (row comparator_resolve)
   * - L3
     - The preamplifier tail had 10.8 mV of headroom at the MSB common mode at ss_cold, so
       its current, gain and offset followed the top-plate common mode. The offset at the
       extreme corners was known from four seeds only.
     - Blocks a headroom row, costs offset margin
     - The bias and the preamplifier tail moved to VDDD behind a local rppd and cap_cmim
       filter, and the loads went to 5 kohm. Headroom is 130 mV at ss_cold.
     - own rows preamp_headroom_msb and preamp_headroom_lsb; comparator_offset with 30
       seeds at ss_cold and ff_hot (own row comparator_offset_extremes)
   * - L4
     - No figure showed how far a pump junction is forward biased. The flying nodes rise
       above the output switches' wells at VDDS during a transfer.
     - Substrate injection, unwatched
     - The vdds_block bench prints the largest forward bias of every pump drain and source
       junction over the wake-up and while converting. It read 0.39 V at tt, so the pump
       was mended: input inverters on the opposite phase start each bottom plate after its
       switch gate, the output switches sit in wells switched to the higher of their flying
       node and VDDS, the kick NMOS is narrower and the gate clamps are PMOS. It now reads
       0.13 to 0.14 V while converting and 0.29 to 0.31 V over the wake-up.
     - vdds_block.pump_junction_forward_converting_v (own row pump_junction, at most 0.3 V)
   * - L5
     - The vdds_block bench ran its own XSPICE copy of the control logic, without the
       hold-off or the fresh-comparison guard.
     - Figure measured on the wrong logic
     - The bench runs rtl/lapwing_sar.sv through d_cosim, as every other channel bench does.
     - vdds_block (own rows pump_stress and pump_junction)
   * - L6
     - The converter bench's wake-up time could end in an IndexError, it searched the same
       edges twice and saved unused vectors.
     - Bench robustness
     - The judging of a converting stretch moved to lapwing/stretch.py with unit tests. A
       stretch with too few conversions, no tracking edge or VDDS outside its window at the
       last code ends the bench with a clear message. Edges are found once a record.
     - tests/test_stretch.py; converter and wake benches
   * - L7
     - In power-down the comparator shorted the IBIAS diode, so the 10 uA of the chip's
       reference still flowed. Counted as the power bench counts it, the power-down current
       was 10.2 uA.
     - Blocks powerdown
     - The benches' bias source powers down with PD, as the chip's reference does, and both
       power benches read the bias current from the source and count it at VDDA.
     - powerdown.current_ua and power.power_uw (both print bias_ua)
   * - L8
     - The d_cosim wrapper gave every output the typical clock-to-output delay and no clock
       gate delay at every corner. The comparator bench stepped its input 0.2 ns into the
       reset half-period.
     - Optimistic timing at ss
     - The wrapper's output delays are the synthesised path's (clock gate, capture gate, flop
       or reset, output gate) from the slow, typical or fast Liberty, picked by the corner's
       logic rail. The comparator bench steps its input when the DAC moves at that corner.
     - converter.code_error_lsb and sampler.thd_dbc at ss_cold; comparator.resolve_ns
   * - L9
     - The power bench averaged over a fixed window and never checked that the channel
       converted in it.
     - A dead channel could pass
     - The window runs from the first to the third DVALID edge, so it holds exactly two whole
       conversions, and the run stops there. A channel that never converts leaves the
       window's measures empty, which fails the row.
     - power.power_uw (prints window_ns and first_valid_ns)
