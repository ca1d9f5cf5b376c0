# ==============================================================================
# Makefile
# Build, test and sign-off targets of the Wics channel
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: all deps gmid cosim netlists test pytest signoff channel clean

CONFIGS   = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED = circuits/cdac.sp circuits/wics.sp circuits/wics_controller.sp benches/lsb.inc benches/timing.inc \
            benches/dac_stimulus.inc benches/dac_coarse_stimulus.inc benches/channel_stimulus.inc \
            benches/sampler_stimulus.inc benches/sampler_long_stimulus.inc \
            benches/sampler_arrays.inc benches/sampler_static_arrays.inc
SCHEDULE  = wics/schedule.py wics/delays.py wics/delays.toml

all: netlists gmid cosim layout

# ------------------------------------------------------------------------------
# Generated netlists and stimulus
# ------------------------------------------------------------------------------
netlists: $(GENERATED)

circuits/cdac.sp: wics/make_cdac.py
	$(PYTHON) -m wics.make_cdac $@

circuits/wics.sp: wics/make_top.py
	$(PYTHON) -m wics.make_top $@

circuits/wics_controller.sp: wics/make_controller.py wics/delays.py wics/delays.toml
	$(PYTHON) -m wics.make_controller $@

benches/dac_stimulus.inc: wics/dacbench.py $(SCHEDULE) wics/sar.py
	$(PYTHON) -m wics.dacbench $@

benches/dac_coarse_stimulus.inc: wics/dacbench.py $(SCHEDULE) wics/sar.py
	$(PYTHON) -m wics.dacbench $@ dac_coarse

benches/channel_stimulus.inc: wics/channelbench.py $(SCHEDULE)
	$(PYTHON) -m wics.channelbench $@

benches/timing.inc: wics/benchtiming.py wics/delays.py wics/delays.toml
	$(PYTHON) -m wics.benchtiming $@

benches/lsb.inc: wics/sar.py
	$(PYTHON) -m wics.sar $@

benches/sampler_stimulus.inc: wics/samplerbench.py $(SCHEDULE) wics/sar.py
	$(PYTHON) -m wics.samplerbench stimulus $@

benches/sampler_long_stimulus.inc: wics/samplerbench.py $(SCHEDULE) wics/sar.py
	$(PYTHON) -m wics.samplerbench long_stimulus $@

benches/sampler_arrays.inc: wics/samplerbench.py wics/make_top.py
	$(PYTHON) -m wics.samplerbench arrays $@

benches/sampler_static_arrays.inc: wics/samplerbench.py wics/make_top.py
	$(PYTHON) -m wics.samplerbench reset_arrays $@

# ------------------------------------------------------------------------------
# Controller flow and delay table
# ------------------------------------------------------------------------------
.PHONY: flow delays

# the flow bench's figures, from a fresh run in build/flow
flow:
	$(PYTHON) -m wics.flowbench

# renews the delay table: the cmp arrival from the comparator bench at the slow
# corners, then a fresh flow run constrained to it, then what is generated
ARRIVAL_RUNS = build/arrival/spec/comparator
ARRIVAL_FROM = ss_cold and at ss_cold with 1.14 V, 100 C (signoff sim of the comparator bench)

delays: all
	$(SIGNOFF) sim signoff/wics.toml comparator --corner ss_cold -j 2 --out build/arrival
	$(PYTHON) -m wics.flowreport wics/delays.toml --arrival "$(ARRIVAL_FROM)" \
	    $(ARRIVAL_RUNS)/ss_cold/run.log $(ARRIVAL_RUNS)/ss_cold_temp_100_vdd_1.14/run.log
	flow/run.sh
	$(PYTHON) -m wics.flowreport wics/delays.toml
	$(MAKE) netlists

# ------------------------------------------------------------------------------
# Comparator layout
# ------------------------------------------------------------------------------
.PHONY: layout layout-picture

# always redrawn, so a patched script is never hidden by an older GDS
layout:
	$(PYTHON) layout/comparator.py build/gds/comparator.gds

layout-picture: layout
	$(PYTHON) layout/picture.py build/gds/comparator.gds doc/comparator_layout.png

# ------------------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------------------
gmid: build/gmid/nmos_tt_l0.5.csv

build/gmid/nmos_tt_l0.5.csv: wics/gmid.py
	$(PYTHON) -m wics.gmid --out build/gmid

# ------------------------------------------------------------------------------
# Co-simulation library
# ------------------------------------------------------------------------------
NGSPICE   ?= ngspice
COSIM_RTL  = rtl/wics_controller.sv rtl/wics_cosim.sv
COSIM_DIR  = build/cosim

cosim: $(COSIM_DIR)/wics_cosim.so

# vlnggen names the library after the first argument that ends in .v, so the
# wrapper is linked in under that name. The order check guards the node list
# of the subcircuit against a change in how Verilator sorts the two outputs.
$(COSIM_DIR)/wics_cosim.so: $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(CURDIR)/rtl/wics_cosim.sv $(COSIM_DIR)/wics_cosim.v
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module wics_cosim \
	    wics_cosim.v $(CURDIR)/rtl/wics_controller.sv > vlnggen.log 2>&1
	test -f $@ || { tail -20 $(COSIM_DIR)/vlnggen.log; exit 1; }
	grep VL_DATA $(COSIM_DIR)/wics_cosim_obj_dir/outputs.h > $(COSIM_DIR)/outputs.txt
	printf 'VL_DATA(,out_high,20,0)\nVL_DATA(,out_low,29,0)\n' | diff - $(COSIM_DIR)/outputs.txt \
	    || { rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest signoff

# Python packages that the tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest gdstk matplotlib

pytest: deps all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each with its wall time
signoff: all
	@status=0; for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    $(SIGNOFF) run $$config || status=1; \
	    echo "$$config: $$(( $$(date +%s) - start )) s wall"; \
	done; exit $$status

# channel at typical conditions: 16 codes and the fit
channel: deps all
	$(SIGNOFF) sim signoff/wics.toml channel --corner tt

# INL, DNL and a long spectrum of the model at the three corners, outside CI.
# The model bench runs first, with the mismatch samples of its sndr row, and
# the model reads the parameter files that its block runs leave.
.PHONY: linearity
LINEARITY_SIM = build/linearity/sim

linearity: all
	$(SIGNOFF) sim signoff/wics.toml model --corner tt,ss_cold,ff_hot -j 4 --out $(LINEARITY_SIM)
	$(PYTHON) -m wics.linearity --out build/linearity --pictures doc \
	    $$(find $(LINEARITY_SIM) -name params.json | sort)

# whole conversions of the sampler, every bit cycle, at the three corners, outside CI
.PHONY: sampler-long

sampler-long: all
	$(SIGNOFF) sim signoff/wics.toml sampler_long --corner tt,ss_cold,ff_hot -j 3 --out build/sampler_long

# sampler with every bottom plate in reset at the three corners, outside CI
.PHONY: sampler-static

sampler-static: all
	$(SIGNOFF) sim signoff/wics.toml sampler_static --corner tt,ss_cold,ff_hot -j 3 --out build/sampler_static

# comparator delay against input at the three corners, outside CI
.PHONY: curves
CURVE_RUNS = build/curves/spec/comparator_curve

curves: all
	$(SIGNOFF) sim signoff/wics.toml comparator_curve --corner tt,ss_cold,ff_hot -j 3 --out build/curves
	$(PYTHON) -m wics.plots delay doc/comparator_delay.png tt=$(CURVE_RUNS)/tt/run.log \
	    ss_cold=$(CURVE_RUNS)/ss_cold/run.log ff_hot=$(CURVE_RUNS)/ff_hot/run.log

# datasheet tables and the codes plot from the sign-off run in build/signoff/wics
.PHONY: datasheet
DATASHEET_RUN ?= the sign-off run in build/signoff/wics

datasheet:
	$(PYTHON) -m wics.datasheet build/signoff/wics doc/characteristics.rst --run "$(DATASHEET_RUN)"
	$(PYTHON) -m wics.plots codes doc/channel_codes.png build/signoff/wics/spec/channel/tt/post.log

# shortest bench of each block at the crossing corners, outside CI
.PHONY: crossings
CROSSING_BENCHES ?= comparator coarse_comparator preamp_noise dac dac_coarse sampler
CROSSING_JOBS    ?= 4

crossings: all build/crossings/wics_blocks.toml
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_JOBS)

build/crossings/wics_blocks.toml: signoff/wics.toml wics/crossings.py
	mkdir -p $(@D)
	$(PYTHON) -m wics.crossings $@

clean:
	rm -rf build
