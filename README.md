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
clone of commit 0a2d13d with an empty HOME, on 2026-12-22, on 8 cores. The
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
| DAC error at strobe, redundant steps (LSB) | at most 4 | 0.932 | 0.712 | 1.029 | extracted comparator | 2.971 | met |
| DAC error at strobe, last four steps (LSB) | at most 0.5 | 0.109 | 0.063 | 0.238 | extracted comparator | 0.262 | met |
| comparator delay at 1 mV, channel load (ns) | at most 1.2 | 0.699 | 1.070 | 0.508 | extracted | 0.130 | met |
| comparator delay at 1.14 V, 100 C (ns) | at most 1.2 | 0.750 | 0.978 | 0.588 | extracted | 0.222 | met |
| comparator noise, .noise estimate (mV rms) | at most 0.6 | 0.361 | 0.305 | 0.454 | extracted | 0.146 | met |
| comparator noise at 1.14 V, 100 C, .noise estimate (mV rms) | at most 0.6 | 0.500 | 0.488 | 0.513 | extracted | 0.087 | met |
| sampler SFDR, 64 held samples, converting (dB) | at least 64 | 77.64 | 74.75 | 78.38 | extracted comparator | 10.75 | met |
| sampler SFDR at 1.14 V, 100 C (dB) | at least 64 | | 78.06 | | extracted comparator | 14.06 | met |
| SNDR at 6.9971 MHz, -1 dBFS, lowest of 8 mismatch samples (dB) | at least 55 | 58.84 | 59.11 | 58.12 | model | 3.12 | met |
| SNDR at 1.14 V, 100 C, lowest of 8 samples (dB) | at least 55 | 57.68 | 57.86 | 57.57 | model | 2.57 | met |
| SNDR, stretch (dB) | at least 57 | 58.84 | 59.11 | 58.12 | model | 1.12 | met |
| model against transistors, 16 dc levels (LSB) | at most 1 | 1 | 1 | 1 | model, extracted comparator | 0 | met |
| power at 20 MS/s (mW) | at most 1.2 | 0.379 | | | extracted comparator | 0.821 | met |
| sampling switch on-resistance, 0.1 to 1.1 V (ohm) | at most 150 | 71.4 | 94.7 | 63.2 | schematic | 55.3 | met |
| sampling switch gate stress (V) | at most 1.65 | 1.120 | 1.131 | 1.119 | schematic | 0.519 | met |
| bootstrap device stress (V) | at most 1.65 | 1.548 | 1.543 | 1.546 | schematic | 0.102 | met |
| controller bench failures | 0 | 0 | | | RTL in Verilator | | met |
| outputs unknown or off their reset level in reset | 0 | 0 | | | RTL in Icarus | | met |
| flow setup slack, slow and fast (ns) | at least 0 | 0.0511 | | | routed controller | 0.0511 | met |
| flow hold slack, slow and fast (ns) | at least 0 | 0.1257 | | | routed controller | 0.1257 | met |
| detailed-route violations | 0 | 0 | | | routed controller | | met |
| decision to flag clock skew (ps, goal) | at most 20 | 0.1 | | | routed controller | 19.9 | met |
| comparator offset, 3 sigma of 30 samples (LSB, stretch) | within 4 | -3.54 to 3.67 | | | extracted | 0.33 | met |
| coarse comparator delay at 1 mV, six-flop load (ns) | at most 1.2 | 0.836 | 1.089 | 0.710 | schematic | 0.111 | met |
| coarse comparator delay at 1.14 V, 100 C (ns) | at most 1.2 | 0.958 | 1.161 | 0.804 | schematic | 0.039 | met |
| DAC error at strobe, redundant steps, coarse mode (LSB) | at most 1.5 | 0.473 | 0.247 | 0.686 | extracted comparator | 0.814 | met |
| coarse minus fine offset, 3 sigma about the mean of 30 samples (LSB) | within 5.5 | -5.31 to 5.52 | | | schematic coarse, extracted fine | -0.02 | missed |
| the same at ff, 1.14 V, 100 C (LSB) | within 5.5 | | | -5.77 to 6.23 | schematic coarse, extracted fine | -0.73 | missed |

The comparator benches load cmp as the channel does: the D pins of the
eleven decision flops (17.2 fF) and the routed net (21.9 fF) from the flow
report, the channel's own clock buffer and strobe delay, and each decision
read at the controller's capture instant. The overload-recovery decisions land
at the channel's DAC launch. The flow constrains cmp to the latest arrival
measured there at the slow corners, 1.492 ns after the falling clock edge.

signoff/comparator.toml holds the drawn comparator alone. Its DRC deck found
no error, LVS matched, and its delay row gave 0.702, 1.074 and 0.510 ns at
tt, ss_cold and ff_hot on the extraction. The cell is 84.8 x 73.2 um
(6208 um2 by LVS). Its layout is shown below.

![Comparator layout](doc/comparator_layout.png)

The planted faults were caught as follows: the boost capacitor returned to vss
gave 463.6 to 555.6 ohm of switch on-resistance, the swapped unit counts of
the step 5 b-half and step 6 a-half gave 36.97 to 37.07 dB of model SNDR over
the 24 runs, the adder without its repeated 16 weight gave 7330 controller
bench failures, and the miswired input-pair finger failed LVS.

The coarse comparator is a double-tail latch with an NMOS pair on the top
plates, 18.5 to 19.2 fF of input capacitance a side in reset. In coarse mode
the dac_coarse bench strobes it after R2 to R7 and the fine comparator after
R8 to R12, with the preamplifier's tail off until R7. Step 6, the first fine
decision, reads 0.03 to 0.15 LSB at the StrongARM input against its 0.25 LSB
target. The offset of the coarse comparator against the fine one misses its
rows, but the redundancy budget of coarse mode closes at 6.12 of 7.5 LSB at tt
and 7.02 at ff, 1.14 V, 100 C (design notes, notes 7.9 and 7.10).

The model gives the 16 codes of the transistors within 1 LSB at every
corner. `make linearity` was last run on commit 07c8e55, before the comparator
was rebuilt, and was not run again. It then gave a peak INL of 0.36 LSB, a
peak DNL of 0.31 LSB, no missing code and 59.01 to 60.00 dB SNDR on
65536-sample records.

The controller went through the stock OpenROAD flow in 225 standard cells.
Each decision flop shares a sg13g2_lgcp_1 clock gate with its decided flag.
Their clock pins differ by 0.1 ps, and at the level gates the flag still leads
its decision by up to 14.7 ps at the slow corner (design notes, note 3.9). The
delays of the flow's slow corner (DAC levels 1.149 ns after the clock pin) set
the co-simulation and every bench timing through wics/delays.toml.

The sampler with every bottom plate in reset, which the channel never
presents to the comparator after b(0), gave 59.15, 63.06 and 56.08 dB in the
clean-clone run of commit b264aef, below 64 dB. It is not run in CI
(`make sampler-static`) and is listed in signoff/pending.

The crossings of the specification's ranges were run with `make crossings` on
the circuits and benches of commit 0a2d13d. Every row was met at every
crossing, the closest being comparator delay 1.034 ns (ss, 1.14 V, -25 C with
bcs passives), coarse comparator delay 1.161 ns (ss, 1.14 V, 100 C), noise
0.513 mV and exact DAC error 0.203 LSB (ff, 1.14 V, 100 C), and sampler SFDR
73.29 dB (ss, 1.14 V, -25 C with bcs passives). Every figure is recorded in doc/crossings.rst.

`make test` took 1934 s of wall time, and `.ci/run` 167 CPU minutes in all,
with a crossing run of four sampler benches sharing the machine for the first
25 minutes of it, so the wall time is not a measure of CI alone. `.ci/run`
prints the CPU time of every bench run against its budget. The bench runs
took 161.6 CPU minutes, against the plan's 160. Over their budgets were the
converting sampler bench (985 to 1141 s against 420 s), the offset deck of
both comparators (27 to 42 s against 12 s, 60 runs) and the loaded comparator
bench (35 to 46 s against 18 s), which are listed in signoff/pending. Every
other run kept its budget.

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

`.ci/run` installs what these need, calls `make test` and prints the CPU time
of every run.

`make layout` draws the comparator into build/gds/comparator.gds, and
`make layout-picture` renders doc/comparator_layout.png from it. `make crossings`
runs the comparator, coarse_comparator, preamp_noise, dac, dac_coarse and
sampler benches at the four crossing corners, outside CI.

The other targets that run outside CI are listed in the following table.

| Target | Result |
|---|---|
| `make linearity` | model bench at the three corners with 8 mismatch samples, then the model's INL, DNL and a 65536-sample spectrum (build/linearity/summary.txt, doc/model_linearity.png, doc/model_spectrum.png) |
| `make curves` | comparator delay against input at the three corners (doc/comparator_delay.png) |
| `make sampler-static` | sampler with every bottom plate in reset at the three corners |
| `make flow` | the controller's stock OpenROAD flow and its figures, in build/flow |
| `make delays` | the comparator bench at the slow corners for the cmp arrival, a fresh flow run constrained to it, then the delay table wics/delays.toml and everything generated from it |
| `make datasheet` | the generated tables of doc/datasheet.rst (doc/characteristics.rst) and doc/channel_codes.png from the sign-off run in build/signoff/wics |
