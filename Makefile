# ---------------------------------------------------------------------------
# Makefile: netlists, benches, closed loop and sign-off
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/loft.toml

.PHONY: all netlists cosim loop settle results pytest signoff test plots clean

all: netlists cosim loop results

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
loop: netlists cosim
	signoff sim $(CONFIG) loop --corner tt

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
# Long runs outside CI
# ---------------------------------------------------------------------------
settle: netlists cosim
	signoff sim $(CONFIG) settle --corner tt

clean:
	rm -rf build
