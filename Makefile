# tektrs: benches, tests and sign-off.
#   make        every bench at the typical corner, then the results table
#   make test   the Python tests, then the whole sign-off run
# Both set themselves up: the pinned Python packages go into build/venv.

SHELL   := bash
PYTHON  ?= python3
VENV    := build/venv
STAMP   := $(VENV)/.installed
CONFIG  := signoff/tektrs.toml
BENCHES := tx_sp rx_trim tx_comp pump ronw
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test pytest signoff benches clean

all: benches

$(STAMP): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(STAMP)

# Each bench at tt through 'signoff sim' (its figures and rows), then the rows'
# table of each bench at tt, as signoff sim wrote it.
benches: $(STAMP)
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt || exit 1; done
	@echo; echo "== results at tt (schematic; not a sign-off) =="
	@for b in $(BENCHES); do echo; echo "bench $$b:"; cat build/signoff/tektrs.sim.$$b/spec/table.md || exit 1; done

pytest: $(STAMP)
	python3 -m pytest -q tests

signoff: $(STAMP)
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
