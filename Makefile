SHELL := bash
.SHELLFLAGS := -eo pipefail -c

CONFIG := signoff/ashquad.toml
OUTSIDE := benches/records/records.toml
PYTHON ?= python3
RECORDS ?= build/records

.PHONY: all cosim data layout test unit rtl-test signoff sim headroom offset-spread crossings blocks slow-power-up model-cases records linearity long-spectrum cal-sweep clean

all: cosim data

# BUILD
cosim:
	$(MAKE) -C rtl cosim

# Generated files are committed; rebuilding them here must leave them unchanged.
data:
	$(PYTHON) benches/codes.py > /dev/null
	$(PYTHON) benches/headroom_gen.py
	$(PYTHON) analog/aq_trim_gen.py
	git diff --exit-code -- benches/data benches/headroom.sp analog/aq_trim.spice
	$(PYTHON) benches/codes.py check

# Magic writes build/layout/aq_vi.gds from the kit's device generators, then extracts it
# (capacitance only), and the benches simulate that netlist with each transistor's fingers merged.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	$(MAGIC) layout/aq_vi.tcl > build/layout/magic.log 2>&1
	test -s build/layout/aq_vi.gds
	$(MAGIC) layout/aq_vi_extract.tcl > build/layout/extract.log 2>&1
	test -s build/layout/aq_vi.magic.spice
	$(PYTHON) layout/merge_fingers.py build/layout/aq_vi.magic.spice analog/aq_vi.spice build/layout/aq_vi.spice

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	$(MAKE) -C rtl lint test

# The sign-off runs go side by side; the whole circuit's output follows the drawn converter's, and the crossings of the
# transistors against the passives follow that.
signoff: cosim
	signoff run $(CONFIG) > build/signoff.log 2>&1 & models=$$!; \
	status=0; \
	signoff run signoff/aq_vi.toml | tee build/signoff_aq_vi.log || status=1; \
	signoff run signoff/passives.toml | tee build/signoff_passives.log || status=1; \
	wait $$models || status=1; \
	cat build/signoff.log; \
	echo "Pending rows:"; \
	cat signoff/pending; \
	exit $$status

# The build steps run side by side before the sign-off.
test:
	$(MAKE) -j4 all unit rtl-test layout
	$(MAKE) signoff

# WHOLE CIRCUIT AT TYPICAL
# The layout is built and the code streams checked first, so that a clean clone runs as it is.
sim: cosim layout
	$(PYTHON) benches/codes.py check
	signoff sim $(CONFIG) top --corner tt --samples 0

# RECORDS OUTSIDE CI
headroom:
	mkdir -p $(RECORDS)
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) headroom --corner $$corner --samples 6 -j 2 --out $(RECORDS)/headroom_$$corner | tee $(RECORDS)/headroom_$$corner.log; done

# Spread before trim, 30 fixed-seed samples at each corner
offset-spread:
	mkdir -p $(RECORDS)
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) offset --corner $$corner --samples 30 -j 2 --out $(RECORDS)/offset_$$corner | tee $(RECORDS)/offset_$$corner.log; done

# Crossings of the ranges that no named corner reaches, each as corner:supply:temperature, with vdda and vccd set together
# and the passives as the named corner pairs them; the tt corners with passives high and low are in $(OUTSIDE), and the
# transistors against the passives (ss with them low, ff with them high) in $(AGAINST).
# headroom and gm run where a device has least room, headroom also with the passives against the transistors at the
# lowest supply, sfdr at every crossing of 1.62 and 1.98 V with -40 and 125 C for tt, ss and ff transistors with the
# passives as paired and against, and the offset bench at ff, 125 C, 1.62 V.
# CROSSING_JOBS runs go side by side, every run goes, and the target fails at the end if any of them missed.
AGAINST := signoff/passives.toml
ROOM_CROSSINGS := ss_cold:1.98:-40 ss_cold:1.62:125 ff_hot:1.62:125 ff_hot:1.62:-40
AGAINST_ROOM := ss_passives_low:1.62:-40 ff_passives_high:1.62:125
SUPPLY_TEMPERATURE := $(foreach supply,1.62 1.98,$(foreach temp,-40 125,$(supply):$(temp)))
SFDR_CROSSINGS := $(foreach corner,tt ss_cold ff_hot,$(foreach end,$(SUPPLY_TEMPERATURE),$(CONFIG):sfdr:$(corner):$(end))) \
	$(foreach corner,ss_passives_low ff_passives_high,$(foreach end,$(SUPPLY_TEMPERATURE),$(AGAINST):sfdr:$(corner):$(end)))
CROSSING_JOBS ?= 4

crossings: cosim
	mkdir -p $(RECORDS)
	missed=0; \
	{ for crossing in $(ROOM_CROSSINGS); do echo $(CONFIG):headroom:$$crossing; echo $(CONFIG):gm:$$crossing; done; \
	  for crossing in $(AGAINST_ROOM); do echo $(AGAINST):headroom:$$crossing; done; \
	  for crossing in $(SFDR_CROSSINGS); do echo $$crossing; done; \
	  echo $(CONFIG):offset:ff_hot:1.62:125; } | \
	xargs -P $(CROSSING_JOBS) -I{} bash -c 'IFS=: read config bench corner supply temp <<< "{}"; name=crossing_$${bench}_$${corner}_$${supply}_$${temp}; \
	  signoff sim $$config $$bench --corner $$corner --at vdd=$$supply --at vccd=$$supply --at temp=$$temp --out $(RECORDS)/$$name > $(RECORDS)/$$name.log 2>&1; \
	  status=$$?; grep -h "^row " $(RECORDS)/$$name.log; exit $$status' || missed=1; \
	for bench in headroom gm; do \
	  signoff sim $(OUTSIDE) $$bench --corner tt_passives_high,tt_passives_low --out $(RECORDS)/crossing_$${bench}_tt_passives | tee $(RECORDS)/crossing_$${bench}_tt_passives.log || missed=1; \
	done; \
	exit $$missed

# Block benches that feed no row, at the three corners
blocks: cosim
	mkdir -p $(RECORDS)
	missed=0; \
	for bench in ladder trim calload cosim; do \
	  signoff sim $(OUTSIDE) $$bench --corner tt,ss_cold,ff_hot -j 1 --out $(RECORDS)/block_$$bench | tee $(RECORDS)/block_$$bench.log || missed=1; \
	done; \
	exit $$missed

# Whole circuit at tt after a 100 us supply ramp, with enable at 80 us while the supply still rises
slow-power-up: cosim
	mkdir -p $(RECORDS)
	signoff sim $(OUTSIDE) top_slow_ramp --corner tt --samples 0 --out $(RECORDS)/top_slow_ramp | tee $(RECORDS)/top_slow_ramp.log

# REVIEW CASES ON THE MODEL
# The model bench at each corner, then the model's calibration with one Rcal leg and one MSB leg 1% long
# against the transistor cases at the same corner. Every corner runs, and the target fails at the end if any missed.
# A run's own verdict is not counted, since the MSB case misses its band at ff_hot as a listed miss; a run that
# gave no figure fails the comparison.
MODEL_CORNERS ?= tt ss_cold ff_hot

model-cases: cosim
	mkdir -p $(RECORDS)
	missed=0; \
	for corner in $(MODEL_CORNERS); do \
	  for bench in model case_rcal_leg case_msb_leg; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --out $(RECORDS)/model_cases_$${bench}_$$corner > $(RECORDS)/model_cases_$${bench}_$$corner.log || true; \
	  done; \
	  $(PYTHON) benches/model.py cases $(RECORDS)/model_cases_model_$$corner/spec/model/$$corner \
	    $(RECORDS)/model_cases_case_rcal_leg_$$corner/spec/case_rcal_leg/$$corner/run.log \
	    $(RECORDS)/model_cases_case_msb_leg_$$corner/spec/case_msb_leg/$$corner/run.log \
	    | tee $(RECORDS)/model_cases_$$corner.log || missed=1; \
	done; \
	exit $$missed

# LONG RECORDS ON THE MODEL
# Each prints its figures and fails on a miss or a broken run; records runs all three and fails at the end if any missed.
# MODEL_ARGS passes the model's parameters as plusargs, for example those that the model bench writes for a corner.
MODEL_ARGS ?=

linearity long-spectrum cal-sweep:
	mkdir -p $(RECORDS)
	$(PYTHON) benches/records/$(subst -,_,$@).py $(RECORDS)/$(subst -,_,$@) $(MODEL_ARGS) | tee $(RECORDS)/$(subst -,_,$@).log

records:
	missed=0; \
	for record in linearity long-spectrum cal-sweep; do $(MAKE) --no-print-directory $$record || missed=1; done; \
	exit $$missed

clean:
	rm -rf build spec
