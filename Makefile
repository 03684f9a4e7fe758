# ---------------------------------------------------------------------------
# Makefile : escdrv benches, tests and sign-off
# ---------------------------------------------------------------------------
SIGNOFF  ?= signoff
CONFIG   := signoff/escdrv.toml
CORNER   ?= tt
PYTHON   ?= python3
SIM      := $(SIGNOFF) sim $(CONFIG)

RTL      := rtl/escdrv_ctrl.sv rtl/escdrv_ctrl_cosim.sv
VVP      := build/rtl/escdrv_ctrl.vvp
GDS      := build/layout/escdrv_dac_array.gds
REDUCED  := build/layout/escdrv_dac_array.reduced.spice

BENCHES  := dac startup refbuf cmloop top gmdrv_char det_char wcmp_loop wcmp_window window_drift dacref_loop \
            unsupplied dual slice_step

.PHONY: all setup rtl layout array-netlist layout-png crossed flow test pytest array-check logic signoff demo clean $(BENCHES)
.PHONY: sweeps sweep-q sweep-temp plots model-lock lost-ground

all: rtl layout

# ---------------------------------------------------------------------------
# Python packages and tools
# ---------------------------------------------------------------------------
# demo and test call this first, so a fresh machine needs no other set-up
# step and a missing package shows before any simulation starts.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@for tool in ngspice iverilog signoff; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; \
	done

# ---------------------------------------------------------------------------
# Logic for d_cosim
# ---------------------------------------------------------------------------
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# ---------------------------------------------------------------------------
# Drawn DAC unit array
# ---------------------------------------------------------------------------
layout: $(GDS) $(REDUCED)
	$(PYTHON) -m pytest -q layout

$(GDS): layout/escdrv_dac_array.py circuits/escdrv_dac_array.sp
	$(PYTHON) layout/escdrv_dac_array.py $@

# Magic's extraction of the drawn array, then the same netlist with its
# parallel units merged; both configurations simulate the merged one.
array-netlist: $(REDUCED)

$(REDUCED): $(GDS) layout/reduce_extraction.py
	$(SIGNOFF) extract signoff/escdrv_dac_array.toml escdrv_dac_array -D array_netlist= --to build/extracted
	$(PYTHON) layout/reduce_extraction.py build/extracted/escdrv_dac_array.spice $@

layout-png: $(GDS)
	$(PYTHON) layout/plot_dac_array.py $(GDS) doc/dac_array_layout.png

# ---------------------------------------------------------------------------
# Benches at one corner
# ---------------------------------------------------------------------------
dac: rtl layout
	$(SIM) dac --corner $(CORNER) --samples 0

startup refbuf cmloop gmdrv_char det_char wcmp_loop wcmp_window window_drift dacref_loop unsupplied dual slice_step: rtl layout
	$(SIM) $@ --corner $(CORNER)

top: rtl layout
	$(SIM) top --corner $(CORNER)

# ---------------------------------------------------------------------------
# Lost ground, outside CI
# ---------------------------------------------------------------------------
# The core with its VSS open and VDD on the board supply, pins swept at tt.
# signoff's verdict is ignored, because the run is kept as a record, failures
# too. The target fails only if the sweeps were not written. Their tables
# (pin voltages, pin and supply currents, VSS) are in the run folder, and
# signoff's output is in build/lost_ground.log.
LOST_DIR  := build/lost_ground
LOST_RUN  := $(LOST_DIR)/spec/lost_ground/tt

lost-ground: layout
	rm -rf $(LOST_DIR) $(LOST_DIR).log
	mkdir -p build
	-$(SIGNOFF) sim lost_ground/escdrv_lost_ground.toml lost_ground --corner tt --out $(LOST_DIR) -j 1 \
	  > $(LOST_DIR).log 2>&1
	cat $(LOST_DIR).log
	test -s $(LOST_RUN)/lost_ground_opposite.dat
	test -s $(LOST_RUN)/lost_ground_same.dat

# ---------------------------------------------------------------------------
# Logic testbenches in Icarus
# ---------------------------------------------------------------------------
# The same command as the signoff bench logic, with its own run folder.
logic:
	mkdir -p build/logic
	$(PYTHON) scripts/logic_bench.py --out build/logic > build/logic/figures.txt
	cat build/logic/figures.txt
	grep -qx "failures = 0" build/logic/figures.txt
	grep -qx "unknown_outputs = 0" build/logic/figures.txt

# ---------------------------------------------------------------------------
# Benches at the crossed corners, outside CI
# ---------------------------------------------------------------------------
CROSSED  := ff_low_hot,ff_cold,ss_rc_low,ff_rc_high
CROSSED_JOBS ?= 4

crossed: setup rtl layout
	$(SIGNOFF) sim crossed/escdrv_crossed.toml dac dacref_loop refbuf cmloop gmdrv_char det_char wcmp_loop \
	  startup top --corner $(CROSSED) --samples 0 --out build/crossed -j $(CROSSED_JOBS)

# ---------------------------------------------------------------------------
# Logic through the OpenROAD flow
# ---------------------------------------------------------------------------
flow:
	$(PYTHON) flow/run_flow.py --out build/flow

# ---------------------------------------------------------------------------
# Demonstration at Q 20
# ---------------------------------------------------------------------------
# signoff also judges the Q 100 rows at Q 20, so its verdict is ignored here;
# plot_demo.py fails unless the bench itself finished. The bench's progress
# lines are shown while it runs.
DEMO     := build/demo/spec/top/tt_q_20.0

demo: setup rtl layout
	@rm -rf build/demo
	@mkdir -p build
	@echo "demo: whole circuit at tt with a Q 20 tank, about 10 minutes"
	@$(SIM) top --corner tt --at q=20 --out build/demo > build/demo.log 2>&1 & \
	  tail -F -s 5 --pid=$$! $(DEMO)/command.log 2>/dev/null | grep --line-buffered '^\[' ; \
	  wait
	$(PYTHON) scripts/plot_demo.py $(DEMO) build/demo.png

# ---------------------------------------------------------------------------
# Whole-circuit sweeps on transistors, outside CI
# ---------------------------------------------------------------------------
# One signoff command a run, so that each run has its own folder and CPU
# time (make -j 3 runs three at once). signoff judges the Q 100 rows at
# every Q, so its verdict is ignored here, and sweep_table.py fails on a
# run that is missing or did not finish. A run's .time file marks it as
# done, so remove build/sweeps to run them again.
SWEEP_DIR  := build/sweeps
SWEEP_Q    := q5_t27 q10_t27 q20_t27 q50_t27 q100_t27
SWEEP_TEMP := q5_t-40 q100_t-40 q5_t125 q100_t125
SWEEP_TIME := /usr/bin/time -f "cpu_s = %U %S"

sweep_q    = $(patsubst q%,%,$(word 1,$(subst _, ,$(1))))
sweep_temp = $(patsubst t%,%,$(word 2,$(subst _, ,$(1))))

$(SWEEP_DIR)/%.time: | $(VVP) $(REDUCED)
	@mkdir -p $(SWEEP_DIR)
	@echo "sweep: top at tt, Q $(call sweep_q,$*), $(call sweep_temp,$*) C, in $(SWEEP_DIR)/$*"
	-@$(SWEEP_TIME) -o $@ $(SIM) top --corner tt --at q=$(call sweep_q,$*) \
	  --at temp=$(call sweep_temp,$*) --out $(SWEEP_DIR)/$* -j 1 > $(SWEEP_DIR)/$*.log 2>&1

sweep-q: $(SWEEP_Q:%=$(SWEEP_DIR)/%.time)
	$(PYTHON) scripts/sweep_table.py $(SWEEP_DIR) $(SWEEP_Q)

sweep-temp: $(SWEEP_TEMP:%=$(SWEEP_DIR)/%.time)
	$(PYTHON) scripts/sweep_table.py $(SWEEP_DIR) $(SWEEP_TEMP)

sweeps: $(SWEEP_Q:%=$(SWEEP_DIR)/%.time) $(SWEEP_TEMP:%=$(SWEEP_DIR)/%.time)
	$(PYTHON) scripts/sweep_table.py $(SWEEP_DIR) $(SWEEP_Q) $(SWEEP_TEMP) --csv $(SWEEP_DIR)/sweeps.csv

# ---------------------------------------------------------------------------
# Datasheet plots, outside CI
# ---------------------------------------------------------------------------
# The dac and startup runs are kept in build/plots; remove it to run them
# again. The supply plot reads the sweep runs above, so make sweeps comes
# first. signoff's verdict is ignored, because the plot scripts read every
# run's own file and fail on one that is missing or garbled.
PLOT_DIR  := build/plots
PLOT_JOBS ?= 3

$(PLOT_DIR)/dac.log: | $(VVP) $(REDUCED)
	@mkdir -p $(PLOT_DIR)
	-$(SIM) dac --corner tt,slow,hot,fast --samples 30 --out $(PLOT_DIR)/dac -j $(PLOT_JOBS) > $@ 2>&1

$(PLOT_DIR)/startup.log: | $(VVP) $(REDUCED)
	@mkdir -p $(PLOT_DIR)
	-$(SIM) startup --corner tt --at q=5,100 --out $(PLOT_DIR)/startup -j $(PLOT_JOBS) > $@ 2>&1

plots: $(PLOT_DIR)/dac.log $(PLOT_DIR)/startup.log
	$(PYTHON) scripts/plot_dac_steps.py $(PLOT_DIR)/dac/spec/dac doc/dac_steps.png
	$(PYTHON) scripts/plot_startup.py $(PLOT_DIR)/startup/spec/startup doc/startup_tt.png
	$(PYTHON) scripts/plot_supply.py $(SWEEP_DIR) doc/supply_current_tt.png $(SWEEP_Q) $(SWEEP_TEMP)

# ---------------------------------------------------------------------------
# Loop model at tt, outside CI
# ---------------------------------------------------------------------------
# The model bench at tt and its two temperatures, then the lock from code 127
# at Q 5, 20 and 100 and the held amplitude against Q, from the parameters
# that each run saved. signoff's verdict is ignored; the report fails on a
# run without parameters.
MODEL_DIR := build/model_lock
MODEL_RUN := $(MODEL_DIR)/spec/model

model-lock: rtl layout
	rm -rf $(MODEL_DIR)
	-$(SIM) model --corner tt --out $(MODEL_DIR) -j 3 > $(MODEL_DIR).log 2>&1
	$(PYTHON) -m model.report lock $(MODEL_RUN)/tt doc/model_lock.png doc/model_lock.rst
	$(PYTHON) -m model.report amplitude doc/model_amplitude_tt.png \
	  $(MODEL_RUN)/tt_temp_-40 $(MODEL_RUN)/tt $(MODEL_RUN)/tt_temp_125

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: setup layout pytest array-check signoff

pytest:
	$(PYTHON) -m pytest -q tests

array-check:
	$(PYTHON) scripts/gen_dac_array.py build/array-check >/dev/null
	cmp build/array-check/circuits/escdrv_dac_array.sp circuits/escdrv_dac_array.sp

signoff: rtl layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
