# lithe-gain: make runs the law at typical, make test is what CI runs

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/lithe_gain.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
REVIEW := review/review.toml
CORNER ?= tt

.PHONY: all law bench test pytest signoff review clean

all: law

# gain against VCTL at one corner, fitted
law:
	$(SIGNOFF) sim $(CONFIG) law --corner $(CORNER) --samples 0
	@cat build/signoff/lithe_gain.sim.law/spec/law/$(CORNER)/law.txt

# any bench at one corner: make bench BENCH=bandwidth CORNER=ss_hot
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# the runs that the design review's serious findings name, recorded in doc/
review:
	$(PYTHON) review/record.py $(REVIEW) doc/design_review.rst

clean:
	rm -rf build
