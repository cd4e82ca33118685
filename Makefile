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
           strobe-phase model sensor-reading

.PHONY: all netlists layouts layout-png rtl test check signoff clean crossings attempt \
        sweep-data calibration-data plots model-params model-code-sweep model-contours \
        sar-bench sar-reset sar-flow $(BENCHES)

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
#   make sensor-reading CORNER=slow_cold CODES="5 6 7"
JOBS ?= 4

$(BENCHES): all
	SWEEP_LFEED='$(LFEED)' SWEEP_XEXCESS='$(XEXCESS)' SWEEP_DUTIES='$(DUTIES)' SWEEP_CODES='$(CODES)' \
	    signoff sim $(CONFIG) $(subst -,_,$@) --corner $(CORNER) -j $(JOBS) $(if $(AT),--at $(AT)) \
	    $(if $(SCHEMATIC),--schematic)

# ---------------------------------------------------------------- logic
# The bench runs every corner's model parameters, two corners at once
# (SAR_JOBS), and the flow writes into build/flow.
sar-bench:
	tclsh scripts/sar_bench.tcl

sar-reset:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/sar_reset.vvp -c tests/logic/sar_reset.f
	vvp -n build/logic/sar_reset.vvp

sar-flow:
	flow/run.sh

build:
	mkdir -p build

clean:
	rm -rf build

# ---------------------------------------------------------------- datasheet curves
# Recorded runs become tables in doc/data, committed with these rules, and
# gnuplot draws them. sweep-data runs the code sweep at CORNER at 50 and 35%
# duty; calibration-data reads the branch run at tt that make check leaves.
SWEEP_LOG   = build/signoff/flume_tank.sim.code_sweep/spec/code_sweep/$(CORNER)/command.log
BRANCH_TT  := build/signoff/flume_tank/spec/branch/tt/branch.txt
CORNERS    := tt slow_hot slow_cold fast_hot fast_cold
PLOTS      := code_sweep corners calibration

sweep-data: all
	$(MAKE) code-sweep CORNER=$(CORNER) DUTIES="50 35"
	tclsh scripts/sweep_table.tcl $(SWEEP_LOG) "make sweep-data CORNER=$(CORNER)" \
	    doc/data/code_sweep_$(CORNER).dat

calibration-data:
	tclsh scripts/cal_trace.tcl $(BRANCH_TT) 1.2 "the branch bench at tt of make check" \
	    doc/data/calibration_tt.dat

plots: $(PLOTS:%=doc/plot_%.png)

doc/plot_code_sweep.png: doc/plots/code_sweep.gp doc/data/code_sweep_tt.dat doc/data/model_code_sweep_tt.dat
doc/plot_corners.png: doc/plots/corners.gp $(CORNERS:%=doc/data/code_sweep_%.dat)
doc/plot_calibration.png: doc/plots/calibration.gp doc/data/calibration_tt.dat

doc/plot_%.png:
	gnuplot -e "out='$@'" $<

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

# ---------------------------------------------------------------- model
# The model's parameters come from the model bench's block runs at each
# corner and are kept in tests/cases, where the logic's bench reads them.
# The code sweep compares the model with the transistors' sweep at tt, whose
# log CODE_SWEEP_LOG is left by `make code-sweep DUTIES="50 35"`.
MODEL_CORNERS  := $(CORNERS)
MODEL_PARAMS   := tests/cases/model_tt.params
CODE_SWEEP_LOG ?= build/signoff/flume_tank.sim.code_sweep/spec/code_sweep/tt/command.log
comma := ,
empty :=
space := $(empty) $(empty)

model-params: all
	signoff sim $(CONFIG) model_params --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j $(JOBS)
	@for corner in $(MODEL_CORNERS); do \
	    cp build/signoff/flume_tank.sim.model_params/spec/model_params/$$corner/model.params \
	        tests/cases/model_$$corner.params || exit 1; \
	done

model-code-sweep:
	@test -r $(CODE_SWEEP_LOG) || echo "model-code-sweep: no transistor sweep at $(CODE_SWEEP_LOG), model only"
	tclsh scripts/model_sweep.tcl code-sweep --params $(MODEL_PARAMS) --out build/model \
	    $(if $(wildcard $(CODE_SWEEP_LOG)),--transistors $(CODE_SWEEP_LOG))
	@{ echo "# Generated by make model-code-sweep from build/model/code_sweep_tt.txt"; \
	   echo "# code von_mv pout_dbm de_pct"; \
	   for tag in d350 d500; do \
	       echo "# duty $$tag"; \
	       awk -v tag=$$tag '$$1 == tag { print $$2, $$5, $$3, $$4 }' build/model/code_sweep_tt.txt; \
	       echo; echo; \
	   done; } > doc/data/model_code_sweep_tt.dat

# gnuplot comes from Debian's gnuplot-nox.
model-contours:
	tclsh scripts/model_sweep.tcl contours --params $(MODEL_PARAMS) --out build/model
	gnuplot -e "data='build/model'" doc/plots/contours.gp
