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
