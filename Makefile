SIGNOFF_CONFIG := signoff/coquad.toml
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/measure

.PHONY: all typical build unit signoff test clean crossings offset-shares

all: typical

# the filter at typical, trimmed, with f0 and Q
typical: build
	signoff sim $(SIGNOFF_CONFIG) trim --corner tt --samples 0 | tr ',' '\n' | grep -E '^ *(code|f0_mhz|q)='

build: build/gen/coquad_dac.spice

build/gen/coquad_dac.spice: cells/gen_dac.py
	mkdir -p build/gen
	$(PYTHON) cells/gen_dac.py -o $@

unit:
	$(PYTHON) -m unittest discover -s tests -v

# every configuration in signoff/, the drawn first integrator included
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build layout
	status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff

# coquad_int1 is drawn in an empty folder because a stale device cell there would shadow its generator
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plot mim-unit

layout: build/layout/coquad_int1.gds

build/layout/coquad_int1.gds: layout/coquad_int1.tcl cells/coquad_int1.spice cells/coquad_fdccii.spice
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/coquad_int1.tcl </dev/null >magic.log
	test -s $@

layout-plot: doc/coquad_int1_layout.png

doc/coquad_int1_layout.png: build/layout/coquad_int1.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# shortest benches of every block at the crossings of the operating range, run by hand
CROSSINGS := ff_hot_low_vdd ff_hot_high_vdd ss_cold_low_rc ff_cold_high_rc tt_hot_high_rc
CROSSING_BENCHES := powerup stability trim

crossings: build layout
	mkdir -p build/crossings
	status=0; for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/coquad_crossings.toml $$bench --corner $$corner --samples 0 \
	      > build/crossings/$$bench.$$corner.txt 2>&1 || status=1; \
	    grep -E '^row' build/crossings/$$bench.$$corner.txt; \
	  done; \
	done; exit $$status

# offset of each device group at tt, by threshold shifts one device at a time
offset-shares: build
	$(PYTHON) tools/offset_shares.py --jobs 3 --work build/offset_shares --rst doc/offset_shares.rst

# model sweep, trim logic and its flow, datasheet plots
include model/model.mk rtl/logic.mk doc/plots/plots.mk

clean:
	rm -rf build

# one c1 unit extracted alone, for the capacitance that Magic adds between its plates
mim-unit:
	rm -rf build/mim_unit
	mkdir -p build/mim_unit
	cd build/mim_unit && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mim_unit.tcl </dev/null >magic.log
	grep -E '^(X|C)' build/mim_unit/mim_unit.spice
