# stitia build and tests

SHELL      := /bin/bash
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl layout test signoff tia clean
all: netlists rtl layout

netlists: $(NETLISTS)

# One xschem run at a time (runs started together can cut a netlist short).
# An empty HOME needs its .xschem folder first.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "netlist of $* is missing or has no .subckt"; rm -f $@; exit 1; }

build/rtl/stitia_cal.vvp: rtl/stitia_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Each block is drawn in its own work folder, build/layout/CELL, where Magic writes the kit
# devices' cells; the GDS and LEF land in build/layout. Start from an empty folder, because Magic
# loads a cell's old .mag from there and the script would draw over it.
BLOCKS     := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
layout: $(addprefix build/layout/,$(addsuffix .gds,$(BLOCKS)))

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$* $@ build/layout/$*.lef
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ && test -s build/layout/$*.lef || { echo "layout: no GDS or LEF for $* (build/layout/$*/magic.log)"; exit 1; }

rtl: $(if $(wildcard rtl/stitia_cal.sv),build/rtl/stitia_cal.vvp)

test: netlists rtl
	tclsh tests/run.tcl

signoff: netlists rtl layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

tia: netlists rtl
	signoff sim signoff/stitia.toml cal --corner tt

# Recorded runs outside CI
.PHONY: crossings stb-low-bias blocker-recovery
crossings: netlists rtl layout
	tclsh benches/crossings.tcl

stb-low-bias: netlists rtl layout
	tclsh benches/stb_low_bias.tcl

blocker-recovery: netlists rtl layout
	tclsh benches/blocker_recovery.tcl

# Verilog-A model, and IM3 against offset on it at each corner (doc/model_sweeps.md)
.PHONY: model model-sweeps
model: build/model/stitia_model.osdi

build/model/stitia_model.osdi: model/stitia_model.va
	@mkdir -p build/model
	openvaf $< -o $@

model-sweeps: netlists rtl layout model
	tclsh model/model_sweeps.tcl

# Calibration logic
.PHONY: logic flow flow-picture
logic:
	signoff sim signoff/stitia.toml logic --corner tt

flow:
	signoff sim signoff/stitia.toml flow --corner tt

# Route the block again into build/flow, then draw it for the datasheet
flow-picture:
	tclsh benches/flow.tcl
	$(PYTHON_EXE) figures/picture.py doc/figures/stitia_cal_layout.png 640 640 build/flow/results/sky130hd/stitia_cal/base/6_final.gds

# Datasheet curves (doc/figures), each from its own signoff sim, and the layout pictures
.PHONY: datasheet pictures
datasheet: netlists rtl layout pictures
	tclsh figures/datasheet_figures.tcl

pictures: layout
	$(PYTHON_EXE) figures/picture.py doc/figures/ota_layout.png 560 900 build/layout/ota.gds
	$(PYTHON_EXE) figures/picture.py doc/figures/blocks_layout.png 960 560 \
	  $(addprefix build/layout/,ota.gds cmfb_dda.gds bias.gds offset_dac.gds offset_comp.gds)

clean:
	rm -rf build

# Mode changes both ways after calibration, at tt, slow and fast (doc/mode_change.md)
.PHONY: mode-change
mode-change: netlists rtl layout
	tclsh benches/mode_change.tcl

# Narrow testbenches on stitia and through the mode switches at tt (doc/narrow_switches.md)
.PHONY: narrow-switches
narrow-switches: netlists rtl layout
	tclsh benches/narrow_switches.tcl

# The whole TIA in wide mode at typical
.PHONY: tia-wide
tia-wide: netlists rtl
	signoff sim signoff/stitia.toml cal_wide --corner tt

# IM3 against the tone level in both modes, at tt (doc/blocker_headroom.md)
.PHONY: blocker-headroom
blocker-headroom: netlists rtl layout
	tclsh benches/blocker_headroom.tcl
