CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
BENCHES := response psrr hd3 wakeup codestep pd loops noise model
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LAYOUT := $(wildcard layout/*.py)

.PHONY: all deps layout picture response test signoff logic flow corners crossings lock clean \
	records record-response record-wakeup record-code-map record-distortion record-rejection record-noise

all: test signoff

deps: build/deps.stamp

build/deps.stamp:
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib
	touch $@

# LAYOUT
layout: build/gds/nbq_core.gds build/gds/nbq_bias.gds build/gds/nbq_tune.gds

build/gds/nbq_core.gds: $(LAYOUT)
	$(KLAYOUT_PYTHON) layout/nbq_core.py

build/gds/nbq_bias.gds: layout/bias.py layout/devices.py
	$(KLAYOUT_PYTHON) layout/bias.py

build/gds/nbq_tune.gds: layout/tune.py layout/devices.py
	$(KLAYOUT_PYTHON) layout/tune.py

# Picture of the drawn core for the README
picture: build/gds/nbq_core.gds
	$(KLAYOUT_PYTHON) scripts/layout_png.py

# MAIN JOB
response: deps layout
	signoff sim signoff/biquad.toml response --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

# CALIBRATION LOGIC
# The logic's bench and reset test in Icarus, then the stock flow on sky130hd
logic: deps
	signoff sim signoff/biquad.toml logic reset

flow: deps
	signoff sim signoff/biquad.toml flow

# SIGN-OFF
signoff: deps layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

# Every bench at every corner, one at a time, outside CI
corners: deps layout
	for bench in $(BENCHES); do for corner in $(CORNERS); do \
	  signoff sim signoff/biquad.toml $$bench --corner $$corner --out build/corners/$$bench.$$corner | head -1; done; done

# Each bench once at the crossings of the specification's ranges, written to doc/crossings.md
crossings: deps layout
	$(PYTHON) scripts/crossings.py

# RECORDS
# Runs too long for CI, on the extracted blocks, each writing its CSV and PNG under doc/records/
records: record-response record-wakeup record-code-map record-distortion record-rejection record-noise

record-response: deps layout
	$(PYTHON) scripts/record_response.py

record-wakeup: deps layout
	$(PYTHON) scripts/record_wakeup.py

record-code-map: deps layout
	$(PYTHON) scripts/record_code_map.py

record-distortion: deps layout
	$(PYTHON) scripts/record_distortion.py

record-rejection: deps layout
	$(PYTHON) scripts/record_rejection.py

record-noise: deps layout
	$(PYTHON) scripts/record_noise.py

clean:
	rm -rf build spec
