SHELL := bash
.SHELLFLAGS := -eo pipefail -c

CONFIG := signoff/ashquad.toml
PYTHON ?= python3

.PHONY: all cosim data layout test unit rtl-test signoff sim headroom crossings clean

all: cosim data

# BUILD
cosim:
	$(MAKE) -C rtl cosim

# Generated files are committed; rebuilding them here must leave them unchanged.
data:
	$(PYTHON) benches/codes.py > /dev/null
	$(PYTHON) benches/headroom_gen.py
	git diff --exit-code -- benches/data benches/headroom.sp

# Magic writes build/layout/aq_vi.gds from the kit's device generators.
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/aq_vi.tcl > build/layout/magic.log 2>&1
	test -s build/layout/aq_vi.gds

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	$(MAKE) -C rtl lint test

signoff: cosim
	signoff run $(CONFIG) | tee build/signoff.log
	@echo "Pending rows:"
	@cat signoff/pending

test: all unit rtl-test layout signoff

# WHOLE CIRCUIT AT TYPICAL
sim: cosim
	signoff sim $(CONFIG) top --corner tt --samples 0

# RECORDS OUTSIDE CI
headroom:
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) headroom --corner $$corner; done

crossings: cosim
	signoff sim $(CONFIG) headroom --corner ss_cold --at temp=125
	signoff sim $(CONFIG) headroom --corner ff_hot --at vdd=1.62
	signoff sim $(CONFIG) gm --corner ss_cold --at temp=125
	signoff sim $(CONFIG) gm --corner ff_hot --at vdd=1.62

clean:
	rm -rf build spec
