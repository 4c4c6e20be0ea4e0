SIGNOFF_CONFIG := signoff/coquad.toml
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/measure

.PHONY: all typical build unit signoff test clean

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

signoff: build
	signoff run $(SIGNOFF_CONFIG)

test: unit signoff

clean:
	rm -rf build
