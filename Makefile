SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
BUILD := build
PYTHON ?= python3

LEAVES := sense_osc ref_osc tc_bias tspc_dff time_comparator
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists core-views layout wire-loads cosim cosim-test benches test logic-test reset-test equivalence-test flow gate-test typical crossings lock-run starver-share fine-run model mismatch character free-check correction-corners check clean

all: netlists core-views layout cosim benches

# xschem leaves
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# tripsense_core: the schematic view carries the estimated wire loads, the LVS view the leaves alone
core-views: $(BUILD)/spice/tripsense_core_schematic.spice $(BUILD)/spice/tripsense_core_lvs.spice

$(BUILD)/spice/tripsense_core_schematic.spice: spice/tripsense_core.spice spice/tripsense_core_wires.spice
	@mkdir -p $(@D)
	@echo "* made by make from $^" > $@
	awk -v wires=spice/tripsense_core_wires.spice '/^\.ends/ { while ((getline line < wires) > 0) print line } { print }' spice/tripsense_core.spice >> $@
	@test $$(grep -c '^cwire' $@) = $$(grep -c '^cwire' spice/tripsense_core_wires.spice) || { rm -f $@; exit 1; }

$(BUILD)/spice/tripsense_core_lvs.spice: $(BUILD)/xschem/sense_osc.spice $(BUILD)/xschem/ref_osc.spice $(BUILD)/xschem/tc_bias.spice spice/tripsense_core.spice
	@mkdir -p $(@D)
	@echo "* made by make from $^" > $@
	cat $^ >> $@

# drawn core, sizes from the leaves' netlists
LAYOUT := $(BUILD)/layout/tripsense_core.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT)

$(LAYOUT): layout/tripsense_core.tcl $(BUILD)/xschem/sense_osc.spice $(BUILD)/xschem/ref_osc.spice $(BUILD)/xschem/tc_bias.spice
	rm -rf $(@D) && mkdir -p $(@D)
	$(MAGIC) layout/tripsense_core.tcl < /dev/null > $(@D)/magic.log 2>&1 || { tail -20 $(@D)/magic.log; exit 1; }
	@grep -q '^drawn ' $(@D)/magic.log && test -s $@ || { grep -i 'error\|too close' $(@D)/magic.log | head -20; rm -f $@; exit 1; }
	@grep '^drawn ' $(@D)/magic.log

# the schematic view's wire loads, taken from the drawn core after a layout change, outside CI
wire-loads: layout
	signoff extract signoff/tripsense_core.toml tripsense_core
	$(PYTHON) layout/wire_loads.py $(BUILD)/extracted/tripsense_core.spice spice/tripsense_core_wires.spice

# control logic
CTRL_RTL := rtl/tripsense_ctrl.sv
LOGIC_DIR := $(BUILD)/logic
N_FAST := $(shell sed -n 's/.*parameter int N_FAST *= *\([0-9][0-9]*\).*/\1/p' $(CTRL_RTL))
K_FAST := $(shell sed -n 's/.*parameter int K_FAST *= *\([0-9][0-9]*\).*/\1/p' $(CTRL_RTL))
CORRECTION_TABLE := tests/cases/correction_table.txt

# the kit's clock gate, simulated from its own model
# UNIT_DELAY is left empty because only the gate is taken from the library and
# its functional model has no delay of its own.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_CELLS := -DFUNCTIONAL -DUNIT_DELAY= -v $(KIT_VERILOG)/primitives.v -v $(KIT_VERILOG)/sky130_fd_sc_hd.v
KIT_CELLS_ICARUS := -DFUNCTIONAL -DUNIT_DELAY= $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

cosim: $(BUILD)/verilator/tripsense_ctrl.so

# vlnggen names its library after the first .v argument, here one of the kit's,
# so it works in its own emptied folder and the one library left there is moved
$(BUILD)/verilator/tripsense_ctrl.so: rtl/tripsense_ctrl_cosim.sv $(CTRL_RTL)
	rm -rf $(BUILD)/verilator/tripsense_ctrl && mkdir -p $(BUILD)/verilator/tripsense_ctrl
	cd $(BUILD)/verilator/tripsense_ctrl && ngspice -- vlnggen -j 1 -Wno-TIMESCALEMOD --top-module tripsense_ctrl_cosim \
		$(KIT_CELLS) $(abspath rtl/tripsense_ctrl_cosim.sv) $(abspath $(CTRL_RTL)) > vlnggen.log 2>&1
	library=$$(find $(BUILD)/verilator/tripsense_ctrl -maxdepth 1 -name '*.so'); \
	[ $$(echo "$$library" | grep -c .) -eq 1 ] || { tail -20 $(BUILD)/verilator/tripsense_ctrl/vlnggen.log; exit 1; }; \
	mv "$$library" $@

logic-test:
	rm -rf $(LOGIC_DIR)/verilator && mkdir -p $(LOGIC_DIR)
	verilator --binary --timing --no-sched-zero-delay -j 1 --timescale 1ps/1ps \
		-MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
		--top-module tripsense_ctrl_tb -GN_FAST=$(N_FAST) -GK_FAST=$(K_FAST) -Mdir $(LOGIC_DIR)/verilator -o tripsense_ctrl_tb \
		$(KIT_CELLS) $(CTRL_RTL) tests/logic/tripsense_ctrl_tb.sv > $(LOGIC_DIR)/verilator.log 2>&1 \
		|| { tail -40 $(LOGIC_DIR)/verilator.log; exit 1; }
	$(LOGIC_DIR)/verilator/tripsense_ctrl_tb +verilator+seed+1 +verilator+quiet +correction_table=$(CORRECTION_TABLE)

# the wrapper through d_cosim, with digital stand-in rings
cosim-test: cosim
	@mkdir -p $(LOGIC_DIR)
	ngspice -b tests/logic/tripsense_ctrl_cosim.cir > $(LOGIC_DIR)/cosim.log 2>&1 || { tail -20 $(LOGIC_DIR)/cosim.log; exit 1; }
	@grep 'expected' $(LOGIC_DIR)/cosim.log

reset-test:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/tripsense_ctrl_reset.vvp \
		$(KIT_CELLS_ICARUS) tests/logic/tripsense_ctrl_reset_tb.sv $(CTRL_RTL)
	vvp -n $(LOGIC_DIR)/tripsense_ctrl_reset.vvp

# the equivalence bench on a copy of the synthesised netlist with one gate changed, which must not prove
equivalence-test:
	@mkdir -p $(LOGIC_DIR)
	$(PYTHON) flow/equivalence.py --netlist-patch tests/cases/equivalence_gate.patch > $(LOGIC_DIR)/equivalence_test.log 2>&1 \
		|| { tail -20 $(LOGIC_DIR)/equivalence_test.log; exit 1; }
	@awk '$$1 == "unproven_outputs" { found = 1; print "planted netlist:", $$0; if ($$3 + 0 < 1) exit 1 } END { exit !found }' \
		$(LOGIC_DIR)/equivalence_test.log || { echo "the planted netlist was proven or gave no count"; exit 1; }

# the kit's ORFS flow on the control, then its routed netlist in Icarus and its energy at tt
flow:
	$(PYTHON) flow/run.py

# the routed netlist of the last flow run in Icarus and its energy, without running the flow again
gate-test:
	$(PYTHON) flow/run.py --reuse

# bench support
$(BUILD)/spice/control_parameters.spice: benches/control_parameters.py rtl/tripsense_ctrl.sv model/correction.py model/design.py
	@mkdir -p $(@D)
	$(PYTHON) benches/control_parameters.py $@

# The host of every whole-circuit deck is built with the control into this one library, in its own
# folder, as vlnggen names the library after the first of the kit's .v files.
$(BUILD)/verilator/conversion_host.so: benches/conversion_host.sv rtl/tripsense_ctrl.sv
	@rm -rf $(BUILD)/verilator/conversion_host && mkdir -p $(BUILD)/verilator/conversion_host
	cd $(BUILD)/verilator/conversion_host && ngspice -- vlnggen -Wno-TIMESCALEMOD $(KIT_CELLS) $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	library=$$(find $(BUILD)/verilator/conversion_host -maxdepth 1 -name '*.so'); \
	[ $$(echo "$$library" | grep -c .) -eq 1 ] || { tail -20 $(BUILD)/verilator/conversion_host/vlnggen.log; exit 1; }; \
	mv "$$library" $@

benches: $(BUILD)/spice/control_parameters.spice $(BUILD)/verilator/conversion_host.so

# project tests
test: netlists cosim-test equivalence-test
	$(PYTHON) -m unittest discover -s tests -t . -v

# one fast conversion at the typical corner
typical: all
	signoff sim signoff/tripsense.toml trip --corner tt

# each block's shortest bench at the crossings of the corners, outside CI
crossings: all
	signoff sim studies/crossings.toml core comparator --corner ff_hot_1v62 --at temp=100 --samples 0 --out $(BUILD)/crossings/ff_hot_1v62
	signoff sim studies/crossings.toml core comparator --corner ss_cold_low_passives --at temp=0 --samples 0 --out $(BUILD)/crossings/ss_cold_low_passives

# injection locking of the rings where the period ratio passes 1/2, 3/5, 2/3 and 3/4, with estimated rail resistance, outside CI
# On the schematic 3/4 passes inside 0 to 100 C only at ff_cold (about 118 C at tt). One corner at a time, as the bench runs four ngspice itself.
lock-run: all
	signoff sim studies/lock_run.toml lock_run --corner tt,ff_cold,ss_hot -j 1 --samples 0 --out $(BUILD)/lock_run

# share of the reference ring's fall delay that its NMOS starvers set, on the schematic view at 0 C and 100 C, outside CI
# One corner at a time, as the bench runs four ngspice itself.
starver-share: all
	signoff sim studies/starver.toml starver --corner tt,ss_hot,ff_cold -j 1 --samples 0 --out $(BUILD)/starver_share

# one fine conversion of the whole circuit at tt on each side of the model's fine trip code, outside CI
# The bench runs its two conversions as two ngspice side by side, each about 140 us of simulated time.
fine-run: all
	signoff sim studies/fine_run.toml fine_run --corner tt --samples 0 --out $(BUILD)/fine_run

# the model at tt with its eight mismatch samples
model: all
	signoff sim signoff/tripsense.toml model --corner tt --samples 8 -j 4 --out $(BUILD)/model

# the mismatch samples alone, with each sample's ratios
mismatch: all
	signoff sim signoff/tripsense.toml model comparator --corner tt --samples 8 --out $(BUILD)/mismatch
	$(PYTHON) benches/mismatch_table.py $(BUILD)/mismatch/spec/model

# the model's free-running ratio at 20 C against each ring alone and both together, at ff_cold and tt, outside CI
free-check: all
	signoff sim studies/free_running.toml free_running --corner ff_cold,tt --samples 0 --out $(BUILD)/free_running

# the corrected trip shift on the extracted core at ss and ff, each with its capacitors at both extremes, outside CI
correction-corners: all
	signoff sim studies/correction_corners.toml supply_extracted --corner ss_cap_high,ss_cap_low,ff_cap_low,ff_cap_high --at temp=0,100 --samples 0 -j 4 --out $(BUILD)/correction_corners

# characterisation of both rings over temperature and supply, outside CI
character: all
	signoff sim studies/character.toml character --samples 0 --out $(BUILD)/character

# what CI runs: build, unit tests, every sign-off configuration, the mismatch spread, bench minutes, then the open items
# The configurations run side by side, the smaller ones on two cores, and each log is printed whole once all have ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIDE_CONFIGS := $(filter-out signoff/tripsense.toml,$(CONFIGS))

check: all test
	@status=0; pids=""; mkdir -p $(BUILD)/logs; \
	for config in $(SIDE_CONFIGS); do \
		signoff run $$config -j 2 > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/tripsense.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do cat $(BUILD)/logs/$$(basename $$config .toml).log; done; \
	echo "period ratio of each mismatch sample at tt:"; \
	$(PYTHON) benches/mismatch_table.py $(BUILD)/signoff/tripsense/spec/model || status=1; \
	echo "minutes of each bench, from its run folders:"; \
	$(PYTHON) benches/bench_minutes.py $(BUILD)/signoff/tripsense/spec || status=1; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
