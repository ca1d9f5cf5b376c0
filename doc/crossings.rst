=======================
Wics crossing corners
=======================

1 Corners
=========

The three sign-off corners pair slow process with low supply and cold, and
fast process with high supply and heat. The supply and temperature ranges of
the specification also allow the crossings of those extremes, and the
resistors and capacitors can move against the transistors. The shortest bench
of each block is run once at every crossing, outside CI, with the reference
levels of the sign-off corners (1.1 and 0.1 V).

The crossing corners are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 20 25

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_low_hot
     - ss
     - 1.14
     - 100
     - wcs
   * - ff_low_hot
     - ff
     - 1.14
     - 100
     - bcs
   * - ss_low_cold_bcs
     - ss
     - 1.14
     - -25
     - bcs
   * - ff_high_cold_wcs
     - ff
     - 1.26
     - -25
     - wcs

2 Running the crossings
=======================

``make crossings`` runs the comparator, preamp_noise, dac and sampler benches
at the four corners with ``signoff sim`` on crossings/crossings.toml. That
configuration holds the corners and five rows at the specification's limits.
Its cells, benches and simulator options are copied from signoff/wics.toml
into build/crossings/ on every run, so the crossings simulate what sign-off
simulates. Every figure that a bench prints is shown for every corner, then
the verdict of each row, and the target fails when a row is missed. CI does
not run this configuration, which lives outside signoff/ for that reason.

The benches and the number of cores can be chosen, for example
``make crossings CROSSING_BENCHES="comparator preamp_noise" CROSSING_JOBS=2``.
The figures and verdicts are left in values.csv and table.md under
build/signoff/, in a crossings.sim folder named after the benches that ran.

The configuration includes no locked limits file, so signoff's lock check
notes that its limits are its own. Including signoff/wics.toml or the locked
limits file instead would pass the lock check, but would add the three
sign-off corners and every locked row, and an included file cannot be
overridden.

3 Results
=========

All four benches were run at every crossing on 2026-12-21 with
``make crossings CROSSING_JOBS=8``, on the working tree that was then committed
as c7a262e, with the comparator as its Magic extraction (parasitics "c") and
every other block as its schematic. signoff prints "met
on the schematic" for these rows because the kit cells of the testbenches are
schematics; its cells.spice names the comparator as extracted. Every row is
met at every crossing.

The row verdicts of that run are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 20 25

   * - Row
     - Limit
     - Worst
     - At
     - Verdict
   * - comparator_delay (ns)
     - at most 1.2
     - 1.011
     - ss_low_cold_bcs
     - met at all four
   * - comparator_noise (mV rms)
     - at most 0.6
     - 0.384
     - ff_low_hot
     - met at all four
   * - dac_redundant (LSB)
     - at most 4
     - 2.46
     - ss_low_cold_bcs
     - met at all four
   * - dac_exact (LSB)
     - at most 0.5
     - 0.426
     - ss_low_cold_bcs
     - met at all four
   * - sampler_sfdr (dB)
     - at least 64
     - 73.66
     - ss_low_cold_bcs
     - met at all four

The figures of every bench at every crossing are given in the following
table. The intermediate measures that the decks also print (strobe and output
times, f3db and the like) are left to the run logs.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Bench, figure
     - ss_low_hot
     - ff_low_hot
     - ss_low_cold_bcs
     - ff_high_cold_wcs
   * - comparator, wrong_decisions
     - 0
     - 0
     - 0
     - 0
   * - comparator, delay_ns
     - 0.9555
     - 0.5683
     - 1.011
     - 0.5031
   * - comparator, turnon_ns
     - 0.8586
     - 0.5758
     - 1.042
     - 0.5971
   * - comparator, step_ns
     - 0.8915
     - 0.5229
     - 0.9061
     - 0.47
   * - comparator, step_input_lsb
     - 0.9413
     - 0.9969
     - 0.9953
     - 0.9196
   * - comparator, preamp_cm_mv
     - 423.4
     - 470
     - 397.5
     - 603.6
   * - comparator, tail_mv
     - 265.1
     - 327.9
     - 197.6
     - 282.4
   * - comparator, supply_uw
     - 125.2
     - 160.2
     - 139.6
     - 171.6
   * - preamp_noise, noise_mv
     - 0.3643
     - 0.3844
     - 0.2455
     - 0.2405
   * - preamp_noise, dc_gain
     - 2.359
     - 2.126
     - 3.1
     - 3.261
   * - preamp_noise, pole_ns
     - 0.2368
     - 0.1801
     - 0.1933
     - 0.1864
   * - preamp_noise, output_uv
     - 859.3
     - 817.4
     - 761.1
     - 784.1
   * - preamp_noise, source_uv
     - 60.46
     - 66.32
     - 54.08
     - 49.23
   * - preamp_noise, preamp_cm_mv
     - 406.3
     - 455.9
     - 381.4
     - 586
   * - preamp_noise, tail_mv
     - 257.7
     - 321.7
     - 192.4
     - 276.9
   * - dac, settled_lsb_mv
     - 1.814
     - 1.789
     - 1.795
     - 1.819
   * - dac, end_residue_lsb_0
     - -0.161
     - 1.358
     - 1.162
     - -0.184
   * - dac, end_residue_lsb_1
     - -0.702
     - -0.38
     - -0.408
     - -0.697
   * - dac, end_residue_lsb_2
     - 0.582
     - 0.283
     - 0.313
     - 0.58
   * - dac, step01_error_lsb
     - 1.693
     - 0.878
     - 2.46
     - 1.658
   * - dac, step02_error_lsb
     - 0.288
     - 0.323
     - 0.335
     - 0.287
   * - dac, step03_error_lsb
     - 0.312
     - 0.072
     - 0.541
     - 0.373
   * - dac, step04_error_lsb
     - 0.362
     - 0.079
     - 0.394
     - 0.252
   * - dac, step05_error_lsb
     - 0.377
     - 0.076
     - 0.375
     - 0.226
   * - dac, step06_error_lsb
     - 0.418
     - 0.143
     - 0.431
     - 0.316
   * - dac, step07_error_lsb
     - 0.404
     - 0.151
     - 0.426
     - 0.31
   * - dac, step08_error_lsb
     - 0.333
     - 0.087
     - 0.351
     - 0.2
   * - dac, step09_error_lsb
     - 0.345
     - 0.112
     - 0.362
     - 0.223
   * - dac, step10_error_lsb
     - 0.326
     - 0.102
     - 0.343
     - 0.187
   * - dac, redundant_error_lsb
     - 1.693
     - 0.878
     - 2.46
     - 1.658
   * - dac, exact_error_lsb
     - 0.404
     - 0.151
     - 0.426
     - 0.31
   * - dac, preamp_gain
     - 2.425
     - 2.297
     - 3.108
     - 3.267
   * - dac, step04_strongarm_error_lsb
     - 0.195
     - 0.074
     - 0.422
     - 0.284
   * - dac, step05_strongarm_error_lsb
     - 0.511
     - 0.229
     - 0.241
     - 0.079
   * - dac, step06_strongarm_error_lsb
     - 0.448
     - 0.189
     - 0.459
     - 0.25
   * - dac, step08_strongarm_error_lsb
     - 0.341
     - 0.099
     - 0.344
     - 0.197
   * - dac, step09_strongarm_error_lsb
     - 0.356
     - 0.013
     - 0.033
     - 0.219
   * - dac, step10_strongarm_error_lsb
     - 0.333
     - 0.122
     - 0.324
     - 0.186
   * - dac, redundant_strongarm_error_lsb
     - 0.511
     - 0.229
     - 0.459
     - 0.284
   * - dac, exact_strongarm_error_lsb
     - 0.356
     - 0.122
     - 0.344
     - 0.219
   * - dac, strongarm_sign_flips
     - 0
     - 0
     - 0
     - 0
   * - sampler, sfdr_db
     - 79.38
     - 80.92
     - 73.66
     - 76.62
   * - sampler, sndr_db
     - 79.29
     - 80.74
     - 73.2
     - 74.56
   * - sampler, spur_bin
     - 5
     - 5
     - 5
     - 5
   * - sampler, held_amplitude_mv
     - 972.1
     - 962.8
     - 970.1
     - 979.4
   * - sampler, top_plate_lsb_mv
     - 1.813
     - 1.789
     - 1.804
     - 1.826
   * - sampler, sfdr_real_lsb_db
     - 71.77
     - 69.07
     - 68.61
     - 71.07
   * - sampler, sample_error_lsb
     - 1.604
     - 0.7961
     - 0.7641
     - 1.121
   * - sampler, residue_s12_lsb
     - 2.163
     - 1.508
     - 1.684
     - 1.723
   * - sampler, sfdr_first_strobe_db
     - 51.47
     - 51
     - 52.99
     - 68.42
   * - sampler, first_strobe_kick_lsb
     - 1.912
     - 1.744
     - 1.919
     - 0.6727
   * - sampler, gate_stress_v
     - 1.12
     - 1.111
     - 1.133
     - 1.169
   * - sampler, boost_stress_v
     - 1.487
     - 1.409
     - 1.545
     - 1.576
   * - sampler, gate_fall_ns
     - 0.08407
     - 0.06224
     - 0.06987
     - 0.0472

The dac bench at ss, 1.14 V and 100 C shows the drivers at slow and hot, the
case of the sixth finding of the plan review. The 256-LSB step leaves 1.69 LSB
at its strobe and the last four steps 0.40 LSB, both within their rows. The
exact steps have their least margin, 0.07 LSB, at ss, 1.14 V, -25 C with the
passives at bcs, where the 256-LSB step leaves 2.46 LSB and every later step
0.34 to 0.43 LSB, nearly the same on each.

An earlier run of the comparator and preamp_noise benches alone, on commit
25650ee with the first channel's preamplifier, missed the noise row at both
hot crossings at 1.14 V (0.604 mV at ss_low_hot and 0.802 mV at ff_low_hot,
gain 2.08 and 1.30). That case was mended in the preamplifier (design notes,
note 1.5) and is kept in signoff/wics.toml as the rows at vdd = 1.14 and
temp = 100.
