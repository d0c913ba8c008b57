# ============================================================================
# Makefile    Build, check and sign off the sable-pair library
# ============================================================================

PDK_ROOT     ?= /opt/pdk
PYTHON       ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PDK_ROOT KLAYOUT_PATH

CELLS   := sab_bias_ref sab_cml_buf_x1 sab_ef_x2 sab_cml_latch_x1
CORNERS := tt ss sf
SOURCES := $(wildcard src/*.tcl) tech/template.tcl
NPN     := build/npn/npn13G2_nx1.gds build/npn/npn13G2_nx2.gds
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef) build/lef/sab_site.lef
LIB     := $(CORNERS:%=build/lib/sab_%.lib) build/lib/sab_char.txt
LEVELS  := build/lib/sab_l2_levels.txt
NETLIST := $(CELLS:%=build/extracted/%.spice)
JOBS    ?= $(shell nproc)

# The datasheet point is a 20 ps linear input edge (12 ps from 20 to 80 %)
# into one sab_cml_buf_x1 input (9.7 fF at most over the corners) plus 5 fF
# of wire, rounded up. The Verilog delays are the tt Liberty entries here.
DATASHEET_SLEW_NS := 0.012
DATASHEET_LOAD_PF := 0.015

# Rated L2 load per leg
DATASHEET_L2_LOAD_PF := 0.05
L2_CELLS := sab_ef_x2

.PHONY: all setup cells lef extract lib views verilog check test signoff clean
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

$(NPN) &: src/npn_pcell.py
	klayout -zz -r src/npn_pcell.py -rd nx=1,2 -rd out=build/npn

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

# ----------------------------------------------------------------------------
# Extraction and characterisation
# ----------------------------------------------------------------------------

extract: $(NETLIST)

$(NETLIST) &: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) signoff/sab.toml
	signoff extract signoff/sab.toml $(CELLS) --out build/extract-log

lib: $(LIB) $(LEVELS)

CHAR_SOURCES := $(filter-out char/l2_levels.tcl,$(wildcard char/*.tcl char/*.py))

$(LIB) &: $(NETLIST) $(LEF) $(CHAR_SOURCES) signoff/sab.toml signoff/sab.limits.toml
	tclsh char/char.tcl -j $(JOBS) --out build/lib --work build/char \
	    --point $(DATASHEET_SLEW_NS),$(DATASHEET_LOAD_PF) \
	    --point-l2 $(DATASHEET_L2_LOAD_PF)

$(LEVELS): $(NETLIST) $(wildcard char/*.tcl char/*.py) src/template.tcl tech/template.tcl \
        signoff/sab.toml signoff/sab.limits.toml
	tclsh char/l2_levels.tcl -j $(JOBS) --out $@ --work build/l2

# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------

# Copies checked by [[rebuilt]]
views: $(LEF) $(LIB) $(LEVELS)
	cp $(LEF) lef/
	mkdir -p lib
	cp $(LIB) $(LEVELS) lib/

# Verilog delays from tt Liberty
verilog:
	PYTHON=$(PYTHON) tclsh char/verilog_delays.tcl --lib lib/sab_tt.lib \
	    --slew $(DATASHEET_SLEW_NS) --load $(DATASHEET_LOAD_PF) \
	    $(foreach cell,$(filter-out $(L2_CELLS),$(CELLS)),cells/$(cell)/$(cell).v)
	PYTHON=$(PYTHON) tclsh char/verilog_delays.tcl --lib lib/sab_tt.lib \
	    --slew $(DATASHEET_SLEW_NS) --load $(DATASHEET_L2_LOAD_PF) \
	    $(foreach cell,$(L2_CELLS),cells/$(cell)/$(cell).v)

# ----------------------------------------------------------------------------
# Checks and tests
# ----------------------------------------------------------------------------

check: $(GDS)
	@for cell in $(CELLS); do \
	    $(PYTHON) check/template.py build/gds/$$cell.gds --cell $$cell || exit 1; \
	    $(PYTHON) check/rings.py build/gds/$$cell.gds --cell $$cell || exit 1; \
	done

test: extract
	tclsh tests/all.tcl -j $(JOBS)

signoff: cells
	signoff run signoff/sab.toml

clean:
	rm -rf build
