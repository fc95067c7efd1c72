# PEMCA channel

CONFIG := signoff/pemca.toml
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv

RECORDS := benches/records.toml
CROSSINGS := ss_cold_hv ff_hot_lv ss_cold_rclow ff_hot_rchigh
CROSSING_RECORDS := $(foreach corner,$(CROSSINGS),$(foreach bench,deadtime loop noise tone,doc/records/crossings/$(bench)_$(corner).txt)) \
	doc/records/crossings/startup_ss_cold_hv.txt
MISMATCH_RECORDS := doc/records/mismatch/tone_mm_tt.txt doc/records/mismatch/startup_mm_ss_cold.txt

.PHONY: all layout layout-png tone test signoff sim startup-cases loop-cases crossings mismatch-records alpha clean FORCE

all: test tone

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# drawn core, redrawn on every call since it takes seconds
layout:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw_core.tcl < /dev/null
	test -s build/layout/pemca_chop.mag && test -s build/layout/pemca_clkgen.mag

# pictures of the drawn blocks, from the GDS that sign-off writes
layout-png: layout
	signoff extract signoff/pemca_core.toml pemca_clkgen pemca_chop
	for cell in pemca_clkgen pemca_chop; do \
		$(PYTHON_EXE) scripts/render_layout.py build/extracted/$$cell.gds doc/$$cell.png || exit 1; \
	done

# main job: the channel's tone at typical
tone: layout
	signoff sim $(CONFIG) tone --corner tt

# test environment, made on first use
$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest numpy

# unit tests of the measurements and the sizing script
test: $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q tests

# the whole sign-off
signoff: layout
	signoff run $(CONFIG)

# one bench at one corner, as in `make sim BENCH=noise CORNER=ff_hot`
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# start-up from 100 mV below VCM and across an enable toggle, at ss_cold
startup-cases:
	mkdir -p doc/records
	signoff sim $(CONFIG) startup --corner ss_cold --at start_mv=-100 --out build/startup_below_vcm 2>&1 | tee doc/records/startup_below_vcm_ss_cold.txt
	signoff sim $(CONFIG) startup --corner ss_cold --at en_toggle=1 --out build/startup_enable_toggle 2>&1 | tee doc/records/startup_enable_toggle_ss_cold.txt

# loop margins with shorted electrodes and with the leads off, at ss_hot and ff_cold
loop-cases:
	mkdir -p doc/records
	for corner in ss_hot ff_cold; do \
		for relec in 1m 1g; do \
			record=doc/records/loop_electrodes_$${relec}_$$corner.txt; \
			signoff sim $(CONFIG) loop --corner $$corner --at relec=$$relec --out build/loop_$${corner}_$$relec \
				> $$record 2>&1 || { cat $$record; exit 1; }; \
			cat $$record; \
		done; \
	done

# shortest testbenches at the crossings of the specification's ranges, four runs at a time
# A record keeps the exit status of its run, so a failing run is recorded too.
crossings: layout
	$(MAKE) -j4 $(CROSSING_RECORDS)

doc/records/crossings/%.txt: FORCE
	mkdir -p $(@D) build/crossings
	bench=$(firstword $(subst _, ,$*)); corner=$(patsubst $(firstword $(subst _, ,$*))_%,%,$*); \
	signoff sim $(RECORDS) $$bench --corner $$corner --out build/crossings/$* > $@ 2>&1; \
	echo "exit status $$?" >> $@

# channel tone at tt and start-up at ss_cold over ten mismatch samples
mismatch-records: layout
	$(MAKE) -j2 $(MISMATCH_RECORDS)

doc/records/mismatch/tone_mm_tt.txt doc/records/mismatch/startup_mm_ss_cold.txt: FORCE
	mkdir -p $(@D) build/mismatch
	bench=$(basename $(notdir $@)); \
	signoff sim $(RECORDS) $${bench%%_mm_*}_mm --corner $${bench##*_mm_} --samples 10 --out build/mismatch/$$bench > $@ 2>&1; \
	echo "exit status $$?" >> $@

# delay-chain fit and dead-time prediction
alpha:
	$(PYTHON) scripts/alpha_fit.py

clean:
	rm -rf build
