PYTHON ?= python3
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := tran433 ac trim noise idd formula vcm headroom stability p1db
BLOCK_BENCHES := ota dac bias
CROSSING_BENCHES := $(BLOCK_BENCHES) ac tran433 trim noise stability headroom
LOCKED_CORNERS := tt,slow_cold,slow_hot,fast_hot
RUN_mc := signoff sim signoff/balun.toml yield --corner slow_cold --samples 1000 -j 8 --out build/mc
RUN_crossings := signoff sim bench/crossings.toml $(CROSSING_BENCHES) -j 8 --out build/crossings
VCM_ENDS := slow_cold_vcm_low,slow_cold_vcm_high,sf_cold_1v62_vcm_low,sf_cold_1v62_vcm_high,fs_cold_1v62_vcm_low,fs_cold_1v62_vcm_high
RUN_offsets := signoff sim bench/crossings.toml tran433 trim headroom --corner $(VCM_ENDS) --at offset=-0.5,0.65 -j 8 --out build/offsets

.PHONY: sim test pytest signoff mc crossings offsets blocks layout vcm-filters interface modes plots flow iip3 trim-search \
	phase-yield trim-drift

# the benches simulate the extracted core, so the layout comes first
sim: layout
	signoff sim signoff/balun.toml $(TYPICAL_BENCHES) --corner tt -j 2

test: pytest layout signoff

# the drawn core; signoff extracts and checks it
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build/layout
	@rm -f build/layout/balun_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/balun_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -q '^Error' build/layout/magic.log || [ ! -s build/layout/balun_core.gds ]; then \
		tail -n 20 build/layout/magic.log; echo "layout: magic did not write build/layout/balun_core.gds" >&2; exit 1; fi

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# outside CI, each writes its figures into doc/corners.rst
mc crossings offsets: layout
	mkdir -p build
	rm -f build/$@.seconds
	set -o pipefail; start=$$(date +%s); \
	$(RUN_$@) | tee build/$@.log && echo $$(( $$(date +%s) - start )) > build/$@.seconds
	$(PYTHON) doc/corners.py $@ build/$@ --command "$(RUN_$@)"

# block benches alone at the locked corners, figures printed only
blocks:
	signoff sim bench/crossings.toml $(BLOCK_BENCHES) --corner $(LOCKED_CORNERS) -j 3 --out build/blocks

# the vcm and tran433 benches at typical on a copy of the schematic without its vcm filters, outside CI
# their rows miss on that copy, so make ends with an error after the figures are printed
vcm-filters:
	rm -rf build/vcm-filters
	mkdir -p build/vcm-filters
	cp -r bench measure signoff spice tests build/vcm-filters/
	patch -s -d build/vcm-filters -p1 < tests/variants/no_vcm_filters.patch
	cd build/vcm-filters && signoff sim signoff/balun.toml vcm tran433 --corner tt --schematic -j 2

# the mixer's rf port ac-coupled with its switches on, outside CI, recorded in doc/datasheet.rst
interface: layout
	signoff sim bench/interface.toml interface --corner $(LOCKED_CORNERS) -j 2 --out build/interface

# wake and mode changes at the four corners, outside CI, whose rows stand at tt and slow_cold alone
# the figures go to build/modes.txt; MODES_VIEW=--schematic runs the schematic instead of the extraction
modes: layout
	rm -rf build/modes build/modes.txt
	set -o pipefail; signoff sim signoff/balun.toml wake mode --corner $(LOCKED_CORNERS) -j 8 --out build/modes \
		$(MODES_VIEW) | tee build/modes.txt

# the datasheet's plots, from runs of the extracted core at the locked corners; needs matplotlib
plots: layout
	$(PYTHON) doc/plots.py --out build/plots --images doc/plots

# trim_reg through the stock OpenROAD flow, outside signoff
flow:
	flow/trim_reg.sh build/flow
	$(PYTHON) -m measure flow build/flow

# on the model, outside CI, parameters from the model bench on the extracted core
# each prints its figures and writes them to build/NAME.txt
iip3: layout
	rm -rf build/iip3
	signoff sim signoff/balun.toml model --corner tt -j 1 --out build/iip3/run
	set -o pipefail; $(PYTHON) model/iip3.py build/iip3/run/spec/model/tt --work build/iip3/records | tee build/iip3.txt

trim-search: layout
	rm -rf build/trim-search
	signoff sim signoff/balun.toml model --corner $(LOCKED_CORNERS) -j 2 --out build/trim-search/run
	set -o pipefail; $(PYTHON) model/trim_search.py build/trim-search/run/spec/model --work build/trim-search/records \
		| tee build/trim-search.txt

# mismatch samples outside CI, each summed up in build/NAME.txt under the command that ran them
RUN_phase-yield := signoff sim signoff/balun.toml phase_yield --corner slow_cold -j 8 --out build/phase-yield
RUN_trim-drift := signoff sim signoff/balun.toml trim_drift --corner tt --samples 100 -j 8 --out build/trim-drift

# the best-code phase of the phase-yield rows' samples at slow_cold, for the datasheet
# the summary is written even when a row misses, and make then ends with signoff's error
phase-yield: layout
	$(RUN_$@); status=$$?; set -o pipefail; \
	$(PYTHON) bench/phase_yield.py build/$@/spec/phase_yield --corner slow_cold --command "$(RUN_$@)" \
		| tee build/$@.txt && exit $$status

# the trim found at 27 C in each mode and kept at -40 and 85 C
trim-drift: layout
	$(RUN_$@)
	set -o pipefail; $(PYTHON) bench/trim_drift.py build/$@/spec/trim_drift --corner tt --command "$(RUN_$@)" \
		| tee build/$@.txt
