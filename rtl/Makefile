ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD   := $(ROOT)/build/cosim
WORK    := $(BUILD)/work
SOURCES := $(ROOT)/rtl/aq_cal_cosim.sv $(ROOT)/rtl/aq_cal.sv
LIBRARY := $(BUILD)/aq_cal_cosim.so

# Flags from the caller's environment would reach Verilator's own make.
CLEAN_ENV := env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u OPT -u OPT_FAST \
             -u OPT_SLOW -u OPT_GLOBAL -u MAKEFLAGS -u MFLAGS -u MAKELEVEL

.PHONY: all cosim test lint clean

all: lint test cosim

# CO-SIMULATION LIBRARY
# vlnggen names its output after the first argument ending in .v, so with
# .sv sources it writes a file called ".so", which we rename. It also quits
# with status 0 on errors, so the result is checked here.
cosim: $(LIBRARY)

$(LIBRARY): $(SOURCES)
	rm -rf $(WORK)
	mkdir -p $(WORK)
	cd $(WORK) && $(CLEAN_ENV) ngspice vlnggen -- --top-module aq_cal_cosim -Wall $(SOURCES) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@grep -q '^c++ .*-fpic' $(WORK)/vlnggen.log || { echo "no compile lines in vlnggen.log"; exit 1; }
	@! grep -n -e '-march' $(WORK)/vlnggen.log || { echo "-march found in the compile lines"; exit 1; }
	@test -f $(WORK)/.so || { cat $(WORK)/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv $(WORK)/.so $@

# CHECKS
test:
	$(ROOT)/tests/rtl/run.sh

lint:
	verilator --lint-only -Wall --top-module aq_cal_cosim $(SOURCES)

clean:
	rm -rf $(BUILD) $(ROOT)/build/rtl
