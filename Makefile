# lufsd: the loop in transistors, its benches and its sign-off.
# Sign-off is the machine's `signoff` command; only SIGNOFF PASS is signed off.

CONFIG  ?= signoff/lufsd.toml
BENCH   ?= dc
CORNER  ?= tt
PYTHON  ?= python3
BLOCKS  := vi int cmp bias osdac fbdac

.PHONY: loop sim blocks signoff pytest test deps clean layout layout-png signoff-drawn

# Drawn cells: layout/CELL.py (klayout.db, the kit's PCells) writes build/gds/CELL.gds.
# signoff/lufsd.toml simulates their extraction, so every simulation target needs them.
DRAWN   := lufsd_fbdac lufsd_cmp
GDS     := $(DRAWN:%=build/gds/%.gds)
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# Python packages the benches and tests import (numpy, scipy, pytest), installed once.
DEPS := build/.deps
$(DEPS): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	@mkdir -p build && touch $@
deps: $(DEPS)

# The drawn cells' GDS (never committed).
layout: $(GDS)
build/gds/%.gds: layout/%.py
	$(KLAYOUT) -r $<

# The layout pictures in doc/ (committed): make layout-png after a layout change.
layout-png: $(GDS)
	@for c in $(DRAWN); do $(KLAYOUT) -rd cell=$$c -r layout/png.py || exit 1; done

# Each drawn cell's own sign-off (signoff/CELL.toml): drc, lvs, pex and its row.
signoff-drawn: $(GDS)
	@for c in $(DRAWN); do signoff run signoff/$$c.toml || exit 1; done

# The main job: the loop at typical, duty and frequency at five inputs.
loop: $(DEPS) $(GDS)
	signoff sim $(CONFIG) dc --corner tt

# One bench at one corner while working: make sim BENCH=startup CORNER=ss_hot
sim: $(DEPS) $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The block benches at one corner.
blocks: $(DEPS) $(GDS)
	@for b in $(BLOCKS); do signoff sim $(CONFIG) $$b --corner $(CORNER) || exit 1; done

# The whole sign-off: every row at every corner and the mismatch run.
signoff: $(DEPS) $(GDS)
	signoff run $(CONFIG)

# The demodulator (release 0.3): its Icarus testbench fed OUT edge lists from the loop model
# (benches/demod_bench.py), and its OpenROAD flow at 100 MHz on ihp-sg13g2
# (benches/flow_bench.py, flow/config.mk; about 4 minutes on 2 cores). Each is a command
# bench of signoff/lufsd.toml with no analog corner: `signoff sim` still runs such a bench
# at every corner unless one is named, so each runs once, at tt.
.PHONY: demod flow
demod: $(DEPS)
	signoff sim $(CONFIG) demod --corner tt -j 1

flow: $(DEPS)
	signoff sim $(CONFIG) flow --corner tt -j 1

# The datasheet (doc/datasheet.md and doc/ds_*.png, committed) and the README's results
# table, generated from the last whole sign-off run in build/signoff; RUN names that run:
#   make datasheet RUN="the CI run of commit abc1234 (...)"
# The PNGs need ImageMagick's `magick` (doc/plot.py).
.PHONY: datasheet
datasheet: $(DEPS)
	@test -n "$(RUN)" || { echo 'make datasheet: give RUN="the run these figures come from"' >&2; exit 1; }
	$(PYTHON) doc/results_table.py "$(RUN)" --build build/signoff
	$(PYTHON) doc/datasheet.py "$(RUN)" --build build/signoff

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

# CI: the unit tests, then the loop's sign-off and each drawn cell's own (all are run; the
# target fails if any of them ends in SIGNOFF FAIL or ERROR).
test: pytest $(GDS)
	@status=0; \
	signoff run $(CONFIG) || status=1; \
	for c in $(DRAWN); do signoff run signoff/$$c.toml || status=1; done; \
	exit $$status

clean:
	rm -rf build
