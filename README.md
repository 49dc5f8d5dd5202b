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

Every figure below comes from `.ci/run` on a fresh clone of commit e722a5c on 2026-12-19
(`signoff run signoff/lapwing.toml -j 8`, ending in SIGNOFF OPEN), on schematics with
estimated wire loads, because no block is drawn yet. Rows marked open are on the pending
list.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| converter.code_error_lsb (transistors) | at most 1 LSB | 1 | 1 | 1 | met |
| converter.wake_ns, from a discharged VDDS (transistors) | at most 1000 ns | 322.7 | 402.7 | 282.7 | met |
| converter.wake_ns, stretch | at most 300 ns | 322.7 | 402.7 | 282.7 | missed at tt and ss_cold |
| converter.vdds_min_v while converting | at least 1.12 V | 1.1788 | 1.1699 | 1.1697 | met on the schematic, layout open |
| converter.vdds_max_v while converting | at most 1.26 V | 1.2069 | 1.2005 | 1.2101 | met on the schematic, layout open |
| converter.code_error_short_lsb, after a short power-down (own row) | at most 1 LSB | 1 | 1 | 0 | met |
| sampler.thd_dbc, VDDS from the pump | at most -40 dBc | -66.09 | -69.33 | -68.25 | met on the schematic, layout open |
| comparator.resolve_ns | at most 2 ns | 0.732 | 1.230 | 0.499 | met |
| comparator_offset.offset_mv, sigma of 30 fixed seeds | at most 5 mV | 2.34 | | | met |
| comparator.headroom_pre_msb_mv (own row) | at least 50 mV | 102.5 | 10.8 | 207.8 | open |
| comparator.headroom_pre_lsb_mv (own row) | at least 50 mV | 213.2 | 120.0 | 318.5 | met |
| comparator.headroom_latch_mv (own row) | at least 50 mV | 203.3 | 148.0 | 270.1 | met |
| vdds_block.pump_core_stress_v, wake-up included (own row) | at most 1.2 V | 1.080 | 1.020 | 1.114 | met |
| powerdown.current_ua at 0.95 V, 1.32 V and 85 C | at most 5 uA | 0.219 | | | met |
| power.power_uw, converting | at most 600 uW | 362.2 | | | met |
| logic.failures, logic.reset_unknowns | 0 | 0, 0 | | | met |
| model.sndr_db, converter.model_gap_db, converter.wake_code_error_lsb | | | | | open: no model yet |
| flow slack and routing | | | | | open: no flow yet |

The power and power-down rows are specified at the typical corner alone, so CI runs them
there. Run by hand at the other corners (`signoff sim signoff/lapwing.toml power powerdown
--corner ...`), the power-down bench gave 0.033 uA at ss_cold and 1.33 uA at ff_hot (both
with 0.95 V, 1.32 V and 85 C applied, as the row asks). The power bench gave 285.5 uW at ss_cold
and stopped at ff_hot with "timestep too small" at 180 ns, so it has no figure there; this
is on the pending list.
The offset bench, run by hand with four fixed seeds, gave a sigma of 1.61 mV at ss_cold and
3.73 mV at ff_hot.

The whole-channel benches cost the most CPU time. In the CI run eight simulations ran side
by side on eight cores, and the whole run took 29 minutes. The times below are ngspice's
analysis timer of that run, except for vdds_block, comparator and comparator_offset, whose
times come from earlier runs of the same benches in this session.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| converter (2.8 us, logic in d_cosim) | 1316 s | 1336 s | 1323 s |
| sampler (1.85 us, logic in d_cosim) | 918 s | 929 s | 922 s |
| powerdown (0.2 us, logic as kit cells) | 213 s | | |
| power (0.44 us, logic as kit cells) | 1408 s | | |
| vdds_block | about 180 s | about 185 s | about 180 s |
| comparator | about 9 s | about 9 s | about 9 s |
| comparator_offset, per sample | about 25 s | | |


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
| Decision shifter | spice/lapwing_shifter_dec.sp | Cross-coupled VDDA to VDDD shifter for DECISION |
| Logic | rtl/lapwing_sar.sv | Eight-period SAR sequencer on sg13g2_stdcell, pump regulation, PD clock gate and reset synchroniser |

A conversion takes eight periods of the 200 MHz clock. The switches track for three periods,
open at the rising edge of the fourth, and the comparator gives one bit at each of the next
five falling edges with monotonic switching of the DAC. The regulator compares the divided
VDDS with VREF before each allowed pump edge, and one comparison gates exactly one edge.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | 0.85 to 0.95 V analog core |
| VDDD | supply | 1.08 to 1.32 V logic rail |
| VSS | supply | ground |
| VDDS | supply | 1.2 V boosted gate supply, regulated inside (decoupling pin) |
| INP, INN | input | 0.5 Vpp differential at a 0.2 V common mode, full scale 2 x VDDA x 16/57.6 |
| VREF | input | 0.6 V from the chip's reference, for the VDDS regulator |
| IBIAS | input | 10 uA into the pin from the chip's reference, which powers down with PD |
| CLK | input | 200 MHz, eight periods a conversion |
| PD | input | power-down, high active, logic rail |
| DOUT[4:0] | output | offset-binary code, valid while DVALID is high |
| DVALID | output | high for one clock period after each conversion |

## Running it

```
make all        # sizing, synthesis and the d_cosim build
make wake       # power-on, a discharged power-down and 32 conversions at the typical corner (converter bench, tt)
make test       # unit tests of the measurements and the sizing script
```

The machine must have ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang,
Python 3 with numpy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off
command `signoff`. `.ci/run` installs the Python packages and checks for the rest.

The sign-off command `signoff` is a required tool, installed on the machine. `make signoff`
runs `signoff run signoff/lapwing.toml`. Only a run whose last line is SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which
CI prints.

## Documents

- `doc/design_review.rst`: the findings of the two reviews of the plan and of the review of
  the first landing, with the run that covers each.
- `doc/crossed_corners.rst`: the block benches at the crossings of process, supply,
  temperature and passives that the locked corners leave out, run once outside CI.
- `doc/design_failures.rst`: each design failure met so far, with its cause and fix.
- `signoff/pending`: every row not yet met and every part not yet built, with its reason.
