# PEMCA channel

CONFIG := signoff/pemca.toml
CORNER ?= tt
PYTHON ?= python3
VENV := build/venv

.PHONY: all tone test signoff sim startup-cases loop-cases alpha clean

all: test tone

# main job: the channel's tone at typical
tone:
	signoff sim $(CONFIG) tone --corner tt

# test environment, made on first use
$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest numpy

# unit tests of the measurements and the sizing script
test: $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q tests

# the whole sign-off
signoff:
	signoff run $(CONFIG)

# one bench at one corner, as in `make sim BENCH=noise CORNER=ff_hot`
sim:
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

# delay-chain fit and dead-time prediction
alpha:
	$(PYTHON) scripts/alpha_fit.py

clean:
	rm -rf build
