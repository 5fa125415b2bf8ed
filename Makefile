MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON := $(or $(PYTHON_EXE),python3)
TOP := $(CURDIR)

LAYOUT ?= layout
GDSDIR ?= build/gds

LEAVES := $(basename $(notdir $(wildcard layout/cocap_*.mag)))
GDS := $(LEAVES:%=$(GDSDIR)/%.gds)

.PHONY: all gds signoff draw test clean
.DELETE_ON_ERROR:

all: signoff

gds: $(GDS)

# LEAF GDS
# Magic writes the GDS from the committed .mag, then the EXTBlock step adds
# the layer that Magic leaves out over each rppd body.
$(GDSDIR)/%.magic.gds: $(LAYOUT)/%.mag scripts/write_gds.tcl
	@mkdir -p $(GDSDIR)
	@(cd $(LAYOUT) && CELL=$* OUT=$(abspath $@) $(MAGIC) $(TOP)/scripts/write_gds.tcl) \
	  > $(GDSDIR)/$*.magic.log 2>&1 || { tail -n 3 $(GDSDIR)/$*.magic.log; exit 1; }
	@if grep -qi "format error" $(GDSDIR)/$*.magic.log; then \
	  echo "$(LAYOUT)/$*.mag is garbled, see $(GDSDIR)/$*.magic.log"; exit 1; fi
	@test -s $@ || { echo "magic wrote no $@, see $(GDSDIR)/$*.magic.log"; exit 1; }

$(GDSDIR)/%.gds: $(GDSDIR)/%.magic.gds scripts/extblock.py
	$(PYTHON) scripts/extblock.py $< $@

signoff: gds
	signoff run signoff/frontend.toml
	signoff run signoff/pump.toml

# REDRAW THE LEAVES
# The .mag files are committed. This target draws them again from their scripts.
draw:
	@mkdir -p build/draw
	cd layout && for leaf in $(LEAVES); do \
	  $(MAGIC) draw/$$leaf.tcl > ../build/draw/$$leaf.log 2>&1 || exit 1; \
	  if grep -q "^Error parsing" ../build/draw/$$leaf.log; then \
	    echo "draw/$$leaf.tcl failed, see build/draw/$$leaf.log"; exit 1; fi; done

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
