VENV := build/venv
PYTHON ?= $(VENV)/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PYTHON_EXE ?= /opt/eda/bin/python3

# The benches' own scripts run as python3 under signoff, so they find the environment first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build rtl gates layout sim logic model test rules check crossings flow datasheet clean venv thresholds_paths

all: build

# PYTHON ENVIRONMENT
venv: $(VENV)/bin/python3

$(VENV)/bin/python3: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

build: rtl gates layout

rtl: build/rtl/sar_logic.vvp build/rtl/sar_logic_cosim.vvp

build/rtl/sar_logic.vvp: rtl/sar_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The top that the co-simulated decks load
build/rtl/sar_logic_cosim.vvp: benches/sar_logic_cosim.sv rtl/sar_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sar_logic_cosim -o $@ $^

gates: build/rtl/sar_logic_gates.spice

build/rtl/sar_logic_gates.spice: rtl/sar_logic.sv scripts/synth_sar_logic.ys scripts/gates_to_spice.py | venv
	mkdir -p build/rtl
	ln -sf $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/rtl/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -s scripts/synth_sar_logic.ys
	$(PYTHON) scripts/gates_to_spice.py build/rtl/sar_logic_gates.v $@

# signoff's summary line shortens long lists, so every code is printed again from the bench's own log.
SIM_RUN := $(SIGNOFF) sim signoff/kolsar.toml adc_dc --corner typical --out build/sim
SIM_LOG := build/sim/spec/adc_dc/typical/command.log

sim: build venv
	@echo "adc_dc at typical: 16 DC inputs through the transistors, then the model (about 5 minutes with four free cores)"
	@echo "$(SIM_RUN)"
	@status=0; $(SIM_RUN) || status=$$?; \
	echo "Every code, from $(SIM_LOG):"; \
	$(PYTHON) scripts/adc_dc.py --codes $(SIM_LOG) || status=1; \
	exit $$status

logic: gates venv
	$(PYTHON) scripts/logic_bench.py --out build/logic

# The model at typical with nominal capacitors and comparator, no mismatch draw and no noise
model: layout venv
	$(SIGNOFF) sim signoff/kolsar.toml model --corner typical --samples 0

test: venv
	$(PYTHON) -m pytest -q tests

layout: build/layout/dac.gds

build/layout/dac.gds: layout/dac.py
	$(PYTHON_EXE) layout/dac.py $@

doc/dac_layout.png: build/layout/dac.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

rules: build/layout/dac.gds venv
	$(PYTHON) scripts/layout_rules.py $< --top dac

# The configurations run side by side, because the drawn core's checks are short and mostly
# on one thread, and would otherwise wait for the converter's.
check: build test rules
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; wait
	status=0; for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; cat $$log; \
	  case "$$(tail -n 1 $$log)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

# CORNER CROSSINGS
# Run once by hand before the corners are closed, never in CI. A failed run is
# recorded and the rest still run, so that one log holds every crossing. Each run
# keeps its own folder, because the summary line shortens long lists of figures.
CROSSINGS := ff_low_hot slow_cold_bcs fast_hot_wcs
CROSSING_BENCHES := cmp_decide dac_decide dac_kick dac_transfer adc_sleep vcm_wake

crossings: build
	rm -rf build/crossings build/crossings.log build/crossings.failed
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    { $(SIGNOFF) sim signoff/crossings/kolsar.toml $$bench --corner $$corner \
	      --out build/crossings/$$bench-$$corner 2>&1 \
	      || echo "$$bench $$corner" >> build/crossings.failed; } | tee -a build/crossings.log; \
	  done; \
	done
	for corner in $(CROSSINGS); do \
	  { $(SIGNOFF) sim signoff/crossings/dac.toml dac_bridge --corner $$corner \
	    --out build/crossings/dac_bridge-$$corner 2>&1 \
	    || echo "dac_bridge $$corner" >> build/crossings.failed; } | tee -a build/crossings.log; \
	done
	if [ -s build/crossings.failed ]; then \
	  echo "Failed crossing runs:" | tee -a build/crossings.log; \
	  tee -a build/crossings.log < build/crossings.failed; exit 1; \
	fi

# STAIRCASE WITH THE DRAWN NETWORK
# core_thresholds at one corner on a copy of the extracted core with the drawn vref and vss
# networks added as resistors at the kit's high-end values. Run by hand, never in CI.
CORNER ?= typical
PATH_RUNS := build/paths

thresholds_paths: build venv
	$(PYTHON_EXE) layout/dac.py build/layout/dac.gds --network $(PATH_RUNS)/network.json
	KOLSAR_PATHS=$(CURDIR)/$(PATH_RUNS)/network.json \
	  $(SIGNOFF) sim signoff/kolsar.toml core_thresholds --corner $(CORNER) --out $(PATH_RUNS)/$(CORNER)

# STOCK FLOW
# The same script as the flow bench, run by hand into build/flow.
flow: venv
	$(PYTHON) flow/run.py build/flow

# DATASHEET PLOTS
# One model run of 30 mismatch samples and one power run at typical, about 20 minutes. A row
# that misses still leaves its records, which the plots show, so the runs' status is not used.
DATASHEET_RUNS := build/datasheet

datasheet: build venv
	-$(SIGNOFF) sim -j 3 signoff/kolsar.toml model --corner typical --out $(DATASHEET_RUNS)/model
	-$(SIGNOFF) sim signoff/kolsar.toml adc_power --corner typical --out $(DATASHEET_RUNS)/adc_power
	$(PYTHON) scripts/datasheet.py --model $(DATASHEET_RUNS)/model \
	  --power $(DATASHEET_RUNS)/adc_power/spec/adc_power/typical/command.log --out doc
	$(PYTHON_EXE) layout/render.py build/layout/dac.gds doc/dac_layout.png

clean:
	rm -rf build
