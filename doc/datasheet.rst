=====================================================
Wics 10-bit 20 MS/s SAR ADC channel, IHP SG13G2
=====================================================

1 Description
=============

Wics is a differential 10-bit successive-approximation ADC channel for
20 MS/s, built on IHP SG13G2 with sg13_lv devices for 1.14 to 1.26 V and -25 to
100 C. It is the converter of one channel in the digitizer of a wideband
receiver. The input is sampled on the top plates of two 520-unit cap_cmim
arrays by constant-Vgs bootstrapped NMOS switches. Eleven decisions follow on
a 260 MHz bit clock, with DAC steps of 256, 128, 64, 32, 16, 8, 8, 4, 2 and
1 LSB. The repeated 8-LSB step gives the first six decisions 7.5 LSB of
redundancy, so their DAC steps are strobed before they settle, and a
redundancy adder forms the code. The references are 1.1 V and 0.1 V from off
chip into on-chip decoupling. Wics has no trim.

The main features are:

- 20 MS/s from a 260 MHz bit clock, 13 bit cycles a conversion, two of them
  tracking
- about 58 to 59 dB SNDR at 7 MHz and -1 dBFS at every corner with mismatch (model)
- 0.38 mW at 20 MS/s at typical conditions, controller excluded
- comparator of a gated NMOS preamplifier, a PMOS StrongARM and an SR latch,
  drawn and extracted
- synthesizable controller on the kit's standard cells, 225 cells after the
  stock OpenROAD flow

The channel is shown in the following block diagram.

::

  VREFP, VREFN (5 ohm + 2 nH) --> ref_decap --> last stage of every ref_driver
  INP --> bootstrap_switch --> TOP_P --> cdac (P side) <-- 19 x ref_driver <-- p_a[9:0], p_b[8:0]
                                  |
                                  +--> comparator (preamp, strongarm, sr_latch) --> cmp --> controller --> d[9:0], valid
                                  |          ^ strobe, pre_en                                  | track, pre_en, DAC levels
  INN --> bootstrap_switch --> TOP_N --> cdac (N side) <-- 19 x ref_driver <-- n_a[9:0], n_b[8:0]
  CLK --> clock buffer (kit cells) --> controller clock, strobe (falling edge delayed about 0.5 ns)

2 Pins
======

The pins of the channel (subcircuit wics in circuits/wics.sp) are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Type
     - Function
   * - inp, inn
     - analog in
     - Differential input, 0.6 V common mode, full scale about +-0.95 V
       differential (section 5.1)
   * - clk
     - digital in
     - Bit clock, 260 MHz, 50 % duty cycle
   * - rst_n
     - digital in
     - Asynchronous reset, active low, released through two flip-flops
   * - vrefp, vrefn
     - supply
     - References, 1.1 V and 0.1 V, decoupled on chip by ref_decap
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V, and ground
   * - d9 to d0
     - digital out
     - Output code, offset binary, d9 the MSB
   * - valid
     - digital out
     - High for one bit cycle while a new code is on d9 to d0
   * - top_p, top_n, strobe, cmp
     - test access
     - Top plates, comparator strobe and decision, for the benches

3 Conversion timing
===================

Each conversion takes 13 bit cycles (50 ns). The controller registers on the
rising edge of clk (R0 to R12). The comparator strobe is the falling edge
delayed by about 0.5 ns in the clock buffer. The events of one conversion are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Edge
     - Event
   * - R0
     - b(10) registered, every bottom plate back to its reset level, track
       high, preamplifier off
   * - R1
     - code of the previous conversion on d9 to d0, valid high for one cycle
   * - R2
     - track low, the sample is held; preamplifier on after the switches
       have opened
   * - strobe after R2
     - b(0) on the held input
   * - R(k+3), k = 0 to 9
     - b(k) registered, step k+1 switched
   * - strobe after R(k+3)
     - b(k+1)

The code is 512 b0 + 256 b1 + 128 b2 + 64 b3 + 32 b4 + 16 b5 + 16 b6 + 8 b7 +
4 b8 + 2 b9 + b10 - 8, clamped to 0 to 1023. While rst_n is low, track and
the preamplifier enable are low and every bottom plate holds its reset level,
so the boost capacitors charge. Reset is released into a hold cycle, and track
first rises at the third rising edge after rst_n.

The controller delays at the slow corner of the standard cells (1.08 V,
125 C, 5 % late derate) are listed in the following table. They come from
the flow run of section 5.4 through the delay table wics/delays.toml, which
also sets the co-simulation delays and the bench timings.

.. list-table::
   :header-rows: 1
   :widths: 70 15

   * - Delay
     - ns
   * - clk pin to the plain flip-flops (clock tree)
     - 0.494
   * - plain flip-flop to track, pre_en, d9 to d0 and valid
     - 0.342
   * - clk pin to the decision flip-flops, clock gate included
     - 0.545
   * - clk pin to the latest DAC level
     - 1.149
   * - latest arrival of cmp after the falling edge of clk, measured at the
       slow corners of the comparator and used as the flow's constraint
     - 1.492

The cmp net is loaded by the D pins of the eleven decision flip-flops
(17.2 fF) and its route (21.9 fF), both from the same flow report, and the
comparator is judged under that load.

4 Operation
===========

The real LSB is set by the array, 1 V / (520 + Cp/Cu), with Cp the top-plate
capacitance outside the array and Cu the unit capacitor. It is about 1.86 mV,
and the code clamps at +-511.5 LSB. Full-scale and dBFS figures refer to this
real full scale. The input common mode must be 0.6 V. The DAC keeps the
comparator's input common mode at the input common mode, so only the 1-LSB
step moves it (by 1 mV at most).

Decisions b(0) to b(5) absorb an error of up to 7.5 LSB at their strobes, so
the first five DAC steps may strobe unsettled and the preamplifier's turn-on
kick falls on b(0). Step 6 (the first 8-LSB step, decided by b(6)) and the
last four steps have no redundancy, so an error at their strobes goes into
the code. The comparator offset is not trimmed.

5 Electrical characteristics
============================

Conditions are the three sign-off corners: tt (typical process, 1.2 V, 27 C),
ss_cold (slow process, 1.14 V, -25 C, passives at their worst case) and
ff_hot (fast process, 1.26 V, 100 C, passives at their best case), with
references of 1.1 V and 0.1 V through 5 ohm and 2 nH. The view of each figure
is given beside it. Transistor figures simulate the comparator as its Magic
extraction (parasitic capacitance) and every other block as its schematic.
Model figures come from the Python model with parameters from short block
simulations at the same corner and mismatch sample. The comparator noise is a
.noise estimate of the preamplifier in its gain phase, because ngspice has no
periodic noise analysis.

.. include:: characteristics.rst

The untrimmed comparator offset over 30 mismatch samples at tt has a mean and
three sigma that span -2.70 to +3.40 LSB (row offset_stretch, within 4 LSB).
Every bench that holds the comparator loads cmp as the channel does, with the
D pins of the eleven decision flip-flops and the routed net, and the offset is
searched in clocked operation through the channel's clock buffer and strobe
delay.
The crossings of the supply and temperature ranges, and of the passives
against the transistors, are recorded in the crossing results (Wics crossing
corners, sections 1 and 2).

6 Typical performance curves
============================

The model's spectrum at the lowest SNDR of each corner is shown below, from
`make linearity` (the model bench with 8 mismatch samples at each corner and
again at 1.14 V and 100 C, 65536 samples at 6.9974 MHz and -1 dBFS), run on
commit dd922a9. The long records gave 58.12 to 59.60 dB SNDR at the three
corners and 57.65 to 58.22 dB at 1.14 V and 100 C.

.. image:: model_spectrum.png

The model's DNL and INL by code density (64 hits a code) at the largest INL of
each corner are shown below, from the same run. The peak INL is 0.38 LSB and
the peak DNL 0.31 LSB over the 48 samples, with no missing code.

.. image:: model_linearity.png

The codes of the 16 dc levels at tt from the transistors and from the model
are shown below, from the channel bench of the run of section 5.

.. image:: channel_codes.png

The comparator delay from strobe to SR latch output against the differential
input is shown below for both output edges, from `make curves` (extracted
comparator, each measured decision following a 10 mV decision of the other
sign), run on the circuits and benches of commit 0a2d13d. The curve bench
loads q with one flip-flop D pin, lighter than the channel's cmp net, so its
delays are shorter than the delay row's under the channel's load (1.070 ns at
1 mV at ss_cold). The +0.1 mV and +0.3 mV decisions came out wrong at every
corner, so those points are left out. The offset of the extracted comparator
without mismatch (about 0.4 mV) and the memory of the preceding -10 mV
decision were not told apart.

.. image:: comparator_delay.png

The comparator layout (84.8 x 73.2 um) is shown below.

.. image:: comparator_layout.png

7 Verification
==============

Every row of the specification is judged by `signoff` from the project's
benches (signoff/wics.toml and signoff/comparator.toml), at the three corners
and with fixed-seed mismatch samples where the row asks for them. The design
review of the plan and of each build, with its failing cases and fixes, is
kept in the design review (Wics design review, sections 1 to 8), and the
failures met while designing in the design notes.

The planted faults, each applied to a copy of the project, are listed in the
following table with the item that caught them in the run of section 5.

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - Fault
     - Caught by
     - Figure under the fault
   * - boost capacitor's bottom plate returned to vss (bootstrap_switch)
     - row switch_on_resistance
     - 463.6 to 555.6 ohm against 150 ohm
   * - one input-pair finger wired to the other side (comparator layout)
     - LVS of signoff/comparator.toml
     - 36 nmos in the layout against 35 in the schematic
   * - unit counts of the step 5 b-half and step 6 a-half swapped
     - row sndr (model bench capacitance run)
     - 36.97 to 37.05 dB over 24 runs against 55 dB
   * - repeated 16 weight dropped from the redundancy adder
     - row controller_bench
     - 7330 failures

8 Limitations
=============

The following items are not met or not covered, and each is listed in
signoff/pending where it applies.

- With every bottom plate held in reset, the sampler gives 56.1 dB SFDR at
  ff_hot, below 64 dB. The channel never holds a full-scale input on the
  comparator after b(0), and the converting sampler bench meets the row at
  every corner. The static bench runs outside CI with `make sampler-static`.
- The sampler runs take more than a third of their 20-minute time-out, and
  the bench runs as a whole take more than 45 % of the CPU of the previous
  sign-off's, because the channel's decision load and the clocked offset
  search cost more than the cheaper benches saved.
- The comparator's offset, searched in clocked operation as the channel
  strobes it, lies up to 0.13 LSB from a search from rested operating points
  on one of three samples. The coarse offset bench still searches from
  operating points with one flip-flop on each comparator output, because
  under the channel's clock the coarse comparator carries a decision over
  into the next by up to 0.18 LSB.
- A decided flag reaches its level gates up to 25.7 ps ahead of its decision
  at the slow corner of the standard cells, so a level whose decision changes
  can pulse the wrong way for that long. The co-simulation switches flag and
  decision together, so no bench shows this pulse, and its effect on the
  bottom plates was not simulated.
- The model's settling run leaves the comparator out. The comparator's
  share of the DAC error at strobe came from its bias line and was mended at
  that cause, so the dac bench's 0.9 V conversion keeps at most about 0.1 LSB
  on the last four steps at tt and ss_cold. At ff_hot it keeps -0.10 to
  -0.24 LSB there from the references' ringing, which the model's settling
  run holds only for its one conversion near 100 LSB. The redundancy absorbs
  errors only at the strobes of b(0) to b(5), up to step 5. An error at the
  strobe after step 6 (b(6)) or after the last four steps goes into the code.
- A deck bench's post step is handed a header file that signoff does not
  write, so the channel bench takes the header from its own deck.
