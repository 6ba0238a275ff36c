# ============================================================================
# Makefile  DUBRA builds, benches and checks
# ============================================================================
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff sim plots clean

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

plots:
	$(PYTHON) benches/plots.py

clean:
	rm -rf build

build:
	mkdir -p build
