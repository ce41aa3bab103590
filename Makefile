CELLS := input_chopper frontend_ota vga_ota pseudo_resistor range_switch demodulator lowpass bias powerup_reset reset_switch vga_recover fe_recover
FRONTEND_LEAVES := input_chopper frontend_ota pseudo_resistor reset_switch fe_recover
CONFIG := signoff/verchop.toml
CONFIGS := signoff/verchop.toml signoff/frontend.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SEEDS ?= 20
BENCHES := chain_high chain_low startup cm_step hold rectify noise ac loop_fe loop_vga recover
CORNERS := tt ss_cold ff_hot
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: netlist caps typ corners mc test unit signoff core noise-schematic model datasheet thd-long noise-long clean

netlist: $(NETLISTS) build/wired/frontend.spice build/lvs/frontend.spice

# Schematic runs of the front end carry the estimated wire loads; the drawn one gets its own.
build/wired/frontend.spice: spice/frontend.spice spice/frontend_wires.spice
	@mkdir -p build/wired
	awk '/^\.ends frontend/{while ((getline line < "spice/frontend_wires.spice") > 0) print line} {print}' spice/frontend.spice > $@

# LVS netlist of the drawn front end: its leaf cells, the arrays and the level, no wire loads.
build/lvs/frontend.spice: $(FRONTEND_LEAVES:%=build/xschem/%.spice) spice/frontend_caps.spice spice/frontend.spice
	@mkdir -p build/lvs
	for cell in $(FRONTEND_LEAVES); do \
		sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$$cell.spice; done > $@
	cat spice/frontend_caps.spice spice/frontend.spice >> $@

# Concurrent xschem runs can exit 1 with no netlist unless undo is kept in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -Eq '(^| )net[0-9]+( |$$)' $@ || { echo "$@: a label is off its pin (netN)"; exit 1; }

caps:
	tclsh scripts/gen_caps.tcl

typ: netlist core
	signoff sim $(CONFIG) chain_high --corner tt --samples 0
	signoff sim $(CONFIG) chain_low --corner tt --samples 0

corners: netlist core
	@for bench in $(BENCHES); do for corner in $(CORNERS); do \
		signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done

mc: netlist core
	signoff sim $(CONFIG) chain_high --corner tt --samples $(SEEDS)

unit:
	tclsh tests/all.tcl

signoff: netlist core
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlist core
	tclsh scripts/test.tcl $(CONFIGS)

# DRAWN FRONT END
# Magic draws the leaf cells and the front end into build/layout; signoff extracts it, and the
# chain benches take the extraction with merged fingers.
core: build/layout/frontend.mag build/extracted/frontend.spice build/merged/frontend.spice

build/layout/frontend.mag: layout/*.tcl spice/frontend_caps.spice
	@mkdir -p build/layout
	$(MAGIC) layout/frontend.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no front end"; exit 1; }

build/extracted/frontend.spice: build/layout/frontend.mag build/lvs/frontend.spice
	signoff extract signoff/frontend.toml frontend

# The same netlist with each transistor's fingers as one instance, for the chain benches.
build/merged/frontend.spice: build/extracted/frontend.spice scripts/merge_parallel.tcl
	tclsh scripts/merge_parallel.tcl $< $@

# Schematic noise with the estimated wire loads, beside the extracted figure of make corners.
noise-schematic: netlist
	@for corner in $(CORNERS); do signoff sim $(CONFIG) noise --schematic --corner $$corner \
		-D frontend_netlist=build/wired/frontend.spice || exit 1; done

# MODEL
# The model bench at tt prints its figures; its parameters follow. The long records run the
# optimised Verilator driver on each corner's parameters from the model bench.
include model/model.mk
MODEL_RUN := build/signoff/verchop.sim.model/spec/model/tt

model: netlist core
	signoff sim $(CONFIG) model --corner tt
	@echo "parameters, $(MODEL_RUN)/params.txt:"
	@cat $(MODEL_RUN)/params.txt

thd-long noise-long: netlist core build/model/verilator/Vmodel_run
	tclsh scripts/long_records.tcl $(@:-long=)

datasheet:
	tclsh scripts/datasheet.tcl

clean:
	rm -rf build
