# lufsd: the loop in transistors, its benches and its sign-off.
# Sign-off is the machine's `signoff` command; only SIGNOFF PASS is signed off.

CONFIG  ?= signoff/lufsd.toml
BENCH   ?= dc
CORNER  ?= tt
PYTHON  ?= python3
BLOCKS  := vi int cmp bias osdac fbdac

.PHONY: loop sim blocks signoff pytest test deps clean

# Python packages the benches and tests import (numpy, scipy, pytest), installed once.
DEPS := build/.deps
$(DEPS): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	@mkdir -p build && touch $@
deps: $(DEPS)

# The main job: the loop at typical, duty and frequency at five inputs.
loop: $(DEPS)
	signoff sim $(CONFIG) dc --corner tt

# One bench at one corner while working: make sim BENCH=startup CORNER=ss_hot
sim: $(DEPS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The block benches at one corner.
blocks: $(DEPS)
	@for b in $(BLOCKS); do signoff sim $(CONFIG) $$b --corner $(CORNER) || exit 1; done

# The whole sign-off: every row at every corner and the mismatch run.
signoff: $(DEPS)
	signoff run $(CONFIG)

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

test: pytest signoff

clean:
	rm -rf build
