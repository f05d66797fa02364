# gazlay: build every primitive case and cell layout, test, sign off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= python3
BUILD := build

LIBRARY := $(wildcard gazlay/*.tcl)
CASES := $(basename $(notdir $(wildcard tests/cases/*.tcl)))
GDS := $(CASES:%=$(BUILD)/gds/%.gds)

# Cell layouts of the DAC, each a gazlay script in layout/
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUT_GDS := $(LAYOUTS:%=$(BUILD)/gds/%.gds)

.PHONY: all cases layouts unit tcltest pytest check-rings views check-views signoff test clean pictures schematics study study-smoke records256 rc array-op check-rc

all: cases layouts schematics

cases: $(GDS)

layouts: $(LAYOUT_GDS)

define build_cell
	@mkdir -p $(BUILD)/log
	@CASE=$< BUILD=$(BUILD) $(MAGIC) scripts/build_case.tcl </dev/null >$(BUILD)/log/$*.log 2>&1 \
		|| { grep -h "build_case:" $(BUILD)/log/$*.log; exit 1; }
	@test -s $(BUILD)/gds/$*.gds && test -s $(BUILD)/spice/$*.spice \
		|| { echo "$*: no GDS or netlist written"; exit 1; }
	@echo "built $*"
endef

$(BUILD)/gds/%.gds $(BUILD)/spice/%.spice: tests/cases/%.tcl $(LIBRARY) scripts/build_case.tcl
	$(build_cell)

$(BUILD)/gds/%.gds $(BUILD)/spice/%.spice: layout/%.tcl $(LIBRARY) scripts/build_case.tcl
	$(build_cell)

# The block draws its parts from their own scripts
$(BUILD)/gds/mixdac.gds $(BUILD)/spice/mixdac.spice: $(filter-out layout/mixdac.tcl,$(wildcard layout/*.tcl)) tests/cases/src_dac.tcl

unit: tcltest pytest

tcltest:
	@mkdir -p $(BUILD)/unit
	@$(MAGIC) tests/all.tcl </dev/null >$(BUILD)/unit/tcltest.log 2>&1 || true
	@sed -n '/^Loading "tests\/all.tcl"/,$$p' $(BUILD)/unit/tcltest.log | tail -n +2
	@grep -q "^unit: [1-9][0-9]* passed, 0 failed$$" $(BUILD)/unit/tcltest.log

pytest: cases schematics $(BUILD)/gds/mixdac.gds $(BUILD)/array/src_dac.rc.spice $(BUILD)/array/src_dac.devices
	$(PYTHON) -m pytest -q -p no:cacheprovider -n auto tests

# row_pfet_bare is drawn with -ring none on purpose. Its tap strip ties the well
# but is no guard ring, so the check refuses it, as its tests show. ring_pfet_l235
# checks the same kind of row inside a ring.
RINGLESS := row_pfet_bare

check-rings: cases layouts
	$(PYTHON) checks/rings.py $(filter-out $(RINGLESS:%=$(BUILD)/gds/%.gds),$(GDS)) $(LAYOUT_GDS)

# Text views of every case layout, committed and compared, so that a change to
# the generators shows up as a diff; remade by hand after an intended change
VIEWS := tests/views

views: cases
	@mkdir -p $(VIEWS)
	@rm -f $(VIEWS)/*.txt
	@for cell in $(CASES); do \
		$(PYTHON) scripts/layout_view.py $(BUILD)/gds/$$cell.gds > $(VIEWS)/$$cell.txt || exit 1; \
	done
	@echo "wrote $(words $(CASES)) views in $(VIEWS)"

check-views: cases
	$(PYTHON) scripts/layout_view.py --check $(VIEWS) $(GDS)

# signoff splits its jobs evenly between the faults, and two of the three
# end long before the wider-MSB fault, which reruns every dc run. Three
# simulator processes per core keep the machine busy in that tail and start
# the twotone run, which signoff starts last, a little earlier. Each process
# holds about 0.75 GB of kit models.
SIGNOFF_JOBS ?= $(shell echo $$((3 * $$(nproc))))

signoff: cases layouts schematics
	@status=0; signoff run -j $(SIGNOFF_JOBS) signoff/gazlay.toml || status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: cases unit check-rings check-views study-smoke check-rc signoff

clean:
	rm -rf $(BUILD)

# Pictures for doc/, committed; remade by hand after a layout change
PICTURES := quad_msb quad_f3 row_pfet_pair ring_quad casc_msb inv_ring src_4x4 src_dac cell_msb cell_b8 cell_b4 cell_b2 cell_b1 drivers_msb bias mixdac

pictures: cases layouts
	@mkdir -p doc/img
	@for cell in $(PICTURES); do \
		klayout -zz -r scripts/layout_png.py -rd gds=$(BUILD)/gds/$$cell.gds -rd png=doc/img/$$cell.png || exit 1; \
	done

doc/dacmap.md: scripts/dacmap_report.tcl gazlay/csarray.tcl
	tclsh scripts/dacmap_report.tcl > $@

# Cell study: xschem testbenches exported to ngspice decks, run at every corner
BENCHES := cell_op cell_latch cell_stress cell_stress_vchigh cell_lo cell_data cell_edges cell_power cell_timing unit_mm
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym benches/*.sch)
STUDY := $(foreach bench,$(BENCHES),$(foreach corner,$(CORNERS),$(BUILD)/study/$(bench)/$(corner)/figures.txt))

schematics: $(BUILD)/xschem/.exported

$(BUILD)/xschem/.exported: $(SCHEMATICS) scripts/export_schematics.sh scripts/flatten_netlist.py
	scripts/export_schematics.sh $(BUILD)/xschem
	@touch $@

$(BUILD)/study/unit_mm/%/figures.txt: $(BUILD)/xschem/.exported scripts/run_bench.sh
	@scripts/run_bench.sh $(BUILD)/xschem/unit_mm.spice $* $(@D) mismatch > /dev/null
	@echo "ran unit_mm at $* with mismatch"

$(BUILD)/study/%/figures.txt: $(BUILD)/xschem/.exported scripts/run_bench.sh
	@scripts/run_bench.sh $(BUILD)/xschem/$(word 1,$(subst /, ,$*)).spice $(word 2,$(subst /, ,$*)) $(@D) > /dev/null
	@echo "ran $*"

study: $(STUDY)
	tclsh scripts/study_report.tcl $(BUILD)/study > doc/cell_study_results.md

# one operating point in CI, so that the exported netlists are simulated on every run
study-smoke: $(BUILD)/study/cell_op/tt/figures.txt

# 256-sample records of the tran bench at tt, one tone at bin 19 and two at
# bins 19 and 21; outside CI, about half an hour on two cores
records256: schematics
	scripts/records256.sh run $(BUILD)/records256
	scripts/records256.sh report $(BUILD)/records256 > $(BUILD)/records256.md
	mv $(BUILD)/records256.md doc/records256.md

# Our own RC netlists of the layout cells and the source array: Magic's
# extraction with resistance on every net (scripts/rc_extract.tcl), reduced by
# scripts/rc_reduce.py. A new resistor of an eliminated node is left out when a
# detour of at most RC_STEPS resistors and under RC_RATIO of its resistance
# already joins its ends. The block is left out: rc_extract.tcl takes a label
# with a dot for a subcell's, and the block's probe labels (xt7.dp) have dots.
RC_CELLS := $(filter-out mixdac,$(LAYOUTS)) src_dac
RC_RATIO := 0.01
RC_STEPS := 4

rc: $(RC_CELLS:%=$(BUILD)/rc/%.spice)

define rc_cell
	@mkdir -p $(BUILD)/rc/$*
	@CELL=$* GDS=$< FOLDER=$(BUILD)/rc/$* $(MAGIC) scripts/rc_extract.tcl </dev/null >$(BUILD)/rc/$*/extract.log 2>&1 \
		|| { grep -h "rc_extract:" $(BUILD)/rc/$*/extract.log; exit 1; }
	@$(PYTHON) scripts/rc_reduce.py --rc $(BUILD)/rc/$*/$*.rc.spice --c $(BUILD)/rc/$*/$*.c.spice \
		--names $(BUILD)/rc/$*/$*.names --lvs $(LVS_NETLIST) --cell $* --ratio $(RC_RATIO) --steps $(RC_STEPS) \
		>$@.part 2>$(BUILD)/rc/$*/reduce.log \
		|| { cat $(BUILD)/rc/$*/reduce.log; rm -f $@.part; exit 1; }
	@mv $@.part $@
	@echo "wrote $@"
endef

$(LAYOUTS:%=$(BUILD)/rc/%.spice): LVS_NETLIST = $(BUILD)/xschem/$*.spice
$(LAYOUTS:%=$(BUILD)/rc/%.spice): $(BUILD)/rc/%.spice: $(BUILD)/gds/%.gds $(BUILD)/xschem/.exported scripts/rc_extract.tcl scripts/rc_reduce.py
	$(rc_cell)

$(BUILD)/rc/src_dac.spice: LVS_NETLIST = $(BUILD)/spice/src_dac.spice
$(BUILD)/rc/src_dac.spice: $(BUILD)/rc/%.spice: $(BUILD)/gds/%.gds $(BUILD)/spice/%.spice scripts/rc_extract.tcl scripts/rc_reduce.py
	$(rc_cell)

# Source array at full scale on signoff's extraction with wire resistance:
# every unit source's voltage, by Magic's device map of the same layout.
# build/extracted/ is shared with every other signoff extract, so the netlist
# is copied out at once.
ARRAY := $(BUILD)/array

$(ARRAY)/%.devices: $(BUILD)/gds/%.gds scripts/array_devices.tcl
	@mkdir -p $(@D) $(BUILD)/log
	@GDS=$< CELL=$* MAP=$@ $(MAGIC) scripts/array_devices.tcl </dev/null >$(BUILD)/log/$*.devices.log 2>&1 \
		|| { grep -h "array_devices:" $(BUILD)/log/$*.devices.log; exit 1; }

$(ARRAY)/src_dac.rc.spice: $(BUILD)/gds/src_dac.gds $(BUILD)/spice/src_dac.spice signoff/cell_rc.toml
	@mkdir -p $(@D)
	signoff extract signoff/cell_rc.toml src_dac
	cp $(BUILD)/extracted/src_dac.spice $@

array-op: $(ARRAY)/src_dac.rc.spice $(ARRAY)/src_dac.devices
	scripts/array_op.sh $(ARRAY)/src_dac.rc.spice $(ARRAY)/op $(ARRAY)/src_dac.devices

# Our own RC netlist of src_dac against signoff's full one: every cell current
# within 0.1 % and every unit source voltage within 0.3 mV
check-rc: $(BUILD)/rc/src_dac.spice $(ARRAY)/src_dac.rc.spice $(ARRAY)/src_dac.devices
	scripts/array_check.sh $(BUILD)/rc/src_dac.spice $(ARRAY)/src_dac.rc.spice $(ARRAY)/check-rc $(ARRAY)/src_dac.devices
