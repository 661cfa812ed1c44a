# sc16 build

CELLS      := sc16_dpfa_1 sc16_tap_1
DRAWN      := sc16_dpfa_1
KIT_CELLS  := sky130_fd_sc_hd__fa_1
PDK        ?= sky130A
BUILD      := build
PYTHON_EXE ?= python3
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIG     := signoff/sc16.toml

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)
MAG := $(DRAWN:%=$(BUILD)/mag/%.mag)
REFERENCE := $(KIT_CELLS:%=$(BUILD)/extracted/%.spice)

export PDK_ROOT

.DELETE_ON_ERROR:

.PHONY: all gds lef mag extract reference captable views test unit signoff draw clean

all: gds lef mag captable reference

gds: $(GDS)

lef: $(LEF)

mag: $(MAG)

# generated layouts are redrawn under build/ and compared with the committed ones
$(BUILD)/mag/%.mag: mag/draw/%.tcl tech/magic/draw_cell.tcl tech/magic/draw.tcl tech/magic/place.tcl
	@mkdir -p $(BUILD)/mag
	cd mag && CELL=$* OUT=../$(BUILD)/mag $(MAGIC) ../tech/magic/draw_cell.tcl </dev/null >../$(BUILD)/mag/$*.log 2>&1 \
	  || { tail -20 ../$(BUILD)/mag/$*.log; echo "magic failed on draw/$*.tcl"; exit 1; }

# one Magic run writes GDS, LEF and the DRC report of a cell
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef $(BUILD)/drc/%.rpt: mag/%.mag tech/magic/build_cell.tcl tech/klayout/stdcell_marker.py
	@mkdir -p $(BUILD)/gds $(BUILD)/lef $(BUILD)/drc
	cd mag && CELL=$* BUILD=../$(BUILD) $(MAGIC) ../tech/magic/build_cell.tcl </dev/null >../$(BUILD)/drc/$*.magic.log 2>&1 \
	  || { tail -20 ../$(BUILD)/drc/$*.magic.log; echo "magic failed on $*"; exit 1; }
	$(PYTHON_EXE) tech/klayout/stdcell_marker.py $(BUILD)/gds/$*.gds

extract: gds lef
	signoff extract $(CONFIG) $(CELLS)

# kit cells that our benches run beside ours, extracted by the same command
reference: $(REFERENCE)

$(BUILD)/extracted/sky130_fd_sc_hd__%.spice:
	signoff extract $(CONFIG) sky130_fd_sc_hd__$*

# net capacitance of sc16_dpfa_1 beside its partner nets
captable: extract
	tclsh bench/captable.tcl $(BUILD)/extracted/sc16_dpfa_1.spice bench/partners/sc16_dpfa_1.tcl $(BUILD)/captable/sc16_dpfa_1.md

# copy rebuilt abstracts and the capacitance table over the committed ones
views: lef captable
	cp $(LEF) lef/
	cp $(BUILD)/captable/sc16_dpfa_1.md doc/sc16_dpfa_1_captable.md

# copy redrawn layouts over the committed ones
draw: mag
	cp $(MAG) mag/

unit: reference
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf $(BUILD)
