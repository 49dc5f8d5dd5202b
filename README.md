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

Every figure below comes from `.ci/run` on a fresh clone of commit 82e2496 on 2026-12-20,
ending in SIGNOFF PASS for `signoff/lapwing.toml` and for four of the five drawn blocks'
configurations, and SIGNOFF OPEN for `signoff/lapwing_shifter_dec.toml` (its delay row is on
the pending list). "Extracted" means that the bench simulates the drawn pump, gate shifter,
driver, sampling switches and decision shifter from their extracted netlists, with the DAC,
the comparator and the regulator still schematics (signoff's own table therefore calls these
rows "met on the schematic"). "Model" rows come from the real-number model, characterised at
the same corner from block runs on the extracted core. Mismatch rows give the worst of 30
fixed seeds, or their sigma where the row is a sigma. `doc/datasheet.rst` has the same rows
with the model's parameters, power, headroom and the logic's timing.

| Row | Netlist | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| model.sndr_db, -0.5 dBFS at 12.08 MHz, 4,096 samples | model | at least 28 dB | 30.78 | 31.33 | 31.44 | met |
| model.sndr_db, stretch | model | at least 29.5 dB | 30.78 | 31.33 | 31.44 | met |
| converter.model_gap_db, 32 samples at 11.72 MHz | model and extracted | at most 1.5 dB | 0.053 | 0.851 | 0.031 | met |
| converter.wake_code_error_lsb, first code after each release | model and extracted | at most 1 LSB | 0 | 0 | 0 | met |
| converter.code_error_lsb, power-on and discharged releases | extracted | at most 1 LSB | 1 | 1 | 1 | met |
| converter.wake_ns, worst of power-on and discharged | extracted | at most 1000 ns | 362.9 | 443.1 | 282.8 | met |
| converter.wake_ns, stretch | extracted | at most 300 ns | 362.9 | 443.1 | 282.8 | missed at tt and ss_cold |
| converter.vdds_min_v while converting | extracted | at least 1.12 V | 1.1812 | 1.1831 | 1.1771 | met |
| converter.vdds_max_v while converting | extracted | at most 1.26 V | 1.2062 | 1.1979 | 1.2067 | met |
| wake.code_error_lsb, power-on, charged and part-way releases (own row) | extracted | at most 1 LSB | 1 | 1 | 1 | met |
| wake.wake_ns, the same releases (own row) | extracted | at most 1000 ns | 282.9 | 323.1 | 242.8 | met |
| wake.vdds_min_v / vdds_max_v (own rows) | extracted | 1.12 to 1.26 V | 1.1847 / 1.1999 | 1.1820 / 1.1952 | 1.1799 / 1.2067 | met |
| sampler.thd_dbc, VDDS from the pump | extracted | at most -40 dBc | -68.45 | -64.85 | -69.00 | met |
| comparator.resolve_ns, with wire loads (signoff sim on 2dbef6b) | schematic, decision shifter extracted | at most 2 ns | 0.743 | 1.427 | 0.489 | met |
| comparator_offset.offset_mv, sigma of 30 seeds (tt locked, ss_cold and ff_hot own row) | schematic | at most 5 mV | 1.98 | 1.80 | 2.78 | met |
| comparator.headroom_pre_msb_mv (own row) | schematic | at least 50 mV | 282.6 | 130.4 | 453.1 | met |
| comparator.headroom_pre_lsb_mv (own row) | schematic | at least 50 mV | 390.8 | 237.0 | 559.3 | met |
| comparator.headroom_latch_mv (own row) | schematic | at least 50 mV | 376.8 | 341.4 | 445.3 | met |
| dac.dnl_lsb / inl_lsb, worst of 30 seeds (own rows) | schematic, switches extracted | at most 0.5 LSB | 0.053 / 0.054 | 0.059 / 0.058 | 0.045 / 0.048 | met |
| regulator.vdds_peak_v, worst of 30 seeds (own row) | schematic | at most 1.26 V | 1.2154 | 1.2147 | 1.2253 | met |
| regulator.vdds_trough_v, worst of 30 seeds (own row) | schematic | at least 1.12 V | 1.1593 | 1.1616 | 1.1502 | met |
| vdds_block.pump_stress_v, every pump device, whole run (own row, commit 0b7dc42) | pump extracted | at most 1.2 V | 1.181 | 1.027 | 1.226 | missed at ff_hot (open) |
| vdds_block.pump_junction_forward_converting_v (own row, commit 0b7dc42) | pump extracted | at most 0.3 V | 0.125 | 0.105 | 0.125 | met |
| vdds_block.pump_junction_forward_v, whole run (own row, commit 0b7dc42) | pump extracted | at most 0.3 V | 0.125 | 0.107 | 0.144 | met |
| power.power_uw, converting | extracted | at most 600 uW | 379.3 | | | met |
| powerdown.current_ua at 0.95 V, 1.32 V and 85 C | extracted | at most 5 uA | 0.221 | | | met |
| logic.failures, logic.reset_unknowns, around the model at tt | RTL and gate netlist | 0 | 0, 0 | | | met |
| flow.setup_slack_ns (slow Liberty) / hold_slack_ns (fast Liberty), 5% derate (signoff sim on 2dbef6b) | routed | at least 0 ns | 0.026 / 0.080 | | | met |
| flow.route_violations | routed | 0 | 0 | | | met |
| drawn blocks' own rows (pump_wake, shifter_up_delay, driver_delay, sampler_tau, shifter_dec_delay) | extracted | see Layout | | | | met, except shifter_dec_delay at ss_cold (open) |

The planted faults are all caught in the same run: the dropped wake-up guard in the logic
(logic bench), a DAC unit on the wrong bit (dac_dnl), a missing via in the sampling switches
(LVS of the sampler's configuration), and a fifth unit in the P side's 4-unit DAC group, which
takes the model's SNDR to 25.9 to 26.8 dB at the three corners (sndr).

The power and power-down rows are specified at the typical corner alone, so CI runs them
there. Both power benches count the 10 uA bias current at VDDA. The bench's bias source
stands for the chip's reference and powers down with PD, so the power-down figure holds no
bias current. The power bench was last run at ss_cold and ff_hot on the schematic blocks of
commit 44a2666 (297.9 and 499.5 uW); it was not run there on the drawn core.

The regulator's trip point spreads by 6.3 to 8.3 mV (sigma) over the seeds, about 19 to
25 mV at 3 sigma against the plan's 14 mV. The window rows add one pump step (14 mV) and the
droop of one conversion (15 mV) from the plan's VDDS table, and every seed stays inside.

Every whole-channel run starts with VDDA and VDDD at 0 V. Each rail ramps up in 20 ns, the
second 10 ns after the first, and PD follows VDDD up and is released 5 ns after the second
rail, as the chip's power-on reset holds it, because the logic has no reset of its own. The
converter bench ramps VDDD first and the wake bench VDDA first, so both orders are judged at
every corner. The VDDS rows are judged over every converting stretch: after power-on and
after a power-down with VDDS held at 0 V (converter bench), and after power-on, a 1 us
power-down with VDDS charged and one with VDDS pulled down to 0.9 V (wake bench).

The pump stress figure takes the gate-source, gate-drain and drain-source voltages of every
pump device over the whole run, and its rows come from `signoff sim signoff/lapwing.toml
vdds_block` on commit 0b7dc42, after the pump gained its input level shift and its gate
clamps moved to the kick nodes (see the design failures note). It misses at ff_hot in the
bench's first nanosecond, while the logic's outputs start with both PUMP_A and PUMP_B low and
VDDS at 0 V, and is on the pending list. The wake bench, run once at ff_hot on the same
commit (`signoff sim signoff/lapwing.toml wake --corner ff_hot`), still wakes and converts
with the new pump: code_error_lsb 1, wake_ns 242.8, VDDS from 1.1786 to 1.2032 V. The wake
rows above are from the CI run and were not rerun at tt and ss_cold.

### Power-on ramps

The results table above predates the ramps, and its power-on release started with the
supplies up and VDDS at the start-up diode level (0.60 to 0.72 V in the recorded wake-up
sweep). A ramp of tens of ns leaves VDDS further behind, so the pump starts lower. We ran
the ramps with `signoff sim signoff/lapwing.toml BENCH --corner C` on commits 4dd9c78 and
3401eea (the same benches and blocks).

| Release | Bench | Corner | VDDS at release (V) | Wake-up (ns) | Code error (LSB) | VDDS while converting (V) |
|---|---|---|---|---|---|---|
| VDDD first | converter | tt | 0.1419 | 362.9 | 1 | 1.1878 to 1.2043 |
| VDDD first | converter | ss_cold | 0.0763 | 443.1 | 1 | 1.1902 to 1.1997 |
| VDDD first | converter | ff_hot | 0.2311 | 282.8 | 0 | 1.1791 to 1.2099 |
| VDDA first | wake | tt | 0.2971 | 362.9 | 0 | 1.1906 to 1.2059 |
| VDDA first | wake | ss_cold | 0.1864 | 443.1 | 1 | 1.1892 to 1.2038 |
| VDDA first | wake | ff_hot | 0.4536 | 282.8 | 0 | 1.1815 to 1.2069 |

The same runs judged the other releases as before. The wake bench's worst wake-up now comes
from its power-on (362.9, 443.1 and 282.8 ns at tt, ss_cold and ff_hot, against 282.9, 323.1
and 242.8 ns from the start-up diode level), and its worst code error is 0, 1 and 1 LSB. The
converter bench gives the same wake-up after its power-on as after the discharged power-down
(362.9, 443.1 and 282.8 ns), because the conversion frame starts on a 40 ns grid, and
wake_code_error_lsb is 0 at each corner run. With the tone sampled 40 ns later,
model_gap_db reads 0.053, 0.851 and 0.055 dB, and vdds_max_v reaches 1.2099 V at ff_hot,
both inside their rows.

We looked at VDDA, VDDD, PD, VDDS, PUMP_A, PUMP_B, SAMPLE, the switch gate and DVALID
through the ramps and the first release of each run:

- The logic reads PD against half of the corner's logic rail, so it sees PD low until VDDD is
  half-way up, while CLK already runs. Its outputs are unknown from the first clock edge
  until then (the bridges drive them at half the rail), and the kit buffers on VDDD keep the
  analog inputs below the ramping rail. From PD crossing half the rail to the release the
  logic holds its reset state (SAMPLE, PUMP_A and DVALID low, PUMP_B at VDDD).
- With VDDA up and VDDD still at 0 V, PUMP_A and PUMP_B float, and the VDDA ramp couples
  them to 0.15 to 0.33 V through the pump's input inverters.
- Until VDDS reaches 0.4 to 0.6 V the gate shifter cannot hold its state, and the switch
  gates sit part of the way up VDDS: at most 0.18 V at ss_cold (until 177 ns), 0.29 V at tt
  (until 108 ns) and 0.42 V at ff_hot (until 74 ns), the highest just after the unknown
  SAMPLE pulse of the VDDA-first ramp. They are back at 0 V long before the first tracking
  period, so no sample is taken meanwhile.
- The pump's first edge comes 13 ns after the release, and VDDS then climbs without a step
  back until the regulator stops the pump, as after the discharged power-down.


The blocks' benches were also run once at the crossings of process, supply, temperature and
passives that the locked corners leave out, outside CI; see `doc/crossed_corners.rst`. Only
the decision shifter's delay missed there, at ss with best-case passives, as at ss_cold.

The rails are also crossed in own rows at every corner (VDDA at 0.85 V with VDDD at 1.32 V,
and 0.95 V with 1.08 V) for the comparator and the decision shifter, and VDDD against VDDS
for the gate shifter, which has no VDDA. Their figures are in `doc/crossed_corners.rst`.
The decision shifter misses at ss_cold with VDDA low and VDDD high (0.253 ns against
0.2 ns), and that row is on the pending list; every other crossed row is met.

The whole of `.ci/run` took 72.6 minutes in the CI run of 82e2496 (spec group 3388 s, faults
865 s), and 73.7 minutes on a fresh clone of 4d184eb, but in both `make sweeps` ran on the
same 8 cores all the while, and ngspice's analysis timer read about twice the figures of an
earlier quiet run (converter at tt 1567 s against 784 s). The second run used 273 minutes of
CPU time, 34 minutes of 8 cores, and the planted model fault then adds two rounds of the
model bench one after the other. On a quiet machine, `.ci/run` on a fresh clone of 1dfd410 took 42.5 minutes (spec group 1831 s, faults 651 s), inside the 45-minute bound and above the 30-minute aim. The times below are the wall time of each job in
the loaded run of 82e2496.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| converter (2.5 us, logic in d_cosim, then the model's characterisation) | 2136 s | 2240 s | 2175 s |
| model (characterisation and 4,096 model conversions) | 646 s | 659 s | 637 s |
| wake (2.45 us, logic in d_cosim) | 947 s | 945 s | 885 s |
| sampler (1.85 us, logic in d_cosim) | 1257 s | 1258 s | 1152 s |
| power (to the third DVALID, about 0.34 us, logic as kit cells) | 2001 s | | |
| flow (stock OpenROAD flow) | 231 s | | |

## Design

The channel is hand-written SPICE on the kit's sg13_lv devices, cap_cmim, rsil, rhigh and
rppd, one leaf block a file in `spice/`, with `spice/lapwing_adc.sp` as the top level that
the benches include.

| Block | File | Contents |
|---|---|---|
| Charge pump | spice/lapwing_pump.sp | Cross-coupled doubler from VDDA with 2 x 0.22 pF flying and 12 pF hold capacitors (sharing ratio 0.018), a gate-boost doubler for the precharge switches, a gate-shift pair for the output switches, phase drivers behind input inverters on the opposite phase, output switches in wells switched to the higher of their flying node and VDDS, PMOS gate clamps |
| Regulator | spice/lapwing_regulator.sp | Compensated rhigh divider (1.9 uA) opened at its top by PD with its top node grounded, so the tap is right at the first comparison after release; NMOS StrongARM on VDDD with an 8 um2 pair; reference input through the tap's resistance and capacitance; SR latch cleared by PD |
| Shifter | spice/lapwing_shifter_up.sp | Cross-coupled VDDD to VDDS shifter for SAMPLE |
| Driver | spice/lapwing_driver.sp | Two-stage driver on VDDS sized by `make sizing` |
| Sampler | spice/lapwing_sampler.sp | Two 6.16/0.13 um NMOS switches sized by `make sizing` (tau_samp 0.18 ns at ss with 0.6 pF) |
| DAC | spice/lapwing_dac.sp | Binary array of 10.3 fF cap_cmim units (8, 4, 2, 1 and a dummy a side), attenuation to 57.6 units, bottom-plate inverters on an rppd-filtered VDDA |
| Comparator | spice/lapwing_comparator.sp | x10 bias mirror from IBIAS and 24/0.2 um PMOS pair with 5 kohm rsil loads (100 uA tail) on an rppd-filtered VDDD, full StrongARM on its own filtered VDDD, NAND SR latch on VDDA |
| Decision shifter | spice/lapwing_shifter_dec.sp | Cross-coupled VDDA to VDDD shifter for DECISION, its output pulled down straight from IN_B so that neither edge waits for the keeper |
| Logic | rtl/lapwing_sar.sv | Eight-period SAR sequencer on sg13g2_stdcell, pump regulation, PD clock gate and reset synchroniser |

A conversion takes eight periods of the 200 MHz clock. The switches track for three periods,
open at the rising edge of the fourth, and the comparator gives one bit at each of the next
five falling edges with monotonic switching of the DAC. The regulator compares the divided
VDDS with VREF before each allowed pump edge, and one comparison gates exactly one edge.

The pump, the gate shifter, the driver, the sampling switches and the decision shifter are
drawn (see Layout below), and every bench simulates their extracted netlists. The DAC, the
comparator and the regulator are simulated from their schematics, which carry estimated
wire loads as plain capacitors. In the benches that run the logic through d_cosim, each output
carries the delay of its synthesised path (clock gate, capture gate, flop and output gate)
from the kit's slow, typical or fast Liberty, picked by the corner's logic rail, and enters
the analog blocks through a transistor-level sg13g2_buf_2.

## Layout

![Drawn core: the pump, and at four times its scale the gate shifter, driver, sampling switches and decision shifter](doc/core_layout.png)

Each drawn block is one short klayout.db script in `layout/` with the kit's PCells and
hand-placed metal, and has its own configuration, `signoff/CELL.toml`, in which signoff
runs DRC, LVS, a capacitance-only extraction and one row on the block alone. The pump's two
phases, the shifters' halves and the two sampling switches are mirrored about their axes.

| Block | Area (um2) | Wiring (fF) | Own row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| lapwing_pump | 9662.5 | 101.1 | pump_wake: VDDS from 0.6 V to the trip point, pump alone | at most 500 ns | 221.0 | 282.9 | 190.8 |
| lapwing_shifter_up | 41.26 | 4.58 | shifter_up_delay: SAMPLE to the driver input at VDDS 1.12 V | at most 0.25 ns | 0.164 | 0.236 | 0.120 |
| lapwing_driver | 14.33 | 2.16 | driver_delay: into the switch gates at VDDS 1.12 V | at most 0.25 ns | 0.136 | 0.168 | 0.110 |
| lapwing_sampler | 57.89 | 4.76 | sampler_tau: on-resistance at 0.325 V times 600 fF | at most 0.2 ns | 0.158 | 0.199 | 0.137 |
| lapwing_shifter_dec | 53.21 | 8.46 | shifter_dec_delay: decision to the D pins, 10 fF, 5 fF input wires (signoff run on 2dbef6b) | at most 0.2 ns | 0.127 | 0.244, open | 0.074 |

The figures are from the same CI run unless the row names another. The pump's come from
`signoff run signoff/lapwing_pump.toml` on commit 0b7dc42 (SIGNOFF PASS). Each block bench
drives its block from a real source and loads it with its next stage. The decision shifter
misses its row at ss_cold by 44 ps with the SR latch and the comparator's output wires
driving it. It is on the pending list after three recorded attempts, and the falling
half-period still closes there at 1.95 ns of 2.5 ns (`doc/design_failures.rst`).

The drawn core takes 9,829 um2, most of it the pump's 12 pF hold capacitor. The extraction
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
route_violations. DECISION is constrained as an input 0.3 ns of comparator clock path plus
the comparator's resolve time at ss_cold after the falling clock edge, and the analog
outputs carry their loads behind sg13g2_buf_2. The script first runs the comparator bench at
ss_cold through `signoff sim`, and `lapwing/resolve_time.py` reads its resolve_ns, which is
measured to the decision shifter's output, into the SDC. The bench prints the arrival that
was timed as decision_arrival_ns (1.727 ns on 2dbef6b). The clock tree is built in one
level by `flow/clock_tree.tcl`, because the stock tree put the DAC registers too far from the
clock to meet their 1.1 ns output bound. The bench also prints the two named paths: DECISION
into the DP registers and through an inverter into the DN registers (setup 0.786 ns, hold
2.405 ns at worst on 2dbef6b, so the two registers of a bit never disagree), and the clear
of DP racing the output register at the k = 7 edge (hold 0.375 ns).

![Routed logic: 123 kit cells in a 120.7 um square die](doc/logic_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | 0.85 to 0.95 V analog core |
| VDDD | supply | 1.08 to 1.32 V logic rail |
| VSS | supply | ground |
| VDDS | supply | 1.2 V boosted gate supply, regulated inside (decoupling pin) |
| INP, INN | input | 0.5 Vpp differential at a 0.2 V common mode, full scale 2 x VDDA x 16/57.6 |
| VREF | input | 0.6 V from the chip's reference, for the VDDS regulator; must stay valid through power-down |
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
