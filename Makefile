# PEMCA channel

CONFIG := signoff/pemca.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all tone test signoff sim startup-cases alpha clean

all: test tone

# main job: the channel's tone at typical
tone:
	signoff sim $(CONFIG) tone --corner tt

# unit tests of the measurements and the sizing script
test:
	$(PYTHON) -m pytest -q tests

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

# delay-chain fit and dead-time prediction
alpha:
	$(PYTHON) scripts/alpha_fit.py

clean:
	rm -rf build
