# Gurlock build and checks

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check setup test signoff pending recover detune delay wake trim clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt || \
	  $(PYTHON) -m pip install --quiet --break-system-packages -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }

test:
	$(PYTHON) -m pytest -v tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: setup test signoff pending

# one chain bench at one corner
recover:
	$(PYTHON) -m gurlock.run recover --corner $(CORNER) --plot doc/plots/recover_$(CORNER).png

detune:
	$(PYTHON) -m gurlock.run detune --corner $(CORNER) --detune $(or $(DETUNE),0)

delay wake trim:
	$(PYTHON) -m gurlock.run $@ --corner $(CORNER)

clean:
	rm -rf build
