# ------------------------------------------------------------------------------
# Makefile  Builds, tests and benches of the flume-tank branch
# ------------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

CELLS   := pa_driver pa_core zvs_sensor strongarm
CONFIG  := signoff/flume_tank.toml
CORNER  ?= tt
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

NETLISTS := $(CELLS:%=build/netlist/%.spice)
IMAGE    := build/rtl/cal_sar.vvp

BENCHES := branch duty35 offset qsweep branch-rf-late code-sweep \
           driver-duty cascode-ron core-sweep strobe-phase

.PHONY: all netlists rtl test check signoff clean $(BENCHES)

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
$(BENCHES): all
	signoff sim $(CONFIG) $(subst -,_,$@) --corner $(CORNER)

build:
	mkdir -p build

clean:
	rm -rf build
