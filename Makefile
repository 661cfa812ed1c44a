# sc16 build

CELLS      := sc16_dpfa_1 sc16_tap_1 sc16_dpdly_1 sc16_dpand2_1 sc16_inv_2
DRAWN      := sc16_dpfa_1 sc16_dpdly_1 sc16_dpand2_1 sc16_inv_2
KIT_CELLS  := sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__and2_1
CORNERS    := tt_025C_1v80 ss_125C_1v80 ff_125C_1v80
MODEL_CORNER := tt_025C_1v80
PDK        ?= sky130A
BUILD      := build
PYTHON_EXE ?= python3
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIG     := signoff/sc16.toml
JOBS       ?= $(shell nproc)

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)
MAG := $(DRAWN:%=$(BUILD)/mag/%.mag)
REFERENCE := $(KIT_CELLS:%=$(BUILD)/extracted/%.spice)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
LIB := $(CORNERS:%=$(BUILD)/lib/sc16__%.lib)
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)
NETWORKS   := mag/draw/adder.tcl
CHAR := char/char.tcl char/cell.tcl char/spice.tcl char/liberty.tcl $(CELLS:%=char/cells/%.tcl)

export PDK_ROOT

.DELETE_ON_ERROR:

.PHONY: all gds lef mag extract reference captable lib verilog datasheet views test unit chain signoff draw clean

# Each corner already runs one ngspice per core, so under -j the corners
# still go one at a time.
.NOTPARALLEL: lib

all: gds lef mag captable reference lib verilog

gds: $(GDS)

lef: $(LEF)

mag: $(MAG)

# generated layouts are redrawn under build/ and compared with the committed ones
$(BUILD)/mag/%.mag: mag/draw/%.tcl $(NETWORKS) tech/magic/draw_cell.tcl tech/magic/draw.tcl tech/magic/place.tcl tech/magic/dualrail.tcl
	@mkdir -p $(BUILD)/mag
	cd mag && CELL=$* OUT=../$(BUILD)/mag $(MAGIC) ../tech/magic/draw_cell.tcl </dev/null >../$(BUILD)/mag/$*.log 2>&1 \
	  || { tail -20 ../$(BUILD)/mag/$*.log; echo "magic failed on draw/$*.tcl"; exit 1; }

# one Magic run writes GDS, LEF and the DRC report of a cell
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef $(BUILD)/drc/%.rpt: mag/%.mag tech/magic/build_cell.tcl tech/klayout/stdcell_marker.py
	@mkdir -p $(BUILD)/gds $(BUILD)/lef $(BUILD)/drc
	cd mag && CELL=$* BUILD=../$(BUILD) $(MAGIC) ../tech/magic/build_cell.tcl </dev/null >../$(BUILD)/drc/$*.magic.log 2>&1 \
	  || { tail -20 ../$(BUILD)/drc/$*.magic.log; echo "magic failed on $*"; exit 1; }
	$(PYTHON_EXE) tech/klayout/stdcell_marker.py $(BUILD)/gds/$*.gds

extract: $(EXTRACTED)

$(BUILD)/extracted/sc16_%.spice: $(BUILD)/gds/sc16_%.gds $(BUILD)/lef/sc16_%.lef
	signoff extract $(CONFIG) sc16_$*

# kit cells that our benches run beside ours, extracted by the same command
reference: $(REFERENCE)

$(BUILD)/extracted/sky130_fd_sc_hd__%.spice:
	signoff extract $(CONFIG) sky130_fd_sc_hd__$*

# net capacitance of the dual-rail cells beside their partner nets
PARTNERED := sc16_dpfa_1 sc16_dpand2_1
CAPTABLE := $(PARTNERED:%=$(BUILD)/captable/%.md)
captable: $(CAPTABLE)

$(BUILD)/captable/%.md: $(BUILD)/extracted/%.spice bench/partners/%.tcl bench/captable.tcl
	tclsh bench/captable.tcl $< bench/partners/$*.tcl $@

# Liberty of every cell at each corner, from the extracted netlists
lib: $(LIB)

CHAR_WORKERS ?= $(JOBS)
$(BUILD)/lib/sc16__%.lib: $(EXTRACTED) $(CHAR) $(CELLS:%=lef/%.lef)
	CHAR_WORKERS=$(CHAR_WORKERS) tclsh char/char.tcl $* $@ $(CELLS)

# Verilog models, their delays from the typical Liberty
verilog: $(VERILOG)

$(VERILOG) &: $(BUILD)/lib/sc16__$(MODEL_CORNER).lib char/verilog.tcl char/liberty_read.tcl char/cell.tcl $(CELLS:%=char/cells/%.tcl)
	tclsh char/verilog.tcl $< char/cells $(BUILD)/verilog

# datasheet from the committed Liberty, a run of fa_1 and the energy figures
# of a sign-off run (ENERGY names its folder, RUN says which run it was)
ENERGY ?= $(BUILD)/signoff/sc16/spec/energy
RUN ?= the sign-off run of commit $(shell git rev-parse --short HEAD)
datasheet: reference
	tclsh char/datasheet.tcl doc/sc16_dpfa_1_datasheet.md $(ENERGY) "$(RUN)"

# copy rebuilt abstracts, models and the capacitance table over the committed ones
views: lef captable lib verilog
	cp $(LEF) lef/
	for cell in $(PARTNERED); do cp $(BUILD)/captable/$$cell.md doc/$${cell}_captable.md; done
	mkdir -p lib verilog
	cp $(LIB) lib/
	cp $(VERILOG) verilog/

# copy redrawn layouts over the committed ones
draw: mag
	cp $(MAG) mag/

# every suite in its own tclsh, one per core
TEST_WORKERS ?= $(JOBS)
unit: reference extract
	tclsh tests/all.tcl -workers $(TEST_WORKERS)

# evaluate-chain bench of sc16_dpdly_1, one ngspice run per core
CHAIN_WORKERS ?= $(JOBS)
chain: extract
	tclsh bench/chain.tcl $(BUILD)/chain $(CHAIN_WORKERS)

# routing probe of the row cells: the block flow on block/probe.v, then its check
BLOCK_LEF ?= lef
BLOCK_THREADS ?= $(JOBS)
probe: $(CELLS:%=lef/%.lef)
	@mkdir -p $(BUILD)/block/probe
	BLOCK_DESIGN=block/probe.tcl BLOCK_LEF=$(BLOCK_LEF) BLOCK_RUN=$(BUILD)/block/probe BLOCK_THREADS=$(BLOCK_THREADS) \
	  openroad -exit -no_init -no_splash block/flow.tcl >$(BUILD)/block/probe/flow.log 2>&1 \
	  || { tail -20 $(BUILD)/block/probe/flow.log; echo "openroad failed on block/probe.tcl"; exit 1; }
	tclsh block/check.tcl $(BUILD)/block/probe/report.txt -flips 'row1 row2'

signoff: all
	signoff run $(CONFIG)

# stages timed one by one into build/stages.txt, which .ci/run prints
test:
	@rm -f $(BUILD)/stages.txt
	@.ci/stage build $(MAKE) -j$(JOBS) all
	@.ci/stage unit $(MAKE) unit
	@.ci/stage benches $(MAKE) chain
	@.ci/stage block $(MAKE) probe
	@.ci/stage signoff $(MAKE) signoff

clean:
	rm -rf $(BUILD)
