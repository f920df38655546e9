# echo-deadband: build every view and layout of the default design, then sign it off

# A PYTHON from the environment is used as it is (CI and the planted-fault copies pass one).
ifeq ($(origin PYTHON),undefined)
PYTHON := $(CURDIR)/.venv/bin/python
SETUP := .venv/installed
endif
export PYTHONPATH := $(CURDIR)
TOOL := $(PYTHON) -m echo_deadband.cli
DESIGN := designs/mdac15.toml
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all size cells views layout benches build signoff test unit check-budget predict clean

all: signoff

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

size: $(SETUP)
	$(TOOL) --design $(DESIGN) size

cells: size
	$(TOOL) --design $(DESIGN) cells

views: cells
	$(TOOL) --design $(DESIGN) views

layout: cells
	$(TOOL) --design $(DESIGN) layout

# gain copies the output stage's sizes
benches: size
	$(TOOL) --design $(DESIGN) benches

build: views layout benches

signoff: build
	@echo "== signoff run signoff/mdac15.toml: DRC, LVS, extraction, then every bench at five corners and 40 samples,"
	@echo "   and the planted faults; this takes tens of minutes, and its logs grow under build/signoff/mdac15/"
	signoff run signoff/mdac15.toml

unit: $(SETUP)
	$(PYTHON) -m pytest -q

check-budget: $(SETUP)
	$(PYTHON) -m pytest -q tests/test_budget.py

# Needs the views and layout of `make build`; the budget is held to its hand values before anything is read.
# The report goes to build/reports/DESIGN/predictions.md; `echo-deadband predict --commit` copies it to reports/DESIGN/.
predict: $(SETUP)
	$(TOOL) --design $(DESIGN) predict

test: unit build
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config: logs grow under build/signoff/$$(basename $$config .toml)/"; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
