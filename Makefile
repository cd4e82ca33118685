# ------------------------------------------------------------------------------
# Makefile  Builds, tests and benches of the flume-tank branch
# ------------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

CELLS   := pa_driver pa_stack q_bank bank_driver zvs_sensor strongarm
CONFIG  := signoff/flume_tank.toml
CORNER  ?= tt
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

NETLISTS := $(CELLS:%=build/netlist/%.spice)
IMAGE    := build/rtl/cal_sar.vvp

BENCHES := branch duty35 offset qsweep core branch-rf-late branch-rf-mid \
           code-sweep code-step driver-duty strobe-phase

.PHONY: all netlists rtl test check signoff clean crossings attempt $(BENCHES)

all: netlists rtl

netlists: $(NETLISTS)
rtl: $(IMAGE)

# ---------------------------------------------------------------- build
# xschem needs its own folder under HOME, and parallel runs need memory undo.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist $@ has no subcircuit $*"; rm -f $@; exit 1; }

$(IMAGE): rtl/cal_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- tests
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: | build
	@status=0; tclsh tests/all.tcl > build/tests.log 2>&1 || status=$$?; \
	cat build/tests.log; \
	awk '/^all.tcl:/ {print "tcltest: " $$5 " passed, " $$9 " failed"}' build/tests.log; \
	exit $$status

# Every configuration, whole; only SIGNOFF PASS is signed off.
signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: all test signoff

# ---------------------------------------------------------------- benches at one corner
# The code sweep takes its settings from the environment, and a deck's
# parameters go through AT, for example
#   make code-sweep CORNER=fast_cold LFEED=2.4n XEXCESS=30 DUTIES="49.5 50 50.5" CODES="4 5 6"
#   make core CORNER=slow_hot AT=code=0,1,2,3
JOBS ?= 4

$(BENCHES): all
	SWEEP_LFEED='$(LFEED)' SWEEP_XEXCESS='$(XEXCESS)' SWEEP_DUTIES='$(DUTIES)' SWEEP_CODES='$(CODES)' \
	    signoff sim $(CONFIG) $(subst -,_,$@) --corner $(CORNER) -j $(JOBS) $(if $(AT),--at $(AT))

build:
	mkdir -p build

clean:
	rm -rf build

# ---------------------------------------------------------------- crossings
# The shortest bench of each block at the crossing corners, outside CI.
CROSSINGS        := benches/crossings.toml
CROSSING_CORNERS := slow_cold_high fast_hot_low slow_mos_fast_passives fast_mos_slow_passives
CROSSING_BENCHES := driver_duty core qsweep code_step offset strobe_phase

# Every run goes ahead, and the target fails at the end if any run failed.
crossings: all
	@failed=""; \
	for corner in $(CROSSING_CORNERS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        signoff sim $(CROSSINGS) $$bench --corner $$corner -j $(JOBS) || failed="$$failed $$bench/$$corner"; \
	    done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: failed:$$failed"; exit 1; fi

# ---------------------------------------------------------------- recorded attempts
# A recorded attempt is a patch in doc/attempts, applied to a copy of the
# tracked tree, for example
#   make attempt ATTEMPTS="cas-pullup-48u samp-from-taper" BENCH=branch CORNER=tt
attempt:
	@test -n "$(ATTEMPTS)" -a -n "$(BENCH)" || { echo "attempt: give ATTEMPTS and BENCH"; exit 2; }
	rm -rf build/attempt && mkdir -p build/attempt
	git ls-files | tar -cf - -T - | tar -xf - -C build/attempt
	for name in $(ATTEMPTS); do patch -s -d build/attempt -p1 < doc/attempts/$$name.patch || exit 1; done
	$(MAKE) -C build/attempt $(BENCH) CORNER=$(CORNER) $(if $(AT),AT=$(AT))
