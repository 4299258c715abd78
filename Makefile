# sar_adc: build, simulate and check. Every target runs from the project's root.
#   make rtl        the controller's compiled simulation (build/rtl/), from source
#   make typ        convert at the typical corner: the codes against ideal and the figures
#   make sweep      64 DC inputs from a fixed seed through the whole-converter run at every corner: conversions run
#                   through, worst distance from the endpoint-fit line, worst model-against-transistor difference
#   make transitions  the code transitions at 0 V and +-0.5 V by whole-converter conversions at every corner, each
#                   against the model's input for it: both inputs and their difference in LSB
#   make corners    convert at every corner, and the comparator's 30 fixed-seed mismatch samples at every corner
#   make testmode   VIN=START:STOP:STEP sweeps the DC input in test mode and prints the offset of each of SAMPLES
#                   fixed-seed mismatch samples (signoff draws 2 or more; 0 is the circuit without mismatch)
#   make model      FIN=1.1k: the behavioural model at typical from its block decks there: SNDR (an estimate), DNL, INL,
#                   each noise term, the record's length and input bin; spectrum.csv and linearity.csv in its run folder
#   make gds        the layouts of the drawn blocks (build/gds/sar_comp.gds, sar_cdac.gds, sar_sw.gds) and their
#                   pictures (doc/sar_comp_layout.png, sar_cdac_layout.png, sar_sw_layout.png)
#   make core       gds, the sign-off of every drawn block (DRC, LVS, extraction and its row at every corner:
#                   signoff/sar_comp.toml, sar_cdac.toml, sar_sw.toml; make -j3 core runs them at once), then the
#                   IP's block benches on the extracted blocks: comp_decide, comp_offset, comp_noise, dac_bitstep,
#                   dac_settle and sample
#   make sample_fine  the sampling bench at ss_cold at a relative tolerance of 1e-7, for its settling error
#   make crossings  the blocks' shortest benches at the crossings (slow cold, fast hot at low supply, swapped passives)
#   make test       the Python tests (model and measurements)
#   make datasheet  doc/datasheet.md and its plots from the last sign-off runs in build/signoff/; fails where a
#                   section's input is absent, unless ALLOW_MISSING=1, which writes it and says so in it (NOTE="..."
#                   prints a sentence on where the runs came from under its title)
#   make flow       the controller through the kit's stock OpenROAD flow (build/flow/): violations, slack, power,
#                   and the routed layout's picture doc/sar_ctrl_layout.png
#   make ctrl_energy  outside CI, after the flow: the routed controller on transistors over a few conversions
#                   against OpenSTA's power reading of the same stimulus (tens of minutes)
#   make check      the README's check: pytest, then the whole sign-off run of every configuration in signoff/: the
#                   converter's in front, the others at once beside it at a lower priority (nice 10), so that
#                   they take the cores that its longest benches leave; their output follows the converter's
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIG := signoff/sar_adc.toml
CORNERS := tt ss_cold ff_hot
VIN ?= -20m:20m:1m
SAMPLES ?= 2
FIN ?= 1.1k
PYTHON_EXE ?= python3

include rtl/rtl.mk

.PHONY: typ corners sweep transitions testmode model test check gds core crossings datasheet flow ctrl_energy \
	sample_fine
typ: rtl gds
	signoff sim $(CONFIG) convert --corner tt
	@grep -E '^(#|[a-z_]+ = )' build/signoff/sar_adc.sim.convert/spec/convert/tt/command.log

# The locked offset row draws its 30 samples at tt; the other corners' sigmas are recorded figures.
corners: rtl gds
	signoff sim $(CONFIG) convert
	@for corner in $(CORNERS); do echo "== $$corner"; \
	  grep -E '^(#|[a-z_]+ = )' build/signoff/sar_adc.sim.convert/spec/convert/$$corner/command.log; done
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) comp_offset --corner $$corner --samples 30 | grep 'comp_offset_sigma'; \
	done

# No row uses the bench sweep, so signoff sim reports nothing to judge; the loop fails where a corner's log lacks its
# figures or a conversion did not run through.
SWEEP_DIR := build/signoff/sar_adc.sim.sweep/spec/sweep
sweep: rtl gds
	-signoff sim $(CONFIG) sweep
	@for corner in $(CORNERS); do log=$(SWEEP_DIR)/$$corner/command.log; echo "== $$corner ($$log)"; \
	  grep -E '^(# part|conversions|dc_err_lsb|code_diff_lsb|gain_err_pct|offset_lsb)' $$log || true; done
	@for corner in $(CORNERS); do log=$(SWEEP_DIR)/$$corner/command.log; \
	  run=$$(sed -n 's/^conversions_run = //p' $$log); all=$$(sed -n 's/^conversions = //p' $$log); \
	  grep -q '^code_diff_lsb = ' $$log && [ -n "$$run" ] && [ "$$run" = "$$all" ] || \
	    { echo "error: the sweep at $$corner did not run through ($$log)" >&2; exit 1; }; done

# No row uses the bench transitions either. Each corner's search runs three whole-converter decks at once, so the
# corners run in turn (-j 1); the loop fails where a corner's log lacks its figures.
TRANSITIONS_DIR := build/signoff/sar_adc.sim.transitions/spec/transitions
transitions: rtl gds
	-signoff sim -j 1 $(CONFIG) transitions
	@for corner in $(CORNERS); do log=$(TRANSITIONS_DIR)/$$corner/command.log; echo "== $$corner ($$log)"; \
	  grep -E '^(# transition|# the model|transition)' $$log || true; done
	@for corner in $(CORNERS); do log=$(TRANSITIONS_DIR)/$$corner/command.log; \
	  grep -q '^transition_diff_lsb = ' $$log || { echo "error: no transitions at $$corner ($$log)" >&2; exit 1; }; done

# A sweep prints offset_sweep_mv, not the row's offset_diff_mv, so signoff sim reports the row unmeasured and exits
# 1; the loop below fails instead when a sample's log holds no offset.
testmode: rtl gds
	-TESTMODE_SWEEP='$(VIN)' signoff sim $(CONFIG) testmode --corner tt --samples $(SAMPLES)
	@for log in build/signoff/sar_adc.sim.testmode/spec/testmode/*/command.log; do \
	  echo "== $$log"; grep -E '^(#|offset)' $$log; \
	  grep -q '^offset_sweep_mv = ' $$log || { echo "error: no offset in $$log" >&2; exit 1; }; \
	done

model: gds
	MODEL_FIN='$(FIN)' signoff sim $(CONFIG) model --corner tt
	@grep -E '^(#|note|sndr|noise|dnl|inl)' build/signoff/sar_adc.sim.model/spec/model/tt/command.log
	@echo "spectrum and linearity: build/signoff/sar_adc.sim.model/spec/model/tt/{spectrum,linearity}.csv"

test:
	python3 -m pytest -q tests

# NOTE reaches the script through the environment, so that its quotes and backquotes stay text.
export NOTE
datasheet:
	python3 -m model.datasheet $(if $(filter 1,$(ALLOW_MISSING)),--allow-missing) $(if $(NOTE),--note "$$NOTE")
# doc/sar_ctrl_layout.png is the flow's own picture of the routed layout, reduced in size and colours
FLOW_REPORTS := build/flow/reports/ihp-sg13g2/sar_ctrl/base
FLOW_RESULTS := build/flow/results/ihp-sg13g2/sar_ctrl/base
flow:
	bash flow/run_flow.sh
	python3 -c 'from PIL import Image; Image.open("$(FLOW_REPORTS)/final_routing.webp.png").convert("RGB").resize((600, 600), Image.LANCZOS).quantize(colors=32).save("doc/sar_ctrl_layout.png", optimize=True)'

ENERGY_RUN := build/ctrl_energy/spec/ctrl_energy/tt
ctrl_energy:
	test -f $(FLOW_RESULTS)/6_final.odb || bash flow/run_flow.sh
	signoff sim flow/ctrl_energy.toml ctrl_energy --corner tt --out build/ctrl_energy
	@grep -E '^(#|energy|sta|power|flop|liberty)' $(ENERGY_RUN)/command.log

# Every configuration in signoff/ (the included limits files aside); each run ends with its own verdict.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OTHER_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
check: rtl gds
	python3 -m pytest -q tests
	@mkdir -p build/check; status=0; pids=(); \
	for config in $(OTHER_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  nice -n 10 signoff run $$config > build/check/$$name.log 2>&1 & pids+=($$!); \
	done; \
	signoff run $(CONFIG) || status=1; \
	i=0; for config in $(OTHER_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  wait $${pids[$$i]} || status=1; i=$$((i + 1)); \
	  echo "== signoff run $$config (run beside $(CONFIG); its output)"; cat build/check/$$name.log; \
	done; \
	exit $$status

# The kit's PCell library writes and removes fixed file names in the temporary folder, so two builds at once
# (signoff builds its faults in parallel) each get a folder of their own.
gds:
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON_EXE) layout/sar_comp.py && rm -rf $$scratch
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON_EXE) layout/sar_cdac.py && rm -rf $$scratch
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON_EXE) layout/sar_sw.py && rm -rf $$scratch

# Outside CI: the sampling bench at ss_cold with a relative tolerance of 1e-7 (CI's rows run it at 5e-5, which
# bounds the droop but reads the settling error low); about 17 minutes a part, the three parts at once.
sample_fine: rtl gds
	signoff sim $(CONFIG) sample --corner ss_cold --at rtol=1e-7 --out build/sample_fine

# Once, outside CI: each block's shortest bench at the crossings of the specification's ranges that no locked
# corner holds; signoff sim exits 1 where a row is missed, and model/crossings.py then writes every value, missed
# or met, into doc/crossings.md (it fails where a row or crossing has none).
CROSSINGS := crossings/sar_adc_crossings.toml
crossings: gds
	-signoff sim $(CROSSINGS) comp_decide comp_noise sample sample_settle dac_bitstep dac_settle
	python3 -m model.crossings

DRAWN := sar_comp sar_cdac sar_sw
core: $(addprefix core_,$(DRAWN))
	signoff sim $(CONFIG) comp_decide comp_offset comp_noise dac_bitstep dac_settle sample

core_%: gds
	signoff run signoff/$*.toml
