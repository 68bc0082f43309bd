# regcells build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := regcells_mxdfr_1 regcells_wel_2 regcells_rmux2_1 regcells_inv_1 regcells_buf_2 regcells_nand2_1 \
    regcells_nor2_1 regcells_tap_1 regcells_fill_1 regcells_fill_2 regcells_fill_4
# The latch is drawn and extracted, but the characteriser has no latch arcs yet
CHAR_CELLS := $(filter-out regcells_wel_2,$(CELLS))
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
CONFIG := signoff/regcells.toml

BUILD := build
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

SCHEMATICS := $(CELLS:%=$(BUILD)/schematic/%.spice)
LAYOUTS := $(CELLS:%=$(BUILD)/gds/%.gds)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
KIT_CELLS := sg13g2_mux2_1 sg13g2_dfrbp_1 sg13g2_dfrbpq_1
LIBERTY := $(foreach corner,$(CORNERS),$(BUILD)/lib/$(corner)/regcells_$(corner).lib)
LEF := $(BUILD)/lef/regcells.lef
VERILOG := $(BUILD)/verilog/regcells.v

.PHONY: all schematics layouts extract liberty views datasheet compare test unit signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

DATASHEET := $(BUILD)/doc/cells.rst

all: $(LEF) $(LIBERTY) $(VERILOG) $(DATASHEET) $(BUILD)/extracted/kit.done $(BUILD)/pin_access/report.txt \
    $(BUILD)/wide_space/report.txt

schematics: $(SCHEMATICS)
layouts: $(LAYOUTS)
extract: $(BUILD)/extracted/.done
liberty: $(BUILD)/lib/.done

# Netlist a schematic with xschem, keeping the top level as a subcircuit
$(BUILD)/schematic/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p $(@D) $(BUILD)/xschem/$*/home/.xschem
	cd $(BUILD)/xschem/$* && HOME=$$PWD/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o $$PWD -N $*.spice $(CURDIR)/$< > xschem.log 2>&1
	test -s $(BUILD)/xschem/$*/$*.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $(BUILD)/xschem/$*/$*.spice > $@
	grep -q '^\.subckt $* ' $@

# Draw a layout with Magic into GDS, .mag and LEF
$(BUILD)/gds/%.gds: cells/$$*/$$*.tcl tech/template.tcl
	@mkdir -p $(BUILD)/magic/$*
	cd $(BUILD)/magic/$* && REGCELLS_BUILD=$(CURDIR)/$(BUILD) magic -dnull -noconsole \
	    -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1 < /dev/null
	! grep -E '^(Error|.*error while)' $(BUILD)/magic/$*/magic.log
	test -s $@ && test -s $(BUILD)/lef/$*.lef

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds ;

$(LEF): tech/lef_library.tcl tech/regcells_site.lef $(CELLS:%=$(BUILD)/lef/%.lef)
	tclsh tech/lef_library.tcl tech/regcells_site.lef $(BUILD)/lef $@ $(CELLS)

# Extract every cell as sign-off will simulate it
$(BUILD)/extracted/.done: $(SCHEMATICS) $(LAYOUTS) $(CONFIG)
	signoff extract $(CONFIG) $(CELLS)
	for cell in $(CELLS); do test -s $(BUILD)/extracted/$$cell.spice || exit 1; done
	touch $@

# Route one row of every row cell to check that the router reaches each pin
ROW_CELLS := regcells_mxdfr_1 regcells_wel_2 regcells_rmux2_1 regcells_inv_1 regcells_buf_2 regcells_nand2_1 regcells_nor2_1
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

$(BUILD)/pin_access/report.txt: $(LEF) tech/pin_access.tcl
	@mkdir -p $(@D)
	PIN_ACCESS_TECH_LEF=$(TECH_LEF) PIN_ACCESS_LEF=$(LEF) PIN_ACCESS_CELLS="$(ROW_CELLS)" \
	    PIN_ACCESS_TAP=regcells_tap_1 PIN_ACCESS_OUT=$(@D) \
	    openroad -exit -no_splash -no_init tech/pin_access.tcl > $(@D)/openroad.log 2>&1 \
	    || { tail -n 20 $(@D)/openroad.log; rm -f $@; exit 1; }
	cat $@

# Check the wide-metal space of every cell and side-by-side pair, which the
# kit's KLayout deck misses between two wide lines
DRC_RULES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json

$(BUILD)/wide_space/report.txt: $(LAYOUTS) tech/wide_space.py
	@mkdir -p $(@D)
	klayout -b -r tech/wide_space.py -rd rules=$(DRC_RULES) -rd report=$(@D)/check.txt \
	    -rd cells="$(LAYOUTS)" > $(@D)/klayout.log 2>&1 || { cat $(@D)/klayout.log; exit 1; }
	mv $(@D)/check.txt $@
	tail -n 5 $@

# Extract the kit cells that the compare bench sets beside the flip-flop
$(BUILD)/extracted/kit.done: $(CONFIG)
	signoff extract $(CONFIG) $(KIT_CELLS)
	for cell in $(KIT_CELLS); do test -s $(BUILD)/extracted/$$cell.spice || exit 1; done
	touch $@

# Characterise the corners one after another, each on the whole worker pool
CHARACTERISER := $(filter-out char/verilog.tcl char/datasheet.tcl char/compare.tcl char/budget.tcl,$(wildcard char/*.tcl)) \
    $(wildcard char/arcs/*.tcl)

$(BUILD)/lib/.done: $(BUILD)/extracted/.done $(CHARACTERISER) $(wildcard cells/*/*.char.tcl) \
        $(CORNERS:%=char/seeds/regcells_%.seeds)
	for corner in $(CORNERS); do \
	    tclsh char/characterise.tcl --corner $$corner --netlists $(BUILD)/extracted \
	        --seeds char/seeds/regcells_$$corner.seeds --out $(BUILD)/lib $(CHAR_CELLS) || exit 1; \
	done
	touch $@

$(LIBERTY): $(BUILD)/lib/.done ;

$(VERILOG): $(BUILD)/lib/.done char/verilog.tcl
	@mkdir -p $(@D)
	tclsh char/verilog.tcl $(BUILD)/lib/typ_1p20V_25C/regcells_typ_1p20V_25C.lib $@

# Copy the built views over the committed ones. The seeds are copied only
# where they changed, because the characterisation depends on them.
views: all
	cp $(LEF) lef/regcells.lef
	for corner in $(CORNERS); do cp $(BUILD)/lib/$$corner/regcells_$$corner.lib lib/; done
	for corner in $(CORNERS); do \
	    cmp -s $(BUILD)/lib/$$corner/regcells_$$corner.seeds char/seeds/regcells_$$corner.seeds \
	        || cp $(BUILD)/lib/$$corner/regcells_$$corner.seeds char/seeds/; \
	done
	cp $(VERILOG) verilog/regcells.v
	cp $(DATASHEET) doc/cells.rst

# Datasheet from the tt, ss and ff libraries, in that order, with each gate
# beside the kit cell that it replaces at the load of its target
datasheet: $(DATASHEET)

KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell
KIT_PAIRS := -pair regcells_rmux2_1 sg13g2_mux2_1 0.0234 -pair regcells_inv_1 sg13g2_inv_1 0.0234 -pair regcells_buf_2 sg13g2_buf_2 0.0648 \
    -pair regcells_nand2_1 sg13g2_nand2_1 0.0234 -pair regcells_nor2_1 sg13g2_nor2_1 0.0234

$(DATASHEET): $(BUILD)/lib/.done char/datasheet.tcl char/verilog.tcl
	@mkdir -p $(@D)
	tclsh char/datasheet.tcl $@ \
	    $(foreach corner,typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C,$(BUILD)/lib/$(corner)/regcells_$(corner).lib) \
	    -kit $(foreach corner,typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C,$(KIT_LIB)_$(corner).lib) $(KIT_PAIRS)

# Compare the flip-flop with the kit pair at the three corners
COMPARE := $(CORNERS:%=$(BUILD)/compare/%.txt)

compare: doc/compare.rst

$(BUILD)/compare/.done: $(BUILD)/extracted/.done $(BUILD)/extracted/kit.done benches/compare.tcl benches/bench.tcl benches/compare_kit.txt \
        lef/regcells.lef $(CONFIG)
	@mkdir -p $(@D)
	set -o pipefail; signoff sim $(CONFIG) compare | tee $(BUILD)/compare/summary.txt
	for corner in $(CORNERS); do \
	    cp $(BUILD)/signoff/regcells.sim.compare/spec/compare/$$corner/command.log $(BUILD)/compare/$$corner.txt || exit 1; \
	done
	touch $@

$(COMPARE): $(BUILD)/compare/.done ;

doc/compare.rst: $(COMPARE) benches/compare_doc.tcl
	tclsh benches/compare_doc.tcl $@ $(COMPARE)

# Unit tests, some of which simulate the extracted cells
unit: $(BUILD)/extracted/.done $(BUILD)/extracted/kit.done
	tclsh tests/run.tcl

signoff: all
	signoff run $(CONFIG)

# Run unit tests, the whole build and sign-off, timing each step
test:
	@mkdir -p $(BUILD)
	@: > $(BUILD)/times.txt
	@set -o pipefail; start=$$(date +%s); \
	$(MAKE) --no-print-directory unit && \
	echo "unit-tests $$(( $$(date +%s) - start ))" >> $(BUILD)/times.txt
	@set -o pipefail; start=$$(date +%s); \
	$(MAKE) --no-print-directory -j$$(nproc) all && \
	echo "build $$(( $$(date +%s) - start ))" >> $(BUILD)/times.txt
	@set -o pipefail; start=$$(date +%s); \
	signoff run $(CONFIG) 2>&1 | tee $(BUILD)/signoff.log; status=$$?; \
	echo "signoff $$(( $$(date +%s) - start ))" >> $(BUILD)/times.txt; \
	tail -n 1 $(BUILD)/signoff.log | grep -qE '^SIGNOFF (PASS|OPEN)' && exit $$status; exit 1

clean:
	rm -rf $(BUILD)
