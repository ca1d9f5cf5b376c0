# Wics

Wics is a 10-bit, 20 MS/s differential successive-approximation ADC channel
for the digitizer of wideband receiver chips, built on IHP SG13G2 with sg13_lv
devices for 1.14 to 1.26 V and -25 to 100 C. The input is sampled on the top
plates of two 520-unit cap_cmim arrays by constant-Vgs bootstrapped NMOS
switches. Eleven decisions follow on a 260 MHz bit clock, with DAC steps of
256, 128, 64, 32, 16, 8, 8, 4, 2 and 1 LSB. The repeated 8-LSB step gives the
first decisions 7.5 LSB of redundancy, so the early steps are strobed before
they settle, and a redundancy adder forms the code. The references are 1.1 V
and 0.1 V from off chip into on-chip decoupling.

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

All figures below come from the run of `.ci/run` (`make test`, which calls
`signoff run signoff/wics.toml`) on a clean clone on 2026-12-21, verdict
SIGNOFF OPEN, on schematic netlists with estimated wire loads. No block is
drawn yet, so no figure is from an extracted layout, and the model rows are
not measured. Limits are the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| conversion fit error, 16 dc levels (LSB) | at most 1.5 | 0.788 | 0.546 | 0.912 | met |
| DAC error at strobe, redundant steps (LSB) | at most 4 | 1.215 | 0.926 | 1.288 | met |
| DAC error at strobe, last four steps (LSB) | at most 0.5 | 0.166 | 0.160 | 0.309 | met |
| comparator delay at 1 mV (ns) | at most 1.2 | 0.571 | 0.910 | 0.407 | met |
| comparator noise, .noise estimate (mV rms) | at most 0.6 | 0.410 | 0.367 | 0.492 | met |
| sampler SFDR, 64 held samples (dB) | at least 64 | 69.61 | 72.35 | 64.11 | met |
| power at 20 MS/s (mW) | at most 1.2 | 0.1902 | | | met |
| SNDR, model (dB) | at least 55 | | | | model not built |
| model against transistors (LSB) | at most 1 | | | | model not built |
| comparator offset, 3 sigma of 30 samples (LSB, stretch) | within 4 | 5.01 | | | missed |
| sampling switch gate stress (V) | at most 1.65 | 1.148 | 1.130 | 1.173 | met |
| bootstrap device stress (V) | at most 1.65 | 1.516 | 1.522 | 1.521 | met |

The channel bench of the same run gives the following figures at each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| LSB (mV) | 1.8774 | 1.8777 | 1.8731 |
| first code (-0.9 V) | 32 | 32 | 32 |
| last code (+0.9 V) | 991 | 991 | 992 |
| power, VDD / VREFP / VREFN (uW) | 123.6 / 61.1 / 5.6 | 102.2 / 66.4 / 6.0 | 152.6 / 56.0 / 5.1 |

The 16 codes at tt are 32, 96, 160, 224, 288, 352, 416, 479, 543, 607, 671,
736, 799, 863, 927 and 991. The whole sign-off took 517 s of wall time on eight
cores (526 s in a second clean-clone run with the same figures). The rows still open, with their reasons, are listed in signoff/pending,
which CI prints.

## 3 Layout of the repository

The sources are arranged as listed in the following table.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level wics.sp |
| rtl/ | conversion controller and its co-simulation wrapper (SystemVerilog) |
| benches/ | ngspice testbenches and their generated stimulus |
| wics/ | Python: gm/ID tables, netlist and stimulus generators, measurements |
| tests/ | pytest tests, with the inputs the project writes in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |

## 4 Use

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3 (make installs NumPy and pytest from
PyPI), and `signoff`, the sign-off command that this project is judged by.
`signoff` judges every row of the specification from the benches. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

The main job, the whole channel at typical conditions printing its 16 codes
and the fit, is run from a fresh clone with

    make channel

and the tests, the pytest suite followed by `signoff run` on every
configuration, with

    make test

`.ci/run` installs what these need and calls `make test`.
