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
The same mechanism still fails at the crossing ff, 1.14 V, 100 C, which is
listed in signoff/pending.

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
the summed size and an inverter as the load on cmp, about 100 transistors. Its
driver sizes copy those of the top level and must follow them.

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
comparator resolves 1.8 mV, so the bench stays at 100 ps and over its 3-minute
budget (listed in signoff/pending).

4.3 Timestep too small at a close decision
------------------------------------------

With reltol = 1e-3 the channel bench at tt stopped with "timestep too small" at
376.8 ns, at a strobe where the comparator resolves a small residue, and the
dac bench with a 1 ns print step stopped likewise at the b(0) strobe of the
+1 LSB conversion. Both benches also reached their operating point only through
ngspice's transient fallback. Every source of these benches starts at zero, so
they now start the transient from zero (uic), which passed the same point.
