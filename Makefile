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

DRAWN    := pa_stack q_bank
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= python3
LAYOUTS  := $(DRAWN:%=build/gds/%.gds)

BENCHES := branch duty35 offset qsweep core branch-rf-late branch-rf-mid \
           branch-offset-high branch-offset-low code-sweep code-step driver-duty \
           strobe-phase

.PHONY: all netlists layouts layout-png rtl test check signoff clean crossings attempt $(BENCHES)

all: netlists layouts rtl

netlists: $(NETLISTS)
layouts: $(LAYOUTS)
rtl: $(IMAGE)

# ---------------------------------------------------------------- build
# xschem needs its own folder under HOME, and parallel runs need memory undo.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist $@ has no subcircuit $*"; rm -f $@; exit 1; }

# Each script draws its cell in a folder of its own, beside the devices it
# generates. Magic's GDS lacks the resistors' EXTBlock and nSD, which
# resistor_marks.py adds.
build/gds/%.gds: layout/%.tcl layout/resistor_marks.py
	@rm -rf build/layout/$* && mkdir -p build/layout/$* $(@D)
	cd build/layout/$* && $(MAGIC) $(abspath $<) < /dev/null > draw.log 2>&1 || { tail -20 draw.log; exit 1; }
	@test -s build/layout/$*/$*.mag || { echo "$< saved no $*.mag"; tail -20 build/layout/$*/draw.log; exit 1; }
	cd build/layout/$* && printf 'load %s\ngds write %s\nquit -noprompt\n' $* $*.magic.gds > write.tcl && \
	    $(MAGIC) write.tcl < /dev/null > write.log 2>&1 || { tail -20 write.log; exit 1; }
	$(PYTHON_EXE) layout/resistor_marks.py build/layout/$*/$*.magic.gds $@

# Pictures of the drawn cells for the datasheet, committed with this rule
LAYERS := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.lyp

layout-png: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/gds/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $(LAYERS) $@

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
# The code sweep takes its settings from the environment, a deck's parameters
# go through AT, and SCHEMATIC=1 simulates the schematics of the drawn leaves,
# for example
#   make code-sweep CORNER=fast_cold LFEED=2.4n XEXCESS=30 DUTIES="49.5 50 50.5" CODES="4 5 6"
#   make core CORNER=slow_hot AT=code=0,1,2,3
#   make code-sweep CORNER=tt DUTIES=50 SCHEMATIC=1
JOBS ?= 4

$(BENCHES): all
	SWEEP_LFEED='$(LFEED)' SWEEP_XEXCESS='$(XEXCESS)' SWEEP_DUTIES='$(DUTIES)' SWEEP_CODES='$(CODES)' \
	    signoff sim $(CONFIG) $(subst -,_,$@) --corner $(CORNER) -j $(JOBS) $(if $(AT),--at $(AT)) \
	    $(if $(SCHEMATIC),--schematic)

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
