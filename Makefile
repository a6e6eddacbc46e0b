# ---------------------------------------------------------------------------
# Makefile: netlists, benches, closed loop and sign-off
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/loft.toml

.PHONY: all netlists cosim loop settle check results pytest signoff test plots clean

all: loop

# ---------------------------------------------------------------------------
# Netlists and co-simulation images
# ---------------------------------------------------------------------------
netlists:
	tools/netlist.sh

cosim:
	$(MAKE) -C tb/cosim

# ---------------------------------------------------------------------------
# Closed loop at the typical corner, then the results table
# ---------------------------------------------------------------------------
# The table is printed whatever the loop's verdict; a run that could not
# simulate still makes the target fail after the table.
loop: netlists cosim
	@status=0; signoff sim $(CONFIG) loop --corner tt || status=$$?; \
	$(PYTHON) tools/results.py loop; \
	if [ $$status -ne 0 ]; then echo "loop: the typical-corner run did not complete (exit $$status)"; fi; \
	exit $$status

results:
	$(PYTHON) tools/results.py

# ---------------------------------------------------------------------------
# What CI runs
# ---------------------------------------------------------------------------
pytest: netlists cosim
	$(PYTHON) -m pytest -q tests

signoff: netlists cosim
	signoff run $(CONFIG)

test: netlists cosim
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# ---------------------------------------------------------------------------
# One run of the loop bench alone, at the typical corner
# ---------------------------------------------------------------------------
settle: netlists cosim
	signoff sim $(CONFIG) settle --corner tt

check: netlists cosim
	signoff sim $(CONFIG) check --corner tt

clean:
	rm -rf build
