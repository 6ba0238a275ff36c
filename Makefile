# ============================================================================
# Makefile  DUBRA builds, benches and checks
# ============================================================================
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff sim plots logic clean

# ---- CI -------------------------------------------------------------------
check: test signoff

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: | build
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).txt || status=1; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).txt | grep -q -E 'SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

# ---- the transistor loop at typical ---------------------------------------
sim:
	$(PYTHON) benches/corner.py loop --corner tt --plot doc/lock_transient.png

# ---- the logic's closed-loop cases and reset test --------------------------
logic: | build
	$(PYTHON) tb/logic_bench.py

# ---- figures of the datasheet ----------------------------------------------
plots: | build
	$(PYTHON) benches/corner.py tuning --corner tt --table build/tuning_tt.csv
	$(PYTHON) benches/plots.py build/tuning_tt.csv doc/tuning_curves.png --title "ring tuning curves, schematic, tt, 25 °C, 1.8 V"

clean:
	rm -rf build

build:
	mkdir -p build
