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
export PDK_ROOT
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

# datasheet runs: noise budget at every corner, input range and electrode offset at tt and ss_cold
.PHONY: datasheet-records datasheet-plots
DATASHEET := doc/records/datasheet
DATASHEET_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
DATASHEET_RUNS := $(foreach corner,$(DATASHEET_CORNERS),$(DATASHEET)/noise_budget_$(corner).txt) \
	$(DATASHEET)/noise_quiet_tt.txt \
	$(foreach corner,tt ss_cold,$(foreach vpp,1 5 10,$(DATASHEET)/range_$(vpp)mvpp_$(corner).txt)) \
	$(foreach corner,tt ss_cold,$(foreach offset,0.5 1 2 3 5 10,$(DATASHEET)/offset_$(offset)mv_$(corner).txt)) \
	$(DATASHEET)/servo_short_ss_hot.txt $(DATASHEET)/servo_100ms_ss_hot.txt

# A record holds the command, what it printed and its exit status, so a failing run is recorded too.
define datasheet_record
	mkdir -p $(@D) build/datasheet
	rm -rf build/datasheet/$(basename $(@F))
	command="signoff sim $(RECORDS) $(1) --out build/datasheet/$(basename $(@F))"; \
	{ echo "$$ $$command"; $$command 2>&1; echo "exit status $$?"; } > $@
	cat $@
endef

datasheet-records: layout
	$(MAKE) -j3 $(DATASHEET_RUNS)
	for table in noise range offset; do \
		record=$(DATASHEET)/summary_$$table.txt; \
		command="$(PYTHON) scripts/datasheet_summary.py $$table --records $(DATASHEET)"; \
		{ echo "$$ $$command"; $$command 2>&1; echo "exit status $$?"; } > $$record; \
		cat $$record; \
	done
	! grep -l "^exit status [1-9]" $(DATASHEET)/*.txt

$(DATASHEET)/noise_budget_%.txt: FORCE
	$(call datasheet_record,noise_budget --corner $*)

$(DATASHEET)/noise_quiet_%.txt: FORCE
	$(call datasheet_record,noise_budget --corner $* --at quiet=1)

$(DATASHEET)/range_%.txt: FORCE
	$(call datasheet_record,tone_range --corner $(word 2,$(subst mvpp_, ,$*)) --at vpp_mv=$(word 1,$(subst mvpp_, ,$*)))

$(DATASHEET)/offset_%.txt: FORCE
	$(call datasheet_record,tone_range --corner $(word 2,$(subst mv_, ,$*)) --at offset_mv=$(word 1,$(subst mv_, ,$*)))

# servo at +300 mV with 51 kohm in parallel with 47 nF, as in CI and over 100 ms, whose end shows where
# the input common mode settles
$(DATASHEET)/servo_short_%.txt: FORCE
	$(call datasheet_record,servo --corner $* --at offset_mv=300 --at electrode=1)

$(DATASHEET)/servo_100ms_%.txt: FORCE
	$(call datasheet_record,servo --corner $* --at offset_mv=300 --at electrode=1 --at stop_ms=100)

# plotting environment, kept apart so that make test installs only pytest and NumPy
$(VENV)/.plot: $(VENV)/bin/python
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	touch $@

# runs behind the datasheet plots, then the plots
PLOT_RUNS := build/datasheet/plot_tone_tt build/datasheet/plot_noise_tt build/datasheet/plot_noise_ff_hot \
	$(foreach corner,$(DATASHEET_CORNERS),build/datasheet/plot_deadtime_$(corner))

datasheet-plots: layout $(VENV)/.plot
	$(MAKE) -j3 $(PLOT_RUNS)
	$(VENV)/bin/python scripts/plot_datasheet.py build/datasheet

build/datasheet/plot_%: FORCE
	rm -rf $@
	bench=$(firstword $(subst _, ,$*)); corner=$(patsubst $(firstword $(subst _, ,$*))_%,%,$*); \
	signoff sim $(CONFIG) $$bench --corner $$corner --out $@


# real-number model: its testbenches, the tone at the realistic corner and a record's spectrum
MODEL_BUILD ?= build/model
MODEL_CASE := tests/cases/model_realistic.txt
MODEL_BIN := $(MODEL_BUILD)/pemca_channel_tb $(MODEL_BUILD)/pemca_step_tb $(MODEL_BUILD)/pemca_servo_tb

.PHONY: model-bin model-tone model-spectrum model-record

model-bin: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_BUILD)/%: model/pemca_channel.sv model/%.sv
	mkdir -p $(MODEL_BUILD)
	verilator --binary --timing -O2 --build-jobs 2 --top-module $* -o $(abspath $@) --Mdir $(MODEL_BUILD)/obj_$* $^

model-tone: $(MODEL_BUILD)/pemca_channel_tb
	$(MODEL_BUILD)/pemca_channel_tb $$(cat $(MODEL_CASE))

# spectrum of a tone record, as in `make model-spectrum RECORD=build/model/tone.txt PNG=build/model/tone.png`
model-spectrum: $(VENV)/.plot
	$(VENV)/bin/python scripts/model_spectrum.py $(RECORD) $(PNG)

# 10 s of a 1 mVpp tone through the model, with the parameters, noise and offset that the model
# testbench measures at tt, and the spectrum of its output
MODEL_RUN := build/model_record
MODEL_RECORD := doc/records/model_record_tt.txt

model-record: layout $(VENV)/.plot
	rm -rf $(MODEL_RUN)
	mkdir -p $(MODEL_RUN) $(dir $(MODEL_RECORD))
	command="signoff sim $(CONFIG) model --corner tt --out $(MODEL_RUN)/signoff"; \
	{ echo "$$ $$command"; $$command 2>&1; echo "exit status $$?"; } > $(MODEL_RECORD)
	$(MAKE) --no-print-directory MODEL_BUILD=$(MODEL_RUN) $(MODEL_RUN)/pemca_channel_tb
	command="$(MODEL_RUN)/pemca_channel_tb $$(tr '\n' ' ' < $(MODEL_RUN)/signoff/spec/model/tt/model/model_params.txt) +stop_ms=10000 +window_ms=9000 +step_ns=40 +record=$(MODEL_RUN)/record.txt +record_us=50 +verilator+quiet"; \
	{ echo "$$ $$command"; $$command 2>&1; echo "exit status $$?"; } >> $(MODEL_RECORD)
	command="$(VENV)/bin/python scripts/model_spectrum.py $(MODEL_RUN)/record.txt doc/model_spectrum.png --title 'Model, 10 s of 1 mVpp at 100 Hz, tt (make model-record)'"; \
	{ echo "$$ $$command"; eval $$command 2>&1; echo "exit status $$?"; } >> $(MODEL_RECORD)
	cat $(MODEL_RECORD)
	! grep -q "^exit status [1-9]" $(MODEL_RECORD)

# delay-chain fit and dead-time prediction
alpha:
	$(PYTHON) scripts/alpha_fit.py

clean:
	rm -rf build

# fine servo loop over long records of the model, with the parameters of the model testbench at tt and
# ss_cold: the response at 0.5 and 150 Hz against 100 Hz, and a 300 mV electrode step (code 29) with FAST
# held high for 5 ms and without FAST
SERVO_RUN := build/servo_records
SERVO_RECORDS := doc/records/servo
SERVO_CORNERS := tt ss_cold

.PHONY: servo-records
servo-records: layout $(VENV)/.plot
	rm -rf $(SERVO_RUN)
	mkdir -p $(SERVO_RUN) $(SERVO_RECORDS)
	$(MAKE) --no-print-directory MODEL_BUILD=$(SERVO_RUN) $(SERVO_RUN)/pemca_channel_tb $(SERVO_RUN)/pemca_servo_tb
	for corner in $(SERVO_CORNERS); do \
		record=$(SERVO_RECORDS)/servo_$$corner.txt; \
		command="signoff sim $(CONFIG) model --corner $$corner --out $(SERVO_RUN)/$$corner"; \
		{ echo "$$ $$command"; $$command 2>&1; echo "exit status $$?"; } > $$record; \
		params="$$(tr '\n' ' ' < $(SERVO_RUN)/$$corner/spec/model/$$corner/model/model_params.txt)"; \
		for tone in 0.5:8000:4000 100:25:20 150:25:20; do \
			hz=$${tone%%:*}; rest=$${tone#*:}; \
			command="$(SERVO_RUN)/pemca_channel_tb $$params +tone_hz=$$hz +stop_ms=$${rest%%:*} +window_ms=$${rest#*:} +fast_ms=3 +step_ns=40 +verilator+quiet"; \
			{ echo "$$ tone $$hz Hz"; $$command 2>&1; echo "exit status $$?"; } >> $$record; \
		done; \
		for fast in 5 0; do \
			command="$(SERVO_RUN)/pemca_servo_tb $$params +offset_mv=300 +csign=1 +code=29 +step_ms=1 +fast_ms=$$fast +stop_ms=4000 +step_ns=40 +record=$(SERVO_RUN)/step_$${corner}_fast$$fast.txt +verilator+quiet"; \
			{ echo "$$ step, FAST for $$fast ms"; $$command 2>&1; echo "exit status $$?"; } >> $$record; \
		done; \
		cat $$record; \
	done
	command="$(VENV)/bin/python scripts/plot_servo.py $(SERVO_RUN) doc/servo_step.png"; \
	{ echo "$$ $$command"; $$command 2>&1; echo "exit status $$?"; } >> $(SERVO_RECORDS)/servo_tt.txt
	! grep -q "^exit status [1-9]" $(SERVO_RECORDS)/*.txt
