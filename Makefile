# Gurlock build and checks

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check setup test signoff pending recover detune delay wake trim block clean extract corners-full spread blocks-full \
  temperature wake-phases \
  edges mismatch-long attribution model modes standby adler datasheet

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt || \
	  $(PYTHON) -m pip install --quiet --break-system-packages -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }

test: extract
	$(PYTHON) -m pytest -v tests

# The chain's configuration runs first, alone but for the tests, and then every drawn block's
# configuration at once, each into its own log. Started beside the chain, the blocks' benches
# slowed its first benches threefold, and at a lower priority they were starved past signoff's
# 30-minute bench limit. The logs are printed whole once all have ended.
signoff:
	@mkdir -p build; status=0; \
	run() { log=build/$$(basename $$1 .toml).signoff.log; \
	  echo "== signoff run $$1, logged to $$log"; signoff run $$1 > $$log 2>&1; }; \
	run signoff/gurlock.toml || status=1; \
	pids=""; \
	for config in $(filter-out signoff/gurlock.toml,$(CONFIGS)); do \
	  run $$config & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# The tests run beside the sign-off runs, because CI's wall time is set by the chain's run.
check: setup extract
	@mkdir -p build; $(PYTHON) -m pytest -v --durations=10 tests > build/pytest.log 2>&1 & \
	tests=$$!; \
	status=0; $(MAKE) --no-print-directory signoff || status=1; \
	wait $$tests || status=1; echo "== pytest"; cat build/pytest.log; exit $$status

# one chain bench at one corner
recover: setup extract
	$(PYTHON) -m gurlock.run recover --corner $(CORNER) --plot doc/plots/recover_$(CORNER).png

detune: setup extract
	$(PYTHON) -m gurlock.run detune --corner $(CORNER) --detune $(or $(DETUNE),0)

delay wake trim model modes standby: setup extract
	$(PYTHON) -m gurlock.run $@ --corner $(CORNER)

# the model alone, from its block simulations at CORNER
adler: setup extract
	$(PYTHON) -m gurlock.adler --corner $(CORNER)

# one block bench at one corner, e.g. make block BLOCK=preamp CORNER=ss_cold
# The ring benches include div1's extraction, as the chain benches do.
# A drawn block enters the deck from its extraction.
block: setup extract
	$(PYTHON) -c "from gurlock import kit; folder = kit.write_setup('$(CORNER)', \
	  'build/blocks/$(BLOCK)/$(CORNER)'); (folder / '$(BLOCK).sp').write_text( \
	  kit.block_deck(kit.DECKS / '$(BLOCK).sp'))"
	cd build/blocks/$(BLOCK)/$(CORNER) && ngspice -b $(BLOCK).sp

# the chain at every crossing of the architecture's table, recover and detune at -2.5, 0, +2.5%
corners-full: setup extract
	$(PYTHON) -m gurlock.corners --jobs $(or $(JOBS),4) --record build/corners-full.json \
	  > build/corners-full.txt; \
	  status=$$?; cat build/corners-full.txt; exit $$status

# each block's shortest bench at every corner and crossing, one table a bench
blocks-full: setup extract
	$(PYTHON) -m gurlock.blocks --jobs $(or $(JOBS),4) > build/blocks-full.txt; \
	  status=$$?; cat build/blocks-full.txt; exit $$status

# the ring frequency spread split into its resistor, capacitor, temperature, supply and
# transistor parts at codes 0 and 15 (the table in doc/design_notes.rst)
spread: setup extract
	$(PYTHON) -m gurlock.spread > build/spread.txt; status=$$?; cat build/spread.txt; exit $$status

# the delay of each of the eight output edges at tt, the rings started in each of their states
edges: setup extract
	$(PYTHON) -m gurlock.records edges --jobs $(or $(JOBS),4) > build/edges.txt; \
	  status=$$?; cat build/edges.txt; exit $$status

# the delay bench over 100 fixed seeds at tt, six at a time, with the sigma's 95% interval
mismatch-long: setup extract
	$(PYTHON) -m gurlock.records mismatch --jobs $(or $(JOBS),6) > build/mismatch-long.txt; \
	  status=$$?; cat build/mismatch-long.txt; exit $$status

# the delay bench on the 20 seeds of the sign-off run, with mismatch in one block at a time
attribution: setup extract
	$(PYTHON) -m gurlock.records attribution --samples 20 --jobs $(or $(JOBS),6) \
	  > build/attribution.txt; status=$$?; cat build/attribution.txt; exit $$status

# trim at tt and 27 C, code held at -40, 27, 85 and 125 C: free-running frequency, lock, delay
temperature: setup extract
	$(PYTHON) -m gurlock.records temperature --jobs $(or $(JOBS),4) > build/temperature.txt; \
	  status=$$?; cat build/temperature.txt; exit $$status

# the wake bench at tt and ss_cold from each of the eight ring start states, and the lock plot
wake-phases: setup extract
	$(PYTHON) -m gurlock.records wake-phases --jobs $(or $(JOBS),6) \
	  --plot doc/plots/wake_phases.png > build/wake-phases.txt; \
	  status=$$?; cat build/wake-phases.txt; exit $$status

# the datasheet's tables and plots from a whole sign-off run, e.g. the one that .ci/run made in
# a clean clone: make datasheet RUN=../clean/build/signoff RUN_NAME="the .ci/run of ..."
RUN ?= build/signoff
datasheet:
	$(PYTHON) -m gurlock.datasheet $(RUN)/gurlock --blocks $(RUN) --edges build/edges.txt \
	  --corners-full build/corners-full.json --wake-phases build/wake-phases.txt \
	  --run-name "$(or $(RUN_NAME),$(RUN))"

clean:
	rm -rf build

# the drawn blocks, one Magic script each, and their pictures
.PHONY: layout layout-plot
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/gurlock_*.tcl))

# Magic exits 0 when the script fails, so the log must end with the script's last line.
# A via box under its minimum is skipped with only a message, which would leave an open.
layout:
	mkdir -p build/layout
	@for cell in $(DRAWN); do \
	  rm -rf build/layout/$$cell build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$$cell.tcl </dev/null \
	    > build/layout/$$cell.log 2>&1; \
	  grep "^$$cell: " build/layout/$$cell.log; \
	  grep -q "^$$cell: done" build/layout/$$cell.log || \
	    { echo "layout: the Magic script of $$cell did not finish, see build/layout/$$cell.log"; exit 1; }; \
	  ! grep "must be at least" build/layout/$$cell.log || \
	    { echo "layout: a via of $$cell was not drawn"; exit 1; }; \
	done

# the drawn blocks as the chain benches simulate them, capacitance only, each through its own
# configuration
extract: layout
	@for cell in $(DRAWN); do \
	  signoff extract signoff/$${cell#gurlock_}.toml $$cell || exit 1; \
	done

# one picture a drawn block, with a scale bar
layout-plot: layout
	@for cell in $(DRAWN); do \
	  klayout -zz -rd gds=build/layout/$$cell.gds -rd cell=$$cell -rd png=doc/plots/$${cell}_layout.png \
	    -r layout/plot.py || exit 1; \
	done
