# ============================================================================
# Makefile    Build, check and sign off the sable-pair library
# ============================================================================

PDK_ROOT     ?= /opt/pdk
PYTHON       ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PDK_ROOT KLAYOUT_PATH

CELLS   := sab_bias_ref sab_cml_buf_x1
SOURCES := $(wildcard src/*.tcl) tech/template.tcl
NPN     := build/npn/npn13G2_nx1.gds
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef) build/lef/sab_site.lef

.PHONY: all setup cells lef views check test signoff clean
.SECONDARY:
.SECONDEXPANSION:

all: cells check

setup:
	bash .ci/install

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

cells: $(GDS) $(LEF)

lef: $(LEF)

$(NPN): src/npn_pcell.py
	klayout -zz -r src/npn_pcell.py -rd nx=1 -rd out=build/npn

build/magic/%.gds build/magic/%.lef: cells/$$*/$$*.tcl $(SOURCES) $(NPN)
	@mkdir -p build/magic
	rm -f build/magic/$*.gds build/magic/$*.lef build/magic/$*.failed
	SAB_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) src/build.tcl \
	    > build/magic/$*.out 2>&1 < /dev/null
	@if [ -f build/magic/$*.failed ] || [ ! -f build/magic/$*.gds ]; then \
	    tail -20 build/magic/$*.out; exit 1; fi

build/gds/%.gds: build/magic/%.gds src/finish_gds.py
	@mkdir -p build/gds
	$(PYTHON) src/finish_gds.py $< $@

build/lef/%.lef: build/magic/%.lef src/finish_lef.tcl src/template.tcl tech/template.tcl
	@mkdir -p build/lef
	tclsh src/finish_lef.tcl $< $@

build/lef/sab_site.lef: src/site_lef.tcl tech/template.tcl
	@mkdir -p build/lef
	tclsh src/site_lef.tcl $@

# Committed views are copied from build/ and compared by [[rebuilt]]
views: $(LEF)
	cp $(LEF) lef/

# ----------------------------------------------------------------------------
# Own checks and tests
# ----------------------------------------------------------------------------

check: $(GDS)
	@for cell in $(CELLS); do \
	    $(PYTHON) check/template.py build/gds/$$cell.gds --cell $$cell || exit 1; \
	    $(PYTHON) check/rings.py build/gds/$$cell.gds --cell $$cell || exit 1; \
	done

test:
	tclsh tests/all.tcl

signoff: cells
	signoff run signoff/sab.toml

clean:
	rm -rf build
