
PYTHON ?= python3
CORNER ?= typ_1p20V_27C
CONFIG = signoff/copwcl.toml

.DEFAULT_GOAL := all
include model/model.mk

.PHONY: all main setup layout loop test tables signoff slice loop-full loop-long ramp mismatch-lock ripple-5mhz crossings enable-phases plots supply-sweep datasheet flow clean

all: main

# the loop bench at typical, its stages shown as they run
main: setup model layout
	$(PYTHON) scripts/main_job.py

setup:
	@$(PYTHON) -c "import numpy, pytest, docutils" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest docutils

# pw_core's layout: the kit's PCells come from KLayout's python ($$PYTHON_EXE), which also runs gdstk
LAYOUT_PYTHON = $(PYTHON_EXE)
layout: build/gds/pw_core.gds build/pex/pw_core.spice

build/gds/pw_core.gds: layout/pw_core.py cells/pw_core.sp cells/pw_fall.sp cells/pw_delay.sp cells/pw_rise.sp cells/pw_ctrl.sp cells/pw_pump.sp
	@test -n "$(LAYOUT_PYTHON)" || { echo "PYTHON_EXE is not set: KLayout's python is needed for the kit's PCells" >&2; exit 1; }
	@$(LAYOUT_PYTHON) -c "import klayout.db" || { echo "$(LAYOUT_PYTHON) has no klayout module" >&2; exit 1; }
	@$(LAYOUT_PYTHON) -c "import gdstk" 2>/dev/null || $(LAYOUT_PYTHON) -m pip install --quiet --no-cache-dir gdstk
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(LAYOUT_PYTHON) layout/pw_core.py --out $@

# the netlist that the benches simulate: Magic's extraction (signoff extract) with each group of
# parallel gate fingers as one instance, about 40 % less device evaluation (doc/long-runs.md)
build/pex/pw_core.spice: build/gds/pw_core.gds layout/extract.toml scripts/merge_fingers.py
	@mkdir -p $(dir $@)
	signoff extract layout/extract.toml pw_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/pw_core.spice $@

loop: layout
	signoff sim $(CONFIG) loop --corner $(CORNER)

test: setup model
	$(PYTHON) -m pytest -q tests

# the controller through the stock OpenROAD flow, its run folder in build/flow
flow:
	$(PYTHON) scripts/flow_bench.py

tables:
	$(PYTHON) scripts/tables.py --out build/tables

signoff: layout
	signoff run $(CONFIG)

slice: layout
	signoff sim benches/long.toml slice --corner $(CORNER)

loop-full: layout
	signoff sim benches/long.toml full --corner $(CORNER)

# the model against the run from lock over 20 cycles, at the band found and one band up, side by side
loop-long: model layout
	signoff sim benches/long.toml loop_long --corner typ_1p20V_27C --out build/loop_long & found=$$!; \
	signoff sim benches/long.toml loop_long_band --corner typ_1p20V_27C --out build/loop_long_band & offset=$$!; \
	wait $$found; first=$$?; wait $$offset; second=$$?; test $$first -eq 0 && test $$second -eq 0

# duty_mismatch's 60 samples started at the typical lock voltage, beside the corrector bench's own
mismatch-lock: layout
	signoff sim benches/long.toml corrector_lock --corner typ_1p20V_27C --at duty_in=25,50,75 \
	  --samples 20 --out build/mismatch_lock

# the corrector enabled at eight phases of the input at ss, 1.14 V, -40 C: every run must give
# clk_adc's duty, which a clock stuck low cannot
enable-phases: layout
	signoff sim benches/crossings.toml corrector_phase --corner slow_1p14V_m40C -j 2 --samples 0 \
	  --at duty_in=50 --at en_phase=0,1,2,3,4,5,6,7 --out build/enable_phases

# supply ripple at 5 MHz on vddc, below the specification's 20 MHz, at the slow corner
ripple-5mhz: layout
	signoff sim benches/long.toml ripple_5mhz --corner slow_1p14V_125C --out build/ripple_5mhz

# the band calibrated at -40 C must hold lock from -40 to 125 C and back
RAMP_RUN = build/ramp/spec/fit
ramp: model layout
	signoff sim benches/long.toml fit --corner $(CORNER) --at temp=-40,27,125 -j 3 --out build/ramp
	build/model/copwcl_model ramp --params-cold $(RAMP_RUN)/$(CORNER)_temp_-40.0/params.txt \
	  --params $(RAMP_RUN)/$(CORNER)_temp_27.0/params.txt --params-hot $(RAMP_RUN)/$(CORNER)_temp_125.0/params.txt

# phase noise by source from the model bench's typical run of a sign-off (build/signoff/copwcl)
MODEL_RUN ?= build/signoff/copwcl/spec/model/typ_1p20V_27C
plots: layout
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) scripts/plots.py --out plots
	$(LAYOUT_PYTHON) scripts/plot_layout.py --gds build/gds/pw_core.gds --out plots/layout.png
	$(PYTHON) scripts/plot_noise.py --noise $(MODEL_RUN)/noise.txt --params $(MODEL_RUN)/model.params \
	  --band $$(sed -n 's/^lock_band = //p' $(MODEL_RUN)/command.log) \
	  --vctrl $$(sed -n 's/^vctrl_lock_v = //p' $(MODEL_RUN)/command.log) \
	  --run "model bench, $(MODEL_RUN)" --out plots/phase_noise.png

supply-sweep:
	$(PYTHON) scripts/supply_sweep.py --corner slow_1p14V_125C --out build/supply_sweep

# the datasheet and the README's results table from one sign-off run, named by RUN_NAME
RUN ?= build/signoff
RUN_NAME ?=
datasheet:
	@test -n "$(RUN_NAME)" || { echo 'RUN_NAME is not set, e.g. make datasheet RUN_NAME="sign-off run of d17f674"' >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py --run $(RUN) --run-name "$(RUN_NAME)" --out doc/datasheet.md --readme README.md

clean:
	rm -rf build

# each block's shortest bench at the crossings of process, passives, supply and temperature
CROSSINGS = slow_1p14V_m40C fast_1p14V_125C slowmos_fastrc_1p14V_125C fastmos_slowrc_1p26V_m40C
CROSSING_BENCHES = pump enable detector divider oscillator corrector regulator bias_start pump_offset
CROSSINGS_OUT = build/crossings
CROSSING_RUNS = $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),$(corner)/$(bench)))

# Every run goes on past a missed row or a failed simulation, and the table is checked at the end
crossings: $(CROSSING_RUNS:%=$(CROSSINGS_OUT)/%/spec/table.md)
	{ echo '| Corner | Bench | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |'; \
	  echo '|---|---|---|---|---|---|---|---|---|---|'; \
	  for run in $(CROSSING_RUNS); do \
	    tail -n +3 $(CROSSINGS_OUT)/$$run/spec/table.md | sed "s#^|#| $${run%/*} | $${run#*/} |#"; \
	  done; } > $(CROSSINGS_OUT)/table.md
	! grep -E 'missed|not measured' $(CROSSINGS_OUT)/table.md

# The corrector runs at duty_in 50 only, with no mismatch samples
$(CROSSINGS_OUT)/%/spec/table.md: build/gds/pw_core.gds benches/crossings.toml signoff/copwcl.toml $(wildcard cells/*.sp benches/*.sp scripts/*.py top/*.sp)
	-signoff sim benches/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) -j 1 --samples 0 \
		$(if $(filter corrector,$(notdir $*)),--at duty_in=50) --out $(CROSSINGS_OUT)/$*
