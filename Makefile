PYTHON ?= python3
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := tran433 ac trim noise idd formula vcm headroom stability p1db
BLOCK_BENCHES := ota dac bias
CROSSING_BENCHES := $(BLOCK_BENCHES) ac tran433 trim noise stability headroom
LOCKED_CORNERS := tt,slow_cold,slow_hot,fast_hot
MC_RUN := signoff sim signoff/balun.toml yield --corner slow_cold --samples 1000 -j 4 --out build/mc
CROSSINGS_RUN := signoff sim bench/crossings.toml $(CROSSING_BENCHES) -j 3 --out build/crossings

.PHONY: sim test pytest signoff mc crossings blocks

sim:
	signoff sim signoff/balun.toml $(TYPICAL_BENCHES) --corner tt -j 2

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# outside CI, both write their figures into doc/corners.rst
mc:
	mkdir -p build
	rm -f build/mc.seconds
	set -o pipefail; start=$$(date +%s); \
	$(MC_RUN) | tee build/mc.log && echo $$(( $$(date +%s) - start )) > build/mc.seconds
	$(PYTHON) doc/corners.py mc build/mc --command "$(MC_RUN)"

crossings:
	mkdir -p build
	rm -f build/crossings.seconds
	set -o pipefail; start=$$(date +%s); \
	$(CROSSINGS_RUN) | tee build/crossings.log && echo $$(( $$(date +%s) - start )) > build/crossings.seconds
	$(PYTHON) doc/corners.py crossings build/crossings --command "$(CROSSINGS_RUN)"

# block benches alone at the locked corners, figures printed only
blocks:
	signoff sim bench/crossings.toml $(BLOCK_BENCHES) --corner $(LOCKED_CORNERS) -j 3 --out build/blocks
