# ============================================================================
# Makefile: build, sign off and test the udslice library
# ============================================================================

SHELL     := /bin/bash
PYTHON    ?= .venv/bin/python
SIGNOFF   ?= signoff
CONFIG    := signoff/udslice.toml
SLICES    := udslice_csa_static_x1 udslice_csa_dcvs_sum_x1 udslice_csa_dcvs_carry_x1 udslice_booth_enc_x1 \
             udslice_booth_mux6_x1 udslice_wpff_x1
CELLS     := udslice_tap $(SLICES) udslice_csa_dcvs_x1 udslice_booth_mux6_row4
KIT_CELLS := sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__dfxtp_1
TT_LIB    := udslice_tt_025C_1v80.lib

# Every step prints its wall time, so that CI's log shows where the time goes.
timed = echo '$(2)'; SECONDS=0; $(2); status=$$?; echo "[step] $(1): $$SECONDS s"; exit $$status

.PHONY: all gds cdl lef extract lib verilog compare views signoff implant datasheets docs pytest table1 booth margin wpff_energy \
        test pending clean

all: signoff

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

# layout only, also the build of every planted fault
gds:
	@$(call timed,gds,$(PYTHON) -m udslice.draw $(CELLS) --out build/gds --report build/report/layout_paths.csv)

cdl:
	@mkdir -p build/cdl
	@for cell in $(CELLS); do \
	    if [ -f cells/$$cell/sizes.toml ]; then $(PYTHON) -m udslice.sizes $$cell build/cdl/$$cell.cdl || exit 1; \
	    else cp cells/$$cell/$$cell.cdl build/cdl/$$cell.cdl; fi; \
	done

# redraws the layout too, so the LEF always comes from the GDS beside it
lef:
	@$(call timed,lef,$(PYTHON) -m udslice.draw $(CELLS) --out build/gds --report build/report/layout_paths.csv --lef build/lef)

extract: lef cdl
	@$(call timed,extract,$(SIGNOFF) extract $(CONFIG) && $(SIGNOFF) extract $(CONFIG) $(KIT_CELLS))

lib: extract
	@$(call timed,lib,$(PYTHON) -m udslice.char --lib build/lib --lef build/lef)

verilog: lib
	@$(call timed,verilog,$(PYTHON) -m udslice.verilog build/lib/$(TT_LIB) --out build/verilog)

# the kit's cells and ours at the datasheet points, by the same characteriser;
# the two-level mux2_1 tree is three extracted kit muxes in one subcircuit
compare: extract
	@cat build/extracted/sky130_fd_sc_hd__mux2_1.spice benches/mux2_1_tree.sp > build/extracted/mux2_1_tree.spice
	@$(call timed,compare,$(PYTHON) -m udslice.char --points $(KIT_CELLS) mux2_1_tree $(SLICES))

# committed views from the last build; signoff's rebuilt check compares them
views: verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

FLOW_HOME   ?= /opt/orfs/flow
BLOCK_WORK  := $(CURDIR)/build/block
BLOCK_FINAL := $(BLOCK_WORK)/results/sky130hd/udslice_block/base
BLOCK_REPORT := $(BLOCK_WORK)/reports/sky130hd/udslice_block/base/6_finish.rpt

.PHONY: block

# Runs from scratch, because the flow does not track the slice LEF and
# hooks. The flow's own lvs target is not run: it fails as installed, and
# signoff's routed check runs LVS of the block.
block: gds
	@rm -rf $(BLOCK_WORK) && mkdir -p $(BLOCK_WORK)
	@$(call timed,block,$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    WORK_HOME=$(BLOCK_WORK) NUM_CORES=$$(nproc) finish > $(BLOCK_WORK)/flow.txt 2>&1 || { tail -40 $(BLOCK_WORK)/flow.txt; false; })
	@for cell in $(SLICES); do \
	    $(PYTHON) block/under_strap.py $(BLOCK_FINAL)/6_final.def lef/$$cell.lef --cell $$cell || exit 1; \
	done
	@timing=$$(grep -E '^(tns max|wns max|worst slack max|hold violation count) ' $(BLOCK_REPORT)); \
	    [ "$$(echo "$$timing" | grep -c .)" -eq 4 ] || { echo "block: $(BLOCK_REPORT) lacks its timing lines"; false; }; \
	    echo "$$timing" | sed 's/^/block timing: /'

# ----------------------------------------------------------------------------
# Booth checks
# ----------------------------------------------------------------------------

# Table I on the extracted encoder driving the extracted mux, extracted here
# from the GDS just drawn, so a planted fault in the recipes reaches it
table1: gds cdl
	@mkdir -p build/table1
	@$(call timed,table1,($(SIGNOFF) extract $(CONFIG) udslice_booth_enc_x1 udslice_booth_mux6_x1 \
	    --to build/table1/extracted --out build/table1/log > build/table1/extract.txt 2>&1 \
	    || { cat build/table1/extract.txt; false; }) && $(PYTHON) -m udslice.table1)

# partial-product bit counts and products of the Booth model
booth:
	@$(call timed,booth,$(PYTHON) -m udslice.booth)

# ----------------------------------------------------------------------------
# Flip-flop checks
# ----------------------------------------------------------------------------

# write margin of every storage node at ss and in the kit's fs section
margin: extract
	@$(call timed,margin,$(PYTHON) -m udslice.margin build/extracted/udslice_wpff_x1.spice)

# energy per cycle against data activity, the flip-flop beside dfxtp_1
wpff_energy: extract
	@$(call timed,wpff_energy,$(PYTHON) benches/wpff_energy.py)

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: verilog block
	@$(call timed,signoff,$(SIGNOFF) run $(CONFIG))

# nsd.5a and psd.5a, which signoff's drc does not report, on every drawn
# cell, signoff's abutment rows and the routed block
implant: signoff
	@$(call timed,implant,$(PYTHON) -m udslice.implant build/gds/*.gds build/signoff/udslice/abutment/placed.gds \
	    $(BLOCK_FINAL)/6_final.gds)

datasheets: compare wpff_energy margin
	@$(call timed,datasheets,$(PYTHON) -m udslice.datasheet --out build/datasheets)

# committed datasheets, after a whole signoff run
docs: datasheets
	cp build/datasheets/*.rst doc/datasheets/

pytest: extract
	@$(call timed,pytest,$(PYTHON) -m pytest -q tests)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: signoff implant datasheets pytest booth table1 margin
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
