# Reeva column amplifier

SHELL := /bin/bash
CONFIG := signoff/reeva.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PROCESSES := tt ss ff
CORNER ?= tt
TEMP ?=
SEED ?= 1
JOBS ?= $(shell nproc)

# Run folders of make layout and make pex, apart from those of make test
LAYOUT_DIR ?= build/layout-check
PEX_DIR ?= build/pex

CELLS := ota boost_n boost_p cmfb clkgen trim_dac latch lvlshift tgate bias capbank
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/reeva_ctrl_cosim.so
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS := $(LAYOUTS:%=build/layout/%.gds)

.PHONY: all netlists cosim gds typ cal corners mc test meas-test signoff layout pex model cal-yield clean check-args logic reset-test flow

all: netlists cosim gds

# SCHEMATICS
netlists: $(NETLISTS)

build/xschem/%.spice: design/%.sch design/*.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd design && xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $*.sch >/dev/null
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }

# The ota's netlist holds its boosters' subcircuits.
build/xschem/ota.spice: design/boost_n.sch design/boost_p.sch

# LAYOUT
# Each drawn cell is a Magic Tcl script in layout/ that places the kit's generators
# with the shared primitives of layout/common/shapes.tcl; Magic runs it in batch and
# writes the GDS named in OUT.
gds: $(GDS)

build/layout/%.gds: layout/%.tcl layout/common/shapes.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.tmp.gds
	OUT=build/layout/$*.tmp.gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	@grep -q '^WROTE' build/layout/$*.log && test -s build/layout/$*.tmp.gds || { echo "error: Magic wrote no GDS, see build/layout/$*.log"; exit 1; }
	mv build/layout/$*.tmp.gds $@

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

# LOGIC SIGN-OFF
# The sequencer alone: its bench around a behavioural column and its reset test in
# Icarus, and the stock ORFS flow at the kit's slow and fast corners.
LOGIC_DIR ?= build/logic
IVERILOG := iverilog -g2012 -Wall -Wno-timescale

logic:
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -o $(LOGIC_DIR)/logic_tb.vvp rtl/reeva_ctrl.sv tb/logic_tb.sv
	vvp -n $(LOGIC_DIR)/logic_tb.vvp

reset-test:
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -o $(LOGIC_DIR)/reset_tb.vvp rtl/reeva_ctrl.sv tb/reset_tb.sv
	vvp -n $(LOGIC_DIR)/reset_tb.vvp

flow:
	flow/run.sh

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
	signoff sim $(CONFIG) readout cal trim gain stab settle noise power startup transfer --corner $(shell echo $(CORNERS) | tr ' ' ',') --samples 0 -j $(JOBS)

mc: all
	signoff sim $(CONFIG) cal --corner tt --samples 30 -j $(JOBS)

meas-test:
	python3 tests/cases/make_cases.py tests/cases
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/ota.toml -j $(JOBS)
	signoff run signoff/capbank.toml -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

test: meas-test signoff

# DRC and LVS of the drawn cells, then their extraction (capacitance only) and the
# benches that use the ota, on the extraction. The extraction is flat, so meas/stab.py
# breaks the boost loops at the cascode gates rather than at booster instances. The
# capacitor array has a configuration of its own.
layout: netlists gds
	signoff run signoff/ota.toml --only drc,lvs -j $(JOBS) --out $(LAYOUT_DIR)/ota; rc=$$?; python3 layout/report.py $(LAYOUT_DIR)/ota; \
	signoff run signoff/capbank.toml --only drc,lvs -j $(JOBS) --out $(LAYOUT_DIR)/capbank || rc=1; python3 layout/report.py $(LAYOUT_DIR)/capbank; exit $$rc

pex: check-args all
	signoff extract signoff/ota.toml $(filter-out capbank,$(LAYOUTS)) --out $(PEX_DIR)/ota
	signoff extract signoff/capbank.toml capbank --out $(PEX_DIR)/capbank
	signoff sim $(CONFIG) gain settle trim noise stab --corner $(SIM_CORNER) $(if $(SIM_TEMP),--at temp=$(SIM_TEMP)) --samples 0 -j $(JOBS) --out $(PEX_DIR)/reeva

# MODEL
# The model bench simulates the stage at CORNER and prints the model's figures
# beside the transistors'; cal-yield reruns it and prints the 2000 modelled
# calibrations drawn from SEED.
MODEL_OUT = build/model/$(CORNER)$(if $(TEMP),_$(TEMP)C)

model: check-args all
	rm -rf $(MODEL_OUT)
	signoff sim $(CONFIG) model --corner $(SIM_CORNER) $(if $(SIM_TEMP),--at temp=$(SIM_TEMP)) --samples 0 -j 1 --out $(MODEL_OUT); rc=$$?; \
	python3 model/report.py gain $(MODEL_OUT) && exit $$rc

cal-yield: check-args all
	rm -rf $(MODEL_OUT)
	MODEL_SEED=$(SEED) signoff sim $(CONFIG) model --corner $(SIM_CORNER) $(if $(SIM_TEMP),--at temp=$(SIM_TEMP)) --samples 0 -j 1 --out $(MODEL_OUT) >/dev/null; rc=$$?; \
	python3 model/report.py yield $(MODEL_OUT) && exit $$rc

clean:
	rm -rf build
