PYTHON ?= python3
TARGET ?= 1e6
CORNER ?= typ
SAMPLES ?= 100
JOBS ?= 3
TYP_JOBS ?= 4
SETTLE ?= 512
CROSSINGS := slow_cold_1v32,fast_hot_1v08,fast_wcs,slow_bcs,slow_cold_1v32_bcs,slowfast_cold_1v08
CROSSINGS := $(CROSSINGS),fast_hot_1v08_wcs,slowfast_hot_1v08_wcs,fastslow_hot_1v08_wcs
comma := ,
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install tables rtl core core-png typ corners mc trim tune crossings shape rectify-filter rectify-mc comp model model-params drift \
	layout layout-png dac-steps logic flow datasheet \
	test signoff check dac-check clean

all: typ

install:
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest gdstk

tables:
	$(PYTHON) -m klavo.tables

rtl: build/rtl/klavo_ctrl.vvp build/rtl/klavo_ctrl_settle64.vvp

build/rtl/klavo_ctrl.vvp: rtl/klavo_ctrl.sv benches/ctrl_cosim.v
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s klavo_ctrl_cosim rtl/klavo_ctrl.sv benches/ctrl_cosim.v

# the tune bench in CI: settle pulses of 64 cycles (8 us at 8 MHz), a seventh of the simulated time
build/rtl/klavo_ctrl_settle64.vvp: rtl/klavo_ctrl.sv benches/ctrl_cosim.v
	mkdir -p build/rtl
	iverilog -g2012 -Wall -P klavo_ctrl_cosim.N_SETTLE=64 -o $@ -s klavo_ctrl_cosim rtl/klavo_ctrl.sv benches/ctrl_cosim.v

# the drawn core, its extraction's capacitance against the budget, and our own LU.b and wide-metal check
core: install
	$(PYTHON) layout/klavo_core.py
	signoff extract design/klavo_layout.toml klavo_core --out build/signoff/extract
	$(PYTHON) layout/klavo_core.py --report build/extracted/klavo_core.spice
	$(PYTHON) -m klavo.rules build/layout/klavo_core.gds --cell klavo_core --check

core-png: core
	$(PYTHON) layout/plot_core.py

# the core as above, then the same steps for the DAC, the bias block and the CMFB, whose parallel fingers
# and series resistor segments are merged for the benches
layout: core
	$(PYTHON) layout/klavo_dac.py
	signoff extract design/klavo_layout.toml klavo_dac --out build/signoff/extract-dac
	$(PYTHON) -m klavo.extraction build/extracted/klavo_dac.spice build/extracted/klavo_dac_merged.spice
	$(PYTHON) layout/klavo_dac.py --report build/extracted/klavo_dac.spice
	$(PYTHON) -m klavo.rules build/layout/klavo_dac.gds --cell klavo_dac --check
	$(PYTHON) layout/klavo_bias.py
	signoff extract design/klavo_layout.toml klavo_bias --out build/signoff/extract-bias
	$(PYTHON) -m klavo.extraction build/extracted/klavo_bias.spice build/extracted/klavo_bias_merged.spice
	$(PYTHON) layout/klavo_bias.py --report build/extracted/klavo_bias.spice
	$(PYTHON) -m klavo.rules build/layout/klavo_bias.gds --cell klavo_bias --check
	$(PYTHON) layout/klavo_cmfb.py
	signoff extract design/klavo_layout.toml klavo_cmfb --out build/signoff/extract-cmfb
	$(PYTHON) -m klavo.extraction build/extracted/klavo_cmfb.spice build/extracted/klavo_cmfb_merged.spice
	$(PYTHON) layout/klavo_cmfb.py --report build/extracted/klavo_cmfb.spice
	$(PYTHON) -m klavo.rules build/layout/klavo_cmfb.gds --cell klavo_cmfb --check

# the DAC's current at every code of both bands at typ, from its extractions against its schematic. Magic's
# own netlist takes about twenty times as long as the merged one, so CI runs the merged one alone.
DAC_STEPS ?= merged
DAC_STEPS_NETLIST_schematic := cells/klavo_dac.spice
DAC_STEPS_NETLIST_extracted := build/extracted/klavo_dac.spice
DAC_STEPS_NETLIST_merged := build/extracted/klavo_dac_merged.spice
dac-steps: layout
	@set -e; $(foreach netlist,schematic $(DAC_STEPS),\
	  $(if $(DAC_STEPS_NETLIST_$(netlist)),,$(error dac-steps: no netlist $(netlist))) \
	  mkdir -p build/dac-steps/$(netlist); \
	  cd build/dac-steps/$(netlist); DAC_HEADER=$(CURDIR)/tests/cases/dac_corner_typ.spice \
	    DAC_NETLIST=$(CURDIR)/$(DAC_STEPS_NETLIST_$(netlist)) ngspice -b $(CURDIR)/benches/design/dac_check.spice > run.log 2>&1; \
	  cd $(CURDIR);)
	@set -e; $(foreach netlist,$(DAC_STEPS),echo "== $(netlist) extraction against the schematic"; \
	  $(PYTHON) -m klavo.dac_steps build/dac-steps/schematic/run.log build/dac-steps/$(netlist)/run.log;)

layout-png: layout core-png
	$(PYTHON) layout/plot_core.py --cell klavo_dac
	$(PYTHON) layout/plot_core.py --cell klavo_bias
	$(PYTHON) layout/plot_core.py --cell klavo_cmfb

# ac, thd, noise and idd at typ through signoff sim, TYP_JOBS runs at a time, each in build/typ/BENCH
typ: install rtl layout
	$(PYTHON) -m klavo.typ --jobs $(TYP_JOBS)

# every bench at every corner, as sign-off runs them
corners: rtl layout
	signoff run signoff/klavo.toml

# node DC and the trim search over SAMPLES mismatch samples on the schematic, outside CI
mc:
	status=0; signoff sim design/klavo_mc.toml dc trim --corner $(CORNER) --samples $(SAMPLES) --schematic \
	  -j $(JOBS) --out build/mc/$(CORNER) || status=$$?; \
	$(PYTHON) -m klavo.corners mc build/mc/$(CORNER) && exit $$status

# the trim search to TARGET (Hz) at CORNER, or at several corners with commas between them
trim:
	signoff sim signoff/klavo.toml trim --corner $(CORNER) --at target=$(TARGET) -j $(JOBS) --out build/trim/$(CORNER)

# the tuning loop's search to TARGET (Hz, 8 MHz / target_p) at CORNER, then the filter's cutoff at its pick
tune: rtl layout
	signoff sim signoff/klavo.toml tune --corner $(CORNER) --at target=$(TARGET) --at settle=$(SETTLE) -j $(JOBS) \
	  --out build/tune/$(subst $(comma),_,$(CORNER))_$(TARGET)_$(SETTLE)

# the shortest bench of every block, and Q from the ac bench, at the crossings of the specification's ranges,
# on the schematic, outside CI
crossings:
	status=0; signoff sim design/klavo_crossings.toml dc fg cmfb noise trim ac op --corner $(CROSSINGS) --schematic \
	  -j $(JOBS) --out build/crossings || status=$$?; \
	$(PYTHON) -m klavo.corners crossings build/crossings && exit $$status

# Q and pass-band gain at every eighth code of both bands, at the five corners, for the datasheet
SHAPE_CORNERS := typ,slow_cold,slow_hot,fast_cold,fast_hot
shape: rtl layout
	signoff sim design/klavo_shape.toml shape --corner $(SHAPE_CORNERS) -j $(JOBS) --out build/shape

# the whole filter on the extracted core under 500 mVpp at 100 kHz for 4 ms, at typ and slow_cold, outside CI:
# its cutoff once the gates have settled against the small-signal cutoff at the same code
rectify-filter: layout
	signoff sim design/klavo_rectify.toml rectify_filter --corner typ,slow_cold -j 2 --out build/rectify-filter

# one cell under the rated tone over 20 mismatch samples at fast_cold, its worst corner, outside CI
rectify-mc:
	signoff sim design/klavo_rectify.toml rectify --corner fast_cold --samples 20 -j $(JOBS) --out build/rectify-mc

# the tuning loop's comparator on its schematic at CORNER over SAMPLES mismatch samples, outside CI, and the
# spread of its offset
comp:
	status=0; signoff sim design/klavo_comp.toml comp --corner $(CORNER) --samples $(SAMPLES) -j 2 \
	  --out build/comp/$(subst $(comma),_,$(CORNER)) || status=$$?; \
	$(PYTHON) -m klavo.comp build/comp/$(subst $(comma),_,$(CORNER)) && exit $$status

# the model bench at CORNER (commas for several): block runs, the fitted model against the whole filter
model: layout
	signoff sim signoff/klavo.toml model --corner $(CORNER) -j $(JOBS) --out build/model/$(subst $(comma),_,$(CORNER))

# the model bench at the five corners, MODEL_JOBS at a time, and its fitted parameters into klavo/model_params/
# for python -m klavo.model
MODEL_CORNERS := typ,slow_cold,slow_hot,fast_cold,fast_hot
MODEL_JOBS ?= 5
model-params: layout
	signoff sim signoff/klavo.toml model --corner $(MODEL_CORNERS) -j $(MODEL_JOBS) --out build/model-params
	$(PYTHON) -m klavo.modelbench --collect build/model-params/spec/model --into klavo/model_params

# the model bench at typical devices and supply, -20 and 85 C, for the cutoff's drift after a trim at 27 C
drift: layout
	signoff sim design/klavo_drift.toml model --corner typ_cold,typ_hot -j 2 --out build/drift
	$(PYTHON) -m klavo.modelbench --collect build/drift/spec/model --into build/drift/params
	$(PYTHON) -m klavo.datasheet --drift build/drift/params

# klavo_ctrl's self-checking testbench and reset test in Icarus
logic:
	$(PYTHON) -m klavo.logic --out build/logic

# klavo_ctrl through the stock OpenROAD flow, with slack at the slow and fast corners
flow:
	signoff sim signoff/klavo.toml flow --out build/flow-sim

# the datasheet's plots, from the runs that doc/datasheet.rst names
datasheet: model-params layout-png shape
	signoff sim signoff/klavo.toml thd --corner typ --out build/datasheet/thd
	$(PYTHON) -m klavo.datasheet

test: install
	$(PYTHON) -m pytest -q

# each configuration's wall and CPU time goes to the log after its verdict.
# signoff/klavo.toml runs first, on every core; then the four block
# configurations run side by side, each with a TMPDIR of its own, and their
# logs follow in order once all four have ended.
MAIN_CONFIG := signoff/klavo.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(SIGNOFF_CONFIGS))
signoff: rtl layout
	@TIMEFORMAT="time of $(MAIN_CONFIG): %R s wall, %U s user, %S s system" bash -c "time signoff run $(MAIN_CONFIG)"
	@set -e; rm -rf build/signoff-logs; mkdir -p build/signoff-logs; pids=; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); mkdir -p build/signoff-logs/$$name.tmp; \
	  TMPDIR=$(CURDIR)/build/signoff-logs/$$name.tmp TIMEFORMAT="time of $$config: %R s wall, %U s user, %S s system" \
	    bash -c "time signoff run $$config" > build/signoff-logs/$$name.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/signoff-logs/$$(basename $$config .toml).log; done; \
	exit $$status

check: install test dac-steps signoff

# the DAC's own design deck at three corners and eight mismatch seeds
DAC_CORNERS ?= typ slow_cold fast_hot
DAC_SEEDS ?= 1 2 3 4 5 6 7 8
DAC_NETLIST ?= cells/klavo_dac.spice
dac-check:
	@for corner in $(DAC_CORNERS); do \
	  mkdir -p build/dac/$$corner; \
	  DAC_HEADER=$(CURDIR)/tests/cases/dac_corner_$$corner.spice DAC_NETLIST=$(CURDIR)/$(DAC_NETLIST) \
	    ngspice -b benches/design/dac_check.spice > build/dac/$$corner/run.log 2>&1 || exit 1; \
	  echo "== $$corner"; grep -E '^[a-z_0-9]+ = ' build/dac/$$corner/run.log | grep -v '^itune_code'; \
	done
	@for seed in $(DAC_SEEDS); do \
	  mkdir -p build/dac/seed$$seed; \
	  printf '.include %s\n.option seed=%s\n' $(CURDIR)/tests/cases/dac_corner_typ_mismatch.spice $$seed > build/dac/seed$$seed/header.spice; \
	  DAC_HEADER=$(CURDIR)/build/dac/seed$$seed/header.spice DAC_NETLIST=$(CURDIR)/$(DAC_NETLIST) \
	    ngspice -b benches/design/dac_check.spice > build/dac/seed$$seed/run.log 2>&1 || exit 1; \
	  echo "== typ seed $$seed"; grep -E '^[a-z_0-9]+ = ' build/dac/seed$$seed/run.log | grep -v '^itune_code'; \
	done

clean:
	rm -rf build
