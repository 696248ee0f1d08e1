CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
BENCHES := response psrr hd3 wakeup pd loops noise cell
PYTHON ?= python3

.PHONY: all deps response test signoff corners lock clean

all: test signoff

deps: build/deps.stamp

build/deps.stamp:
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest
	touch $@

# MAIN JOB
response: deps
	signoff sim signoff/biquad.toml response --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: deps
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

# Every bench at every corner, one at a time, outside CI
corners: deps
	for bench in $(BENCHES); do for corner in $(CORNERS); do \
	  signoff sim signoff/biquad.toml $$bench --corner $$corner --out build/corners/$$bench.$$corner | head -1; done; done

clean:
	rm -rf build spec
