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

2 Controller
============

2.1 Upper output bits lost in co-simulation
-------------------------------------------

A 51-bit output vector never showed bit 50, because the ngspice glue for
Verilator shifts a 32-bit integer. The wrapper now has two output vectors of
21 and 30 bits, and the build checks that Verilator kept their order.

2.2 Library built under an empty name
-------------------------------------

vlnggen names its library after the first argument that ends in .v, so the
SystemVerilog sources gave a file called ".so". The wrapper is linked into the
build folder as wics_cosim.v.

2.3 Reset flops never reset in the testbench
--------------------------------------------

An initial value on rst_n makes no edge, so the asynchronous reset was never
seen and every output stayed unknown. The testbench drives rst_n low at time
zero. Icarus gave false unknowns for $isunknown on a concatenation, so the
check uses a reduction XOR.

3 Channel and benches
=====================

3.1 Controller levels and bottom plates on one net name
--------------------------------------------------------

The first top-level netlist named the controller output p_a5 (bit 5, step 5)
and the bottom plate of step 5 alike, which shorts a driver's input to its
output. Bottom plates are now named bot_p_a5 and so on.

3.2 dac bench over its time limit
---------------------------------

The first dac bench did not finish 2.6 us in 10 minutes. The device models
dominate (about 4 ms of load time an iteration for about 270 PSP instances and
1,100 capacitors), and a 10 ps print step capped the time step through the
1/16-rate half of the run. With reltol = 1e-3 and a 100 ps print step the run
takes about 6 CPU minutes at tt. Against reltol = 1e-4 the top-plate voltage
at the strobes moved by at most 0.01 LSB. A 1 ns print step, which would let
the quiet parts of the slow conversions take large steps, stopped with
"timestep too small" at the b(0) strobe of the +1 LSB conversion, where the
comparator resolves 1.8 mV, so the bench stays at 100 ps and over its 3-minute
budget (listed in signoff/pending).
