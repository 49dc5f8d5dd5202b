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
       power benches read the bias current from the source and count it at VDDA. This bias
       source was later replaced by a reference that stays on (M1 below).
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

Review of the corners, layout and model landings
------------------------------------------------

The landings of the corners, mismatch and layout work and of the model, flow and datasheet
were read as a design review: netlists, benches and the waveforms of a CI run on a fresh
clone of eac0626 (every bench at every corner), with short runs of single blocks and decks
from that run's headers. The covering runs below are the ones that now show each case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Power-down and wake-up assumed opposite things of one reference. The comparator
       shorted IBIAS to VSS in power-down, so with the reference live the power-down deck
       read 10.22 uA. With the reference off in power-down, the regulator's reference input
       (138 kohm, 0.885 pF) recovered so slowly that VDDS_HIGH fired with VDDS at 0.644 V
       and nine sampling edges saw VDDS between 0.849 and 1.107 V (vdds_block, tt).
     - Blocks powerdown, or vdds_min, wake and function
     - The reference stays valid through power-down, a requirement of the pin table,
       because waiting at every release for a restarting reference would cost about 97
       clocks. PD opens the IBIAS pin through a PMOS switch and takes only the mirror's
       gate to VSS. One reference model, live through power-down, with its current
       output's compliance at the reference's own supply, feeds every bench. This
       replaces the bias source of L7, which powered down with PD.
     - powerdown.current_ua with the reference live (prints bias_ua, the opened pin's
       current); every channel bench's releases with the same reference model
   * - M2
     - The pump's stress row took six differences and left out the gate clamps (1.256 V at
       ff_hot), the well switches and the input inverters, whose gates took PUMP_A and
       PUMP_B from the logic rail and overshot it (1.396 V at ff_hot).
     - Passes a bad circuit
     - PUMP_A and PUMP_B enter the pump through NMOS pass devices whose gates sit at
       VDDA, onto nodes that a cross-coupled PMOS pair on VDDA lifts to the rail, so no pump
       device has the logic rail across two terminals. The overshoot is the kit buffer's own
       Miller feed-forward (1.388 V into a bare 7 fF at ff_hot), not supply bounce. The gate
       clamps go from each gate node to the kick node under its capacitor, in a well shared
       with the gate-shift pair and held at the higher of VDDA and VDDS, and carry 0.49 to
       0.57 V. The row takes the gate-source, gate-drain and drain-source voltages of every
       pump device over the whole run with the wake-up. It still reads 1.226 V at ff_hot in
       the bench's first nanosecond, when both output switches are off with VDDS at 0 V as
       the first edge lifts a flying node, and is on the pending list after three recorded
       attempts. The layout note states why the boost nodes' 1.81 V against the substrate
       is allowed.
     - vdds_block.pump_stress_v (own row pump_stress) with one figure for each
       device group
   * - M3
     - The comparator and the regulator carried no wire loads, although the documents said
       that they did. With them, resolve_ns at ss_cold went from 1.269 to 1.426 ns and the
       decision shifter from 0.218 to 0.244 ns, while the flow's SDC copied 1.27 ns.
     - Figures not what they claim
     - Both schematics carry estimated wire loads until they are drawn. The flow simulates
       the comparator bench at ss_cold first and takes DECISION's arrival from its
       resolve time, which already holds the decision shifter (the SDC had added the
       shifter a second time). The decision shifter's own bench carries the comparator's
       5 fF output wires.
     - comparator.resolve_ns at every corner; flow.decision_arrival_ns beside setup and
       hold slack; own row shifter_dec_delay (on the pending list)
   * - M4
     - The offset and headroom rows used 0.083 V as the LSB common mode, while the plates
       sit at 0.052 to 0.071 V at the LSB comparison in the running channel.
     - Figures at the wrong operating point
     - The comparator decks set the LSB common mode to 0.2 V - 0.153 VDDA, the fall that
       the running channel shows at all three corners, and print it. The model reads the
       offset deck's two common modes instead of keeping its own copy.
     - comparator.cm_lsb_mv and comparator_offset.cm_lsb_mv beside the rows; the model and
       converter benches print lsb_cm_min_v, lsb_cm_mean_v and lsb_cm_max_v
   * - M5
     - The DAC rows are measured near balance with the comparator idle, but in the running
       channel at ss_cold the end-point INL was 0.12 LSB and transitions lay up to 0.34 LSB
       from ideal.
     - Figure missing
     - The characterisation reads every transition that the running channel's conversions
       reach from the plates at each comparison, against the signed sum of the nominal
       steps, and prints the worst error and the worst once the levels' gain is taken out.
     - model and converter benches: running_transition_error_lsb, running_inl_lsb,
       running_gain beside dac.dnl_lsb and dac.inl_lsb
   * - M6
     - The two rails were never crossed. At ss with VDDA 0.85 V and VDDD 1.32 V the
       decision shifter read 0.253 ns.
     - Unwatched operating range
     - Own rows cross the rails at every corner on the short benches of the blocks
       between them: VDDA 0.85 V with VDDD 1.32 V and VDDA 0.95 V with VDDD 1.08 V for the
       decision shifter and the comparator, and VDDD against both ends of the VDDS window
       for the gate shifter, which has no VDDA. The decision shifter misses with VDDA low
       and VDDD high at ss_cold and is on the pending list with its uncrossed row.
     - own rows shifter_dec_delay_vdda_low_vddd_high and _vdda_high_vddd_low,
       shifter_up_delay_vddd_high_vdds_low and _vddd_low_vdds_high, and the comparator's
       resolve and headroom rows with the same two suffixes
   * - M7
     - No supply ramp was simulated.
     - Unwatched mode change
     - Every whole-channel run starts with both rails at 0 V. They ramp in 20 ns each,
       10 ns apart, with PD following VDDD as the chip's power-on reset holds it, and PD is
       released 5 ns after the second rail. The converter bench ramps VDDD first and the
       wake bench VDDA first, and both releases are judged like every other release. The
       pin table requires PD to be high while the supplies ramp.
     - converter.code_error_lsb, wake_ns, vdds_min_v and vdds_max_v (release
       ramp_vddd_first); own rows wake_function, wake_release, wake_vdds_min and
       wake_vdds_max (release ramp_vdda_first)
   * - M8
     - pump_junction_forward_v over the wake-up was printed and not judged, and several own
       rows' texts said "(schematic)" of figures made on the extracted core.
     - Figure unjudged, text untrue
     - The junction forward bias over the whole run, the wake-up included, is judged
       by its own row at 0.3 V. The texts of the rows on the extracted core say so.
     - vdds_block.pump_junction_forward_v (own row pump_junction_wake)

Faults met in the power and wake-up changes
-------------------------------------------

The preamplifier's bias gating, the pump's wake-up boost, the logic's clock gating and the
earlier first conversion change the architecture: two new logic outputs (PREAMP_ON and
BOOST), a third flying capacitor and a new start rule. The cases below were met in
simulation while those changes were made (P5 only after them, with the logic at transistor
level), and each is now covered by a run that CI makes. They were not put to reviewers who
had no part in the changes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With the preamplifier's tail switched at its drain, its current overshot by 12% at the
       sampling edge and settled during the conversion. The input pair's gate charge, taken
       at the sampled input, then moved the top plates differentially, and three of the
       converter bench's codes at tt moved by one LSB against the same channel with the
       preamplifier always on.
     - Accuracy, hidden by the 1 LSB limit
     - A 20 fF capacitor from PREAMP_ON to the mirror gate returns the charge that the
       tail's drain takes from it, so the tail is within 1% at the sampling edge. The codes
       then matched the always-on channel's at tt and ss_cold.
     - converter.code_error_lsb and model_gap_db at every corner; the comparator bench's
       first two comparisons after the bias returns (resolve_bias_return_rise_ns and
       _fall_ns, inside resolve_ns)
   * - P2
     - The logic steps the pump on the first edge after release with no comparison behind
       it. With BOOST high from the release, that blind step was a boosted one, up to 37 mV
       at ff_hot, which after a power-down with VDDS near the top of its window (trip point
       plus 25 mV of offset plus one step) could take VDDS to about 1.27 V.
     - Passes a bad circuit at a mismatch corner
     - BOOST is a register set by the first fresh low comparison and cleared by the first
       fresh high one, so the blind step is always a plain one of at most 14 mV.
     - the logic bench's BOOST check; wake.vdds_max_v (charged release) and
       converter.vdds_max_v at every corner
   * - P3
     - The first conversion waited for k = 6, up to seven clocks after VDDS reached its
       window. At ss_cold the power-on release woke in 323.1 ns, one conversion frame after
       the discharged release's 283.1 ns.
     - Stretch goal missed
     - The first conversion starts at the first edge that allows it, with k set to 7.
     - the logic bench's start bound (at most one edge after the later of the hold-off and
       the first fresh VDDS high); converter.wake_ns and wake.wake_ns
   * - P4
     - A preamplifier at 70 uA with longer loads to keep its common mode resolved the MSB
       cases in 5.9 ns at ss_cold.
     - Blocks comparator_resolve
     - The tail stays at 100 uA and is switched off outside the comparisons instead.
     - comparator.resolve_ns at every corner, crossed rails included
   * - P5
     - At ss_cold a late VDDS_HIGH split the start registers, and the first conversion lost
       its tracking.
     - Blocks wake_code
     - A synchroniser register takes VDDS_HIGH ahead of the start, awake and the boost.
     - first_conversion.broken_conversions at every corner
