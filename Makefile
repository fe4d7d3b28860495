# nRERL cells for IHP SG13G2.
#   make library   set up, build every cell, choose the phase amplitudes, characterize, write the views and datasheets
#   make test      set up, then the whole sign-off as pytest (what .ci/run calls)
SHELL     := /bin/bash
# the project's Python by name: a machine's python3 may be another version
PYTHON3   ?= python3.11
VENV      := .venv
PY        := $(VENV)/bin/python
# pytest-xdist workers, one a core; tests go out one by one, the longest
# first, and the heavy results are made once a run for all workers (tests/conftest.py)
TEST_JOBS ?= $(shell nproc)
SHARED_REFS ?= ../shared/references

.PHONY: setup references library test clean

setup: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# the project's own copy of the source papers, as shared/ holds them now
# (a paper shared/ renamed or dropped goes here too)
references:
	rm -rf docs/references
	mkdir -p docs/references
	cp $(SHARED_REFS)/INDEX.md $(SHARED_REFS)/*.txt docs/references/

library: setup
	$(PY) -m nrerl.build
	$(PY) -m nrerl.supply
	$(PY) -m nrerl.characterize
	$(PY) -m nrerl.views
	$(PY) -m nrerl.datasheet

test: setup
	$(PY) -m pytest -n $(TEST_JOBS) --dist load --maxschedchunk 1 --durations=25 tests

clean:
	rm -rf build
