MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON := $(or $(PYTHON_EXE),python3)
TOP := $(CURDIR)

LAYOUT ?= layout
GDSDIR ?= build/gds

LEAVES := $(basename $(notdir $(wildcard layout/cocap_*.mag)))
GDS := $(LEAVES:%=$(GDSDIR)/%.gds) $(GDSDIR)/cocap_frontend.gds
TILEDIR ?= build/tile

.PHONY: all gds tile picture signoff check verify draw tables size pump netlist test clean
.DELETE_ON_ERROR:

all: size signoff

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

# TILED BLOCK
# cocap::tile runs inside Magic on the counts of size.tcl and writes the
# block's .mag under build/tile, where its leaves are found by a relative
# path. The GDS then takes the same EXTBlock step as the leaves.
$(TILEDIR)/cocap_frontend.mag: build/frontend/size.tcl layout/floorplan.tcl $(LEAVES:%=layout/%.mag) \
  scripts/tile.tcl tool/cocap/tile.tcl tool/cocap/route.tcl tool/cocap/netlist.tcl
	@mkdir -p $(TILEDIR)
	@TILE_OPTIONS="-out $(TILEDIR)/cocap_frontend.mag" $(MAGIC) scripts/tile.tcl > $(TILEDIR)/tile.log 2>&1 \
	  || { tail -n 3 $(TILEDIR)/tile.log; exit 1; }
	@tail -n 1 $(TILEDIR)/tile.log

build/frontend/size.tcl:
	@echo "no $@, run make size first"; exit 1

tile: $(TILEDIR)/cocap_frontend.mag

$(GDSDIR)/cocap_frontend.magic.gds: $(TILEDIR)/cocap_frontend.mag scripts/write_gds.tcl
	@mkdir -p $(GDSDIR)
	@CELL=$(TILEDIR)/cocap_frontend OUT=$(abspath $@) $(MAGIC) scripts/write_gds.tcl \
	  > $(GDSDIR)/cocap_frontend.magic.log 2>&1 || { tail -n 3 $(GDSDIR)/cocap_frontend.magic.log; exit 1; }
	@if grep -qi "couldn't be read\|error" $(GDSDIR)/cocap_frontend.magic.log; then \
	  grep -i -m 3 "couldn't be read\|error" $(GDSDIR)/cocap_frontend.magic.log; exit 1; fi
	@test -s $@ || { echo "magic wrote no $@, see $(GDSDIR)/cocap_frontend.magic.log"; exit 1; }

# PICTURE
# The tiled block as a PNG for the tiled front-end note, a small view that
# is committed where the GDS is not
picture: $(GDSDIR)/cocap_frontend.gds scripts/picture.py
	$(PYTHON) scripts/picture.py $(GDSDIR)/cocap_frontend.gds doc/cocap_frontend.png 1000

# OWN LAYOUT CHECKS
# Guard ring, shield, LU.b and wide metal on every GDS that the build
# writes. Every GDS is checked before the target fails, so that one run
# prints all of their lines.
CHECK_cocap_frontend := --pair sense,reference_input --shield sense,reference_input
CHECK_cocap_hv_pair := --pair inp,inm

check: $(GDS)
	@status=0; \
	$(foreach gds,$(GDS),$(PYTHON) checks/run.py $(CHECK_$(basename $(notdir $(gds)))) $(gds) || status=1;) \
	exit $$status

signoff: gds
	signoff run signoff/frontend.toml
	signoff run signoff/pump.toml

# VERIFICATION
# cocap::verify runs the front end's benches on the extracted block with
# 40 samples a corner, which takes hours, so CI runs only its tests.
VERIFY_OPTIONS ?= -mc 40 -jobs 2

verify: gds
	tclsh scripts/verify.tcl $(VERIFY_OPTIONS)

# REDRAW THE LEAVES
# The .mag files are committed. This target draws them again from their scripts.
draw:
	@mkdir -p build/draw
	cd layout && for leaf in $(LEAVES); do \
	  $(MAGIC) draw/$$leaf.tcl > ../build/draw/$$leaf.log 2>&1 || exit 1; \
	  if grep -q "^Error parsing" ../build/draw/$$leaf.log; then \
	    echo "draw/$$leaf.tcl failed, see build/draw/$$leaf.log"; exit 1; fi; done

# GM/ID AND PASSIVE TABLES
# Each device and corner is one ngspice process in its own run folder, and
# tables runs them all side by side in a sub-make.
TABLEDIR ?= build/gmid
BENCHDIR ?= benches/gmid
NGSPICE ?= ngspice
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

MOS_CORNERS := mos_tt mos_ss mos_ff mos_sf mos_fs
MOS_RUNS := $(foreach device,nmos pmos,$(MOS_CORNERS:%=$(device)_%))

# The mismatch runs take about a minute each and start first, so that the
# short runs fill the cores around them.
TABLES := $(MOS_CORNERS:%=$(TABLEDIR)/mismatch_%.tbl) \
  $(MOS_RUNS:%=$(TABLEDIR)/%.sat) $(MOS_RUNS:%=$(TABLEDIR)/%.tri) $(TABLEDIR)/passives.tbl

# 3 temperatures, 5 lengths, 6 source-bulk voltages and 156 gate voltages
GRID_ROWS := 14040
SAT_COLUMNS := temp l vsb vgs id_w gm_id gds_id cgg_w
TRI_COLUMNS := temp l vsb vgs ron_w

# The checks reach awk through the environment, as make would split a
# multi-line program into separate shell lines.
define GRID_CHECK
function fail(why) { print FILENAME ":" FNR ": " why; failed = 1; exit 1 }
BEGIN { columns = split(header, name) }
{ $$1 = $$1 }
$$0 == header { next }
NF != columns { fail("not a row of " columns " columns") }
{ for (i = 1; i <= NF; i++) if ($$i !~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$$/) fail("not a number: " $$i) }
count > 0 {
  for (i = 1; i <= 4 && $$i == last[i]; i++) ;
  if (i > 4 || $$i < last[i]) fail("out of grid order")
}
{ count++; for (i = 1; i <= 4; i++) last[i] = $$i + 0 }
END { if (!failed && count != rows) { print FILENAME ": " count + 0 " rows, the grid has " rows; exit 1 } }
endef

define PASSIVE_CHECK
function fail(why) { print FILENAME ":" FNR ": " why; failed = 1; exit 1 }
function number(field) { return field ~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$$/ }
$$2 !~ /^(typ|bcs|wcs)$$/ { fail("no corner typ, bcs or wcs") }
$$1 == "rppd" && NF == 4 && number($$3) && number($$4) { rppd++; next }
$$1 == "cmim" && NF == 5 && number($$3) && number($$4) && number($$5) { cmim++; next }
{ fail("not an rppd or cmim row") }
END { if (!failed && (rppd != 9 || cmim != 6)) { print FILENAME ": " rppd + 0 " rppd and " cmim + 0 " cmim rows, want 9 and 6"; exit 1 } }
endef

# 3 temperatures of mirror, mirror_p, pair and switch at 5 currents, rppd at
# one and the sink stacks 1, 2, 4, 8, 12 and 16 at 4
MISMATCH_ROWS := 135
MISMATCH_COLUMNS := temp leaf stack current sigma_i gm_id sigma_v
define MISMATCH_CHECK
function fail(why) { print FILENAME ":" FNR ": " why; failed = 1; exit 1 }
function number(field) { return field ~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$$/ }
BEGIN { split("mirror mirror_p pair switch rppd", names); for (i in names) single[names[i]] = 1 }
{ $$1 = $$1 }
FNR == 1 { if ($$0 != header) fail("not the header " header); next }
NF != 7 { fail("not a row of 7 columns") }
{ for (i = 1; i <= NF; i++) if (i != 2 && !number($$i)) fail("not a number: " $$i) }
$$1 != -40 && $$1 != 27 && $$1 != 85 { fail("no temperature " $$1) }
!($$2 in single) && $$2 != "sink" { fail("no leaf " $$2) }
$$2 in single && $$3 != 1 { fail("a " $$2 " of stack " $$3) }
$$2 == "sink" && $$3 !~ /^(1|2|4|8|12|16)$$/ { fail("a sink of stack " $$3) }
$$2 == "rppd" && ($$4 != 0 || $$5 <= 0 || $$6 != 0 || $$7 != 0) { fail("an rppd row is a spread of current alone") }
$$2 != "rppd" && ($$4 <= 0 || $$5 <= 0 || $$6 <= 0 || $$7 <= 0) { fail("a value that is not above zero") }
($$1 SUBSEP $$2 SUBSEP $$3 SUBSEP $$4) in seen { fail("a row given twice") }
{ seen[$$1 SUBSEP $$2 SUBSEP $$3 SUBSEP $$4] = 1; count++ }
END { if (!failed && count != rows) { print FILENAME ": " count + 0 " rows, want " rows; exit 1 } }
endef
export GRID_CHECK PASSIVE_CHECK MISMATCH_CHECK

tables:
	@$(MAKE) -s --no-print-directory -j$$(nproc) $(TABLES)

# The run folder is named after the deck and the stem, so nmos_mos_tt runs
# benches/gmid/nmos.sp at mos_tt.
run = $(TABLEDIR)/run/$(basename $(notdir $<))$(if $*,_$*)

define prepare_run
@rm -rf $(run) $(run).log && mkdir -p $(run)
@cp $(SPICEINIT) $(run)/.spiceinit
@cp $< $(run)/
endef

define run_ngspice
@echo "ngspice $(strip $(notdir $<) $*)"
@cd $(run) && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 $(NGSPICE) -b $(notdir $<) > $(abspath $(run).log) 2>&1 \
  || { tail -n 3 $(abspath $(run).log); echo "ngspice failed, see $(run).log"; exit 1; }
@if grep -qi error $(run).log; then grep -i -m 3 error $(run).log; \
  echo "ngspice reported an error, see $(run).log"; exit 1; fi
endef

define run_mos
$(prepare_run)
@echo ".lib cornerMOShv.lib $*" > $(run)/corner.spice
$(run_ngspice)
@awk -v header="$(SAT_COLUMNS)" -v rows=$(GRID_ROWS) "$$GRID_CHECK" $(run)/sat.tbl
@awk -v header="$(TRI_COLUMNS)" -v rows=$(GRID_ROWS) "$$GRID_CHECK" $(run)/tri.tbl
@cp $(run)/sat.tbl $(basename $@).sat.tmp && cp $(run)/tri.tbl $(basename $@).tri.tmp
@mv $(basename $@).sat.tmp $(basename $@).sat && mv $(basename $@).tri.tmp $(basename $@).tri
endef

$(TABLEDIR)/nmos_%.sat $(TABLEDIR)/nmos_%.tri: $(BENCHDIR)/nmos.sp $(SPICEINIT)
	$(run_mos)

$(TABLEDIR)/pmos_%.sat $(TABLEDIR)/pmos_%.tri: $(BENCHDIR)/pmos.sp $(SPICEINIT)
	$(run_mos)

$(TABLEDIR)/passives.tbl: $(BENCHDIR)/passives.sp $(SPICEINIT)
	$(prepare_run)
	$(run_ngspice)
	@awk "$$PASSIVE_CHECK" $(run)/passives.tbl
	@cp $(run)/passives.tbl $@.tmp && mv $@.tmp $@

# The mismatch decks take the kit's mismatch sections, with the resistor
# corner that signoff pairs with each MOS corner. The leaves are copied
# without their dummies, whose four pins sit on one net. Those carry no
# current and their draws reach no other device, but they are a third of
# the devices that ngspice would set up.
MISMATCH_LEAVES := cocap_mirror cocap_mirror_p cocap_hv_pair cocap_switch cocap_rppd_segment
resistor_corner = $(if $(filter mos_ss,$(1)),wcs,$(if $(filter mos_ff,$(1)),bcs,typ))

$(TABLEDIR)/mismatch_%.tbl: $(BENCHDIR)/mismatch.sp $(MISMATCH_LEAVES:%=cells/%.spice) $(SPICEINIT)
	$(prepare_run)
	@echo ".lib cornerMOShv.lib $*_mismatch" > $(run)/corner.spice
	@echo ".lib cornerRES.lib res_$(call resistor_corner,$*)_mismatch" >> $(run)/corner.spice
	@for leaf in $(MISMATCH_LEAVES); do \
	  awk '!/^x/ || $$2 != $$3 || $$3 != $$4 || $$4 != $$5' cells/$$leaf.spice > $(run)/$$leaf.spice; done
	$(run_ngspice)
	@awk -v header="$(MISMATCH_COLUMNS)" -v rows=$(MISMATCH_ROWS) "$$MISMATCH_CHECK" $(run)/mismatch.tbl
	@cp $(run)/mismatch.tbl $@.tmp && mv $@.tmp $@

# SIZING
FRONTEND := -cm 1p -span 0.75p -vdd 3.3 -ibudget 200u
PUMP := -vin 1.8 -vout 3.0 -iload 200u -fclk 10meg

size: tables
	tclsh scripts/size.tcl frontend $(FRONTEND)
	tclsh scripts/size.tcl pump $(PUMP)

# The pump alone, on tables already built
pump:
	tclsh scripts/size.tcl pump $(PUMP)

# BLOCK NETLISTS
# The tool writes each netlist under build/. The copies in cells/ are the
# committed schematic views, which signoff holds equal to those built.
netlist: size
	cp build/frontend/cocap_frontend.spice cells/cocap_frontend.spice
	cp build/pump/cocap_pump.spice cells/cocap_pump.spice

test: tables
	tclsh tests/all.tcl

clean:
	rm -rf build
