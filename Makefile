# rxpll build, tests and sign-off

CORNER ?= tt

# Every Python command, the benches' included, runs in build/venv, made from requirements.txt
# on first use. BASE_PYTHON is the interpreter that makes it.
BASE_PYTHON ?= python3
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
CONFIG := signoff/rxpll.toml
BENCHES := dco tdc dtc mmd phases loop model logic flow

.PHONY: all venv build test test-python test-rtl signoff lock pending plots layout-plot model-cases crossings wireload wireload-table area datasheet $(BENCHES)

all: test

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/installed

build: venv
	$(MAKE) -C tests/rtl build

test: test-python test-rtl

test-python: venv
	$(PYTHON) -m pytest -q tests

test-rtl: venv
	$(MAKE) -C tests/rtl test

# one bench at one corner while designing
$(BENCHES): venv
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: venv
	signoff run $(CONFIG)

lock:
	signoff lock

pending:
	@cat signoff/pending

plots: venv
	$(PYTHON) tools/plot_tuning.py build/signoff/rxpll.sim.dco/spec/dco/tt/tuning.csv doc/tuning_curves.png
	$(PYTHON) tools/plot_lock.py build/signoff/rxpll.sim.loop/spec/loop/tt/phase_error.csv doc/lock_transient.png

# the routed logic from the flow bench's last run, drawn with the klayout module of $PYTHON_EXE
layout-plot:
	$(PYTHON_EXE) tools/plot_layout.py

# parameter sets of the model bench at tt, ss and ff, kept as test inputs; each run empties the
# bench's folder, so every corner is copied out before the next one runs
model-cases: venv
	for corner in tt ss ff; do \
	    signoff sim $(CONFIG) model --corner $$corner || exit 1; \
	    $(PYTHON) -m rxpll.model.cases build/signoff/rxpll.sim.model/spec/model tests/cases $$corner || exit 1; \
	done

# block benches at the crossings of the corner ranges, two runs at a time, outside CI
crossings: venv
	$(PYTHON) tools/crossings.py run
	$(PYTHON) tools/crossings.py table

# every bench at every corner with the wire loads doubled, three runs at a time, outside CI
wireload: venv
	$(PYTHON) tools/wireload.py run -j 3

# margins at one and two times, against the values of a whole sign-off run at one times
REFERENCE ?= build/signoff/rxpll/spec/values.csv
REFERENCE_NAME ?= the sign-off run in build/signoff/rxpll
wireload-table: venv
	$(PYTHON) tools/wireload.py table $(REFERENCE) "$(REFERENCE_NAME)"

# estimated area of the analog blocks from their netlists
area: venv
	$(PYTHON) tools/area.py

# datasheet tables and plots from the spec folder of a whole sign-off run, named by RUN_NAME
RUN ?= build/signoff/rxpll/spec
datasheet: venv
	@test -n "$(RUN_NAME)" || { echo "make datasheet needs RUN_NAME, the run as the datasheet names it"; exit 1; }
	$(PYTHON) tools/datasheet_tables.py $(RUN) --run "$(RUN_NAME)"
	$(PYTHON) tools/plot_tuning.py $(RUN)/dco/tt/tuning.csv doc/datasheet_tuning.png
	$(PYTHON) tools/plot_lock.py $(RUN)/loop/tt/phase_error.csv doc/datasheet_lock.png
	cp $(RUN)/model/tt/phase_noise.png doc/datasheet_phase_noise.png
