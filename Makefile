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

test: netlists unit signoff modelcheck

clean:
	rm -rf build

# longer than CI: start-up and trim chain on 30 mismatch samples, results in doc/long_runs.md
.PHONY: mismatch
mismatch: netlists
	signoff sim long/mismatch.toml startup startup_slow trimres --out build/signoff/mismatch

# datasheet curves from the last signoff run
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py build/signoff/alfbiasref

# ngspice's model parameter check, which signoff's own runs switch off, at every corner and crossing
.PHONY: modelcheck
modelcheck: netlists
	signoff sim long/modelcheck.toml modelcheck --samples 0 -j 2 --out build/signoff/modelcheck

# each block's shortest bench once at the four crossing corners, outside CI
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives

.PHONY: crossings
crossings: netlists
	@mkdir -p build/signoff
	{ git log -1 --format='commit %H'; signoff sim long/crossings.toml function startup startup_slow stb psr erramp trimres dtmos \
	  --corner $(CROSSINGS) --samples 0 -j 2 --out build/signoff/crossings 2>&1; } | tee build/signoff/crossings.log
