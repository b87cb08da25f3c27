PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := tran433 ac trim noise idd formula vcm headroom stability p1db

.PHONY: sim test pytest signoff mc

sim:
	signoff sim signoff/balun.toml $(TYPICAL_BENCHES) --corner tt -j 2

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# 1000 mismatch samples of the yield bench at slow_cold, outside CI
mc:
	signoff sim signoff/balun.toml yield --corner slow_cold --samples 1000 -j 8
