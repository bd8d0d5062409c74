# ============================================================================
# Makefile: build, sign off and test the udslice library
# ============================================================================

PYTHON  ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/udslice.toml
CELLS   := udslice_tap udslice_csa_static_x1

.PHONY: all gds cdl lef extract signoff pytest test pending clean

all: signoff

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

# layout only, also the build of every planted fault
gds:
	$(PYTHON) -m udslice.draw $(CELLS) --out build/gds --report build/report/layout_paths.csv

cdl:
	mkdir -p build/cdl
	for cell in $(CELLS); do \
	    if [ -f cells/$$cell/sizes.toml ]; then $(PYTHON) -m udslice.sizes $$cell build/cdl/$$cell.cdl || exit 1; \
	    else cp cells/$$cell/$$cell.cdl build/cdl/$$cell.cdl; fi; \
	done

# redraws the layout too, so the LEF always comes from the GDS beside it
lef:
	$(PYTHON) -m udslice.draw $(CELLS) --out build/gds --report build/report/layout_paths.csv --lef lef

extract: lef cdl
	$(SIGNOFF) extract $(CONFIG)

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: extract
	$(SIGNOFF) run $(CONFIG)

pytest: extract
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: signoff pytest
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
