# peak-damper build. Every view is made in build/, which sign-off judges, and
# `make views` copies the ones that we commit into views/ and doc/.

PYTHON ?= python3
JOBS ?= $(shell nproc)
SIGNOFF_CONFIG := signoff/peak_damper.toml

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

ROW_CELLS := pe_sfdly_1 pe_psf_4
RING_CELLS := pe_iopad_ws
CELLS := $(ROW_CELLS) $(RING_CELLS)
CORNERS := typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C
TYPICAL := typ_1p20V_3p30V_25C

pins_pe_sfdly_1 := A:INPUT,Y:OUTPUT
pins_pe_psf_4 := A:INPUT,S0:INPUT,S1:INPUT,Y:OUTPUT
pins_pe_iopad_ws := A:INPUT,VBN:INPUT,VBP:INPUT,PAD:OUTPUT
class_pe_iopad_ws := OUTPUT

# Pad delays in the Verilog views are taken at the pad bench's load, in pF
PAD_VIEW_LOAD := 5

CDL := $(CELLS:%=build/cdl/%.cdl)
CELL_SPICE := $(CELLS:%=build/spice/cells/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
ROW_LEF := $(ROW_CELLS:%=build/lef/%.lef)
RING_LEF := $(RING_CELLS:%=build/lef/%.lef)
LEF := $(ROW_LEF) $(RING_LEF)
ROW_EXTRACTED := $(ROW_CELLS:%=build/extracted/%.spice)
RING_EXTRACTED := $(RING_CELLS:%=build/extracted/%.spice)
EXTRACTED := $(ROW_EXTRACTED) $(RING_EXTRACTED)
ROW_LIBS := $(CORNERS:%=build/lib/peak_damper_rows_%.lib)
RING_LIBS := $(CORNERS:%=build/lib/peak_damper_ring_%.lib)
LIBS := $(ROW_LIBS) $(RING_LIBS)
VERILOG := $(CELLS:%=build/verilog/%.v)
DATASHEETS := $(CELLS:%=build/datasheets/%.md)

BLOCK := build/pe_port4
ROUTED := $(BLOCK)/results/ihp-sg13g2/pe_port4/base/6_final.odb
BLOCK_SOURCES := $(wildcard flow/pe_port4/*)
ROUTED_NETLIST := $(BLOCK)/results/ihp-sg13g2/pe_port4/base/6_final.v

.PHONY: all cdl gds lef extract lib verilog datasheets area block monitor block-checks ring chain kit-filter views test misses clean
.DELETE_ON_ERROR:

all: cdl gds lef extract lib verilog datasheets area block

cdl: $(CDL) build/cdl/peak_damper.cdl build/spice/peak_damper.spice build/xschem/peak_damper_sizes.tcl
gds: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)
lib: $(LIBS)
verilog: $(VERILOG)
datasheets: $(DATASHEETS)
area: build/area.md
block: $(ROUTED)

build/cdl/%.cdl: xschem/%.sch xschem/%.sym xschem/xschemrc xschem/pe_sfdly_1.sym peak_damper/sizes.py peak_damper/netlist.py
	$(PYTHON) -m peak_damper.netlist $* --out build/cdl

build/cdl/peak_damper.cdl: $(CDL) peak_damper/netlist.py peak_damper/sizes.py
	$(PYTHON) -m peak_damper.netlist --library $(CDL) --out $@

# Simulation netlists, one per cell, merged into the library's
$(CELL_SPICE): build/spice/cells/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc xschem/pe_sfdly_1.sym peak_damper/sizes.py peak_damper/netlist.py
	$(PYTHON) -m peak_damper.netlist $* --mode spice --out build/spice/cells

build/spice/peak_damper.spice: $(CELL_SPICE) peak_damper/netlist.py peak_damper/sizes.py
	$(PYTHON) -m peak_damper.netlist --library $(CELL_SPICE) --out $@

# The size array that our symbols read in a user's schematic
build/xschem/peak_damper_sizes.tcl: peak_damper/sizes.py
	$(PYTHON) -m peak_damper.sizes $@

$(ROW_CELLS:%=build/gds/%.gds): build/gds/%.gds: layout/%.py layout/cells.py layout/stage.py layout/row_template.py peak_damper/sizes.py
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -rd out=$@ -r layout/$*.py

$(RING_CELLS:%=build/gds/%.gds): build/gds/%.gds: layout/%.py layout/pads.py layout/cells.py layout/pad_template.py peak_damper/sizes.py
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -rd out=$@ -r layout/$*.py

$(ROW_LEF): build/lef/%.lef: build/gds/%.gds peak_damper/lef.py peak_damper/kit.py peak_damper/paths.py
	$(PYTHON) -m peak_damper.lef --gds $< --cell $* --pins $(pins_$*) --out $@

$(RING_LEF): build/lef/%.lef: build/gds/%.gds peak_damper/pad_lef.py peak_damper/lef.py peak_damper/kit.py peak_damper/paths.py
	$(PYTHON) -m peak_damper.pad_lef --gds $< --cell $* --pins $(pins_$*) --class $(class_$*) --out $@

build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl $(SIGNOFF_CONFIG)
	signoff extract $(SIGNOFF_CONFIG) $*

$(ROW_LIBS) &: $(ROW_EXTRACTED) $(ROW_LEF) peak_damper/cells.py peak_damper/characterize.py
	$(PYTHON) -m peak_damper.characterize $(foreach cell,$(ROW_CELLS),--cell $(cell) --netlist build/extracted/$(cell).spice) --out build/lib --jobs $(JOBS)

$(RING_LIBS) &: $(RING_EXTRACTED) $(RING_LEF) peak_damper/cells.py peak_damper/characterize.py
	$(PYTHON) -m peak_damper.characterize $(foreach cell,$(RING_CELLS),--cell $(cell) --netlist build/extracted/$(cell).spice) --out build/lib --jobs $(JOBS)

$(ROW_CELLS:%=build/verilog/%.v): build/verilog/%.v: build/lib/peak_damper_rows_$(TYPICAL).lib peak_damper/verilog.py peak_damper/liberty.py peak_damper/paths.py \
		peak_damper/cells.py
	$(PYTHON) -m peak_damper.verilog --lib $< --cell $* --out $@

$(RING_CELLS:%=build/verilog/%.v): build/verilog/%.v: build/lib/peak_damper_ring_$(TYPICAL).lib peak_damper/verilog.py peak_damper/liberty.py peak_damper/paths.py \
		peak_damper/cells.py
	$(PYTHON) -m peak_damper.verilog --lib $< --cell $* --load $(PAD_VIEW_LOAD) --out $@

build/datasheets/%.md: $(LIBS) build/lef/%.lef build/verilog/%.v peak_damper/datasheet.py peak_damper/liberty.py peak_damper/sizes.py peak_damper/cells.py \
		peak_damper/kit.py peak_damper/verilog.py peak_damper/characterize.py peak_damper/paths.py signoff/peak_damper.limits.toml
	$(PYTHON) -m peak_damper.datasheet --cell $* --lib-dir build/lib --lef-dir build/lef --verilog-dir build/verilog --out $@

build/area.md: $(LEF) peak_damper/area.py peak_damper/lef.py peak_damper/kit.py signoff/peak_damper.limits.toml
	$(PYTHON) -m peak_damper.area $(CELLS) --lef-dir build/lef --table $@

# Delay monitor of the routed port block
monitor: build/pe_port4/monitor.txt

build/pe_port4/monitor.txt: $(ROUTED_NETLIST) build/lib/peak_damper_rows_$(TYPICAL).lib $(VERILOG) \
		peak_damper/monitor.py peak_damper/verilog.py peak_damper/liberty.py peak_damper/kit.py peak_damper/paths.py
	$(PYTHON) -m peak_damper.monitor --netlist $< --lib build/lib/peak_damper_rows_$(TYPICAL).lib \
		--verilog-view build/verilog/pe_sfdly_1.v $(foreach view,$(filter-out build/verilog/pe_sfdly_1.v,$(VERILOG)),--other-view $(view)) \
		--report $@

# Antennas and timing of the routed port block at every corner
block-checks: $(ROUTED) $(ROUTED_NETLIST) $(ROW_LIBS)
	$(PYTHON) -m peak_damper.block_checks --report $(BLOCK)/checks/report.txt

# Delay monitor ring in ngspice from extracted cells, against the Liberty
RING_KIT_CELLS := sg13g2_nand2_1 sg13g2_dfrbp_1

ring: build/ring/report.txt

build/ring/report.txt: build/extracted/pe_sfdly_1.spice $(RING_KIT_CELLS:%=build/extracted/%.spice) $(ROW_LIBS) \
		peak_damper/ring.py peak_damper/characterize.py peak_damper/liberty.py peak_damper/kit.py signoff/peak_damper.limits.toml
	$(PYTHON) -m peak_damper.ring --out $@

# Each row cell between two sg13g2_buf_1, in OpenSTA from the Liberty and in
# ngspice from the extracted cells, at both corners
chain: build/chain/report.txt

build/chain/report.txt: $(ROW_EXTRACTED) build/extracted/sg13g2_buf_1.spice $(ROW_LIBS) peak_damper/chain.py \
		peak_damper/characterize.py peak_damper/block_checks.py peak_damper/liberty.py peak_damper/ring.py \
		peak_damper/kit.py peak_damper/cells.py signoff/peak_damper.limits.toml
	$(PYTHON) -m peak_damper.chain --report $@
	cat $@

# The spike filter built from kit cells, through the filter_spikes bench, for comparison
KIT_FILTER_CELLS := sg13g2_dlygate4sd3_1 sg13g2_mux4_1 sg13g2_and2_1

kit-filter: $(CORNERS:%=build/filter_spikes/kit_psf_4_%.txt)

build/filter_spikes/kit_psf_4_%.txt: $(KIT_FILTER_CELLS:%=build/extracted/%.spice) benches/kit_psf_4.spice \
		benches/filter_spikes.py peak_damper/spikes.py peak_damper/characterize.py peak_damper/sizes.py
	@mkdir -p $(@D)
	$(PYTHON) benches/filter_spikes.py --cell kit_psf_4 --corner $* $(KIT_FILTER_CELLS:%=--netlist build/extracted/%.spice) \
		--netlist benches/kit_psf_4.spice > $@.part && mv $@.part $@
	cat $@

# Kit cells have no layout of ours, so sign-off extracts them from the kit's GDS.
build/extracted/sg13g2_%.spice: $(SIGNOFF_CONFIG)
	signoff extract $(SIGNOFF_CONFIG) sg13g2_$*

# The flow starts afresh whenever a cell view or the configuration changes,
# because its own rules do not see our files. It runs without our make's
# flags: under -j its Makefile finds no rule for 2_1_floorplan.sdc.
$(ROUTED): $(BLOCK_SOURCES) $(ROW_LEF) $(ROW_CELLS:%=build/gds/%.gds) $(ROW_LIBS)
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	MAKEFLAGS= $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/pe_port4/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$(JOBS) > $(BLOCK)/flow.log 2>&1 \
		|| { tail -n 40 $(BLOCK)/flow.log; exit 1; }
	tac $(BLOCK)/flow.log | sed '/^Log  *Elapsed/q' | tac

$(ROUTED_NETLIST): $(ROUTED)

views: all
	mkdir -p views/cdl views/spice views/lef views/lib views/verilog
	cp $(CDL) build/cdl/peak_damper.cdl views/cdl/
	cp build/spice/peak_damper.spice views/spice/
	cp build/xschem/peak_damper_sizes.tcl xschem/
	cp $(LEF) views/lef/
	cp $(LIBS) views/lib/
	cp $(VERILOG) views/verilog/
	mkdir -p doc/datasheets
	cp $(DATASHEETS) doc/datasheets/
	cp build/area.md doc/area.md

# The tests read every view in build/, the reports of ring and chain and the
# records that the filter_spikes bench writes in the sign-off run, so
# sign-off runs first and its simulations are not repeated.
test: all build/ring/report.txt build/chain/report.txt
	signoff run $(SIGNOFF_CONFIG) -j $(JOBS)
	$(PYTHON) -m pytest -q

# The filter_spikes bench writes its misses at each corner during the sign-off run.
misses:
	cat $(CORNERS:%=build/filter_spikes/pe_psf_4_%.misses)

clean:
	rm -rf build
