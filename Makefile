SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/alfbiasref.toml

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists sim test unit signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(dir $@) --tcl 'set top_is_subckt 1' $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

sim: netlists
	signoff sim $(CONFIG) function --corner tt --samples 0 --out build/signoff/sim | grep -E '^function|^row|rror'

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

test: netlists unit signoff

clean:
	rm -rf build

# longer than CI: start-up, trim chain and trim search on 30 mismatch samples, results in doc/long_runs.md
.PHONY: mismatch
mismatch: netlists
	signoff sim long/mismatch.toml startup startup_slow trimres trim --out build/signoff/mismatch

# datasheet curves from the last signoff run
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py build/signoff/alfbiasref
