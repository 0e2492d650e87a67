PYTHON ?= python3
TARGET ?= 1e6
CORNER ?= typ
SAMPLES ?= 100
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install tables rtl typ corners mc trim test signoff check dac-check clean

all: typ

install:
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest gdstk

tables:
	$(PYTHON) -m klavo.tables

rtl: build/rtl/klavo_ctrl.vvp

build/rtl/klavo_ctrl.vvp: rtl/klavo_ctrl.sv benches/ctrl_cosim.v
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s klavo_ctrl_cosim rtl/klavo_ctrl.sv benches/ctrl_cosim.v

# the whole filter at typical: cutoff over the code, Q, THD, noise, supply current
typ: install rtl
	$(PYTHON) -m klavo.typ

# every bench at every corner, as sign-off runs them
corners: rtl
	signoff run signoff/klavo.toml

# node DC under mismatch, outside CI
mc:
	$(PYTHON) -m klavo.bench dc --corner $(CORNER) --samples $(SAMPLES)

trim:
	$(PYTHON) -m klavo.trim --target $(TARGET) --corner $(CORNER)

test: install
	$(PYTHON) -m pytest -q

signoff: rtl
	@set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

check: install test signoff

# the DAC's own design deck at three corners and eight mismatch seeds
DAC_CORNERS ?= typ slow_cold fast_hot
DAC_SEEDS ?= 1 2 3 4 5 6 7 8
dac-check:
	@for corner in $(DAC_CORNERS); do \
	  mkdir -p build/dac/$$corner; \
	  DAC_HEADER=$(CURDIR)/tests/cases/dac_corner_$$corner.spice ngspice -b benches/design/dac_check.spice > build/dac/$$corner/run.log 2>&1 || exit 1; \
	  echo "== $$corner"; grep -E '^[a-z_0-9]+ = ' build/dac/$$corner/run.log | grep -v '^itune_code'; \
	done
	@for seed in $(DAC_SEEDS); do \
	  mkdir -p build/dac/seed$$seed; \
	  printf '.include %s\n.option seed=%s\n' $(CURDIR)/tests/cases/dac_corner_typ_mismatch.spice $$seed > build/dac/seed$$seed/header.spice; \
	  DAC_HEADER=$(CURDIR)/build/dac/seed$$seed/header.spice ngspice -b benches/design/dac_check.spice > build/dac/seed$$seed/run.log 2>&1 || exit 1; \
	  echo "== typ seed $$seed"; grep -E '^[a-z_0-9]+ = ' build/dac/seed$$seed/run.log | grep -v '^itune_code'; \
	done

clean:
	rm -rf build
