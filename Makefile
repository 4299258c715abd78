# sar_adc: build, simulate and check. Every target runs from the project's root.
#   make rtl        the controller's compiled simulation (build/rtl/), from source
#   make typ        convert at the typical corner: the codes against ideal and the figures
#   make corners    convert at every corner
#   make testmode   VIN=START:STOP:STEP sweeps the DC input in test mode and prints the offset (one mismatch sample)
#   make test       the Python tests (model and measurements)
#   make check      the README's check: pytest, then the whole sign-off run
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIG := signoff/sar_adc.toml
CORNERS := tt ss_cold ff_hot
VIN ?= -20m:20m:1m
SAMPLE ?= 1

include rtl/rtl.mk

.PHONY: typ corners testmode test check
typ: rtl
	signoff sim $(CONFIG) convert --corner tt
	@grep '^#' build/signoff/sar_adc.sim.convert/spec/convert/tt/post.log

corners: rtl
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) convert --corner $$corner; \
	  grep '^#' build/signoff/sar_adc.sim.convert/spec/convert/$$corner/post.log; \
	done

testmode: rtl
	TESTMODE_SWEEP='$(VIN)' signoff sim $(CONFIG) testmode --corner tt --samples $(SAMPLE)
	@cat build/signoff/sar_adc.sim.testmode/spec/testmode/*/command.log | grep -E '^(#|offset)'

test:
	python3 -m pytest -q tests

check: rtl
	python3 -m pytest -q tests
	signoff run $(CONFIG)
