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

``make crossings`` runs the comparator, coarse_comparator, preamp_noise, dac,
dac_coarse and sampler benches at the four corners with ``signoff sim`` on
crossings/crossings.toml. That configuration holds the corners and seven rows,
five at the specification's limits and two at the limits of the coarse
comparator's own rows.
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

Every bench was run at every crossing on 2026-12-22 with ``make crossings
CROSSING_JOBS=4`` on the circuits and benches committed as 0a2d13d, with the
comparator as its Magic extraction (parasitics "c") and every other block as
its schematic. The sampler bench ran out of its 20-minute time-out in that
run, with a sign-off run sharing the machine, and was run again alone with
``make crossings CROSSING_BENCHES=sampler CROSSING_JOBS=4`` after its time-out
was raised to 40 minutes. signoff prints "met on the schematic" for these
rows because the kit cells of the testbenches are schematics. Every row is met
at every crossing.

The exact steps' error at ss, 1.14 V, -25 C with bcs passives, 0.497 LSB on the
signed-off channel, is now 0.134 LSB, under the design target of 0.35 LSB. The
bias reference of the comparator's preamplifier (design notes, note 1.14)
removed the comparator's share of it.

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
     - 1.034
     - ss_low_cold_bcs
     - met at all four
   * - comparator_noise (mV rms)
     - at most 0.6
     - 0.513
     - ff_low_hot
     - met at all four
   * - dac_redundant (LSB)
     - at most 4
     - 1.122
     - ss_low_cold_bcs
     - met at all four
   * - dac_exact (LSB)
     - at most 0.5
     - 0.203
     - ff_low_hot
     - met at all four
   * - sampler_sfdr (dB)
     - at least 64
     - 73.29
     - ss_low_cold_bcs
     - met at all four
   * - coarse_delay (ns)
     - at most 1.2
     - 1.161
     - ss_low_hot
     - met at all four
   * - dac_redundant_coarse (LSB)
     - at most 1.5
     - 0.695
     - ff_low_hot
     - met at all four

The main figures of every bench at every crossing are given in the following
table. The intermediate measures that the decks also print are left to the
run logs.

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
     - 0.9784
     - 0.5878
     - 1.034
     - 0.5484
   * - comparator, step_ns
     - 0.9387
     - 0.5646
     - 0.9977
     - 0.5729
   * - comparator, cmp_arrival_ns
     - 1.490
     - 0.9773
     - 1.456
     - 0.8227
   * - coarse_comparator, wrong_decisions
     - 0
     - 0
     - 0
     - 0
   * - coarse_comparator, delay_ns
     - 1.161
     - 0.8042
     - 1.082
     - 0.6224
   * - coarse_comparator, step_ns
     - 1.087
     - 0.7563
     - 1.005
     - 0.5923
   * - coarse_comparator, input_cap_ff
     - 18.64
     - 19.19
     - 18.52
     - 18.91
   * - preamp_noise, noise_mv
     - 0.4877
     - 0.5130
     - 0.3203
     - 0.2782
   * - preamp_noise, dc_gain
     - 2.071
     - 1.871
     - 2.840
     - 3.654
   * - dac, redundant_error_lsb
     - 0.595
     - 0.956
     - 1.122
     - 0.742
   * - dac, exact_error_lsb
     - 0.105
     - 0.203
     - 0.134
     - 0.041
   * - dac, step06_strongarm_error_lsb
     - 0.036
     - 0.153
     - 0.102
     - 0.071
   * - dac_coarse, redundant_error_lsb
     - 0.348
     - 0.695
     - 0.623
     - 0.210
   * - dac_coarse, exact_error_lsb
     - 0.097
     - 0.185
     - 0.138
     - 0.055
   * - dac_coarse, kick_lsb
     - 0.022
     - 0.022
     - 0.040
     - 0.037
   * - dac_coarse, step06_strongarm_error_lsb
     - 0.049
     - 0.144
     - 0.113
     - 0.076
   * - sampler, sfdr_db
     - 78.06
     - 78.26
     - 73.29
     - 75.51
