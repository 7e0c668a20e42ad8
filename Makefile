# picoregulator build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build

LEAVES := ladder tap_mux bias preamp strongarm power_slice

.PHONY: all netlists controller logic layout rules sim test unit-tests signoff clean datasheet model-parameters records \
	undershoot-parameters undershoot-phase comparator-noise wake-model wake-light-loads

all: netlists controller layout

netlists: $(BUILD)/spice/window.spice $(BUILD)/lvs/window.spice $(BUILD)/spice/power_array.spice \
	$(foreach leaf,$(LEAVES),$(BUILD)/lvs/$(leaf).spice)

# window block: leaves in front of the hand-written level
WINDOW_LEAVES := ladder tap_mux bias preamp strongarm
$(BUILD)/spice/window.spice: $(foreach leaf,$(WINDOW_LEAVES),$(BUILD)/spice/$(leaf).spice) cells/window.spice
	cat $^ > $@

# power array: slice in front of the typed-out array
$(BUILD)/spice/power_array.spice: $(BUILD)/spice/power_slice.spice cells/power_array.spice
	cat $^ > $@

cells/power_array.spice: scripts/gen_power_array.py
	$(PYTHON) $< --output $@

# controller: Icarus build for d_cosim, and gates on the kit cells
CELL_VERILOG := $(KIT)/libs.ref/sg13g2_stdcell/verilog
CELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
controller: $(BUILD)/cosim/controller.vvp $(BUILD)/spice/controller_gates.spice

# The kit's cell models draw "sorry" notes from Icarus on their specify
# blocks, which Icarus skips, so those lines are filtered out.
$(BUILD)/cosim/controller.vvp: rtl/controller_cosim.sv rtl/controller.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^ $(CELL_VERILOG)/sg13g2_udp.v $(CELL_VERILOG)/sg13g2_stdcell.v \
	  2>&1 | { grep -v 'sorry: ifnone with an edge-sensitive path' || true; }
	@test -s $@

$(BUILD)/synth/controller.json: rtl/controller.sv scripts/synth_controller.tcl
	@mkdir -p $(dir $@)
	OUTPUT=$@ yosys -q -c scripts/synth_controller.tcl
	@cat $(BUILD)/synth/controller.stat | grep -E 'cells|Chip area'

$(BUILD)/spice/controller_gates.spice: $(BUILD)/synth/controller.json scripts/gates_to_spice.py
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/gates_to_spice.py $< $(CELL_SPICE) $@

# controller logic bench and reset test in Icarus, on the RTL and the netlist
logic: controller
	$(PYTHON) scripts/logic.py

# netlist a leaf schematic as a subcircuit
# xschem leaves the top-level .subckt commented out, so uncomment it here.
$(BUILD)/spice/%.spice: xschem/%.sch xschem/%.sym xschem/lv_nmos.sym xschem/lv_pmos.sym
	@mkdir -p $(BUILD)/xschem $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem; set undo_type memory" \
	  -o $(CURDIR)/$(BUILD)/xschem -N $*.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  $(BUILD)/xschem/$*.spice > $@

# drop estimated wire loads for LVS
$(BUILD)/lvs/%.spice: $(BUILD)/spice/%.spice
	@mkdir -p $(dir $@)
	grep -v -i '^Cw' $< > $@

# drawn window block
# Magic draws it from the kit's device generators, and the rppd bodies get
# their EXTBlock layer afterwards.
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(BUILD)/layout/window.gds

$(BUILD)/layout/window.gds: layout/window.tcl layout/extblock.py
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/window.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1 \
	  || { tail -n 20 $(BUILD)/layout/magic.log; exit 1; }
	@grep -q 'Error' $(BUILD)/layout/magic.log && { grep 'Error' $(BUILD)/layout/magic.log; exit 1; } || true
	klayout -zz -rd gds=$@ -r layout/extblock.py

# picture of the drawn window for its document (committed)
doc/window_layout.png: $(BUILD)/layout/window.gds layout/render.py
	klayout -zz -rd gds=$< -rd out=$@ -r layout/render.py

# latch-up tie distance and wide-line spacing of the drawn window
rules: $(BUILD)/layout/window.gds
	$(PYTHON) layout/rules.py $< window

# regulation bench at the typical corner
sim: all
	signoff sim signoff/picoregulator.toml regulation --corner tt

# datasheet table and curves from the last sign-off run of the macro
# Name the run, for example make datasheet RUN="sign-off run 12". Needs matplotlib.
datasheet:
	@test -n "$(RUN)" || { echo "error: name the sign-off run, RUN=..."; exit 1; }
	$(PYTHON) scripts/datasheet_figures.py $(BUILD)/signoff/picoregulator/spec doc/datasheet.md "$(RUN)"

# controller through the kit's OpenROAD flow, timed at slow and fast
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/controller/base
.PHONY: flow
flow:
	$(PYTHON) scripts/flow.py

$(FLOW_RESULTS)/6_final.gds: rtl/controller.sv scripts/flow.py $(wildcard flow/controller/*)
	$(PYTHON) scripts/flow.py

# routed controller with its wire capacitance, for the quiescent replay (committed)
# The flow takes about 4 min of one core, so the quiescent bench reads the
# committed netlist, and a unit test fails when its sources have changed since.
ROUTED := cells/controller_routed.spice
.PHONY: routed routed-power
routed: $(FLOW_RESULTS)/6_final.gds scripts/routed_to_spice.py scripts/gates_to_spice.py
	$(PYTHON) scripts/routed_to_spice.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef \
	  $(CELL_SPICE) $(ROUTED)

# OpenROAD's power report of the routed controller under the activity of a
# quiescent run, for example make routed-power RUN=build/quiescent/spec/quiescent/tt_iload_0.001
routed-power: $(FLOW_RESULTS)/6_final.gds
	@test -n "$(RUN)" || { echo "error: name the quiescent run folder, RUN=..."; exit 1; }
	$(PYTHON) scripts/routed_power.py $(RUN)

# picture of the routed controller for its document (committed)
doc/controller_layout.png: $(FLOW_RESULTS)/6_final.gds layout/render.py
	klayout -zz -rd gds=$< -rd out=$@ -rd cell=controller -rd width=600 -rd height=600 -r layout/render.py

# model parameters at tt, from the load step bench's own block runs
# The bench runs at the corner's 1.2 V and at 1.1 V, each time with its
# transistor load step. The step_band row runs the same condition again and
# reports no settled error there, so signoff's verdict is not used. Instead
# the table step fails unless both supplies gave every model figure.
MODEL_RUN := $(BUILD)/model-parameters
model-parameters: all
	rm -rf $(MODEL_RUN)
	-signoff sim signoff/picoregulator.toml load_step --corner tt --at ilow=0.0005 --at ihigh=0.002 \
	  --at vdd=1.2,1.1 -j 1 --out $(MODEL_RUN) > $(MODEL_RUN).log 2>&1
	$(PYTHON) model/records.py parameters --runs $(MODEL_RUN)/spec/load_step --supplies 1.2,1.1

# limit-cycle and ripple records of the model (outside CI)
records: controller
	@mkdir -p $(BUILD)/records doc/records
	$(PYTHON) model/records.py limit_cycles
	$(PYTHON) model/records.py ripple

# wake-up of the loop model from 0 V at every corner, both supply ends and loads to 4 mA
wake-model: netlists controller
	@mkdir -p $(BUILD)/records doc/records
	$(PYTHON) model/records.py wake --folder $(BUILD)/records/wake
# undershoot of the 0.5 to 2 mA step over one drift period (outside CI)
# undershoot-parameters runs the load step bench once at each corner with the
# step at 400 ns, the record's reference instant, for the model's parameters and
# the transistor figure there. The window_mv setting makes the undershoot and
# step_band rows ask for one and the same run. undershoot-phase sweeps the step
# over the drift in the model, then runs the transistors with the step at the
# model's worst phase. The rows' own step lands on the matched phase that the
# load step bench picks. As in model-parameters, the table steps judge the runs,
# not signoff's verdict.
PHASE_RUN := $(BUILD)/undershoot-phase
PHASE_CORNERS := tt fast_hot slow_cold slow_hot
PHASE_CHECKED := tt fast_hot
PHASE_STEP := --at ilow=0.0005 --at ihigh=0.002 --at window_mv=20
undershoot-parameters: all
	rm -rf $(PHASE_RUN)/parameters-*
	@mkdir -p $(PHASE_RUN)
	for corner in $(PHASE_CORNERS); do \
	  signoff sim signoff/picoregulator.toml load_step --corner $$corner $(PHASE_STEP) --at t_step_ns=400 \
	    -j 1 --out $(PHASE_RUN)/parameters-$$corner > $(PHASE_RUN)/parameters-$$corner.log 2>&1 || true; \
	done
	$(PYTHON) model/records.py corner_parameters --folder $(PHASE_RUN)

undershoot-phase: all
	rm -rf $(PHASE_RUN)/transistors-* $(PHASE_RUN)/*_phase* $(PHASE_RUN)/model_sweep.csv
	@mkdir -p $(PHASE_RUN) doc/records
	$(PYTHON) model/records.py undershoot_phase --folder $(PHASE_RUN)
	for corner in $(PHASE_CHECKED); do \
	  step=$$($(PYTHON) model/records.py worst_step --corner $$corner --folder $(PHASE_RUN)) || exit 1; \
	  echo "undershoot-phase: transistors at $$corner, step at $$step ns"; \
	  signoff sim signoff/picoregulator.toml load_step --corner $$corner $(PHASE_STEP) --at t_step_ns=$$step \
	    -j 1 --out $(PHASE_RUN)/transistors-$$corner > $(PHASE_RUN)/transistors-$$corner.log 2>&1 || true; \
	done
	$(PYTHON) model/records.py phase_table --folder $(PHASE_RUN) --checked "$(PHASE_CHECKED)"

# input-referred noise of both comparator paths at tt, fast_hot and slow_hot
# (outside CI), on the schematic window with the StrongARMs in precharge
comparator-noise: netlists
	@mkdir -p doc/records
	$(PYTHON) scripts/comparator_noise.py --folder $(BUILD)/comparator-noise --out doc/records/comparator_noise.csv

# wake-up on transistors at fast_hot and light loads (outside CI)
# The 4 mA row sets vdd = 1.1, so signoff sim also runs each load at 1.1 V,
# and the record leaves those runs out. As in model-parameters, the record's
# script judges the runs, not signoff's verdict.
LIGHT_RUN := $(BUILD)/wake-light-loads
LIGHT_LOADS := 0.00001,0.00005,0.0002
LIGHT_SIM := signoff sim signoff/picoregulator.toml wakeup --corner fast_hot --at iload=$(LIGHT_LOADS) \
	--at window_mv=20 --at gain=4 -j 3 --out $(LIGHT_RUN)
wake-light-loads: all
	rm -rf $(LIGHT_RUN)
	@mkdir -p doc/records
	-$(LIGHT_SIM) > $(LIGHT_RUN).log 2>&1
	$(PYTHON) scripts/wake_light_loads.py --runs $(LIGHT_RUN)/spec/wakeup --loads $(LIGHT_LOADS) \
	  --command "$(strip $(LIGHT_SIM))" --out doc/records/wake_light_loads.csv

unit-tests:
	$(PYTHON) tests/run_tests.py

# whole sign-off on every configuration, then the project's own tests
# The window block's own run is short, so it runs beside the macro's, three
# runs at a time. It runs at the macro's priority, because at a lower one
# its runs starved behind the macro's and hit signoff's 30 minute time-out
# on a slower machine (sign-off run 17).
signoff: all
	@status=0; \
	signoff run -j 3 signoff/window.toml > $(BUILD)/signoff-window.log 2>&1 & window=$$!; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/window.toml) continue;; esac; \
	  signoff run $$config | tee $(BUILD)/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 $(BUILD)/signoff-$$(basename $$config .toml).log | grep -q -E '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	wait $$window; cat $(BUILD)/signoff-window.log; \
	tail -n 1 $(BUILD)/signoff-window.log | grep -q -E '^SIGNOFF (PASS|OPEN)' || status=1; \
	echo "pending items:"; grep -v -E '^\s*(#|$$)' signoff/pending || true; \
	exit $$status

# run the project's own tests first, so that a sign-off failure cannot hide them
test: unit-tests rules signoff

clean:
	rm -rf $(BUILD)
