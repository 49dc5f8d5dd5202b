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
              (preamp + StrongARM + SR) --decision--> [ shifter_dec ] --> lapwing_sar --> DOUT[4:0], DVALID
```

## Results

RESULTS_TABLE

## Design

The channel is hand-written SPICE on the kit's sg13_lv devices, cap_cmim, rsil, rhigh and
rppd, one leaf block a file in `spice/`, with `spice/lapwing_adc.sp` as the top level that
the benches include.

| Block | File | Contents |
|---|---|---|
| Charge pump | spice/lapwing_pump.sp | Cross-coupled doubler from VDDA with 2 x 0.22 pF flying and 12 pF hold capacitors (sharing ratio 0.018), a gate-boost doubler for the precharge switches, a gate-shift pair for the output switches, 1 ns phase edges |
| Regulator | spice/lapwing_regulator.sp | Compensated rhigh divider (1.9 uA) opened by PD, NMOS StrongARM on VDDD with an 8 um2 pair, SR latch cleared by PD, VREF decoupling |
| Shifter | spice/lapwing_shifter_up.sp | Cross-coupled VDDD to VDDS shifter for SAMPLE |
| Driver | spice/lapwing_driver.sp | Two-stage driver on VDDS sized by `make sizing` |
| Sampler | spice/lapwing_sampler.sp | Two 6.16/0.13 um NMOS switches sized by `make sizing` (tau_samp 0.18 ns at ss with 0.6 pF) |
| DAC | spice/lapwing_dac.sp | Binary array of 10.3 fF cap_cmim units (8, 4, 2, 1 and a dummy a side), attenuation to 57.6 units, bottom-plate inverters on an rppd-filtered VDDA |
| Comparator | spice/lapwing_comparator.sp | x10 bias mirror from IBIAS, 24/0.2 um PMOS pair with rsil loads (100 uA), PMOS-input latch with an NMOS cross pair, NAND SR latch |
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
| IBIAS | input | 10 uA into the pin |
| CLK | input | 200 MHz, eight periods a conversion |
| PD | input | power-down, high active, logic rail |
| DOUT[4:0] | output | offset-binary code, valid while DVALID is high |
| DVALID | output | high for one clock period after each conversion |

## Running it

```
make all        # sizing, synthesis and the d_cosim build
make wake       # release power-down at the typical corner and convert (converter bench, tt)
make test       # unit tests of the measurements, sizing and logic scripts
```

The sign-off command `signoff` is a required tool, installed on the machine. `make signoff`
runs `signoff run signoff/lapwing.toml`. Only a run whose last line is SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`, which
CI prints.
