SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/alfbiasref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists layout layout_png sim test unit signoff clean flow

all: netlists layout

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(dir $@) --tcl 'set top_is_subckt 1' $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

layout: build/layout/alfbiasref_core.gds

build/layout/alfbiasref_core.gds: layout/alfbiasref_core.tcl
	rm -rf $(dir $@)
	@mkdir -p $(dir $@)
	cd $(dir $@) && $(MAGIC) $(CURDIR)/$< </dev/null > magic.log 2>&1
	@! grep -B2 -A2 '^Error' $(dir $@)magic.log || { echo "magic failed on $<"; exit 1; }
	@test -s $@ || { echo "no layout from $<"; exit 1; }

# picture of the drawn core for the docs; committed, so run it after a layout change
layout_png: doc/alfbiasref_core_layout.png

doc/alfbiasref_core_layout.png: build/layout/alfbiasref_core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@ 1600 $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

sim: netlists layout
	signoff sim $(CONFIG) function --corner tt --samples 0 --out build/signoff/sim | grep -E '^function|^row|rror'

unit:
	$(PYTHON) -m pytest -q tests

# trim decoder through the stock OpenROAD flow, started afresh in build/flow
flow:
	PDK_ROOT=$(PDK_ROOT) flow/run.sh build/flow

# every configuration runs, and any failure fails the target
signoff: netlists layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: netlists layout unit modelcheck equiv signoff

clean:
	rm -rf build

# the decoder netlist that the circuit benches simulate, and the flow's routed netlist, proven equal to the RTL
ROUTED := build/flow/results/sky130hd/alfbiasref_trim_dec/base/6_final.v

$(ROUTED): rtl/alfbiasref_trim_dec.sv flow/config.mk flow/alfbiasref_trim_dec.sdc flow/run.sh
	PDK_ROOT=$(PDK_ROOT) flow/run.sh build/flow
	@test -s $@ || { echo "no routed netlist from the flow"; exit 1; }

.PHONY: equiv
equiv: $(ROUTED)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) tb/trim_dec_equiv.py netlist/alfbiasref_trim_dec.spice rtl/alfbiasref_trim_dec.sv build/equiv $(ROUTED)

# longer than CI: start-up, trim chain, trim search, amplifier offset and power-down on mismatch samples, results in doc/long_runs.md
.PHONY: mismatch
mismatch: netlists layout
	signoff sim long/mismatch.toml startup startup_slow trimres trim erramp powerdown -j 4 --out build/signoff/mismatch

# datasheet curves from the last signoff run
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py build/signoff/alfbiasref

# ngspice's model parameter check, which signoff's own runs switch off, at every corner and crossing
.PHONY: modelcheck
modelcheck: netlists layout
	signoff sim long/modelcheck.toml modelcheck --samples 0 -j 2 --out build/signoff/modelcheck

# each block's shortest bench once at the four crossing corners, outside CI
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives

.PHONY: crossings
crossings: netlists layout
	@mkdir -p build/signoff
	{ git log -1 --format='commit %H'; signoff sim long/crossings.toml function startup startup_slow stb psr supplystep aggressor erramp trimres dtmos \
	  --corner $(CROSSINGS) --samples 0 -j 2 --out build/signoff/crossings 2>&1; } | tee build/signoff/crossings.log
