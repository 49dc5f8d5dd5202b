# lapwing-sar

lapwing-sar is one channel of a time-interleaved 5-bit, 25 MS/s SAR ADC on IHP SG13G2, for
the baseband of a duty-cycled impulse-radio UWB receiver. It converts a 0.5 Vpp differential
input at a 0.2 V common mode from a 0.9 V analog core (VDDA) and a 1.2 V logic rail (VDDD).
Its sampling switches are NMOS devices whose gates swing to VDDS, a 1.2 V rail that the
channel's own charge pump regulates, because sg13_lv thresholds are too high for either
rail to give the switches a constant overdrive.

```
            VDDA                      VDDD (1.2 V)                 VDDS (1.2 V, regulated)
              |                           |                              |
  VREF -> [ regulator ]--vdds_high--> [ lapwing_sar ]--pump_a/b--> [ lapwing_pump ]--+
   (rhigh divider, StrongARM, on VDDD)    |   |   |                                  |
                                          |   |   +--sample--> [ shifter_up ]--> [ driver ]--> gates
  INP/INN --------------------------------|---|-------------------------> [ sampler ] ---+
                                          |   +--dac_p/dac_n--> [ lapwing_dac ] <--------+ top plates
  IBIAS --> [ lapwing_comparator ] <------+--comp_clk                     |
              (preamp + latch + SR) ----decision--> [ shifter_dec ] --> lapwing_sar --> DOUT[4:0], DVALID
```

## Results

Every figure below comes from `.ci/run` on a fresh clone of commit 86527e6 on 2026-12-21,
unless its row names another run. That run ended in SIGNOFF OPEN for `signoff/lapwing.toml`
(every row met but the pump stress at ff_hot, which is on the pending list) and for
`signoff/lapwing_shifter_dec.toml` (its delay row and one crossed-rail row, both pending), in
SIGNOFF PASS for the pump, gate shifter, driver and sampling switches, and `.ci/run` exited
with 0.
"Extracted" means that the bench simulates the drawn pump, gate shifter, driver, sampling
switches and decision shifter from their extracted netlists, with the DAC, the comparator
and the regulator still schematics with estimated wire loads (signoff's own table therefore
calls these rows "met on the schematic"). "Model" rows come from the real-number model,
characterised at the same corner from block runs on the extracted core. Mismatch rows give
the worst of 30 fixed seeds, or their sigma where the row is a sigma. `doc/datasheet.rst`
has the same rows with the model's parameters, power, headroom and the logic's timing.

| Row | Netlist | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| model.sndr_db, -0.5 dBFS at 12.08 MHz, 4,096 samples | model | at least 28 dB | 30.94 | 31.33 | 31.43 | met |
| model.sndr_db, stretch | model | at least 29.5 dB | 30.94 | 31.33 | 31.43 | met |
| converter.model_gap_db, 32 samples at 11.72 MHz | model and extracted | at most 1.5 dB | 0.254 | 0.018 | 1.374 | met |
| converter.wake_code_error_lsb, first code after each release | model and extracted | at most 1 LSB | 0 | 0 | 0 | met |
| converter.code_error_lsb, VDDD-first ramp and discharged releases | extracted | at most 1 LSB | 1 | 1 | 1 | met |
| converter.wake_ns, worst of the same releases | extracted | at most 1000 ns | 212.9 | 298.1 | 177.8 | met |
| converter.wake_ns, stretch | extracted | at most 300 ns | 212.9 | 298.1 | 177.8 | met |
| converter.vdds_min_v while converting | extracted | at least 1.12 V | 1.1819 | 1.1816 | 1.1762 | met |
| converter.vdds_max_v while converting | extracted | at most 1.26 V | 1.2250 | 1.2101 | 1.2214 | met |
| wake.code_error_lsb, VDDA-first ramp, charged and part-way releases (own row) | extracted | at most 1 LSB | 1 | 1 | 1 | met |
| wake.wake_ns, the same releases (own row) | extracted | at most 1000 ns | 202.9 | 288.1 | 167.8 | met |
| wake.vdds_min_v / vdds_max_v (own rows) | extracted | 1.12 to 1.26 V | 1.1821 / 1.2274 | 1.1836 / 1.2079 | 1.1774 / 1.2268 | met |
| sampler.thd_dbc, VDDS from the pump | extracted | at most -40 dBc | -73.29 | -66.96 | -69.73 | met |
| comparator.resolve_ns, the first two comparisons after the bias returns included | schematic, decision shifter extracted | at most 2 ns | 0.739 | 1.418 | 0.490 | met |
| comparator.resolve_ns, VDDA 0.85 V with VDDD 1.32 V / 0.95 V with 1.08 V (own rows) | schematic, decision shifter extracted | at most 2 ns | 0.688 / 0.882 | 0.922 / 1.265 | 0.537 / 0.675 | met |
| comparator_offset.offset_mv, sigma of 30 seeds (tt locked, ss_cold and ff_hot own row) | schematic | at most 5 mV | 2.05 | 1.78 | 2.80 | met |
| comparator.headroom_pre_msb_mv (own row; crossed rails 116.3 mV at worst) | schematic | at least 50 mV | 264.4 | 116.3 | 430.4 | met |
| comparator.headroom_pre_lsb_mv at 0.2 V - 0.153 VDDA (own row; crossed 209.5 mV at worst) | schematic | at least 50 mV | 356.7 | 203.3 | 522.0 | met |
| comparator.headroom_latch_mv (own row; crossed 334.9 mV at worst) | schematic | at least 50 mV | 386.1 | 343.5 | 455.9 | met |
| dac.dnl_lsb / inl_lsb, worst of 30 seeds (own rows) | schematic, switches extracted | at most 0.5 LSB | 0.056 / 0.055 | 0.062 / 0.061 | 0.049 / 0.051 | met |
| regulator.vdds_peak_v with the boost's last step, worst of 30 seeds (own row) | schematic | at most 1.26 V | 1.2384 | 1.2369 | 1.2442 | met |
| regulator.vdds_trough_v, worst of 30 seeds (own row) | schematic | at least 1.12 V | 1.1603 | 1.1604 | 1.1542 | met |
| first_conversion.broken_conversions, VDDS 0.5 and 20 mV above the trip point just before the start (own row) | logic as kit cells, regulator schematic | 0 | 0 | 0 | 0 | met |
| vdds_block.pump_stress_v, every pump device, whole run (own row) | pump extracted | at most 1.2 V | 1.155 | 1.046 | 1.202 | missed at ff_hot (open) |
| vdds_block.pump_junction_forward_converting_v (own row) | pump extracted | at most 0.3 V | 0.150 | 0.148 | 0.145 | met |
| vdds_block.pump_junction_forward_v, whole run (own row) | pump extracted | at most 0.3 V | 0.181 | 0.254 | 0.157 | met |
| power.power_uw, converting | extracted | at most 600 uW | 322.4 |  |  | met |
| power.power_uw, goal (own stretch row) | extracted | at most 250 uW | 322.4 |  |  | missed |
| powerdown.current_ua at 0.95 V, 1.32 V and 85 C, reference live | extracted | at most 5 uA | 0.252 |  |  | met |
| logic.failures, logic.reset_unknowns, around the model at tt | RTL and gate netlist | 0 | 0, 0 |  |  | met |
| flow.setup_slack_ns (slow Liberty) / hold_slack_ns (fast Liberty), 5% derate | routed | at least 0 ns | 0.121 / 0.081 |  |  | met |
| flow.route_violations | routed | 0 | 0 |  |  | met |
| drawn blocks' own rows, crossed rails included | extracted | see Layout |  |  |  | met, except shifter_dec_delay at ss_cold, uncrossed and with VDDA low and VDDD high (open) |

The model and converter benches also print the running channel's DAC beside the DAC rows,
from the plates at every comparison of their transfer run (converter bench, no mismatch,
tt / ss_cold / ff_hot): the transitions that the conversions reach lie at most 0.162 / 0.443 / 0.298
LSB from the nominal steps, and 0.152 / 0.214 / 0.092 LSB once the levels' gain (1.0012 / 1.0227 / 0.9819) is taken
out. At the LSB comparison the plates' common mode is 0.062 / 0.071 / 0.052 V, 0.2 V less 0.152 to
0.155 VDDA, which the comparator decks use.

The planted faults are all caught in the same run: the dropped wake-up guard in the logic
(logic bench), a DAC unit on the wrong bit (dac_dnl), a missing via in the sampling switches
(LVS of the sampler's configuration), and a fifth unit in the P side's 4-unit DAC group,
which takes the model's SNDR to 25.8 to 26.9 dB at the three corners (sndr).

The channel spends 322.4 uW at tt while converting, against 382.1 uW before the power
work (CI run of 8f239fc) and the own stretch goal of 250 uW, which is missed. The power
bench reads each block's supply pins through its own meter, and the logic's: the logic with
its output cells takes 159.5 uW, the preamplifier with its bias mirror 111.9 uW, the
StrongARM and SR latch 16.6 uW, the regulator 10.9 uW, the bias pin 8.5 uW, the pump
with everything on VDDS 8.0 uW, the decision shifter 3.8 uW and the DAC 3.1 uW
(`doc/datasheet.rst` has the table). The preamplifier is biased from one period ahead of the
sampling edge to the LSB capture, 30 of the 40 ns of a conversion. The logic's wake-up
registers stop once the first conversion starts, its bit capture enables are latches, and
each output cell is sized to its load. The power and power-down rows are specified at the
typical corner alone, so CI runs them there. Both power benches count the bias current at
VDDA. The chip's reference stays on through power-down, as the pin table requires, and PD
opens the IBIAS pin, so the power-down figure holds about 1.6 nA through the opened pin.
Every bench takes VREF and IBIAS from one model of that reference, whose current output has
its compliance at its own supply, which the benches take from the logic rail. The power
bench was last run at ss_cold and ff_hot on the schematic blocks of commit 44a2666 (297.9
and 499.5 uW); it was not run there on the drawn core or after the power work.

The channel meets the wake-up stretch goal of 300 ns at every corner, over every release
of the converter and wake benches, at ss_cold by 1.9 ns (298.1 ns after the VDDD-first
power-on). The pump's wake-up boost, a third flying capacitor of 0.44 pF with its own
switches, transfers on the B phase from the first fresh low comparison after release to the
first fresh high one, and the first conversion starts one clock after the synchroniser takes
the first fresh high comparison rather than at the next k = 7. The boost's last step is the
largest a pump edge can make (37 mV at ff), so the regulator's window row adds it.

The first_conversion bench judges the start on the regulator and the logic's gate netlist as
kit cells at transistor level (the netlist that the power bench runs), because the logic's
registers in d_cosim have no setup time. It releases PD with VDDS 20 mV below the trip
point, waits out the hold-off, and steps VDDS 0.5 mV, and in a second run 20 mV, above the
trip point just before the comparison that allows the start. The trip point is the one for
such a step, found by bisection on the regulator alone with the same history. The first
conversion must track for three periods and make five comparisons, and does at every corner.
The regulator decides in 1.13 / 1.77 / 0.92 ns from REG_CLK at 0.5 mV (tt / ss_cold /
ff_hot) and in 0.95 / 1.38 / 0.77 ns at 20 mV, so at ss_cold VDDS_HIGH reaches the logic
only 0.53 ns before the edge. Without the synchroniser that case split the registers that
the start sets (`doc/design_failures.rst`). The case runs take a reltol of 3e-4, which moved
the decision and lead by at most 7 ps against 1e-4.

The regulator's trip point spreads by 5.4 to 6.3 mV (sigma) over the seeds on the rising ramp,
about 16 to 19 mV at 3 sigma against the plan's 14 mV. The window rows add the largest pump
step, the boost's last, and the droop of one conversion (15 mV) from the plan's VDDS table,
and every seed stays inside.

Every whole-channel run starts with VDDA and VDDD at 0 V. Each rail ramps up in 20 ns, the
second 10 ns after the first, and PD follows VDDD up and is released 5 ns after the second
rail, as the chip's power-on reset holds it, because the logic has no reset of its own.
VREF is at 0.6 V in every bench before the rails rise. At power-on VREF must have been at
0.6 V for at least 1 us before PD is released, about eight time constants of the regulator's
reference filter (138 kohm and 0.885 pF with the chip's 10 kohm, about 131 ns). A VREF that
rises with the supplies is a failing case: the first comparisons find the divided VDDS above
the still-rising filtered reference, and the first conversions then run with VDDS below its
window. The converter bench ramps VDDD first and the wake bench VDDA first, so both orders
are judged at every corner. The VDDS rows are judged over every converting stretch: after power-on and
after a power-down with VDDS held at 0 V (converter bench), and after power-on, a 1 us
power-down with VDDS charged and one with VDDS pulled down to 0.9 V (wake bench). A ramp
leaves VDDS below the start-up diode's level (0.08 to 0.23 V at the VDDD-first release,
0.19 to 0.50 V at the VDDA-first one). Until VDDS reaches about 0.4 V the gate shifter cannot
hold its state, and the switch gates sit part of the way up VDDS; they are back at 0 V long
before the first tracking period. While VDDD is below half its level the logic in d_cosim
sees PD low and its outputs are unknown, a limit of the bridges; the kit buffers on VDDD keep
them below the ramping rail.

The pump stress figure takes the gate-source, gate-drain and drain-source voltages of every
pump device over the whole run, and prints the worst of each group. The pump takes PUMP_A,
PUMP_B and BOOST through NMOS pass devices at VDDA, because the kit buffer's own Miller
feed-forward lifts its output above the 1.32 V rail, and its gate clamps go to the kick
nodes instead of VSS. The figure misses at ff_hot (1.202 V) in the bench's first
nanosecond, when the logic's outputs start with both PUMP_A and PUMP_B low and VDDS at 0 V,
so both output switches are off as the first edge lifts a flying node. It is on the pending
list after three recorded attempts. From the release on it is met at every corner, and the
boost stage itself carries at most 1.118 V (vdds_block bench at ff_hot on the drawn pump of
commit 56f863c).

The blocks' benches were also run once at the crossings of process, supply, temperature and
passives that the locked corners leave out, outside CI and before the power work; see
`doc/crossed_corners.rst`. Only the decision shifter's delay missed there, at ss with
best-case passives, as at ss_cold. The two rails are crossed in CI by own rows at every
corner (VDDA at 0.85 V with VDDD at 1.32 V, and 0.95 V with 1.08 V) for the comparator and
the decision shifter, and VDDD against both ends of the VDDS window for the gate shifter,
which has no VDDA. The decision shifter misses with VDDA low and VDDD high at ss_cold
(0.282 ns against 0.2 ns), and that row is on the pending list; every other crossed row is
met.

The whole of `.ci/run` took 22.8 minutes on this fresh clone with 8 cores and HOME unset
(spec group 1046 s, faults 279 s, 141 minutes of CPU time). The first_conversion bench's
three corners ran side by side in about 6 minutes. The same scripts without that bench took
53.1 minutes (324 CPU-minutes) on a fresh clone of e775e9c in an earlier session, and the CI
run that landed a900d1b took 52.6 minutes, so the machines differ by about a factor of two
in speed, and the CI time stays on the pending list until a landing's own run is under the
45-minute bound. The whole-channel runs with the logic in d_cosim take reltol = 1e-3 (the
converter bench's codes at tt matched those at 1e-4 but one, 0.04 LSB from its transition),
the offset bench takes 15 servo cycles in 50 ps steps, the regulator bench 2 mV a
comparison, the whole-channel and vdds_block runs are cut to the faster wake-up, and the
converter bench runs the model's block runs beside its transistor run. The longest runs are
the power bench (with the logic as kit cells it stops at reltol 1e-3, so it keeps 1e-4) and
the fault on the model's SNDR, which reruns the model bench at three corners.

## Design

The channel is hand-written SPICE on the kit's sg13_lv devices, cap_cmim, rsil, rhigh and
rppd, one leaf block a file in `spice/`, with `spice/lapwing_adc.sp` as the top level that
the benches include.

| Block | File | Contents |
|---|---|---|
| Charge pump | spice/lapwing_pump.sp | Cross-coupled doubler from VDDA with 2 x 0.22 pF flying and 12 pF hold capacitors (sharing ratio 0.018), PUMP_A and PUMP_B taken down to VDDA through NMOS pass devices and a cross-coupled PMOS pair, a gate-boost doubler for the precharge switches, a gate-shift pair for the output switches, phase drivers behind input inverters on the opposite phase, output switches in wells switched to the higher of their flying node and VDDS, PMOS gate clamps to the kick nodes in a well at the higher of VDDA and VDDS, and a wake-up boost: a third flying capacitor of 0.44 pF with its own switches and gate shift that transfers on the B phase while BOOST is high (sharing ratio 0.052 on those edges), from the first fresh low comparison after release to the first fresh high one |
| Regulator | spice/lapwing_regulator.sp | Compensated rhigh divider (1.9 uA) opened at its top by PD with its top node grounded, so the tap is right at the first comparison after release; NMOS StrongARM on VDDD with an 8 um2 pair; reference input through the tap's resistance and capacitance; SR latch cleared by PD |
| Shifter | spice/lapwing_shifter_up.sp | Cross-coupled VDDD to VDDS shifter for SAMPLE |
| Driver | spice/lapwing_driver.sp | Two-stage driver on VDDS sized by `make sizing` |
| Sampler | spice/lapwing_sampler.sp | Two 6.16/0.13 um NMOS switches sized by `make sizing` (tau_samp 0.18 ns at ss with 0.6 pF) |
| DAC | spice/lapwing_dac.sp | Binary array of 10.3 fF cap_cmim units (8, 4, 2, 1 and a dummy a side), attenuation to 57.6 units, bottom-plate inverters on an rppd-filtered VDDA |
| Comparator | spice/lapwing_comparator.sp | IBIAS through a PMOS switch that PD opens, x10 bias mirror and 24/0.2 um PMOS pair with 5 kohm rsil loads (100 uA tail) on an rppd-filtered VDDD, the tail switched at its drain by PREAMP_ON (on for 30 of the 40 ns of a conversion) with a 20 fF capacitor from PREAMP_ON that cancels the switching's kick into the mirror gate, full StrongARM on its own filtered VDDD, NAND SR latch on VDDA |
| Decision shifter | spice/lapwing_shifter_dec.sp | Cross-coupled VDDA to VDDD shifter for DECISION, its output pulled down straight from IN_B so that neither edge waits for the keeper |
| Logic | rtl/lapwing_sar.sv | Eight-period SAR sequencer on sg13g2_stdcell, pump regulation, PD clock gate and reset synchroniser, a synchroniser register for VDDS_HIGH, a second clock gate that stops the wake-up registers once the first conversion starts, bit capture enables in latches, PREAMP_ON and BOOST outputs, output cells sized to their loads |

A conversion takes eight periods of the 200 MHz clock. The switches track for three periods,
open at the rising edge of the fourth, and the comparator gives one bit at each of the next
five falling edges with monotonic switching of the DAC. The regulator compares the divided
VDDS with VREF before each allowed pump edge, and one comparison gates exactly one edge.
The regulator's StrongARM decides ever later as its overdrive falls, so VDDS_HIGH can reach
the logic at any time up to the next edge. It goes only to the pump phase register, which it
gates at that edge, and to a synchroniser register. The start of the first conversion, the
wake-up registers and BOOST take the synchroniser's copy a clock later, so every register
that the start sets takes the same decision. A decision too late for the pump register's
setup leaves that one pump edge to the decision before, which happens only with VDDS within
a few mV of the trip point.

The pump, the gate shifter, the driver, the sampling switches and the decision shifter are
drawn (see Layout below), and every bench simulates their extracted netlists. The DAC, the
comparator and the regulator are simulated from their schematics, which carry estimated
wire loads as plain capacitors. In the benches that run the logic through d_cosim, each output
carries the delay of its synthesised path (clock gate, capture gate, flop and output gate)
from the kit's slow, typical or fast Liberty, picked by the corner's logic rail, and enters
the analog blocks through its transistor-level output cell: sg13g2_buf_4 for COMP_CLK,
sg13g2_buf_2 for SAMPLE, DP, DN and REG_CLK, and sg13g2_buf_1 for PUMP_A, PUMP_B, BOOST and
PREAMP_ON.

## Layout

![Drawn core: the pump, and at four times its scale the gate shifter, driver, sampling switches and decision shifter](doc/core_layout.png)

Each drawn block is one short klayout.db script in `layout/` with the kit's PCells and
hand-placed metal, and has its own configuration, `signoff/CELL.toml`, in which signoff
runs DRC, LVS, a capacitance-only extraction and one row on the block alone. The pump's two
phases, the shifters' halves and the two sampling switches are mirrored about their axes.

| Block | Area (um2) | Wiring (fF) | Own row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| lapwing_pump | 10806.8 | 195.5 | pump_wake: VDDS from 0.6 V to the trip point, pump alone, boost on (pump_wake_boost holds the same run to 200 ns) | at most 500 ns | 107.1 | 163.1 | 91.0 |
| lapwing_shifter_up | 41.26 | 4.58 | shifter_up_delay: SAMPLE to the driver input at VDDS 1.12 V | at most 0.25 ns | 0.164 | 0.236 | 0.120 |
| lapwing_driver | 14.33 | 2.16 | driver_delay: into the switch gates at VDDS 1.12 V | at most 0.25 ns | 0.136 | 0.168 | 0.110 |
| lapwing_sampler | 57.89 | 4.76 | sampler_tau: on-resistance at 0.325 V times 600 fF | at most 0.2 ns | 0.158 | 0.199 | 0.137 |
| lapwing_shifter_dec | 53.21 | 8.46 | shifter_dec_delay: decision to the D pins, 10 fF, 5 fF input wires | at most 0.2 ns | 0.127 | 0.244, open | 0.074 |
| lapwing_shifter_up | | | crossed: VDDD 1.32 V with VDDS 1.12 V / VDDD 1.08 V with VDDS 1.26 V | at most 0.25 ns | 0.153 / 0.161 | 0.193 / 0.204 | 0.120 / 0.126 |
| lapwing_shifter_dec | | | crossed: VDDA 0.85 V with VDDD 1.32 V / VDDA 0.95 V with VDDD 1.08 V | at most 0.2 ns | 0.168 / 0.104 | 0.282, open / 0.147 | 0.105 / 0.072 |

The figures are from the same CI run. Each block bench drives its block from a real source
and loads it with its next stage. The decision shifter misses its row at ss_cold by 44 ps
with the SR latch and the comparator's output wires driving it, and by 82 ps with VDDA low
and VDDD high. It is on the pending list after three recorded attempts, and the falling
half-period still closes there at 1.95 ns of 2.5 ns (`doc/design_failures.rst`).

The drawn core takes 10,974 um2, most of it the pump's 12 pF hold capacitor (the pump's
figures are from `signoff run signoff/lapwing_pump.toml` on commit 9986b61). The extraction
gives no well a junction to the substrate, so the pump's switched wells follow their flying
nodes a little more easily in simulation than on silicon (see `doc/layout.rst`).

## Model

`model/lapwing_adc_model.sv` is a real-number front end (sampler, DAC and comparator) around
`rtl/lapwing_sar.sv` itself, run in Icarus. It holds
held = a0 + a1 x + a2 x^2 + a3 x^3 + (VDDS - VDDS0)(b0 + b1 x), takes the DAC's measured
steps MSB first, each grown by g |r|/2 with the residue r before it, and decides against an
offset interpolated in the plates' common mode, with the comparator's input-referred noise
from `.noise` (an estimate) as a seeded normal draw.

The model bench (`benches/model.py`) characterises its corner through
`lapwing/characterise.py` with the kit's mismatch sections at a fixed seed: the comparator's
offset deck and `.noise` deck, the DAC deck, and `model/sampler_transfer.sp`, a run of the
whole channel with VDDS from the pump in which VREF steps up by 30 mV to give a second VDDS
set point. It writes the parameters into its run folder, prints them, and converts 4,096
samples of 12.08 MHz. The converter bench characterises its corner the same way without
mismatch and feeds the model its own inputs and VDDS at its sampling instants, for
model_gap_db and wake_code_error_lsb. The logic bench runs its checks around the same front
end with `model/lapwing_tt.params`, which `make model-params` generates from the model bench
at tt.

## Logic flow

`flow/run.sh` runs the kit's stock OpenROAD-flow-scripts on `rtl/lapwing_sar.sv` with
`flow/config.mk` and `flow/lapwing_sar.sdc`, and `lapwing/flow_report.py` reads the flow's
own reports into setup_slack_ns (slow Liberty), hold_slack_ns (fast Liberty) and
route_violations. DECISION is constrained as an input 0.55 ns of comparator clock path plus
the comparator's resolve time at ss_cold after the falling clock edge, and COMP_CLK is held
to the same 0.55 ns, so the two checks share the half-period's spare time. VDDS_HIGH
arrives 0.55 ns of REG_CLK path plus 1.5 ns after the falling edge, a little more than the
regulator's decision at 20 mV of overdrive at ss_cold (1.38 ns in the first_conversion
bench). No arrival bounds a StrongARM's decision, so that figure only keeps the paths into
the synchroniser and the pump phase register short; a later decision is what the
synchroniser is there for. The analog outputs carry their loads behind their output cells. The script first runs the comparator bench at
ss_cold through `signoff sim`, and `lapwing/resolve_time.py` reads its resolve_ns, which is
measured to the decision shifter's output, into the SDC. The bench prints the arrival that
was timed as decision_arrival_ns (1.968 ns in the CI run). The clock tree is built in one
level by `flow/clock_tree.tcl`, because the stock tree put the DAC registers too far from the
clock to meet their 1.1 ns output bound, and `flow/hold_delays.tcl` then pads the registers'
D pins and the clock gates' enables to 0.3 ns of hold at the fast corner. The bench also
prints the named paths: DECISION into the DP registers and through an inverter into the DN
registers (setup 0.546 ns, hold 2.414 ns at worst, so the two registers of a bit never
disagree), COMP_CLK within its 0.55 ns (setup 0.179 ns), the clear of DP racing the
output register at the k = 7 edge (hold 0.618 ns), and VDDS_HIGH into its only two
registers, the synchroniser and the pump phase register (setup 0.209 ns). The block's worst
setup is the DAC registers' outputs within their 1.1 ns (0.121 ns) and its worst hold the
analog clocks' own gate delay (0.081 ns). Those two, COMP_CLK's setup, the pump phase
register's own hold (0.18 ns) and the synchroniser's removal check (0.21 ns) are under the
0.25 ns aimed at, for the reasons in `doc/datasheet.rst` and `doc/design_failures.rst`.

![Routed logic, make flow on commit 86527e6](doc/logic_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | 0.85 to 0.95 V analog core |
| VDDD | supply | 1.08 to 1.32 V logic rail |
| VSS | supply | ground |
| VDDS | supply | 1.2 V boosted gate supply, regulated inside (decoupling pin) |
| INP, INN | input | 0.5 Vpp differential at a 0.2 V common mode, full scale 2 x VDDA x 16/57.6 |
| VREF | input | 0.6 V from the chip's reference, for the VDDS regulator; must stay valid through power-down, and at power-on must have been at 0.6 V for at least 1 us before PD is released |
| IBIAS | input | 10 uA into the pin from the chip's reference; must stay valid through power-down, where PD opens the pin and the channel draws nothing from it |
| CLK | input | 200 MHz, eight periods a conversion |
| PD | input | power-down, high active, logic rail; must be high while the supplies ramp, because the logic has no power-on reset |
| DOUT[4:0] | output | offset-binary code, valid while DVALID is high |
| DVALID | output | high for one clock period after each conversion |

## Running it

```
make all           # sizing, synthesis, the d_cosim build and the layout
make layout        # the drawn core blocks into build/layout/CELL.gds
make wake          # power-on, a discharged power-down and 32 conversions at tt, against the model (converter bench)
make sndr          # the model's 4,096-sample record at tt (model bench) and doc/model_spectrum.png
make flow          # the logic through the stock OpenROAD flow into build/flow (about a minute)
make plots         # doc/core_layout.png, doc/wake_up.png and doc/vdds_ripple.png from the run of make wake,
                   # and doc/logic_layout.png from the run of make flow
make sweeps        # the longer recorded sweeps into doc/sweeps.rst and doc/sndr_sweeps.png (about an hour on 8 cores)
make model-params  # model/lapwing_tt.params, the logic bench's front end, from the model bench at tt
make logic-bench   # the self-checking logic bench around the model and the reset test
make test          # unit tests of the measurements, the model and its characterisation, the sizing and layout readers
```

The machine must have ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang,
OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow),
Python 3 with numpy, pytest, matplotlib and the klayout module (0.30), the IHP SG13G2 kit
under `$PDK_ROOT`, and the sign-off command `signoff`. `.ci/run` installs the Python
packages and checks for the rest.

The sign-off command `signoff` is a required tool, installed on the machine. `make signoff`
runs `signoff run signoff/lapwing.toml`, and `.ci/run` runs every configuration in
`signoff/`: the channel's and one for each drawn block. Only a run whose last line is SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which
CI prints.

## Documents

- `doc/datasheet.rst`: the channel's datasheet, with every row at every corner, areas, power,
  headroom, the logic's timing and the model's parameters.
- `doc/sweeps.rst`: the longer sweeps of `make sweeps` (model SNDR against frequency and
  amplitude, comparator offset and regulator trip point over 300 seeds, wake-up at each corner).
- `doc/design_review.rst`: the findings of the two reviews of the plan and of the review of
  the first landing, with the run that covers each.
- `doc/crossed_corners.rst`: the block benches at the crossings of process, supply,
  temperature and passives that the locked corners leave out, run once outside CI.
- `doc/layout.rst`: the drawn core, its blocks' areas, own rows and matching, and what the
  extraction leaves out.
- `doc/design_failures.rst`: each design failure met so far, with its cause and fix.
- `signoff/pending`: every row not yet met and every part not yet built, with its reason.
