# ============================================================================
# Makefile  DUBRA builds, benches and checks
# ============================================================================
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff layout layout-plot layout-wiring extract sim plots phase-noise logic flow model-params crossings ramp clean

# ---- CI -------------------------------------------------------------------
check: test layout signoff

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: layout | build
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/signoff-$$(basename $$config .toml).txt 2>&1 & \
	done; \
	wait; \
	for config in $(CONFIGS); do \
	    cat build/signoff-$$(basename $$config .toml).txt; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).txt | grep -q -E 'SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

# ---- the ring's layout, drawn by klayout.db ---------------------------------
layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.py
	$(PYTHON_EXE) layout/ring.py --out $@

layout-plot: build/layout/ring.gds
	$(PYTHON_EXE) layout/plot.py build/layout/ring.gds doc/ring_layout.png

layout-wiring: build/extracted/ring.spice
	$(PYTHON) layout/wiring.py build/extracted/ring.spice

# ---- the drawn ring extracted, which runs outside signoff read ---------------
extract: build/extracted/ring.spice

build/extracted/ring.spice: build/layout/ring.gds cells/ring.sp
	signoff extract signoff/ring.toml ring

# ---- the transistor loop at typical ---------------------------------------
sim: build/extracted/ring.spice
	$(PYTHON) benches/corner.py loop --corner tt --plot doc/lock_transient.png

# ---- the transistor loop at a 10 ps step, longer than CI allows -------------
# At the loop bench's 20 ps step the cycle means wander about 3 ps each way at tt and ff.
CORNER ?= tt
loop-fine: build/extracted/ring.spice
	$(PYTHON) benches/corner.py loop --corner $(CORNER) --loop-step 10e-12

# ---- lock transient of a kept loop bench run at typical ---------------------
# RUN is the run folder of `signoff sim signoff/dubra.toml loop --corner tt`, e.g.
# build/loop_tt/spec/loop/tt
lock-plot:
	$(PYTHON) benches/plots.py lock $(RUN)/loop.txt doc/lock_transient.png --vdd 1.8 --title "whole IP on transistors, ring extracted, tt, 960 MHz"

# ---- the logic's closed-loop cases and reset test --------------------------
logic: | build
	$(PYTHON) tb/logic_bench.py

# ---- the logic through OpenROAD-flow-scripts, timed at slow and fast --------
flow: | build
	$(PYTHON) flow/run.py

# ---- the model's parameters at typical, committed ---------------------------
model-params: build/extracted/ring.spice | build
	$(PYTHON) benches/fit.py --corner tt --write model/nominal_tt.json

# ---- figures of the datasheet ----------------------------------------------
plots: build/extracted/ring.spice | build
	$(PYTHON) benches/corner.py tuning --corner tt --table build/tuning_tt.csv
	$(PYTHON) benches/plots.py tuning build/tuning_tt.csv doc/tuning_curves.png --title "ring tuning curves, extracted, tt, 25 °C, 1.8 V"

# ---- estimated phase noise of a kept model bench run at typical --------------
# RUN is the run folder of `signoff sim signoff/dubra.toml model --corner tt`, which holds
# phase_noise.json.
phase-noise:
	$(PYTHON) benches/plots.py phase-noise $(RUN)/phase_noise.json doc/phase_noise.png

# ---- block decks at the crossings, outside CI -------------------------------
# One ngspice thread a run, JOBS runs at once; writes doc/crossings.md from the kept runs.
JOBS ?= 2
crossings: layout | build
	$(PYTHON) benches/crossings.py -j $(JOBS)

# ---- supply ramp from enable to the first clean strobe, outside CI ----------
# One ngspice thread; TEMP and VDD move the corner (ss with TEMP=-40 for the slow, cold end,
# ff with TEMP=125 VDD=1.71 for the fast, hot one). Writes doc/ramp.md from every run kept
# under build/ramp/.
TEMP ?=
VDD ?=
ramp: build/extracted/ring.spice | build
	@status=0; \
	$(PYTHON) benches/ramp.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD)) || status=1; \
	$(PYTHON) benches/ramp.py --doc doc/ramp.md || status=1; \
	exit $$status

clean:
	rm -rf build

build:
	mkdir -p build
