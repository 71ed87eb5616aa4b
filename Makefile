# Reeva column amplifier

SHELL := /bin/bash
CONFIG := signoff/reeva.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PROCESSES := tt ss ff
CORNER ?= tt
TEMP ?=
SEED ?= 1
JOBS ?= $(shell nproc)

CELLS := ota boost_n boost_p cmfb clkgen trim_dac latch lvlshift tgate bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/reeva_ctrl_cosim.so
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlists cosim typ cal corners mc test meas-test signoff layout pex model cal-yield clean check-args

all: netlists cosim

# SCHEMATICS
netlists: $(NETLISTS)

build/xschem/%.spice: design/%.sch design/*.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd design && xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $*.sch >/dev/null
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }

# LOGIC
cosim: $(COSIM)

$(COSIM): rtl/reeva_ctrl.sv rtl/reeva_ctrl_cosim.sv
	@command -v verilator >/dev/null || { echo "error: verilator is not on PATH"; exit 1; }
	rm -rf build/cosim && mkdir -p build/cosim
	@# vlnggen names its library after the first file that ends in .v
	ln -s $(CURDIR)/rtl/reeva_ctrl_cosim.sv build/cosim/reeva_ctrl_cosim.v
	cd build/cosim && ngspice vlnggen reeva_ctrl_cosim.v $(CURDIR)/rtl/reeva_ctrl.sv >vlnggen.log 2>&1
	@test -s build/cosim/reeva_ctrl_cosim.so || { echo "error: vlnggen built no library, see build/cosim/vlnggen.log"; exit 1; }
	cp build/cosim/reeva_ctrl_cosim.so $@

# SIMULATION
# CORNER takes a corner or a process. A process runs at its corners' supply
# (ss at 3.0 V, ff at 3.6 V, with their passives) and at TEMP, by default 27 C.
SIM_CORNER := $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_cold,$(CORNER)))
SIM_TEMP := $(if $(TEMP),$(TEMP),$(if $(filter ss ff,$(CORNER)),27))

check-args:
	@case " $(CORNERS) $(PROCESSES) " in *" $(CORNER) "*) ;; *) echo "error: unknown CORNER '$(CORNER)'; use a corner ($(CORNERS)) or a process ($(PROCESSES))"; exit 2;; esac
	@[[ "$(SEED)" =~ ^[0-9]+$$ ]] || { echo "error: SEED must be a whole number, not '$(SEED)'"; exit 2; }
	@[[ -z "$(TEMP)" || "$(TEMP)" =~ ^-?[0-9]+(\.[0-9]+)?$$ ]] || { echo "error: TEMP must be a number in C, not '$(TEMP)'"; exit 2; }

typ: all
	signoff sim $(CONFIG) readout --corner tt -j $(JOBS)

# signoff sim takes --samples 0 (no mismatch) or 2 and more, so a mismatch
# calibration runs two samples, the first drawn from SEED.
cal: check-args all
	@echo "note: signoff sim runs mismatch samples two or more at a time: two calibrations, drawn from seed $(SEED)"
	signoff sim $(CONFIG) cal --corner $(SIM_CORNER) --samples 2 --seed $(SEED) $(if $(SIM_TEMP),--at temp=$(SIM_TEMP)) -j $(JOBS)

corners: all
	signoff sim $(CONFIG) readout cal trim gain stab settle noise power startup --corner $(shell echo $(CORNERS) | tr ' ' ',') --samples 0 -j $(JOBS)

mc: all
	signoff sim $(CONFIG) cal --corner tt --samples 30 -j $(JOBS)

meas-test:
	python3 tests/cases/make_cases.py tests/cases
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

test: meas-test signoff

# NOT BUILT YET
layout pex:
	@echo "error: the drawn OTA core (Magic layout, DRC, LVS, extraction) is not built yet"; exit 1

model cal-yield:
	@echo "error: the Python model and the modelled calibration yield are not built yet"; exit 1

clean:
	rm -rf build
