# sc16 build

CELLS      := sc16_dpfa_1 sc16_tap_1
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

export PDK_ROOT

.PHONY: all gds lef extract views test unit signoff draw clean

all: gds lef

gds: $(GDS)

lef: $(LEF)

# one Magic run writes GDS, LEF and the DRC report of a cell
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef $(BUILD)/drc/%.rpt: mag/%.mag tech/magic/build_cell.tcl tech/klayout/stdcell_marker.py
	@mkdir -p $(BUILD)/gds $(BUILD)/lef $(BUILD)/drc
	cd mag && CELL=$* BUILD=../$(BUILD) $(MAGIC) ../tech/magic/build_cell.tcl </dev/null >../$(BUILD)/drc/$*.magic.log 2>&1 \
	  || { tail -20 ../$(BUILD)/drc/$*.magic.log; echo "magic failed on $*"; exit 1; }
	$(PYTHON_EXE) tech/klayout/stdcell_marker.py $(BUILD)/gds/$*.gds

extract: gds lef
	signoff extract $(CONFIG) $(CELLS)

# copy rebuilt abstracts over the committed ones
views: lef
	cp $(LEF) lef/

draw:
	cd mag && for script in draw/*.tcl; do \
	  $(MAGIC) $$script </dev/null >/dev/null 2>&1 || { echo "magic failed on $$script"; exit 1; }; \
	done

unit:
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf $(BUILD)
