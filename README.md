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

RESULTS_TABLE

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

The project needs the tools of a `chip` machine: ngspice 45 with d_cosim,
Verilator, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with NumPy and pytest, and `signoff`, the sign-off command of this workplace.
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
