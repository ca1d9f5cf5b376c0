===================
Wics design notes
===================

Each note records a design failure met while the channel was built, its cause
and its fix. Figures name the run that showed them (bench, corner, schematic).

1 Comparator
============

1.1 Slow first decision at ss_cold
----------------------------------

After pre_en rose, the common-source node and both preamplifier outputs had
to fall 0.7 to 0.9 V on the tail current alone, so the first strobe found the
StrongARM inputs near 1 V and no decision came in time. A timed pull-down pulse
on the common-source node, five inverter delays long, now brings the node down
at turn-on. The first decision after en takes 0.62 ns at tt and 1.06 ns at
ss_cold (comparator bench, turnon_ns).

1.2 Bias line knocked down at turn-on
-------------------------------------

The 0.9 V swing of the common-source node coupled through the gate-drain
capacitance of the tail device, and the tail current fell to 10 uA at ss_cold.
A 380 fF cap_cmim on the bias line holds it.

1.3 StrongARM slow at ss_cold
-----------------------------

Grounding the inner nodes in reset cost their charge-up time at evaluation.
They are now shorted together in reset instead, which took the ss_cold delay
from 1.07 to 0.96 ns. A larger input pair, lighter latch inputs and a stronger
strobe inverter then gave 0.91 ns (comparator bench, ss_cold).

1.4 Preamplifier pair out of headroom at ff_hot
-----------------------------------------------

With the lower output common mode at ff_hot the pair kept only 0.1 V of
drain-source voltage, its gain fell to 1.85 and the noise estimate rose to
0.66 mV. Loads of 1.05/0.65 um restored a gain of 2.93 and 0.49 mV
(preamp_noise bench, ff_hot), at the cost of a 0.32 ns output pole at ss_cold.
The same mechanism failed again at ff, 1.14 V, 100 C (note 1.5).

1.5 Preamplifier out of headroom at 1.14 V and 100 C
----------------------------------------------------

At 1.14 V and 100 C the diode loads needed about 0.74 V of source-gate
voltage for gain 3, while the pair's source sat at 0.30 to 0.33 V, so the pair
kept 78 mV of drain-source voltage at ff and ran in triode. The gain fell to
1.30 and the noise estimate rose to 0.80 mV (preamp_noise at ff_hot with
vdd = 1.14). A PMOS helper beside each diode load now carries 14 % of its
side's current from a second mirror leg of the resistor reference, so the
loads are wider for the same gain and sit higher. The pair keeps 135 mV at ff,
1.14 V, 100 C, the gain is 2.1 and the noise 0.37 mV (schematic with 12 fF
added on each preamplifier output, 2026-12-21). Both cases are rows of
signoff/wics.toml at vdd = 1.14 and temp = 100.

1.6 Overload recovery after drawing the comparator
--------------------------------------------------

The comparator bench's step case strobes 1 LSB of the other sign 2.8 ns after
a 256-LSB overload. On the first drawn comparator it failed at ss_cold, and
the schematic failed the same way with only 1.5 fF added on each preamplifier
output. The original preamplifier failed it too with 8 fF added. During the
overload the loaded side's pair device runs in triode near the common source,
the unloaded side floats up towards VDD (0.8 to 0.95 V at ss_cold), and the
StrongARM's kickback at the strobe before adds to the swing, so the outputs
were still 1 to 10 mV on the wrong side at the strobe. Helper currents above
about 15 % of a side made the float worse, diode clamps across the outputs or
to the common source did not help, and poly resistors in place of the helpers
slowed the output pole to 0.39 ns. The fix raises the tail to 71 uA at tt with
wider loads, which takes the output pole from 0.33 to 0.20 ns at ss, 1.14 V,
100 C, and trims the StrongARM pair from 11 to 9 um for less kickback. With
12 fF added on each output the preamplifier difference at the decisive strobe
is now 3.9 mV on the right side at ss_cold (schematic, 2026-12-21).

1.7 SR latch as the slow half of the delay
------------------------------------------

At ss_cold the StrongARM outputs cross VDD/2 about 0.45 ns after the strobe and
the SR latch takes another 0.35 to 0.46 ns, the rising output through its
series PMOS being the slower one. Doubling every latch device loaded the
StrongARM outputs and made the whole delay 0.06 ns worse, so the latch kept its
sizes.

1.8 Offset attempts
-------------------

The offset stretch row was missed at 5.01 LSB (3 sigma of 30 samples, tt).
Each attempt below was run with comparator_offset at tt on the schematic
(2026-12-21), in LSB of 1.923 mV as the bench then printed, with the delay and
noise rows met on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Attempt
     - 3 sigma (LSB)
   * - Pair 16 um, loads 2.4/0.65 um, helpers 0.6 of a unit, StrongARM pair 11 um
     - 3.90
   * - Same with loads 3.0/0.8 um
     - 3.87
   * - Pair 18 um, loads 2.4/0.65 um, helpers 0.6 of a unit
     - 3.71
   * - Pair 20 um (step recovery 1.16 ns at ss_cold)
     - 3.55
   * - Pair 18 um, loads 2.3/0.65 um, helpers 0.43 of a unit
     - 3.03
   * - Pair 22 um, loads 4.8/0.65 um, helpers 0.83 of a unit, StrongARM pair 9 um (the design)
     - 3.01

1.9 Delay under the channel's load
----------------------------------

Under the eleven decision flops and the routed cmp net (note 4.8) the landed
comparator took 1.318 ns at ss_cold. At ss_cold the NOR latch's input NMOS
fought its own series PMOS while the winning StrongARM output climbed slowly,
0.37 to 0.41 ns from the StrongARM output to qb falling. Buffering q with
inverters alone gave 1.24 ns. The latch is now input inverters, a NAND latch
and output drivers that copy the latch NANDs, with the StrongARM's
cross-coupled PMOS at 4 um, and the delay is 1.079 ns at ss_cold on the
extraction, above the design target of 1.0 ns (note 1.13).

1.10 Overload recovery at the DAC launch
----------------------------------------

With the overload step landed at the channel's DAC launch, about 1.24 ns ahead
of its strobe, both recovery decisions came out wrong at every corner. The
unloaded diode load turned off on a 256-LSB overload, its output floated up by
0.45 V, and the diode's gate capacitance slowed the output pole, so at ss_cold
the outputs were still 19 mV on the wrong side at the strobe. The PMOS loads
now take their gates from the output common mode, between two 3.5 kohm rppd
from the outputs, so each load stays on, and the tail is 54 um.

1.11 First decision at ff, 1.14 V, 100 C
----------------------------------------

With the new loads the first decision after turn-on came out wrong at ff,
1.14 V, 100 C. The 0.5 um inverter that drives en_d rose 0.58 ns after en, and
the outputs were still falling at the first strobe, undershooting to 0.37 V
because the load gates lagged behind them. That inverter now has 0.13 um
channels (en_d 0.22 ns after en), and the five inverters that time the
turn-on pulse have 0.35 um channels, because with 0.5 um the pulse lasted
1.6 ns at ss, 1.14 V, 100 C and still held the outputs 0.12 V low at the first
strobe.

1.12 Bias line kicked by the tail switch
----------------------------------------

In coarse mode the tail switch closes at R7, and the preamplifier must settle
at the StrongARM input to 0.25 LSB by S8. A scratch deck of the extraction
(StrongARM in reset, 8 LSB on the top plates) gave 0.82 LSB at ss_cold and
-1.86 LSB at ff, 1.14 V, 100 C. The tail moves from triode to saturation and
gives about a third of its channel charge to the bias line, which the mirror
restores with about 9 ns. Closing the switch on the delayed enable left 0.87
and -2.0 LSB. An NMOS of 12.5/1 um with its gate on the bias line and its
drain and source on the switch's inverted enable takes that charge back as the
enable falls, and tracks the tail's overdrive. The error at S8 is now -0.128
LSB at ss_cold and -0.082 LSB at ff, 1.14 V, 100 C.

1.13 Delay target at ss_cold
----------------------------

The delay rows are met with 0.12 ns of margin at ss_cold, but the design target
of 1.0 ns is not. The best layout gave 1.068 ns, and the wider cell that the
bias-line device needed gives 1.079 ns.

1.14 Bias line still starting up at the first conversion
--------------------------------------------------------

With the loads of note 1.10 the dac bench read 4.885 LSB on the 256-LSB step
of its 0.9 V conversion at ss_cold, against the 4 LSB row (signoff sim of the
dac bench, extracted comparator, 2026-12-22). The bench starts from zero, and
its first conversion begins 20 ns after the supply. The bias line charged
through 147 kohm into 380 fF and the tail gate, so it was still 0.12 V low at
S2 and rising through the conversion with about 11 ns. The tail current
followed it, the pair's gate charge followed the tail current, and the
floating top plates took the difference. The reference is now two mirror
units, 73 kohm with both diode legs doubled, which keeps the operating point
(0.3936 against 0.3937 V at ss_cold) and halves the line's time constant. The
step reads 0.714 LSB, for 18 uW more at tt. Attempts in short decks cut from
the ss_cold run are listed in the following table, the schematic ones against
the extraction's settled values.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Attempt
     - Step 1 (LSB)
   * - Loads of note 1.10, extracted
     - 5.01
   * - Same, schematic
     - 4.39
   * - Reference four times, one 12 um diode finger
     - 1.73, with the bias 30 mV low
   * - Reference four times, diode in four 3 um fingers
     - -1.08
   * - Reference twice, diode leg only
     - -0.25
   * - Reference twice on both diode legs (adopted)
     - -0.21
   * - Same, bias capacitor halved to 190 fF
     - -0.76

A single 12 um diode finger has a lower threshold than 3 um fingers, so it
took the bias line from 0.394 to 0.364 V at ss_cold and the tail current down
by about a quarter. The diode keeps 3 um fingers.

1.15 Offset bench under the channel's load
------------------------------------------

The offset bench strobed the comparator through two kit inverters and loaded
q with one flop. It now runs the channel's clock buffer and strobe delay from
a 260 MHz clock, loads q with the eleven decision flops and the routed cmp
net, and reads each decision from q at the controller's capture instant. The
input arrays are fed through 50 ohm, so a new level settles as behind the
channel's drivers. All twelve halvings run in one transient, which is stopped
at each DAC launch to move the inputs, and the first decision is discarded
(note 1.16). The step limit is 100 ps, which moved the trip point by at most
0.021 LSB against 10 ps on three samples at tt.

Over 30 samples at tt the offset spans -2.70 to 3.40 LSB at 3 sigma about
the mean, against 4 LSB (signoff sim of the comparator_offset bench, tt, 30
samples). The search is not cheaper than the unloaded one. Eleven separate
flops took 12.3 to 16.9 CPU s a run and the load of note 4.14 5.4 to 8.3 s,
against 6.8 to 7.7 s for the unloaded bench with an operating point a
halving. An operating point a halving on the loaded circuit took 34 to 38 s.

1.16 Trip point in clocked operation
------------------------------------

Searched in clocked operation, the trip point of sample 1 at tt lay 0.126 LSB
below the one found from operating points on the same loaded circuit, and
samples 2 and 3 within 0.016 LSB. At the operating point the StrongARM pair
drains rest at 0.18 V with the tail at 0.59 V. Once the comparator has been
strobed they sit at 0.37 V and 0.75 V before every strobe, because with the
tail off they discharge only by subthreshold current. With the input held at
-0.84 mV the first decision was 0 and every later one 1. The channel strobes
the comparator in every cycle, so the bench discards its first decision and
reports the trip point in clocked operation. In that state the comparator
shows 0.08 mV of hysteresis (40 uV staircase up and down, sample 1). The old
search and the new one therefore differ by more than 0.05 LSB on one of the
three samples, and the new one is the channel's.

2 Sampling switch
=================

2.1 Boost capacitor of 250 fF too small
---------------------------------------

With 252 fF the gate-source voltage of the switch sagged by about 80 mV across
the input range, and the switch alone into 2.7 pF gave 70.1 dB of held SFDR at
ss_cold. 349 fF gives 75.8 dB (scratch runs of the switch alone).

2.2 Turn-off too slow
---------------------

With 4 um pull-down devices the gate fell in 104 ps at ss_cold, over the
100 ps budget. 6 um devices give 73 ps (scratch runs of the switch alone).

2.3 Sampler bench operating point
---------------------------------

A sine on a 0.6 V offset at time zero, with the supplies still at zero, left
ngspice to its transient fallback for the operating point. The input common
mode now ramps up with the supplies.

2.4 Sampler bench too slow through the analog core
--------------------------------------------------

Through the whole analog core (38 drivers, flip-flop load, about 280
transistors) 220 ns took 178 s, about 48 minutes a corner. The bench builds its
own netlist, with the reset drivers of each side merged into four drivers of
the summed size and an inverter as the load on cmp, about 100 transistors.
The converting bench of note 2.6 needs every driver again (note 2.7).

2.5 Where the held value is read
--------------------------------

Strobing only at S2 read about 1.2 dB high at ff_hot, because the kickback of
the later strobes was missing. The bench now strobes every bit cycle and reads
the held value at S12, the strobe of the last decision. The reading at S2 sits
in the preamplifier turn-on transient (about 1 LSB, absorbed by the redundancy
of b(0)) and is printed apart as sfdr_first_strobe_db. It is below the
specification's 64 dB at tt and ff_hot (63.7 and 62.9 dB), which is not a
property of the sampled charge. 0.1 ns after the switch opens, the held record
shows 86 dB at ff_hot (scratch run), so the comparator loading a full-scale
held input sets the figure, and the ff_hot margin is small (64.04 dB).

2.6 Sampler bench converting as the channel does
------------------------------------------------

With every bottom plate held in reset the comparator saw the full-scale held
input at every strobe, which the channel never does after b(0), and its
kickback set the SFDR (64.11 dB at ff_hot). The bottom plates now follow the
decisions of the ideal search on each sampled value, and the held sample is
the top-plate residue at S12 plus the DAC level. The DAC steps on the top
plates are 3 to 4 % smaller than the real LSB, which is referred to the input
(1.795 to 1.819 mV against 1.877 mV), because the held sample is attenuated by
about as much when the preamplifier turns on. Adding the level through the real
LSB left a few percent of the level itself in the record, whose steps and
clipping read as distortion (71 to 72 dB). The level is now taken in the
top-plate LSB, the slope of S2 against S12 over the record, and the reading
through the real LSB is printed beside it as sfdr_real_lsb_db. The reading
with the arrays in reset is kept as its own bench, sampler_static.

2.7 Cost of the converting sampler bench
----------------------------------------

The converting bench needs all 38 drivers, and device evaluation is 88 % of
its time. Against reltol = 1e-4, trap integration was 21 % faster with twice
the rms error, trtol = 20 was 30 % faster and moved the held values by
0.08 LSB, and a smooth strobe source was slower or stopped with "timestep too
small". None was adopted. Only the first conversion differs from its repeat
64 conversions later (0.13 LSB at tt), so two conversions are discarded
instead of eight, which saved 8 %. The bench stays at about its 7-minute CPU
budget (420, 407 and 459 s at tt, ss_cold and ff_hot, one run at a time), and
the overrun is listed in signoff/pending.

2.8 Boost device stress from a sharp track edge
-----------------------------------------------

Driving track straight from an 80 ps source raised the peak oxide voltage of
xstart (track against cb) to 1.675 V at ff_hot, over the 1.65 V rating. In the
channel track comes from a flip-flop through wire, so the benches drive it
through a kit buffer, which gives 1.52 to 1.55 V.

2.9 Switch on-resistance read too early
---------------------------------------

The switch bench reads the drop across the switch after each step of a
0.2 mA test current. Read 2.2 ns after the step, the figure moved by 1.8 %
when read 0.5 ns earlier, so it had not settled. It is now read at 2.5 ns,
about six time constants at ss_cold.

2.10 Timestep too small in the converting sampler bench
-------------------------------------------------------

At ff_hot the converting sampler bench stopped with "timestep too small" at
2.915 us, at a strobe late in a conversion whose residue was about 0.2 LSB,
after the real LSB had moved to 1.8612 mV and with it every decision of the
stimulus. Limiting the maximum order of the integration did not help. Halving
the largest time step or a 1 Tohm shunt on every node each carried the run
through with the same figures (81.43 and 81.37 dB). The top plates float while
a conversion holds, so the shunt (1 pA at 1 V) is kept, which costs no time
(619 s of CPU for the whole run against 620 s with the halved step, four runs at
once).

2.11 Cost of the sampler bench, second pass
-------------------------------------------

The converting sampler bench took 580.9 s of CPU at tt, one run alone, and
644.2 and 645.3 s at ss_cold and ff_hot, two at once (signoff sim of the
sampler bench on commit 07c7199, 2026-12-22, schematic with the extracted
comparator). The tt run
takes 58,007 accepted and about 9,840 rejected time points and about 240,400
Newton iterations, 2.4 ms each (counts from the same deck run again in ngspice
with KLU, which gave the same figures). A profile of its first 120 ns (perf)
put 49 % of the time in the PSP model and 14 % in the math library that the
model calls, so the CPU follows the iteration count. A bit cycle holds about 64
accepted points. The rising strobe and the regeneration behind it take about
18, the falling strobe and the StrongARM reset about 21, the DAC step about 14,
and the rest of the cycle holds about 12. The second tracking cycle, with no
DAC step and no track edge, takes 50. The median step is 24 ps, and 0.02 % of
the steps reach the 0.5 ns limit.

The figures are not converged to within 0.3 dB and 5 mV, the window in which a
cheaper deck must reproduce them. The tt deck run in ngspice with reltol = 1e-4
in place of 1e-3 (542,750 iterations) gave the figures in the following table,
and its held values at S12 differ from those of the present deck by 0.051 LSB
rms and 0.075 LSB at most.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure at tt
     - reltol = 1e-3 (signoff run)
     - reltol = 1e-4
   * - sfdr_db
     - 80.88
     - 81.20
   * - sfdr_real_lsb_db
     - 70.78
     - 70.78
   * - gate_stress_v
     - 1.115
     - 1.121
   * - boost_stress_v
     - 1.524
     - 1.547

The boost stress is the peak of xstart (track against pg or cb) about 0.25 ns
after track rises, which the present steps under-resolve by 23 mV. Every change
below that saved iterations moved the time grid, and with it the held values
or a stress peak by more than that window, or it stopped a corner. The changes
that left the grid alone saved nothing, so the deck is unchanged. A cheaper
bench needs its acceptance set against a converged reference run, or fewer
time points.

The attempts are listed below. The short runs cover the first 320 ns (six
conversions) of the tt deck, run in ngspice directly, against 22,191 Newton
iterations for the deck as it is. The whole runs are the complete deck of the
signoff run at the corner named (tt where none is), run in ngspice directly,
and their figures come from the post step's code.

.. list-table::
   :header-rows: 1
   :widths: 40 45 15

   * - Attempt
     - Result
     - Kept
   * - Operating point without the direct Newton attempt (noopiter)
     - the operating point takes 4 iterations, 22,217 in all
     - no
   * - Largest step 1 ns in place of 0.5 ns
     - 22,159 iterations, held values the same within 0.0001 LSB
     - no
   * - Print step 1 ns in place of 50 ps, which sets only the first step
     - 22,177 iterations
     - no
   * - DAC levels, track and pre_en as behavioural sources, which set no
       breakpoints
     - 22,196 iterations with 1,177 rejected steps against 909, held values
       moved by up to 0.17 LSB
     - no
   * - Merged or fewer PWL sources
     - no two of the 40 sources carry the same or the complementary waveform,
       the generator already drops repeated levels, and their 1,715 corners
       fall on 25 instants a conversion, so nothing could be merged
     - not made
   * - Fewer saved vectors
     - the post step reads all 19 (held values and oxide stress)
     - not made
   * - Shorter start
     - 92 of the 5,315 accepted points of the short run fall before the first
       R0 at 20 ns (0.2 % of the whole run), and a later or earlier R0 moves
       the sampled phases
     - not made
   * - KLU in place of the sparse solver
     - 22,172 iterations, 58.0 s against 58.2 s (both short runs at once)
     - no
   * - Transient iteration limit of 30
     - the same 22,191 iterations, so no step is cut for a failed Newton solve
     - no
   * - Gear order up to 3
     - no change
     - no
   * - Breakpoints closer than 60 ps merged (minbreak)
     - 21,106 iterations, held values moved by up to 0.10 LSB and the strobe
       crossing by 38 ps
     - no
   * - trtol = 10
     - 21,519 iterations, held values moved by up to 0.10 LSB and the boost
       stress by -13 mV
     - no
   * - chgtol = 3e-14
     - whole run 203,714 iterations (-15 %), 80.70 dB, 70.61 dB, 1.114 V and
       1.507 V
     - no
   * - chgtol = 1e-13
     - 15,968 iterations (-28 %), held values moved by up to 0.29 LSB and the
       boost stress by -107 mV
     - no
   * - Trapezoidal integration
     - 18,476 iterations (-17 %), held values moved by up to 0.13 LSB and the
       boost stress by +24 mV
     - no
   * - abstol = 1e-10 and vntol = 1e-5
     - whole run 232,827 iterations (-3.2 %), 80.93 dB, 70.78 dB, 1.115 V and
       1.525 V, at ss_cold 246,586 against 254,450 iterations with 75.95 and
       71.05 dB, at ff_hot "timestep too small" at 3.107 us
     - no
   * - vntol = 1e-5 alone
     - whole run 236,302 iterations (-1.7 %) with the figures within 0.01 dB
       and 0.1 mV at tt, at ff_hot 85.02 dB against 84.70 dB and 59,908
       accepted points against 59,891
     - no

2.12 Timestep too small at ss, 1.14 V, 100 C
--------------------------------------------

Among the crossing runs the converting sampler bench stopped with "timestep
too small" at 1.011 us at ss, 1.14 V, 100 C, at the regeneration after a strobe
(signoff sim of the sampler bench at ss_cold with vdd = 1.14 and temp = 100, on
commit 8deee8c). A largest time step of 0.25 ns stopped it at 0.654 us, and an
absolute current tolerance of 1e-10 A at 2.269 us. With reltol = 1e-4 in the
deck the run completes with 79.36 dB, and at tt, ss_cold and ff_hot it gives
81.01, 76.83 and 83.09 dB in 646 to 667 s of CPU, three runs at once, against
81.44, 76.63 and 84.95 dB and about the same time at 1e-3 (same commit). The
sampler decks now set reltol = 1e-4, and the crossing is held by the row
sampler_sfdr_low_supply_hot at ss_cold with 1.14 V and 100 C.

2.13 Sampler bench in five bit cycles
-------------------------------------

The converting sampler bench simulated 66 whole conversions of 13 bit cycles.
Its four runs took 832 to 903 CPU s each in the clean-clone run of commit
00bf727 on this machine, and 2042 to 2321 s of wall time on a slower one
against the 40-minute time-out. Read at every strobe of that bench, the held
value (residue plus the DAC level of the steps taken so far) differed from
the S12 reading by 0.52 LSB rms at S4, 0.08 LSB at S7 and 0.013 LSB at S11
(tt), in step with the size of the last DAC step. The later strobes therefore
show the settling of the last steps, not a change of the held charge.

The bench now tracks for the channel's two bit cycles, samples at R2,
switches the whole search onto the DAC at R3 and reads the held value at S4.
That makes 5 bit cycles a conversion, 65 conversions with the first
discarded, and 7.3125 MHz (9 cycles in 64 samples at 52 MS/s). The whole
conversions stay as make sampler-long. The two benches are compared in the
following table (long bench with eleven separate flops on cmp at reltol
1e-4, run outside signoff; short bench as committed, signoff sim, with other
runs sharing the machine).

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 15 20

   * - Corner
     - Long bench (dB)
     - Short bench (dB)
     - Difference (dB)
     - Short bench CPU (s)
   * - tt
     - 77.67
     - 76.81
     - -0.86
     - 471
   * - ss_cold
     - 74.82
     - 75.09
     - +0.27
     - 465
   * - ff_hot
     - 78.35
     - 77.40
     - -0.95
     - 471
   * - ss, 1.14 V, 100 C
     - not run
     - 77.90
     -
     - 423

At reltol = 1e-3 the short bench read 1.8 dB below the long one at tt and
stopped at ff_hot with "timestep too small" at an S4 regeneration. At 1e-4 it
gave 76.86 dB at tt in 809 s and took 1383 s at ss_cold, and 3e-4 gave
76.84 dB at tt in 566 s, so the bench runs at 3e-4. The held value moves by
about 1.5 dB of SFDR from strobe to strobe of the long bench, so the ff_hot
difference lies within that spread but close to the 1 dB that the two
benches were held to. A run takes about half of the old bench's CPU, not a
quarter, and more than a third of the restored 20-minute time-out.

2.14 Sampler under the channel's cmp load
-----------------------------------------

The sampler benches loaded cmp with one inverter and strobed the comparator
from an ideal pulse through a kit buffer. They now take the strobe from the
channel's clock buffer and strobe delay and load cmp with fine_decision_load.
With eleven separate flops clocked in every cycle the long bench took 3235 CPU
s at tt against about 900 s, for 0.03 dB of SFDR (77.67 against 77.64 dB).
The D pin of sg13g2_dfrbp_1 drives only the gates of its input inverter, so
its load does not depend on the clock, and in the channel each decision
flop's clock is gated off low outside its own capture cycle. The sampler
benches therefore hold the flops' clock low, on a supply of their own as in
the controller. That took a tt run at reltol 1e-4 from 809 to 698 s, and
the figure moved by 0.02 dB. The long and static benches were not run again
with this load.

3 Controller
============

3.1 Upper output bits lost in co-simulation
-------------------------------------------

A 51-bit output vector never showed bit 50, because the ngspice glue for
Verilator shifts a 32-bit integer. The wrapper now has two output vectors of
21 and 30 bits, and the build checks that Verilator kept their order.

3.2 Library built under an empty name
-------------------------------------

vlnggen names its library after the first argument that ends in .v, so the
SystemVerilog sources gave a file called ".so". The wrapper is linked into the
build folder as wics_cosim.v.

3.3 Reset flops never reset in the testbench
--------------------------------------------

An initial value on rst_n makes no edge, so the asynchronous reset was never
seen and every output stayed unknown. The testbench drives rst_n low at time
zero. Icarus gave false unknowns for $isunknown on a concatenation, so the
check uses a reduction XOR.

3.4 Clock gate mapped to a latch and an AND
-------------------------------------------

yosys maps a latch-and-AND clock gate to sg13g2_dllrq_1 and sg13g2_and2_1, and
the platform and its Liberty mark sg13g2_lgcp_1 as not to be used, so the
kit's clock-gate cell never appears by itself. The RTL instantiates
sg13g2_lgcp_1 under SYNTHESIS and keeps the latch and AND for Icarus and
Verilator.

3.5 Level gates rebuilt by synthesis
------------------------------------

Left to logic optimisation, p_a[9] came out as an inverter of n_b[8] behind a
buffer, and other levels as two-stage AND2 gates, so the levels of one step no
longer left their flops through the same number of stages. The level gates
(NAND2 and NOR2 on Q or Q_N of sg13g2_dfrbp_1) and the adder's buffers are
instantiated for synthesis.

3.6 Clock tree split a decision from its flag
---------------------------------------------

The stock tree builder put two buffers under each two-sink gated net and
placed decision and flag on different leaf buffers, 0.29 ns apart, and its
sink clustering added a third buffer level ahead of the clock gates (about
0.1 ns at the slow corner). The gated nets are now skipped by the tree builder
(flow/pre_cts.tcl) and sink clustering is left out of CTS_ARGS. The clock pins
of each pair now differ by 0.1 to 0.2 ps (flow runs of 2026-12-22).

3.7 Resizer stopped on dont_touch flip-flops
--------------------------------------------

Marking the decision and flag flops dont_touch stopped global placement with
RSZ-3006, because the reset net could no longer be buffered. Only the level
gates and adder buffers are kept as instantiated.

3.8 Goal on a bench figure
--------------------------

A [[goal]] reads the figures of the run's report, which are the rows' figures,
so a goal on flow.decided_skew_ps found no figure. The skew has a stretch row
of its own (flow_decided_skew, 20 ps), which the goal holds.

3.9 Decided flag ahead of its decision
--------------------------------------

With both flops on one gated clock their clock pins differ by 0.1 to 0.2 ps,
but the outputs still reach the level gates at different times. The flow's
report of every flop-to-level path (flow runs of 2026-12-22, slow corner)
showed the flag ahead of its decision by up to 31.7 ps at the a-half gates,
because the decision's Q also drives the adder's buffer, and by up to 88.4 ps
at the b-half gates, which took the flag from its faster Q_N. A level whose
decision changes can pulse the wrong way for that long. The attempts were:

- the flag flop as sg13g2_dfrbp_2, whose Q is slower: the a-halves trailed by
  15 ps, but the b-halves led by 98.4 ps through the _2 cell's Q_N, and the
  platform lists that cell as not to be used;
- the decision flop as sg13g2_dfrbp_2: the flag came up to 86.3 ps ahead;
- the b-half gates as NOR2B with the flag's Q on the inverted input
  (adopted): the flag leads by at most 25.7 ps at the slow corner, at the
  a-half gates of the decision that drives the adder's buffer.

The NOR2B is slower than the NOR2, so the DAC launch moved from 1.059 to
1.159 ns at the slow corner, and the guard on the DAC level outputs in the
flow's constraints from 1.1 to 1.2 ns. The dac rows judge the DAC window with
these delays.

4 Channel and benches
=====================

4.1 Controller levels and bottom plates on one net name
--------------------------------------------------------

The first top-level netlist named the controller output p_a5 (bit 5, step 5)
and the bottom plate of step 5 alike, which shorts a driver's input to its
output. Bottom plates are now named bot_p_a5 and so on.

4.2 dac bench over its time limit
---------------------------------

The first dac bench did not finish 2.6 us in 10 minutes. The device models
dominate (about 4 ms of load time an iteration for about 270 PSP instances and
1,100 capacitors), and a 10 ps print step capped the time step through the
1/16-rate half of the run. With reltol = 1e-3 and a 100 ps print step the run
takes 216 s at tt (signoff sim of the dac bench). Against reltol = 1e-4 the top-plate voltage
at the strobes moved by at most 0.01 LSB. A 1 ns print step, which would let
the quiet parts of the slow conversions take large steps, stopped with
"timestep too small" at the b(0) strobe of the +1 LSB conversion, where the
comparator resolves 1.8 mV, so the bench stayed at 100 ps (note 4.5 has the
fix).

4.3 Timestep too small at a close decision
------------------------------------------

With reltol = 1e-3 the channel bench at tt stopped with "timestep too small" at
376.8 ns, at a strobe where the comparator resolves a small residue, and the
dac bench with a 1 ns print step stopped likewise at the b(0) strobe of the
+1 LSB conversion. Both benches also reached their operating point only through
ngspice's transient fallback. Every source of these benches starts at zero, so
they now start the transient from zero (uic), which passed the same point.

4.4 Exact steps tested on one conversion
----------------------------------------

The dac bench computed its decisions with 1.83 mV, so the -0.9 V conversion
ended on a residue of about 11 LSB and its last four steps never saw a residue
near zero, where the exact rows decide codes. The levels are now 0.9 V, for the
long steps, and +100.4 and -100.6 LSB, with decisions taken in the real LSB,
and both mid-scale conversions end within 0.62 LSB at every corner.
exact_strongarm_error_lsb counts only the exact steps whose settled residue is
under 2 LSB.

4.5 dac bench run time
----------------------

A 100 ps limit on the time step held 77 % of the steps at the limit through
the slow conversions. A 1 ns limit takes the run from 31,300 to 10,900 points
and from 301 to 135 s at tt, and every step error stays within 0.013 LSB of the
100 ps run (exact error 0.171 against 0.164 LSB). The "timestep too small" of
note 4.2 did not recur with the present comparator.

4.6 CPU time of a run
---------------------

ngspice's rusage prints no CPU time on this build, and its analysis time is
wall time (3.22 s against 1.22 s of CPU with another process on the same
core). Each deck now prints its own process's user and system time from
/proc through a shell line at its end, which wics/runtimes.py reads. ngspice
expands $$ to its own process number, and splits unquoted commas.

4.7 DAC error at strobe grew with the larger preamplifier
---------------------------------------------------------

With the preamplifier of notes 1.5 and 1.6 the error at the strobe of the
256-LSB step rose from 0.86 to 2.96 LSB at ss_cold and the last four steps'
from 0.22 to 0.36 LSB (dac bench with the comparator as its schematic, the
first channel's preamplifier and StrongARM against the present ones, same
stimulus, 2026-12-21). The array, drivers and references are the same, so the
difference comes from the comparator's input, most likely the larger pair's
gate charge that the floating top plates share while the preamplifier is still
recovering from the step. This was not isolated further. Both rows keep their
limits at every corner and crossing, but the exact steps miss the 0.35 LSB
design target at ss_cold (0.39 LSB on the extracted comparator).

4.8 Comparator judged on a lighter load than the channel's
----------------------------------------------------------

The comparator bench loaded q with one flip-flop D pin and clocked its strobe
through two inverters, while in the channel cmp drives the D pins of the
eleven decision flops and the routed net (17.2 fF of pins and 21.5 fF of wire
in the flow report of 2026-12-22), behind the channel's own strobe delay. The
bench now takes both loads from the delay table (benches/timing.inc), the
strobe from the channel's clock buffer, and each decision at the controller's
capture instant. On the landed comparator it gave 1.318 ns at ss_cold and
1.231 ns at ss, 1.14 V, 100 C against the 1.2 ns row (signoff sim of the
comparator bench on the landed comparator, 2026-12-22), and cmp reached the controller 1.74 ns
after the falling edge against the 1.7 ns the flow closed timing on. The
channel's controller netlist now carries the routed load too, and the flow
constrains cmp to the arrival measured on this bench (note 3.10).

4.9 Overload step through 100 ohm at the DAC launch
---------------------------------------------------

With the overload step of the recovery case moved from 2.8 ns ahead of its
strobe to the channel's DAC launch (about 1.25 ns ahead), the 100 ohm source
with 2.7 pF (0.27 ns) still left 2.7 LSB at tt and 4.3 LSB at ss_cold of the
old sign at the strobe, so the case no longer tested recovery. Each input is
now fed through two 100 ohm rppd in parallel, which settles the array with
about the 0.15 ns of the channel's drivers and leaves 0.83 to 0.92 LSB of the
new sign at the strobe. The landed comparator then decided both recovery
cases wrongly at tt and ss_cold (note 1.9).

4.10 Constant shift on the last steps of a full-scale conversion
----------------------------------------------------------------

In the 0.9 V conversion of the dac bench the fast-minus-settled error of steps
3 to 10 was a nearly constant -0.19 to -0.39 LSB, against at most 0.02 LSB in
the two conversions near mid-scale. Scratch copies of the tt deck, each with
one change, placed the cause in the comparator. Ideal references left a flat
-0.185 LSB. Removing the comparator as well left +0.01 LSB, with no slow tail
in the drivers or arrays. Returning the input to 0.6 V after sampling, never
strobing the StrongARM and reltol = 1e-4 each left it unchanged. Holding the
preamplifier's two bias lines with ideal sources took it to +0.015 LSB. The
bias line recovers with about 8 ns after the turn-on kick and after each large
swing of the common source, and it was still 50 mV low at S2. The model's
settling run holds no comparator, so it never saw this shift. With the bias
reference of note 1.14 the 0.9 V conversion reads 0.013 LSB on step 1 at tt,
and its last steps are within 0.1 LSB at tt and ss_cold. At ff_hot steps 3 to
10 of that conversion still read -0.10 to -0.24 LSB, four times the bias
current left them unchanged, and a scratch run with the comparator removed
gave -0.15 to -0.30 LSB, with VREFP - VREFN 0.1 to 0.36 mV apart between the
fast and slow conversions at those strobes. At ff_hot the shift belongs to the
references and their decoupling (note 4.11), and it stays within dac_exact.

4.11 Reference ringing at the 8-LSB strobes
-------------------------------------------

Each 8-LSB step draws about 27 fC from VREFP and returns it to VREFN, and the
5 ohm and 2 nH of each reference ring with the decoupling, so both references
overshoot by about 0.14 mV at S8 (0.13 LSB at tt). Capacitance between the two
references removes the ring, and the crossing at ss, 1.14 V, -25 C with bcs
passives went from 0.497 to 0.337 LSB (24 of the decoupling's units moved
between the references) and to 0.352 LSB (8 units added there). Both overdamp
the loop through both bond wires, so the 256-LSB droop lasted into S3 of the
0.9 V conversion, and dac_redundant at ss_cold rose to 4.32 and 4.17 LSB
against its 4 LSB row. The decoupling was left as it is.

4.12 Comparator bench time step
-------------------------------

The comparator bench printed every 10 ps, which held ngspice's time step to
10 ps through the whole 37.8 ns run, and a run at 1.14 V and 100 C took 33 CPU
s (40 s of wall time with eight runs at once) against its 2-minute time-out
(clean-clone run of commit 00bf727). A 50 ps print step halved the CPU time
but moved the delays by up to 23 ps. A 20 ps step moved them by at most 1 ps
(0.699, 0.507, 0.749 and 0.587 ns against 0.699, 0.508, 0.750 and 0.588 ns at
tt, ff_hot and both at 1.14 V, 100 C), so the bench now prints every 20 ps.

4.13 dac benches under the channel's cmp load
---------------------------------------------

The dac and dac_coarse benches loaded cmp with one flip-flop D pin. Both now
take fine_decision_load and coarse_decision_load from the delay table, as the
comparator benches do, with the flops on a supply of their own as in the
controller. Eleven separate flops doubled the bench's transistor count and
the CPU time of a run (167 against 74 s at tt). At ss_cold the dac bench then
stopped with "timestep too small" at 176.7 ns, on a StrongARM regeneration in
the gap between the fast and the slow conversions, where the comparator was
strobed five times on the last fast residue of about 1 mV. The channel never
presents that gap, because its next conversion resets the bottom plates at
R0, so the slow conversions now follow the fast ones at once. reltol = 1e-4
also passed that point but took 370 to 392 CPU s a run. A time step of 8
clock periods in the slow half in place of 16 saved 10 % and moved the exact
errors at ff_hot by up to 0.04 LSB, so it was not kept. The rows read as
before within 0.01 LSB (dac_redundant 0.939, 0.703 and 1.033 LSB, dac_exact
0.109, 0.068 and 0.238 LSB, dac_redundant_coarse 0.480, 0.232 and 0.691 LSB
at tt, ss_cold and ff_hot, signoff sim with eleven separate flops).

4.14 Decision loads as one flop instance
----------------------------------------

The decision flops of fine_decision_load share their D pin, clock and
supplies in every bench, so their copies stay in one state. They now stand as
one sg13g2_dfrbp_1 with m = 10 beside the sg13g2_dfrbpq_1, and the six of
coarse_decision_load as one with m = 6. ngspice applies m to every device of
the kit cell: the charge drawn through 1 kohm into D and the crossing time
agree with eleven separate instances within 0.5 % and 1 ps, and a load with
one flop missing differs by 4 % (tests/test_decision_load.py). The dac bench
took 109 against 181 CPU s at ss_cold, dac_coarse 123 against 250 s, and the
comparator bench 8 against 20 s, with the delays within 0.6 ps of eleven
separate flops (0.6986, 0.7497, 0.5069 and 0.5868 ns at tt and ff_hot, each
also at 1.14 V, 100 C). The flops' mismatch is shared among the copies, which
the load does not feel.

4.15 Model agreement counted in whole codes
-------------------------------------------

model_agreement_lsb counts whole codes, so it read 1 LSB at every corner
whether the model sat 0.05 or 0.45 LSB off the transistors, and neither the
size nor the sign of the difference could be followed. The channel bench now
reads TOP_P - TOP_N at the last strobe of each conversion and forms
code - b(10) + (residue + offset) / LSB for the transistors and for the
model. That sum is the held value plus the comparator offset, free of
quantization. b(10) is the adder's only odd weight, so it is the parity of the
code, and the transistors' offset is the middle of the bracket that their 16
last decisions leave. The mean difference (model_residue_shift_lsb) read
-0.296, -0.452 and +0.249 LSB at tt, ss_cold and ff_hot (channel runs of
commit 00bf727), and at most 0.04 LSB of it came from the held value. The
rest was the comparator threshold (note 6.6).

4.16 Channel bench run time
---------------------------

The channel bench took about 800 s a run on the slower of two CI machines,
with eight runs at once, against its 20-minute time-out, and 287 to 293 s on
the machine of the clean-clone run of commit 00bf727 here. Loading the device
models takes 87 % of the run, at 4.8 Newton iterations for each accepted time
point and 19 % of the points rejected (scratch run of 140 ns, tt). ngspice
cuts trtol from 7 to 1 for the whole circuit once it holds XSPICE devices,
and the control variable xtrtol sets it back. The runs are listed in the
following table (channel bench, extracted comparator).

.. list-table::
   :header-rows: 1
   :widths: 20 15 20 45

   * - xtrtol
     - Corner
     - Time points
     - Result against the default
   * - 1 (default)
     - ff_hot
     - 42,411
     -
   * - 2
     - ff_hot
     - 33,407
     - same codes, residues within 0.014 LSB
   * - 3
     - ff_hot
     - 29,127
     - same codes, residues within 0.014 LSB
   * - 4
     - ff_hot
     - 27,181
     - three codes moved
   * - 7
     - tt
     - 21,086
     - same codes, residues within 0.009 LSB
   * - 7
     - ff_hot
     - 21,398
     - six codes moved, fit error 0.476 to 0.903 LSB

At 4 and 7 the comparator decided residues of 0.3 to 0.6 LSB the wrong way at
ff_hot, so its regeneration from a small imbalance needs the tight control,
and trtol stays at 1. KLU took 155.6 s against 158.3 s, and a time step limit
of 0.4 or 1 ns cut the points from 21,086 to 19,513 but no CPU (xtrtol 7,
tt). The run time is unchanged.

5 Comparator layout
===================

5.1 Off-grid device origins
---------------------------

Device origins computed in floating point fell off the 5 nm grid, so every
PCell layer failed the off-grid rules. Every placement is now snapped to 5 nm.

5.2 Minimum metal area
----------------------

Lone 0.29 um via pads were under the minimum area of each metal (M1.d to
M4.d). Pads are now 0.31 um, the inner levels of via stacks 0.39 um squares,
and Metal2 landings 0.31 x 0.52 um.

5.3 Same-net Metal2 notch
-------------------------

Two drops of the common source 0.32 um apart left a 0.03 um notch and two
close vias (M2.b, V2.b). Close drops of one net are now merged under one via.

5.4 Ideal elements in the schematic
-----------------------------------

LVS refused the schematic while it held the estimated wire loads, which are
ideal elements that cannot be drawn. A drawn block's schematic carries no wire
loads, because the extraction supplies them.

5.5 Asymmetric coupling flipped every small decision
----------------------------------------------------

On the first extraction every 1 mV decision came out 0. strobe_b coupled
1.7 fF to one StrongARM inner node and 0.9 fF to the other, and the tail
1.4 fF to mid_n against 0.5 fF to mid_p. The core is now mirror-symmetric, with
shared tracks for mirror pairs, strobe_b fed down the middle and input-pair
units facing drain to drain.

5.6 Stretched turn-on kick
--------------------------

Wiring on the enable chain stretched the kick pulse from 0.74 to 1.18 ns, so
the outputs were still recovering at the first strobe after turn-on. The chain
now has its own channel, the kick device and pull-up sit beside the inverter
that drives en_d, and the common source drops straight onto its riser.

5.7 Heavy latch outputs
-----------------------

About 15 fF of wiring on the StrongARM outputs made the delay 1.29 ns at
ss_cold against 0.72 ns without it. With the cross-coupled pairs in the middle,
each NMOS under its PMOS and the gate contacts set back from the drains, the
wiring fell to about 9 fF.

5.8 Resistor segments overlapping
---------------------------------

The resistor PCell's segment spacing is the pitch, not the gap, so 0.5 um drew
overlapping segments. The bias resistor is now 12 series segments of 24 um on
a 1.5 um pitch.

5.9 Larger devices lengthened the preamplifier outputs
------------------------------------------------------

Drawn at the sizes of note 1.6, the wiring on mid_p and mid_n grew from 8.4 to
9.4 fF. The load row is now aligned on the channel below it, the facing drains
of the input-pair units stand 2 um apart, and a free track separates each net
of the channel under the pair, which brought the outputs back to 8.2 fF and
the coupling between them from 1.7 to 1.0 fF (extraction of 2026-12-21).

5.10 Planted fault broke the build
----------------------------------

The load row was placed from the drains that carry mid_p, so the planted
input-finger fault moved the row and two Metal4 risers collided, and the
faulted copy failed to build instead of failing LVS. The row is now placed
from the xpre.xm2 units, so the faulted layout builds and LVS catches it.

5.11 Bias row shorted to the tap straps
---------------------------------------

The wider tail row pushed the bias mirror under the input pair's tap straps,
which shorted the bias line to vss, and LVS reported the bias capacitor
missing. The tap columns now stand clear of the tail row.

5.12 Systematic offset from asymmetric wiring
---------------------------------------------

Without mismatch the redrawn comparator decided 1 mV wrongly at ff_hot. The
extraction put the strobe's coupling on one StrongARM output and about 0.1 fF
more on the other side's inner node. One drain riser ran over the other
side's Metal3 track while its twin ended below it, and the tail gate and the
strobe inverter each coupled to one latch input column. Both risers now run to
the same track, and both neighbours stand further from the latch, which took
the offset without mismatch from 0.98 to 0.44 mV at ff_hot.

5.13 Bias capacitor left open
-----------------------------

With the bias resistor drawn as six segments of 24 um its column narrowed,
and LVS found the bias line merged with vss and the capacitor's top plate on a
net of its own. The riser and the TopMetal1 strap are placed from the
column's width, so the resistor stays at twelve segments, now of 12 um.

6 Model
=======

6.1 Held value read before the preamplifier turns on
----------------------------------------------------

The capacitance run shows the comparator input at 38 fF a side while the input
is tracked and 125 fF once the preamplifier is in its gain phase (tt, model
bench of 2026-12-22). The switch run reads the held value with the
preamplifier still off, because at +-0.9 V its pair is fully steered and the
top plates are still moving once it turns on. The held values are therefore
scaled by the ratio of the top-plate totals before and after turn-on, 3 % at
tt. Without that scale the model's LSB came out 1.805 mV against the
channel's 1.861 mV, about 15 LSB at +-0.9 V. With it the model's LSB is 1.8610,
1.8642 and 1.8582 mV at tt, ss_cold and ff_hot against the channel fit of
1.8612, 1.8645 and 1.8585 mV.

6.2 Planted unit-count slip
---------------------------

The planted slip swaps the unit counts of the b-half of step 5 and the a-half
of step 6, so each side keeps 520 units and the generator's total check
passes. Steps 5 and 6 then move 12 LSB each in place of 16 and 8. The model
bench gives 36.98 and 37.04 dB at tt (mismatch samples 1 and 2, a private copy
with the patch applied). A b-half of step 5 with 4 units alone, which the
total check would stop, gives 38.1 dB in the model. Step 5 then moves 12 LSB
while the adder counts 16, which leaves an error of 4 LSB on every code with
its sign set by b(4). Against the 322.5 LSB rms of the -1 dBFS sine that is
20 log10(322.5 / 4) = 38.1 dB, so the 44 dB first estimated for that slip was
too high.

6.3 Settling taken without the comparator
-----------------------------------------

The model's settling run switches the drivers and arrays alone. It leaves
about 0.2 % of each step at its strobe (0.6 LSB of the 256-LSB step at tt),
mostly reference ringing, while the dac bench, whose top plates also carry
the comparator, shows 2.0 LSB on the same step (note 4.7). The model therefore
leaves out the comparator's share of the step error. The redundant steps
absorb either figure, and the exact steps stay within 0.4 LSB in the dac bench
at every corner.

6.4 Block runs in a post step
-----------------------------

A deck bench's post step is handed SIGNOFF_HEADER, but signoff writes that
header file only for command benches. The channel bench's block runs take the
same header lines from the run's own deck, those ahead of its cell include.
signoff/pending keeps the tool problem as a row.

6.5 Cost of the block runs
--------------------------

A model bench run took about 21 s of CPU alone at tt, and the sndr row runs it
24 times, as does its planted fault. Four changes cut it to under half, each
checked against the step errors, held values and offsets of the previous
decks.

The settling run now opens in cycle 2, 0.2 ns before the clock fall behind the
b(0) strobe, and closes 1 ns after the last clock fall, so it covers 39.7 ns in
place of 50.5 ns. Its strobe chain sees that one clock fall only. The chain's
delay repeats within 3 ps from cycle to cycle, so each later strobe is placed
at the same delay after its own clock fall, and the run takes 538 time points
in place of 970 with the chain clocked in every cycle. The switch and offset
runs alter their input sources in place, because alterparam needed a reset
that parsed the whole netlist again for every level and every search step.
The switch run holds four levels, which fix the cubic of the held value.
Every deck skips the direct Newton attempt at its operating points, which ran
100 iterations and failed each time before gmin stepping found the point.

The CPU of each block run, as the model bench prints it, is given below
(python3 -m wics.modelbench alone at nominal tt with the variables that
signoff sets, five runs of each version on 2026-12-22, medians).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Block run
     - Before (s)
     - After (s)
   * - capacitance
     - 0.83
     - 0.74
   * - settling
     - 9.01
     - 3.01
   * - switch
     - 5.70
     - 2.70
   * - noise
     - 0.74
     - 0.65
   * - offset
     - 4.19
     - 2.38
   * - model
     - 0.24
     - 0.22
   * - cpu_total_s
     - 21.4
     - 9.97

Run through signoff sim at tt, ss_cold and ff_hot (mismatch samples 1 and 2,
two runs at once), each run took 11.0 to 13.2 s against 23.4 to 25.0 s, and
the six took 39 s of wall time against 75 s. The model's SNDR moved by at most
0.008 dB, its LSB by at most 5.4 ppm (ff_hot, sample 2), and no offset moved.
The step errors moved by at most 1.1e-4 of their steps. The channel bench's
post step, repeated at tt on the channel run of 2026-12-22, gave the same 16
model codes and model_agreement_lsb = 0, at 10.9 s of CPU against 29.7 s. With
the planted unit-count slip applied to a private copy, the model bench gave
36.98 and 37.04 dB at tt (samples 1 and 2) as in note 6.2, at 10.1 s a run.

The attempts below were measured at tt on mismatch sample 1 unless noted. The
dropped ones moved the model by more than the saving was worth.

.. list-table::
   :header-rows: 1
   :widths: 45 40 15

   * - Attempt
     - Result
     - Kept
   * - Settling record from cycle 2 to 1 ns after the last clock fall
     - 11.1 to 9.3 s, step errors the same to 2e-6
     - yes
   * - Time step limit of 0.2, 0.5 or 1 ns with the chain clocked in every cycle
     - no fewer than 872 of 970 time points, because the chain's edges set
       the steps
     - no
   * - Strobe chain clocked once, later strobes at its delay
     - 970 to 538 time points
     - yes
   * - Time step limit of 0.2 ns with the chain clocked once
     - 538 to 370 time points, step errors moved by up to 2.1e-4 of their steps
     - no
   * - Switch and offset inputs altered in place of alterparam and reset
     - switch 8.0 to 4.9 s, offset 5.5 to 3.5 s (medians of three runs each),
       results the same
     - yes
   * - Switch run without the level at 0 V
     - SNDR moved by at most 0.01 dB and LSB by less than 1 ppm (refit of the
       five-level held values of all six runs)
     - yes
   * - Switch time step limit of 0.5 ns
     - 591 to 372 time points, held values at nominal tt moved by 0.11 mV and
       the model code at 0.78 V from 930 to 931 (model_agreement_lsb = 1)
     - no
   * - Operating points without the direct Newton attempt
     - iterations of settling 1599 to 1498, switch 2544 to 2142 and offset
       4977 to 4169, one held value moved by 11 uV (ff_hot, sample 2)
     - yes
   * - Offset search time step of 28, 50 or 100 ps in place of 10 ps
     - trip point moved by 23 and 78 uV (12-step search), and 100 ps reversed
       the sixth decision
     - no
   * - Offset search of seven halvings
     - bracket of 250 uV, about the comparator noise (0.25 to 0.33 mV), and
       half a bracket of offset moved the SNDR by up to 0.08 dB (ss_cold,
       sample 1)
     - no

Every deck already saved only the vectors that it measures, so fewer saved
vectors gained nothing.

6.6 Offset read from a balanced latch
-------------------------------------

The offset run gave -0.94, -0.81 and -0.06 mV at tt, ss_cold and ff_hot,
while the last decisions of the channel bench put the offset at -0.48, -0.05
and -0.58 mV. The SR latch holds its state in an inner latch behind its output
stage, and the StrongARM holds both latch inputs low in reset. The run's
operating point therefore left both inner nodes at 0.58 V (tt), since .ic on q
reaches only the output stage, and the latch was still falling to one side
when the run strobed 0.25 ns after the start. Ideal strobe ramps of 20 and
120 ps gave -0.94 and -0.31 mV at 0.3 ns and -0.44 mV both at 0.7 ns (scratch
copies of the run, tt). The run now strobes twice through the channel's clock
buffer and strobe delay with the channel's cmp load on q. The first decision
sets the latch, and q of the second is read at the controller's capture
instant. It gives -0.31, -0.31 and -0.44 mV, and model_residue_shift_lsb
reads +0.052, -0.175 and +0.039 LSB (channel post step on the raw files of
the channel runs of commit 00bf727). The run costs 7 to 11 s of CPU in place
of 2 s. Inputs floating through 1 Gohm took ss_cold to -0.15 mV, but the
pair's gate leakage drops 26 mV across such a fixture at ff_hot, so the
inputs stay driven. The sndr rows stay met (58.00 dB lowest of 24 runs, and
57.64 dB at 1.14 V, 100 C), and the planted unit-count slip still gives
36.98 to 37.05 dB.

7 Coarse comparator
===================

7.1 Offset from unequal latch loads
-----------------------------------

The first NOR set-reset latch behind the double-tail latch loaded one output
with a 4 um PMOS gate and the other with 1 um, so every -1 mV decision came out
1 at tt. The latch outputs now see identical gates.

7.2 Slow set-reset latch under the flop load
--------------------------------------------

The NOR latch with its series PMOS took 282 ps from the latch output at VDD/2
to q at ss, 1.14 V, 100 C under the six flops and their route. A stage in which
one latch output pulls q down directly, the other pulls it up through one
inverter, and a weak keeper holds q in reset took the delay there from 1.057
to 0.918 ns.

7.3 Starved tail
----------------

A 0.5 um tail switch, tried for more first-stage gain, raised the pair's
common source to 0.23 V at ss_cold, and the 1 mV decisions missed the capture
instant. The tail is 2 um.

7.4 Offset beyond the threshold estimate
----------------------------------------

Threshold sensitivity predicted 2.2 mV sigma, but 30 samples gave 3.2 mV. Runs
with mismatch left on one device group at a time put 1.86 mV on the release
devices and 1.62 mV on the latch PMOS, from the kit's length mismatch, which
does not scale with area and matters at 0.13 to 0.25 um. Lengths of 0.3 and
0.18 um gave 2.9 mV (scratch runs of the coarse comparator alone, tt). A
latch PMOS of 0.5 um made the 1 mV decisions 1.7 ns late at ss_cold, and
0.25 um cost about 0.25 ns.

7.5 Low first-stage gain at ff, 1.14 V, 100 C
---------------------------------------------

The offset of the coarse comparator against the fine one missed its row at ff,
1.14 V, 100 C (-6.36 LSB at 3 sigma below the mean, 30 samples). There the
pair ran at 0.35 V of overdrive and fell into triode once its drains dropped
below about 0.45 V, so the first stage's gain peaked at 3.6, and the release
devices (2.0 mV) and latch PMOS (1.65 mV) weighed as much as the pair. PMOS
latch inputs driven from the drains now turn on while the drains are still
high, with a 1 um tail and a 9.5/0.8 um pair for less overdrive.

7.6 Late trip of the PMOS-input latch
-------------------------------------

The first PMOS-input latch tripped only when the drains had fallen to a
0.33 V common mode, where the first stage's gain had collapsed to 1.8. Its
1/0.13 um trip pair gave 2.4 mV of offset, and wide output resets pushed the
outputs 0.1 V below ground at the strobe. The trip pair is now 1/0.4 um, the
resets 0.5 um, and the PMOS inputs 9/0.3 um.

7.7 Delay traded against offset
-------------------------------

At ss, 1.14 V, 100 C a 0.6 um tail gave 1.21 ns and a 0.8 um tail with 9/0.3 um
inputs 1.25 ns. PMOS inputs of 0.5 um with 0.3 um regeneration PMOS gave
1.40 ns and no less offset, and 3 um q and qb pull-downs gave 1.29 ns. The
1 um tail is kept, at 1.161 ns there.

7.8 Drain precharge too weak
----------------------------

The 1 um precharge left one drain 177 mV below VDD at the next DAC launch at
ss, 1.14 V, 100 C, so the first stage started each strobe from a state that
followed the last decision. With 3 um it is 7.9 mV, for 16 ps of delay.

7.9 Offset attempts against the fine comparator
-----------------------------------------------

The offset rows hold coarse minus fine trip point, 3 sigma about the mean of
30 samples, within +-5.5 LSB. The attempts are listed in the following table
(signoff sim of the coarse_offset bench, schematic coarse comparator and
extracted fine comparator). The fine comparator's drawing changed between the
runs, and with it the mismatch draws of both comparators.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Coarse comparator
     - Case
     - Mean, 3 sigma (LSB)
     - Range (LSB)
   * - NMOS release, pair 8/1 um, tail 2 um
     - tt
     - -0.23, 4.34
     - -4.57 to 4.11
   * - same
     - ff, 1.14 V, 100 C
     - -0.54, 5.82
     - -6.36 to 5.28
   * - PMOS latch inputs 6/0.2 um, tail 0.8 um
     - ff, 1.14 V, 100 C
     - -0.22, 5.75
     - -5.97 to 5.52
   * - PMOS latch inputs 9/0.3 um, tail 1 um, pair 9.5/0.8 um
     - ff, 1.14 V, 100 C
     - -0.27, 6.10
     - -6.38 to 5.83
   * - same, with the redrawn fine comparator
     - ff, 1.14 V, 100 C
     - 0.23, 6.00
     - -5.77 to 6.23
   * - same, with the redrawn fine comparator
     - tt
     - 0.11, 5.41
     - -5.31 to 5.52

The pair cannot do better than about 2 mV sigma within 20 fF. The kit's NMOS
threshold mismatch is 3.9 mV um, and the reset-state input capacitance is about
1.0 fF per um of width plus 1.22 fF per um2 at tt. Alone it gave 2.08 mV at ff,
1.14 V, 100 C, and the fine comparator's own sigma there is 1.0 to 1.4 LSB. A
PMOS pair matches better, but 8/1 um carries only 6.4 uA at ss_cold and costs
21.2 fF. Cutting the fine comparator's offset is the remaining lever.

7.10 Redundancy budget of coarse mode
-------------------------------------

Decisions b(1) to b(5) absorb 7.5 LSB in coarse mode. The budget of the plan's
coarse comparator mode, filled in with the figures of the clean-clone .ci/run
of commit 0a2d13d (dac_coarse and coarse_offset benches) and of the crossing
runs of the same circuits (ff, 1.14 V, 100 C), is given in the following
table in LSB at the top plates, with the random terms added in quadrature. No
.noise estimate of the coarse comparator was made. Its noise is taken as
0.6 mV rms, the upper end of a hand estimate of 0.4 to 0.6 mV for an
integrating pair of about 0.6 mS over 0.3 ns with its latch, so 3 sigma is
0.97 LSB.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Term
     - tt
     - ss_cold
     - ff_hot
     - ff, 1.14 V, 100 C
   * - DAC error at strobe, redundant steps, coarse mode
     - 0.47
     - 0.25
     - 0.69
     - 0.70
   * - preamplifier turn-on kick on b(5)
     - 0.04
     - 0.05
     - 0.05
     - 0.02
   * - coarse against fine offset, 3 sigma about the mean, plus the mean
     - 5.52
     - not run
     - not run
     - 6.23
   * - coarse noise, 3 sigma (hand estimate)
     - 0.97
     - 0.97
     - 0.97
     - 0.97
   * - total against 7.5
     - 6.12
     -
     -
     - 7.02

The DAC term came out at 0.25 to 0.70 LSB against the 1.0 LSB that the plan
needed, so the budget closes at tt and at ff, 1.14 V, 100 C although the
offset of coarse against fine misses its own row of 5.5 LSB there (note 7.9).
Step 6, the first decision of the fine comparator after its preamplifier
turns on at R7, reads 0.03 to 0.15 LSB at the StrongARM input against its
0.25 LSB target.

7.11 Decision memory of the coarse comparator
---------------------------------------------

A coarse offset bench that ran both searches in one transient, under the
channel's clock, gated strobes and decision loads, moved the trip points by up
to 0.33 LSB against searches from operating points, and by up to 0.27 LSB
between step limits of 10 and 100 ps at ff, 1.14 V, 100 C. A 40 uV staircase
on sample 2 at tt gave the first 1 at -1.38 mV going up, after which the
decisions alternated up to -1.06 mV and back down to -1.42 mV. After a 1 the
next decision comes out 0 at least 0.34 mV (0.18 LSB) above the trip point
after a 0, which is most likely the drain residue of note 7.8 at 260 MHz. A
binary search lands anywhere in that band, depending on the decisions before
each probe, so the coarse offset bench keeps its search from operating
points and its own flop loads until the drains recover within the reset
phase. The one-transient search took 17 to 18.5 CPU s a run with the load of
note 4.14, against 24 to 25 s for the search from operating points.

7.12 Coarse offset search time step
-----------------------------------

Each of the 22 halvings of the coarse offset bench ran 1.8 ns at a 10 ps
step. A 20 ps step gave the same trip points within 0.011 LSB on three
samples at tt for 83 % of the CPU (24 to 25 against 29 to 30 s a run), and
50 ps moved them by up to 0.04 LSB and saved no more, so the bench runs at
20 ps.
