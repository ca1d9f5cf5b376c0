# Wics

Wics is a 10-bit, 20 MS/s differential successive-approximation ADC channel
for the digitizer of wideband receiver chips, built on IHP SG13G2 with sg13_lv
devices for 1.14 to 1.26 V and -25 to 100 C. The input is sampled on the top
plates of two 520-unit cap_cmim arrays by constant-Vgs bootstrapped NMOS
switches. Eleven decisions follow on a 260 MHz bit clock, with DAC steps of
256, 128, 64, 32, 16, 8, 8, 4, 2 and 1 LSB. The repeated 8-LSB step gives the
first decisions 7.5 LSB of redundancy, so the early steps are strobed before
they settle, and a redundancy adder forms the code. The references are 1.1 V
and 0.1 V from off chip into on-chip decoupling. The comparator (a gated NMOS
preamplifier with PMOS loads biased from its output common mode, a PMOS
StrongARM and an SR latch) is drawn by a script, clean in DRC and LVS, and
every bench simulates its extraction under the load of the routed cmp net and
the eleven decision flops. A coarse comparator (a double-tail latch on the top
plates) and a tail switch in the preamplifier are built for a coarse mode that
takes b(0) to b(5) from the coarse comparator. Their benches drive them with
the controller's patterns, and the controller, the channel and the model do
not carry the mode yet.

## 1 Block diagram

```
 VREFP, VREFN (5 ohm + 2 nH) --> ref_decap --> last stage of every ref_driver
 INP --> bootstrap_switch --> TOP_P --> cdac (P side) <-- 19 x ref_driver <-- p_a[9:0], p_b[8:0]
                                 |
                                 +--> comparator (preamp, strongarm, sr_latch) --> cmp --> controller --> data[9:0], valid
                                 |          ^ strobe, pre_en                                  | track, pre_en, DAC levels
 INN --> bootstrap_switch --> TOP_N --> cdac (N side) <-- 19 x ref_driver <-- n_a[9:0], n_b[8:0]
 CLK --> clock buffer (kit cells) --> controller clock, strobe (falling edge delayed about 0.5 ns)
```

## 2 Results

All figures below come from one run of `.ci/run` (`make test`, which runs
`signoff run` on signoff/comparator.toml and signoff/wics.toml) on a clean
clone of commit 2a38585 with an empty HOME, on 2026-12-23, on 8 cores. The
verdicts were SIGNOFF PASS for the comparator and SIGNOFF OPEN for the
channel, whose only failing rows are the two offset rows of the coarse
comparator, listed in signoff/pending after three recorded attempts. Every
row of the signed-off channel is met, and the four planted faults were
caught. The comparator is simulated as its Magic extraction (parasitics "c")
in every bench, and every other block as its schematic. Model figures come
from the Python model with parameters from block runs at the same corner and
mismatch sample. Limits are the specification's, and those of the coarse
comparator are its own rows. Margin is taken at the worst corner. The
datasheet (doc/datasheet.rst) gives the same figures with min, typ and max,
the power of each supply and the curves.

| Row | Limit | tt | ss_cold | ff_hot | View | Margin | Status |
|---|---|---|---|---|---|---|---|
| conversion fit error, 16 dc levels (LSB) | at most 1.5 | 0.46 | 0.488 | 0.476 | extracted comparator | 1.012 | met |
| DAC error at strobe, redundant steps (LSB) | at most 4 | 0.936 | 0.710 | 1.033 | extracted comparator | 2.967 | met |
| DAC error at strobe, last four steps (LSB) | at most 0.5 | 0.108 | 0.081 | 0.236 | extracted comparator | 0.264 | met |
| comparator delay at 1 mV, channel load (ns) | at most 1.2 | 0.699 | 1.070 | 0.507 | extracted | 0.130 | met |
| comparator delay at 1.14 V, 100 C (ns) | at most 1.2 | 0.750 | 0.978 | 0.587 | extracted | 0.222 | met |
| comparator noise, .noise estimate (mV rms) | at most 0.6 | 0.361 | 0.305 | 0.454 | extracted | 0.146 | met |
| comparator noise at 1.14 V, 100 C, .noise estimate (mV rms) | at most 0.6 | 0.500 | 0.488 | 0.513 | extracted | 0.087 | met |
| sampler SFDR, 64 held samples (dB) | at least 64 | 76.81 | 75.09 | 77.40 | extracted comparator | 11.09 | met |
| sampler SFDR at 1.14 V, 100 C (dB) | at least 64 | | 77.90 | | extracted comparator | 13.90 | met |
| SNDR at 6.9971 MHz, -1 dBFS, lowest of 8 mismatch samples (dB) | at least 55 | 58.73 | 59.11 | 58.00 | model | 3.00 | met |
| SNDR at 1.14 V, 100 C, lowest of 8 samples (dB) | at least 55 | 57.71 | 57.87 | 57.64 | model | 2.64 | met |
| SNDR, stretch (dB) | at least 57 | 58.73 | 59.11 | 58.00 | model | 1.00 | met |
| model against transistors, 16 dc levels (LSB) | at most 1 | 1 | 1 | 1 | model, extracted comparator | 0 | met |
| power at 20 MS/s (mW) | at most 1.2 | 0.379 | | | extracted comparator | 0.821 | met |
| sampling switch on-resistance, 0.1 to 1.1 V (ohm) | at most 150 | 71.4 | 94.7 | 63.2 | schematic | 55.3 | met |
| sampling switch gate stress (V) | at most 1.65 | 1.120 | 1.130 | 1.114 | schematic | 0.520 | met |
| bootstrap device stress (V) | at most 1.65 | 1.538 | 1.540 | 1.542 | schematic | 0.108 | met |
| controller bench failures | 0 | 0 | | | RTL in Verilator | | met |
| outputs unknown or off their reset level in reset | 0 | 0 | | | RTL in Icarus | | met |
| flow setup slack, slow and fast (ns) | at least 0 | 0.0511 | | | routed controller | 0.0511 | met |
| flow hold slack, slow and fast (ns) | at least 0 | 0.1257 | | | routed controller | 0.1257 | met |
| detailed-route violations | 0 | 0 | | | routed controller | | met |
| decision to flag clock skew (ps, goal) | at most 20 | 0.1 | | | routed controller | 19.9 | met |
| comparator offset, 3 sigma of 30 samples (LSB, stretch) | within 4 | -2.70 to 3.40 | | | extracted | 0.60 | met |
| coarse comparator delay at 1 mV, six-flop load (ns) | at most 1.2 | 0.836 | 1.089 | 0.710 | schematic | 0.111 | met |
| coarse comparator delay at 1.14 V, 100 C (ns) | at most 1.2 | 0.958 | 1.161 | 0.804 | schematic | 0.039 | met |
| DAC error at strobe, redundant steps, coarse mode (LSB) | at most 1.5 | 0.483 | 0.236 | 0.693 | extracted comparator | 0.807 | met |
| coarse minus fine offset, 3 sigma about the mean of 30 samples (LSB) | within 5.5 | -5.32 to 5.52 | | | schematic coarse, extracted fine | -0.02 | missed |
| the same at ff, 1.14 V, 100 C (LSB) | within 5.5 | | | -5.78 to 6.24 | schematic coarse, extracted fine | -0.74 | missed |

Every bench that holds the comparator loads cmp as the channel does: the D
pins of the eleven decision flops (17.2 fF), as one kit flop with m = 10
beside the plain one, and the routed net (21.9 fF) from the flow report. The
comparator, dac and offset benches strobe through the channel's own clock
buffer and strobe delay, and the comparator and offset benches read each
decision at the controller's capture instant. The overload-recovery decisions
land at the channel's DAC launch. The flow constrains cmp to the latest
arrival measured there at the slow corners, 1.492 ns after the falling clock
edge. The coarse offset bench alone keeps one flop on each comparator output
and its search from operating points (design notes, note 7.11).

The sampler bench tracks for the channel's two bit cycles, samples at R2,
switches the whole search onto the DAC at R3 and reads the held value at S4,
for 64 samples of 7.3125 MHz at 52 MS/s. The bench over whole conversions
(`make sampler-long`) gave 77.67, 74.82 and 78.35 dB at tt, ss_cold and
ff_hot with eleven separate flops on cmp, within 0.95 dB of the figures above
(design notes, note 2.13).

The model's code differs from the transistors' on one level at each corner.
The channel bench also prints the signed difference of the model against the
transistors from the final residues of each conversion, with its mean
model_residue_shift_lsb, which reads +0.052, -0.175 and +0.039 LSB at tt,
ss_cold and ff_hot. The comparator offset that the channel's last decisions
show is -0.48, -0.05 and -0.58 mV, and the model's offset run gives -0.31,
-0.31 and -0.44 mV (design notes, notes 4.15 and 6.6).

signoff/comparator.toml holds the drawn comparator alone. Its DRC deck found
no error, LVS matched, and its delay row gave 0.702, 1.074 and 0.509 ns at
tt, ss_cold and ff_hot on the extraction. The cell is 84.8 x 73.2 um
(6208 um2 by LVS). Its layout is shown below.

![Comparator layout](doc/comparator_layout.png)

The planted faults were caught as follows: the boost capacitor returned to vss
gave 463.6 to 555.6 ohm of switch on-resistance, the swapped unit counts of
the step 5 b-half and step 6 a-half gave 36.97 to 37.05 dB of model SNDR over
the 24 runs, the adder without its repeated 16 weight gave 7330 controller
bench failures, and the miswired input-pair finger failed LVS.

The coarse comparator is a double-tail latch with an NMOS pair on the top
plates, 18.5 to 19.2 fF of input capacitance a side in reset. In coarse mode
the dac_coarse bench strobes it after R2 to R7 and the fine comparator after
R8 to R12, with the preamplifier's tail off until R7. The offset of the coarse
comparator against the fine one misses its rows, but the redundancy budget of
coarse mode closes at 6.12 of 7.5 LSB at tt and 7.02 at ff, 1.14 V, 100 C
(design notes, notes 7.9 and 7.10).

`make linearity` was run on commit dd922a9, whose model is the one above. It
gave a peak INL of 0.38 LSB, a peak DNL of 0.31 LSB, no missing code and
58.12 to 59.60 dB SNDR on 65536-sample records at the three corners (57.65 to
58.22 dB at 1.14 V and 100 C).

The controller went through the stock OpenROAD flow in 225 standard cells.
Each decision flop shares a sg13g2_lgcp_1 clock gate with its decided flag.
Their clock pins differ by 0.1 ps, and at the level gates the flag still leads
its decision by up to 14.7 ps at the slow corner (design notes, note 3.9). The
delays of the flow's slow corner (DAC levels 1.149 ns after the clock pin) set
the co-simulation and every bench timing through wics/delays.toml.

The sampler with every bottom plate in reset, which the channel never
presents to the comparator after b(0), gave 59.15, 63.06 and 56.08 dB in the
clean-clone run of commit b264aef, below 64 dB. It is not run in CI
(`make sampler-static`), was not run again with the channel's load on cmp,
and is listed in signoff/pending.

The crossings of the specification's ranges were run with `make crossings` on
the circuits and benches of commit 0a2d13d. Every row was met at every
crossing, the closest being comparator delay 1.034 ns (ss, 1.14 V, -25 C with
bcs passives), coarse comparator delay 1.161 ns (ss, 1.14 V, 100 C), noise
0.513 mV and exact DAC error 0.203 LSB (ff, 1.14 V, 100 C), and sampler SFDR
73.29 dB (ss, 1.14 V, -25 C with bcs passives). Every figure is recorded in
doc/crossings.rst. The crossings were not run again on the benches of this
commit, whose dac, sampler and comparator benches have changed.

### 2.1 Sign-off cost

`make test` took 1033 s of wall time and `.ci/run` 104.5 CPU minutes in all,
with nothing else on the machine. A clean-clone `.ci/run` of commit 00bf727
on the same machine in the same session took 1602 s and 134.5 CPU minutes,
with other simulations sharing the machine for its first 18 minutes. The
bench runs of both are compared in the following table (CPU seconds, eight
runs at once; the limit is a third of the bench's time-out).

| Bench | Runs | 00bf727 | This commit | Longest run (s) | Limit (s) | Budget a run (s) |
|---|---|---|---|---|---|---|
| sampler | 4 | 3488 | 1854 | 483 | 400 | 420 |
| coarse_offset | 60 | 1742 | 1339 | 33 | 40 | 12 |
| channel | 3 | 871 | 909 | 305 | 400 | 660 |
| model | 48 | 373 | 668 | 18 | 100 | 72 |
| dac_coarse | 3 | 329 | 331 | 114 | 200 | 360 |
| dac | 3 | 224 | 269 | 94 | 200 | 360 |
| comparator_offset | 30 | 232 | 172 | 7 | 40 | 18 |
| comparator (both configurations) | 9 | 255 | 54 | 6 | 40 | 18 |
| coarse_comparator | 6 | 98 | 44 | 8 | 40 | 30 |
| flow, controller, switch, preamp_noise | 11 | 135 | 141 | 118 | 200 | 480 |
| all | 177 | 7747 | 5781 | | | |

The bench runs took 74.6 % of those of commit 00bf727 (one coarse_offset run
of that commit timed out under the shared load and is left out of its total),
against the 45 % planned, and the sampler runs took more than a third of
their restored 20-minute time-out. The decision flops on cmp, the
offset search in clocked operation and the model's two-strobe offset run cost
more than the cheaper benches saved, and the coarse offset runs stay over
their budget. These are listed in signoff/pending (bench_cpu and
offset_search). A second clean-clone run, of commit 011978e, which adds only
documents to 2a38585, gave the same figures for every row, but its bench runs
took 6812 CPU s and its sampler runs 493 to 606 s, because the machine ran
about 18 % slower than in the first run. On a machine twice as slow the
sampler runs would reach their 20-minute time-out.

## 3 Layout of the repository

The sources are arranged as listed in the following table.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level wics.sp |
| rtl/ | conversion controller and its co-simulation wrapper (SystemVerilog) |
| benches/ | ngspice testbenches and their generated stimulus |
| wics/ | Python: gm/ID tables, netlist and stimulus generators, measurements |
| tests/ | pytest tests, with the inputs the project writes in tests/cases/ |
| layout/ | the comparator's layout script and its picture |
| flow/ | script and constraints of the controller's stock OpenROAD flow |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | configuration of the crossing corners, run outside CI |
| doc/ | datasheet, design review, design notes, crossing results and the plots |

## 4 Use

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, yosys
and OpenROAD with the stock OpenROAD flow under `$FLOW_HOME` (platform
ihp-sg13g2), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the klayout
module (make installs NumPy, pytest, gdstk and matplotlib from PyPI), and
`signoff`, the sign-off command that this project is judged by.
`signoff` judges every row of the specification from the benches. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

The main job, the whole channel at typical conditions printing its 16 codes
and the fit, is run from a fresh clone with

    make channel

and the tests, the pytest suite followed by `signoff run` on every
configuration, with

    make test

`.ci/run` installs what these need, calls `make test` and prints the wall and
CPU time of every bench run against its CPU budget and against a third of its
bench's time-out.

`make layout` draws the comparator into build/gds/comparator.gds, and
`make layout-picture` renders doc/comparator_layout.png from it. `make crossings`
runs the comparator, coarse_comparator, preamp_noise, dac, dac_coarse and
sampler benches at the four crossing corners, outside CI.

The other targets that run outside CI are listed in the following table.

| Target | Result |
|---|---|
| `make linearity` | model bench at the three corners with 8 mismatch samples, then the model's INL, DNL and a 65536-sample spectrum (build/linearity/summary.txt, doc/model_linearity.png, doc/model_spectrum.png) |
| `make curves` | comparator delay against input at the three corners (doc/comparator_delay.png) |
| `make sampler-long` | the sampler over 66 whole conversions, every bit cycle, at the three corners (the reference of the sampler bench) |
| `make sampler-static` | sampler with every bottom plate in reset at the three corners |
| `make flow` | the controller's stock OpenROAD flow and its figures, in build/flow |
| `make delays` | the comparator bench at the slow corners for the cmp arrival, a fresh flow run constrained to it, then the delay table wics/delays.toml and everything generated from it |
| `make datasheet` | the generated tables of doc/datasheet.rst (doc/characteristics.rst) and doc/channel_codes.png from the sign-off run in build/signoff/wics |
