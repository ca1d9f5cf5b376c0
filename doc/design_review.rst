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
     - crossing run of the dac bench at ss, 1.14 V, 100 C (not yet run)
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
     - channel bench, flow constraint (flow not yet built)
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

3 Changes to the plan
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
     - Second review, first case. The gate adds 0.12 ns to the DAC launch
       (0.52 ns clock-to-level against 0.40 ns).
   * - The decision flops are clocked through their own clock gates.
     - An enable multiplexer would sit between cmp and the flop, in the
       comparator window.
   * - data and valid change at R1, one cycle after b(10) is captured at R0.
     - The code is registered from the decision flops, not formed from cmp.
   * - cdac has a vss port.
     - Its estimated wire loads return to the substrate.
   * - The co-simulation wrapper has two output vectors.
     - The ngspice glue for Verilator passes at most 32 bits of a vector.
