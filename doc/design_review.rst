=====================
Wics design review
=====================

1 Plan review
=============

The plan was reviewed before any circuit was designed, against the
specification only. Each finding is a concrete case worked by hand through the
plan, and each fix names the test or run that must show it. No limit was eased.

The findings and their fixes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A diode-loaded preamplifier at gain 4 sits at 0.17 to 0.44 V output
       common mode, below the threshold of an NMOS StrongARM pair, so the
       latch current collapses and the delay row fails.
     - blocker
     - PMOS-input StrongARM, preamplifier gain about 3.
     - comparator bench (output common mode and tail voltage printed at every
       corner), comparator_delay row
   * - The StrongARM sees the DAC through the preamplifier pole, which the
       settling budget left out. The 256-LSB step kept 6 to 20 LSB at the
       strobe.
     - major
     - Budget both poles (DAC 0.15 ns, preamplifier 0.3 ns) over a 1.52 ns
       window, preamplifier at gain 3 into about 15 fF.
     - dac bench (error at the StrongARM input printed), comparator bench
       step-recovery case, channel rows
   * - Clock-to-output and clock-tree latency of the controller ate the DAC
       window while half the comparator half-cycle sat unused.
     - major
     - Strobe on the falling clock edge delayed by about 0.5 ns in the clock
       buffer, controller delays modelled in the co-simulation.
     - dac rows at every corner, channel bench
   * - A preamplifier left on while tracking samples an input-dependent gate
       charge, an S-shaped error of about 1.5 LSB beyond 0.14 V.
     - major
     - Preamplifier off while tracking, common-source node pulled to VDD,
       turned on after the switches open. b(0) absorbs the turn-on kick.
     - sampler bench with the real pre_en timing, channel fit
   * - Boost capacitors uncharged at the first sample after reset, so the
       first level converts near mid-scale.
     - major
     - In reset, track and pre_en low and bottom plates in reset. Reset is
       released into a hold cycle.
     - channel bench from a supply ramp with its first conversion counted,
       controller reset test
   * - DAC settling budgeted at ss and -25 C only. At 100 C the drivers lose
       30 to 50 % of their current.
     - major
     - Drivers sized for 0.15 ns at ss and 1.14 V at both temperatures.
     - crossing run of the dac bench at ss, 1.14 V, 100 C: 1.69 LSB on the 256-LSB step and 0.40 LSB on the last four (Wics crossing corners, section 3)
   * - Model runs priced without their block runs, 127 minutes on two cores.
     - blocker
     - Short block runs inside the model bench, at most 1.5 CPU minutes a run.
     - CPU time printed by CI (model bench not yet built)
   * - LSB and range misstated against the array and the clamp.
     - minor
     - Top-plate parasitic held to 5 % at tt and 5.5 % at every corner,
       full scale referred to the real LSB.
     - channel.lsb_mv at every corner
   * - b(6) is taken on the first 8-LSB step with no redundancy left.
     - major
     - The first 8-LSB step is designed to the exact target of 0.25 LSB.
       The locked row stays as written.
     - dac bench printing each step's error, channel rows

2 Second review
===============

A second reading of the plan raised three cases. Two held and were fixed, and
one did not hold. Each is listed in the following table with its outcome.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A late decision is captured differently by the P and N DAC registers,
       so both sides make the same move while the adder counts a full
       weight, a code error of up to 256 LSB.
     - major
     - Each decision is held in exactly one flip-flop. Both sides' levels
       and the code bit are one gate after that flop and a "decided" flag.
     - controller test with cmp changing on the capturing edge
   * - The cmp path inside the controller (setup, wire) was neither budgeted
       nor simulated.
     - major
     - cmp enters the co-simulation 0.28 ns late (flip-flop setup and wire
       at the slow Liberty). The flow must constrain cmp to arrive 1.2 ns
       after the latest strobe.
     - channel bench; flow bench with cmp constrained 1.7 ns after the
       falling edge, which sets the co-simulation's cmp delay
   * - The sampling switch gate reaches about 2 V against its drain at the
       start of tracking, beyond the rating of a 1.2 V device.
     - none
     - The case does not hold. The boosted gate follows the switch input node,
       which sags through the 50 ohm source as the switch turns on. In the
       exact case (ff_hot, top plate kicked towards 0.15 V while 1.05 V is
       tracked, a run of the switch outside the benches) the peak
       gate-to-drain voltage was 1.18 V. The lv devices are rated at 1.65 V
       (SG13G2 Process Specification, sections 2.1 and 2.2).
     - sampler bench prints the peak oxide voltages at every corner, held by
       the rows switch_gate_stress and boost_device_stress; the kick case
       itself is in no bench yet

3 Review of the first channel
=============================

The first channel was reviewed from runs of the landed project. Each case
below was seen in a run and fixed at its cause, and the run or row that showed
it is kept. The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At 1.14 V and 100 C the preamplifier pair kept 78 mV of drain-source
       voltage at ff and ran in triode: gain 1.30 and noise 0.80 mV
       (preamp_noise, ff_hot at 1.14 V). At ss, 1.14 V, 100 C the dac bench
       read a preamplifier gain of 2.16.
     - major
     - A PMOS helper beside each diode load carries 14 % of its side's
       current, so the wider loads sit higher for the same gain. Tail, pair
       and loads were scaled for the overload recovery that the drawn
       comparator needs (design notes 1.5 and 1.6).
     - rows comparator_noise_low_supply_hot and
       comparator_delay_low_supply_hot (vdd = 1.14, temp = 100 at every
       corner), crossings run
   * - The sampler bench held every bottom plate in reset, so the comparator's
       kickback on a full-scale held input set the SFDR, 0.1 dB above the
       limit at ff_hot.
     - major
     - The bench converts: the bottom plates follow the ideal search on each
       sampled value, and the held sample is the top-plate residue at S12 plus
       the DAC level. The reading with the arrays in reset is its own bench.
     - row sampler_sfdr; sampler_static.sfdr_static_db printed
   * - The dac bench's decisions used the design LSB, so only one of its
       three conversions passed through residues under 2 LSB, where the exact
       rows decide codes.
     - major
     - Levels of 0.9 V, +100.4 and -100.6 LSB with decisions in the real LSB.
       Both mid-scale conversions end within 0.62 LSB at every corner.
       exact_strongarm_error_lsb counts residues under 2 LSB only.
     - rows dac_redundant and dac_exact; dac bench prints the end residues
   * - The benches used three LSBs (1.923, 1.877 and 1.83 mV).
     - minor
     - One real LSB, 1 V / (520 + Cp/Cu), in wics/sar.py, written by make into
       benches/lsb.inc for the decks.
     - tests/test_sar.py, every bench
   * - The sign-off took 661 s of wall time and 73 CPU minutes, with the
       channel, dac and sampler over their shares of a 2-core CI.
     - major
     - Every deck prints its own CPU time, and .ci/run prints each run's CPU
       time, its budget and the total. The dac bench's time-step limit went
       from 100 ps to 1 ns, and the sampler discards two conversions instead
       of eight.
     - .ci/run output; a bench over its budget is listed in signoff/pending
   * - Once drawn, the comparator missed 1-LSB decisions just after a 256-LSB
       overload at ss_cold. The schematic failed the same way with 1.5 fF
       more on each preamplifier output, and the first channel's
       preamplifier with 8 fF.
     - major
     - Preamplifier tail raised to 71 uA at tt with wider loads (output pole
       0.33 to 0.20 ns at ss, 1.14 V, 100 C) and the StrongARM pair cut from
       11 to 9 um for less kickback.
     - comparator_delay in signoff/comparator.toml and signoff/wics.toml on
       the extracted comparator

4 Changes to the plan
=====================

The following table lists the changes to ports and sequence made while the
first channel was built, with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Controller DAC outputs are the bottom-plate levels p_a, p_b, n_a and
       n_b (1 = VREFP), not the moves p_dn, p_up, n_dn and n_up.
     - Every reference driver is then the same non-inverting chain.
   * - One gate follows the decision and flag flops, in place of "every DAC
       bit is a register output".
     - Second review, first case. At the flow's slow corner the DAC levels
       leave 1.159 ns after the clock pin (0.549 ns gated tree, 0.414 ns
       flop, 0.230 ns gate), against 0.843 ns for the plain outputs.
   * - The decision flops are clocked through their own clock gates.
     - An enable multiplexer would sit between cmp and the flop, in the
       comparator window.
   * - data and valid change at R1, one cycle after b(10) is captured at R0.
     - The code is registered from the decision flops, not formed from cmp.
   * - cdac has a vss port.
     - Its estimated wire loads return to the substrate.
   * - The co-simulation wrapper has two output vectors.
     - The ngspice glue for Verilator passes at most 32 bits of a vector.
   * - The preamplifier has a PMOS current helper beside each diode load, fed
       from a second mirror leg of its resistor reference, and runs 71 uA in
       its tail at tt in place of about 24 uA.
     - Headroom of the pair at 1.14 V and 100 C, and recovery from a 256-LSB
       overload with the drawn comparator's wiring (third table).
   * - The sampler bench converts, and the reading with the arrays in reset
       is a bench of its own (sampler_static).
     - Third table, second case.
   * - Each decided flag shares the gated clock of its decision and is
       cleared at R0 by the asynchronous reset of its flop, from a plain flop
       (flag_release) that is low in cycle 0.
     - Section 5, second case. The flag's gated clock next ticks after
       tracking, so it cannot be recaptured at R0.
   * - The co-simulation delays and every bench timing come from one delay
       table, wics/delays.toml, made from the flow's slow-corner report.
     - Section 5, second case. The first estimates (0.2 ns tree, 0.4 ns
       clock-to-output, 0.12 ns gate) put the DAC launch at 0.72 ns, against
       1.159 ns from the flow.

5 Review of the model, controller flow and faults
=================================================

After the first channel landed, the planned work for the model, the
controller's flow and the planted faults was reviewed against the
specification, with short block runs of the landed netlists timed and the
controller mapped by yosys. The findings and their resolution are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Block runs at their planned length (16 held samples 76 s, one
       conversion at speed 37 s) cost more than 1.5 CPU minutes for each of
       the 48 model runs, which a 2-core CI cannot carry.
     - major
     - Capacitances by one .ac deck, one conversion at speed on the drivers
       and arrays alone, four held dc samples from a known state, .noise and
       an eight-step offset search. A model bench run takes about 10 s of
       CPU alone at tt (design notes, note 6.5).
     - every block run prints its CPU seconds; .ci/run prints each run
       against its 72 s budget
   * - yosys mapped the clock gate to a latch and an AND2, and the decided
       flags were clocked without it, so a flag led its decision by 0.09 to
       0.19 ns and pulsed the wrong DAC half for that long.
     - major
     - The gate is the kit's sg13g2_lgcp_1 by instance, and each flag sits on
       its decision's gated clock. In the routed controller the two clock
       pins of a pair differ by 0.2 ps at most. The b-half gates are NOR2B
       on the flag's Q, and the flag leads its decision at a level gate by
       25.7 ps at most at the slow corner (design notes, note 3.9).
     - flow bench, decided_skew_ps under a goal of 20 ps; flag_lead_ps
       printed
   * - A one-unit capacitor slip is caught by the sndr row only by chance.
     - major
     - The planted slip swaps the unit counts of the b-half of step 5 and the
       a-half of step 6 (12 LSB for steps 5 and 6). The model bench gives
       37.0 dB at tt (design notes, note 6.2).
     - sndr row under the dac_unit_count fault
   * - Without the top-plate total the model's LSB is 1.923 mV, which fails
       the agreement row at +-0.9 V.
     - major
     - The capacitance run reads each top plate's total, with the
       comparator input in its gain phase (125 fF a side at tt), and the held
       dc samples are scaled to that state (design notes, note 6.1).
     - model_agreement row


6 Review of the coarse comparator mode
======================================

The plan for the coarse comparator mode was reviewed against the
specification, the landed netlists and their figures, by hand calculation
only. The findings and their resolution are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A preamplifier turned on at R5 meets a residue of up to 135.5 LSB
       (252 mV), beyond its linear range of about +-0.17 V. Its gate charge
       on the floating top plates then puts 2 to 3.5 LSB on the next strobe,
       and the redundancy budget reaches 8.6 LSB against 7.5.
     - major
     - In coarse mode the preamplifier turns on at R7, when the residue is
       within 39.5 LSB. S8 still follows by about 5.4 ns.
     - dac_redundant_coarse row at every corner; step 6 at the StrongARM
       input printed by the dac_coarse bench
   * - At ff, 1.14 V, 100 C the preamplifier gain falls from 3.0 to 2.1, the
       StrongARM's share of the fine offset grows to about 4.9 LSB at
       3 sigma, and the random terms of the budget reach 6.0 LSB.
     - major
     - The budget carries that crossing, and the offset of coarse against
       fine is judged at tt and at ff_hot with 1.14 V, 100 C.
     - coarse_offset and coarse_offset_low_supply_hot rows
   * - A later coarse strobe gains little settling, because the 256-LSB step
       decays with an effective 4.6 ns, and leaves the coarse comparator
       about 0.8 ns under a six-flop load.
     - major
     - Both comparators use the common strobe time, the coarse delay row is
       1.2 ns like the fine one, and the redundant-step term comes from a
       dac run in coarse mode.
     - coarse_delay, coarse_delay_low_supply_hot and dac_redundant_coarse
       rows
   * - 80 ps of mode selection on the DAC level path fails the flow's setup
       slack of 0.041 ns in both modes.
     - major
     - The mode selects only at the D inputs of the six early decision flops,
       from the registered mode.
     - flow_setup_slack row once the controller carries the mode
   * - The model's block runs leave the coarse comparator off the top
       plates. Its 20 fF move the LSB from 1.861 to 1.848 mV, and the code at
       0.9 V by 3.5 LSB against the 1 LSB agreement row.
     - major
     - The coarse comparator stands in every block run, its reset-state
       capacitance in the sampling total, once the channel carries it.
     - model_agreement in both modes, with the channel in coarse mode
   * - The plan first added 42 CPU minutes and left 24 more model runs and
       the coarse delay runs unpriced, about 230 CPU minutes in all.
     - minor
     - Both modes' SNDR from one model bench run, and a budget repriced from
       the measured clean-clone run, about 160 CPU minutes.
     - CPU report of .ci/run

7 Repairs after the review of the signed-off channel
====================================================

The signed-off channel was read and rerun against the specification before the
coarse mode was built. Each case below came from a run or a reading of that
commit, and each was repaired at its cause. The cases and their repairs are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The comparator bench loaded q with one flip-flop D pin, while cmp
       drives eleven D pins and the routed net in the channel. Under that load
       the extracted comparator gave 1.318 ns at ss_cold against the 1.2 ns
       row, and cmp reached the controller later than the 1.7 ns that the
       flow closed timing on.
     - major
     - The comparator benches take the routed net and the D pins from the
       delay table, the strobe from the channel's clock buffer, and read each
       decision at the capture instant. The overload step lands at the DAC
       launch. The SR latch and the preamplifier's loads were rebuilt (design
       notes, notes 1.9 to 1.11), and the flow constrains cmp to the arrival
       measured at the slow corners.
     - comparator_delay and comparator_delay_low_supply_hot in
       signoff/wics.toml, delay in signoff/comparator.toml, flow rows
   * - After the delay table moved the DAC launch, the last four steps gave
       0.497 LSB at ss, 1.14 V, -25 C with bcs passives, and the sampler bench
       stopped with "timestep too small" at ss, 1.14 V, 100 C.
     - major
     - The exact steps' error was traced to the preamplifier's bias line and
       the reference ring (design notes, notes 4.10 and 4.11). The sampler
       decks run at reltol = 1e-4 (note 2.12).
     - sampler_sfdr_low_supply_hot row; doc/crossings.rst for the crossing
       with bcs passives, which needs corners of its own
   * - The last four steps' error in the 0.9 V conversion was a nearly
       constant shift that the model never saw, and the datasheet said that
       the redundancy absorbs it.
     - minor
     - The dac bench prints the signed error of every step and conversion,
       the cause was found in the comparator (design notes, note 4.10), and
       the datasheet says which steps the redundancy covers.
     - dac bench output; dac_exact row
   * - The model was never run at 1.14 V and 100 C, where the preamplifier's
       noise and gain are worst.
     - minor
     - An own row on the model bench at that supply and temperature, with the
       same 8 samples.
     - sndr_low_supply_hot row
   * - The main job, make channel, did not install the Python packages that
       it needs.
     - minor
     - make channel depends on make deps.
     - a fresh clone running make channel

8 Sign-off cost, bench loads and the model's offset
===================================================

The signed-off channel with the coarse comparator was rerun from a clean clone
on two machines, and its benches were read against the channel they stand
for. Each case below came from those runs. The cases and their repairs are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The bench runs of commit 00bf727 took 318.5 CPU minutes on the slower
       CI machine, where the four sampler runs ended within 1 to 6 minutes of
       their 40-minute time-out, so a 2-core CI of that machine would need
       about 165 minutes against 120.
     - major
     - Every run is printed against a third of its bench's time-out. The
       decision loads stand as one kit flop with m, the comparator bench
       prints every 20 ps, the coarse offset search steps 20 ps and the
       sampler bench reads the held charge in five bit cycles a conversion
       (design notes, notes 2.13, 4.12, 4.14 and 7.12). The bench CPU total
       stays above 45 % of that commit's (signoff/pending).
     - CPU report of .ci/run (wics/runtimes.py); README section 2
   * - The converting sampler bench simulated 66 whole conversions, with
       every driver and the comparator regenerating at 13 strobes a
       conversion, for 832 to 903 CPU s a run and 45 % of the bench CPU.
     - major
     - Read at every strobe, the held value changes after S4 only by the
       settling of the last DAC steps. The bench now tracks for two bit
       cycles, samples at R2, switches the whole search at R3 and reads at
       S4 at reltol = 3e-4, and it agrees with the long bench within 0.95 dB
       at tt, ss_cold and ff_hot (note 2.13). A run takes about half of the
       old CPU, not a quarter.
     - sampler_sfdr and sampler_sfdr_low_supply_hot rows; make sampler-long
   * - The dac, dac_coarse, sampler and comparator_offset benches loaded cmp
       with one flip-flop D pin or an inverter, lighter than the eleven
       decision flops and the routed net of the channel.
     - major
     - Each takes fine_decision_load and coarse_decision_load from the delay
       table, the offset bench strobes through the channel's clock buffer and
       reads q at the capture instant, and the dac benches run their slow
       conversions without the idle gap that stopped ss_cold (notes 1.15 and
       4.13). The offset search in clocked operation differs from the
       search from operating points by up to 0.126 LSB on one of three
       samples (note 1.16). The coarse offset bench keeps its own loads,
       because the coarse comparator carries its decisions over under the
       channel's clock (note 7.11).
     - dac_redundant, dac_exact, dac_redundant_coarse, sampler_sfdr,
       sampler_sfdr_low_supply_hot and offset_stretch rows
   * - On 16 dc levels kept apart from the project the model's code was one
       below the transistors' on 7 levels at tt and 4 at ss_cold, and one above
       on 4 at ff_hot, a systematic term of up to half an LSB.
     - major
     - The channel bench prints the signed difference of each level from the
       final residues (note 4.15). The term was the model's offset run, which
       strobed the rebuilt SR latch before it had left a balanced operating
       point. The run now strobes twice through the channel's strobe chain
       (note 6.6), and the mean difference reads +0.052, -0.175 and +0.039 LSB.
     - model_agreement row; model_residue_shift_lsb of the channel bench
