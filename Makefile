# ---------------------------------------------------------------------------
# Makefile: netlists, benches, closed loop and sign-off
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/loft.toml

.PHONY: all setup netlists cosim loop settle check results pytest signoff test plots clean

all: loop

# ---------------------------------------------------------------------------
# Python packages, installed from requirements.txt when one is missing
# ---------------------------------------------------------------------------
setup:
	$(PYTHON) tools/setup.py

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
loop: setup netlists cosim
	@status=0; signoff sim $(CONFIG) loop --corner tt || status=$$?; \
	$(PYTHON) tools/results.py loop; \
	if [ $$status -ne 0 ]; then echo "loop: the typical-corner run did not complete (exit $$status)"; fi; \
	exit $$status

results:
	$(PYTHON) tools/results.py

# ---------------------------------------------------------------------------
# What CI runs
# ---------------------------------------------------------------------------
pytest: setup netlists cosim
	$(PYTHON) -m pytest -q tests

signoff: setup netlists cosim
	signoff run $(CONFIG)

# pytest takes one core beside the sign-off run, and its log follows the
# verdict. The sampler keeps the CPU time of every bench process for the
# account printed at the end (tools/cpu_table.py), which gates nothing.
test: setup netlists cosim
	@mkdir -p build/cpu; \
	( /usr/bin/time -f "%U %S" -o build/cpu/pytest.time $(PYTHON) -m pytest -q tests >build/pytest.log 2>&1; \
	  echo $$? >build/pytest.status ) & \
	$(PYTHON) tools/cpu_sampler.py build/cpu/samples.json & sampler=$$!; \
	status=0; /usr/bin/time -f "%U %S" -o build/cpu/signoff.time signoff run $(CONFIG) || status=$$?; \
	kill -TERM $$sampler; wait; \
	echo "pytest (build/pytest.log):"; cat build/pytest.log; \
	$(PYTHON) tools/cpu_table.py build/cpu/samples.json --signoff build/cpu/signoff.time \
	    --pytest build/cpu/pytest.time || echo "CPU account not made"; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	tests=$$(cat build/pytest.status); \
	if [ "$$tests" != 0 ]; then echo "pytest failed (exit $$tests)"; status=1; fi; \
	exit $$status

# ---------------------------------------------------------------------------
# One run of the loop bench alone, at the typical corner
# ---------------------------------------------------------------------------
settle: setup netlists cosim
	signoff sim $(CONFIG) settle --corner tt

check: setup netlists cosim
	signoff sim $(CONFIG) check --corner tt

clean:
	rm -rf build
