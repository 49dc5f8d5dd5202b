Crossed corners
===============

The locked corners pair slow transistors with cold, low supplies and worst-case passives, and
fast transistors with hot, high supplies and best-case passives. The specification's ranges
(0.85 to 0.95 V, -20 to 85 C) also allow the other pairings, so we ran the shortest bench of
each block once at six of them, by hand and outside CI, to find a block that stops working
there. The runs were made in a working tree on top of commit ab8d795 whose blocks, benches
and d_cosim wrapper are those of the commit that adds this note. Every figure is from the schematic, and the DAC and regulator
benches ran without mismatch (``--samples 0``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ss, 0.85 V, 85 C
     - ff, 0.95 V, -20 C
     - ff, 0.85 V, 85 C
     - ss, 0.95 V, -20 C
     - ss, passives bcs
     - ff, passives wcs
   * - comparator
     - resolve_ns
     - at most 2
     - 1.25395
     - 0.44017
     - 0.49378
     - 1.25247
     - 1.3696
     - 0.50168
   * - comparator
     - headroom_pre_msb_mv
     - at least 50
     - 131.479
     - 438.597
     - 453.138
     - 130.388
     - 147.104
     - 425.797
   * - comparator
     - headroom_pre_lsb_mv
     - at least 50
     - 238.085
     - 547.369
     - 559.318
     - 237.001
     - 254.905
     - 515.26
   * - comparator
     - headroom_latch_mv
     - at least 50
     - 253.215
     - 496.645
     - 444.693
     - 340.837
     - 406.561
     - 375.325
   * - dac
     - dnl_lsb
     - at most 0.5
     - 0.0249
     - 0.0296
     - 0.0153
     - 0.0358
     - 0.0320
     - 0.0275
   * - dac
     - inl_lsb
     - at most 0.5
     - 0.0268
     - 0.0317
     - 0.0179
     - 0.0384
     - 0.0343
     - 0.0303
   * - regulator
     - trip_v
     -
     - 1.1886
     - 1.19121
     - 1.19023 (a)
     - 1.18764 (a)
     - 1.1905
     - 1.18934
   * - regulator
     - trip_fall_v
     -
     - 1.18937
     - 1.18919
     - 1.19014 (a)
     - 1.18746 (a)
     - 1.18838
     - 1.19026
   * - regulator
     - hysteresis_mv
     -
     - -0.771
     - 2.021
     - 0.095 (a)
     - 0.178 (a)
     - 2.117
     - -0.921
   * - regulator
     - vdds_peak_v
     - at most 1.26
     - 1.20337
     - 1.20521
     - 1.20423 (a)
     - 1.20164 (a)
     - 1.2045
     - 1.20426
   * - regulator
     - vdds_trough_v
     - at least 1.12
     - 1.1736
     - 1.17419
     - 1.17514 (a)
     - 1.17246 (a)
     - 1.17338
     - 1.17434
   * - vdds_block
     - wake_ns
     - (b)
     - 351.496
     - 235.656
     - 315.814
     - 251.499
     - 356.501
     - 215.808
   * - vdds_block
     - vdds_min_v
     - at least 1.12
     - 1.18324
     - 1.17857
     - 1.177
     - 1.18248
     - 1.17713
     - 1.18398
   * - vdds_block
     - vdds_max_v
     - at most 1.26
     - 1.20142
     - 1.20652
     - 1.20127
     - 1.20161
     - 1.20199
     - 1.20419
   * - vdds_block
     - pump_core_stress_v
     - at most 1.2
     - 0.972499
     - 1.04036
     - 0.92466
     - 1.08929
     - 0.994641
     - 1.0457
   * - vdds_block
     - pump_junction_forward_converting_v
     - at most 0.3
     - 0.119047
     - 0.134431
     - 0.118537
     - 0.174794
     - 0.142479
     - 0.124776
   * - vdds_block
     - ripple_mv
     -
     - 4.78731
     - 9.8317
     - 6.47646
     - 8.67357
     - 4.78769
     - 10.7103

Notes on the table:

- VDDD stays at its corner's value in every column (1.08 V with ss, 1.32 V with ff). The
  d_cosim wrapper therefore gives the logic its slow Liberty delays in the ss columns and its
  fast ones in the ff columns, and so does the comparator bench for its DAC step.
- The four columns on the left are ss_cold and ff_hot with one value moved (``--at temp=85``,
  ``--at temp=-20``, ``--at vdd=0.85``, ``--at vdd=0.95``). The two passive columns are ss
  transistors at the supplies and temperature of ss_cold with res, cap and hbt at bcs, and ff
  transistors at those of ff_hot with res, cap and hbt at wcs. They come from a scratch
  configuration with these two corners and the benches of signoff/lapwing.toml, which is not
  part of the project.
- (a) The regulator runs from VDDD alone and compares a bench VDDS, so its deck has no VDDA
  and signoff refuses ``--at vdd``. These two columns are the same circuit as ff_hot and
  ss_cold, and their figures come from runs at those corners.
- (b) wake_ns of vdds_block runs from the power-down release to the first VDDS_HIGH and has
  no row of its own. The 1 us of the specification applies to the whole channel (converter
  bench).

Missed limits and failed runs
-----------------------------

No figure missed its limit. The tightest margins are the preamplifier's MSB headroom at ss
with 0.95 V (130.388 mV against 50 mV) and the pump core stress at the same setting (1.08929 V
against 1.2 V).

- regulator, ff at 0.85 V and 85 C, and ss at 0.95 V and -20 C: did not run, because signoff
  stops with "the deck of bench regulator never uses {vdd}". Runs at ff_hot and ss_cold stand
  in (note a).

One figure without a row is worth watching. The forward bias of a pump junction over the
whole run, wake-up included (pump_junction_forward_v), reached 0.351634 V at ss with 0.95 V,
0.325704 V at ss with bcs passives and 0.319608 V at ff with -20 C. It is the output switches'
well junction during the start-up from a discharged VDDS. Runs of the same tree at ss_cold and
ff_hot read 0.314669 V and 0.300819 V, so the crossings add to a margin that is already thin
at the locked corners rather than open a new one.

Drawn blocks
------------

Once drawn, the pump, both shifters, the driver and the sampling switches were run the same
way, each on its own bench and extracted netlist (``signoff sim signoff/CELL.toml BENCH``),
in a working tree whose blocks and benches are those of commit d8ff714. The benches of the
blocks with no VDDA do not use {vdd}, so signoff refuses ``--at vdd`` there (n/a), and the
locked corners' VDDS of 1.12 V stands for them. The passive columns come from scratch
copies of each block's configuration with the two crossed corners, which are not part of
the project.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ss, 0.85 V, 85 C
     - ff, 0.95 V, -20 C
     - ff, 0.85 V, 85 C
     - ss, 0.95 V, -20 C
     - ss, passives bcs
     - ff, passives wcs
   * - lapwing_pump wake
     - wake_ns
     - at most 500
     - 291.35
     - 200.65
     - 276.44
     - 196.47
     - 295.88
     - 195.38
   * - lapwing_shifter_up delay
     - delay_ns
     - at most 0.25
     - 0.23488
     - 0.11745
     - n/a
     - n/a
     - 0.2364
     - 0.1204
   * - lapwing_driver delay
     - delay_ns
     - at most 0.25
     - 0.17143
     - 0.10737
     - n/a
     - n/a
     - 0.1684
     - 0.10979
   * - lapwing_sampler tau
     - tau_ns
     - at most 0.2
     - 0.19276
     - 0.13121
     - n/a
     - n/a
     - 0.1992
     - 0.13672
   * - lapwing_shifter_dec delay
     - delay_ns
     - at most 0.2
     - 0.17899
     - 0.074364
     - 0.096894
     - 0.13242
     - 0.21766
     - 0.068212

The decision shifter misses its row at ss with bcs passives (0.21766 ns), as it does at
ss_cold, where it is on the pending list; the passives do not move it. No other figure
missed its limit. The gate shifter (0.2364 ns against 0.25 ns) and the sampling switches
(0.1992 ns against 0.2 ns) have the least margin, both at the slow transistors.

Rails crossed
-------------

The locked corners move VDDA and VDDD together, while each rail has its own range (0.85 to
0.95 V and 1.08 to 1.32 V). The blocks that sit between the rails therefore carry own rows
at each locked corner with the rails crossed: VDDA low with VDDD high, and the reverse. The
gate shifter has no VDDA, so its rows cross VDDD against VDDS through the bench's vdds
parameter, at the ends of the VDDS window (1.12 and 1.26 V). The limits are those of the
uncrossed rows. The figures come from ``.ci/run`` on a fresh clone of commit 8f239fc, the
decision shifter and the gate shifter extracted, the comparator from its schematic with its
estimated wire loads and the drawn decision shifter, which carries the comparator's 5 fF
output wires in its own bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - Rails
     - tt
     - ss_cold
     - ff_hot
   * - lapwing_shifter_dec delay
     - delay_ns
     - at most 0.2
     - VDDA 0.85 V, VDDD 1.32 V
     - 0.168
     - 0.2823
     - 0.1052
   * - lapwing_shifter_dec delay
     - delay_ns
     - at most 0.2
     - VDDA 0.95 V, VDDD 1.08 V
     - 0.1041
     - 0.1471
     - 0.07231
   * - lapwing_shifter_up delay
     - delay_ns
     - at most 0.25
     - VDDD 1.32 V, VDDS 1.12 V
     - 0.1532
     - 0.1931
     - 0.1204
   * - lapwing_shifter_up delay
     - delay_ns
     - at most 0.25
     - VDDD 1.08 V, VDDS 1.26 V
     - 0.1606
     - 0.2041
     - 0.1261
   * - comparator
     - resolve_ns
     - at most 2
     - VDDA 0.85 V, VDDD 1.32 V
     - 0.6927
     - 0.9271
     - 0.54
   * - comparator
     - resolve_ns
     - at most 2
     - VDDA 0.95 V, VDDD 1.08 V
     - 0.8902
     - 1.275
     - 0.682
   * - comparator
     - headroom_pre_msb_mv
     - at least 50
     - VDDA 0.85 V, VDDD 1.32 V
     - 393
     - 344.8
     - 454.2
   * - comparator
     - headroom_pre_msb_mv
     - at least 50
     - VDDA 0.95 V, VDDD 1.08 V
     - 176.5
     - 132.3
     - 234
   * - comparator
     - headroom_pre_lsb_mv
     - at least 50
     - VDDA 0.85 V, VDDD 1.32 V
     - 513.6
     - 465.2
     - 571.8
   * - comparator
     - headroom_pre_lsb_mv
     - at least 50
     - VDDA 0.95 V, VDDD 1.08 V
     - 310.2
     - 265
     - 365.7
   * - comparator
     - headroom_latch_mv
     - at least 50
     - VDDA 0.85 V, VDDD 1.32 V
     - 436.1
     - 439.8
     - 453.5
   * - comparator
     - headroom_latch_mv
     - at least 50
     - VDDA 0.95 V, VDDD 1.08 V
     - 334.2
     - 342.5
     - 341.9

The decision shifter misses at ss_cold with VDDA low and VDDD high (0.2823 ns against
0.2 ns). Without the 5 fF input wires it read 0.2528 ns there, and both of its edges were slow
(rise 0.2083 ns, fall 0.2528 ns, commit 3401eea). Its input
swings only to 0.85 V, while its cross-coupled PMOS pair holds the output on the 1.32 V rail,
so the pull-downs fight a stronger keeper with less gate drive. The row is on the pending
list with the uncrossed one. The comparator's decision, which passes through the same
shifter, still resolves in 0.9271 ns there, because the latch runs faster on the higher
VDDD. Every other crossed figure meets its limit. The gate shifter is slower with both of its
rails low (0.2364 ns at ss_cold) than with either crossing.
