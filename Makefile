# Gurlock build and checks

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check setup test signoff pending recover detune delay wake trim block clean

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
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: setup test signoff

# one chain bench at one corner
recover: setup
	$(PYTHON) -m gurlock.run recover --corner $(CORNER) --plot doc/plots/recover_$(CORNER).png

detune: setup
	$(PYTHON) -m gurlock.run detune --corner $(CORNER) --detune $(or $(DETUNE),0)

delay wake trim: setup
	$(PYTHON) -m gurlock.run $@ --corner $(CORNER)

# one block bench at one corner, e.g. make block BLOCK=preamp CORNER=ss_cold
block: setup
	$(PYTHON) -c "from gurlock import kit; kit.write_setup('$(CORNER)', 'build/blocks/$(BLOCK)/$(CORNER)')"
	cd build/blocks/$(BLOCK)/$(CORNER) && ngspice -b $(CURDIR)/benches/blocks/$(BLOCK).sp

clean:
	rm -rf build
