# flume-tank

flume-tank is one self-tuning class E branch of a 1.4 GHz outphasing transmitter
on IHP SG13G2. A tapered inverter chain drives an sg13_lv switch under an
sg13_hv cascode whose gate is driven through a coupling capacitor. A 4-bit
binary-weighted cap_cmim bank at the switch node (SW) sets the relative tank
resonance q = 1/(w0 sqrt(Lf Csw)), and a start-up search in SystemVerilog
steps the code down from 1111 until the switch-node voltage sampled just
before turn-on (Von) falls to a small positive target. The feed coil, the
series output filter and the 20 ohm load are a lumped board model outside the
core.

```
 rf_in --> [pa_driver] --gate, cas_drive--> [pa_core: pa_stack, q_bank, bank_driver] --sw--> board model --> 20 ohm
              |  samp_n, strobe                          |  sw
              v                                          v
         [zvs_sensor: 1/4 divider, sw and vref samplers] --hold_sw, hold_ref--> [strongarm] --cmp, valid--+
                         ^ hold                                                   ^ decide             |
 clk_cal 87.5 MHz, rst_n, pol ------------------------------------------> [cal_sar] -----------------+
                                                                              |
                                                                              +--code[3:0]--> pa_core
```

The specification places the cascode gate at 1.5 V from a pin. The vcas pin
still sets the gate's bias, the clamp's reference and the bank drivers' rail,
but the gate is no longer held static: a 29.7 pF cap_cmim couples a copy of the
switch's gate pulse onto it and a clamp fixes its low level near 0.75 V. With
the gate held at 1.5 V, the first cut showed SW stalling near 0.45 V before
turn-on at every code and corner, because below about vcas - Vth the cascode
conducts again and the tank must remove the inner node's and the channel's
charge (design notes, section 2.7). The swing was added so that the inner node
stays low while the switch is off. It comes from an lv stage on vdd, because a
vcas-powered hv stage was too weak and drew about 21 mW (design notes, section
2.9), so the vcas pin carries only the clamp's and the bank drivers' current.
The branch bench drives it through 50 ohm, with about 10 mV of ripple.

## Status

This is the fourth cut, which completes the specification: the whole branch
with pa_stack and q_bank drawn in Magic Tcl (doc/layout_pa_stack.png,
doc/layout_q_bank.png), both clean in the kit's KLayout deck and matching
their schematics, the other blocks as schematic transistors, and the
calibration logic running in Icarus through ngspice's d_cosim. A real-number
model of the branch (model/flume_tank_model.sv) takes its parameters from
block runs at each corner and agrees with the transistors on output power.
cal_sar has a self-checking bench around the model, a reset test and a run
through the stock OpenROAD flow (flow/run.sh). Four planted faults stand in the
sign-off configurations, and doc/datasheet.rst is the datasheet.

The sensor samples the divider's tap on a 31 fF first stage, and samp_n falls
from a copy of the switch gate's rise, so the search keeps a code whose Von
lies within 120 mV at every corner. vb is trimmed on the settled duty of the
analog branch. The rows below are unmet and stand in `signoff/pending` with
their attempts:

- Peak Vds on the hv cascode at fast_cold (3.39 V at 254.4 ns), at the first
  turn-offs after rf_in restarts from a 3 ns stop (records of attempts,
  sections 4, 6.2 and 8.3).
- Output power of the drawn core with its wire resistance, 10.999 dBm at
  slow_hot at code 5 (records of attempts, section 6.4).

The branch rows are judged on the leaves extracted with capacitance only.
Wire resistance is extracted in the analog configuration of the drawn core,
where it costs 0.4 dB and 5 points of drain efficiency at tt and slow_hot
(core bench at code 6, 12.30 dBm and 45.5% against 11.94 dBm and 40.8% at
tt, from `make core CORNER=tt,slow_hot AT=code=6` without and with
`CONFIG=signoff/flume_tank_core.toml`). The branch with wire resistance was
not run: its vb trim alone had not ended after 20 minutes of one core at tt.
Other open items of the same list: the drawn leaves add about 0.29 pF at SW
against the plan's 0.1 pF, the lv clamp's gate sits above the lv rating
against its bulk, the driver's duty in its fourth cycle tops out 0.4 to 0.7%
above 50% at the fast corners, samp_n falls 14 to 17 ps after the gate's
crossing at the slow corners against the plan's 10 ps, the search at 35% duty
keeps code 15 at its first decision because Von never falls below the target
there, and the model's drain efficiency reads 5 to 8 points high.

## Results

The table gives the branch figures at each corner from the branch bench
(`make branch CORNER=<corner>`, which the sign-off run of CI also runs), with
pa_stack and q_bank extracted with capacitance only. Corners are those of the
locked limits (vdd 1.08 V at the slow corners and 1.32 V at the fast ones,
vpa 0.95 and 1.05 V, -40 and 85 C) and typical_hot (typical devices, 85 C,
vdd 1.08 V, vpa 1.0 V).

| Figure | Limit | tt | slow_hot | slow_cold | fast_hot | fast_cold | typical_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Output power (dBm) | at least 11 | 12.47 | 11.18 | 11.78 | 13.01 | 13.28 | 12.05 |
| Drain efficiency (%) | at least 35 | 45.6 | 39.6 | 44.9 | 44.2 | 49.1 | 41.3 |
| Von (mV) | magnitude at most 120 | +11 | +36 | -5 | -49 | -8 | -15 |
| Calibration time (ns) | at most 300 | 181.4 | 200.2 | 181.6 | 197.8 | 172.0 | 198.6 |
| Peak Vds, hv devices (V) | at most 3.3 | 2.99 | 2.67 | 2.77 | 3.26 | 3.39 | 2.86 |
| Peak Vds, lv switch (V) | at most 1.3 | 0.65 | 0.64 | 0.64 | 0.68 | 0.68 | 0.65 |
| Calibrated code | 4 to 11 at tt | 5 | 4 | 5 | 4 | 6 | 4 |
| Code margin | at least 1 | 5 | 4 | 5 | 4 | 6 | 4 |
| Total supply power (mW) | at most 70 at tt | 66.8 | 54.7 | 54.9 | 81.3 | 79.1 | 61.7 |
| PAE (%, stretch) | 40 at tt | 26.4 | 24.0 | 27.4 | 24.6 | 26.9 | 26.0 |
| Gate duty in the window (%) | 50.0 trimmed | 50.04 | 49.81 | 49.84 | 49.92 | 49.98 | 49.83 |
| samp_n after the gate's crossing (ps) | plan: 10 | 8.4 | 13.9 | 17.0 | 3.0 | 5.6 | 9.6 |
| vb trim runs, first guess and settled | none | 14, 6 | 11, 4 | 11, 4 | 15, 5 | 15, 7 | 14, 5 |

Other figures, each from the named run:

| Figure | Limit | Result | Source | Run |
| --- | --- | --- | --- | --- |
| q at code 0 | at least 1.30 | 1.439 | extracted | `make qsweep CORNER=tt` |
| q at code 15 | at most 1.05 | 1.019 | extracted | `make qsweep CORNER=tt` |
| Capacitance at SW, code 0 | plan: 0.1 pF for layout | 2.602 pF against 2.315 pF, so the layout adds 286 fF | extracted and schematic | `make qsweep CORNER=tt`, and with `SCHEMATIC=1` |
| Sensor and comparator offset | at most 60 mV in 20 samples at tt | 20 of 20 within, worst -44.8 mV | schematic | `make offset CORNER=tt` |
| Drain efficiency at 35% duty (stretch) | 30% | 48.3% at tt, 38.5 to 51.7% over the corners | extracted | `make duty35 CORNER=<corner>` |
| Drawn core output power, bench drives, code 5 | at least 11 dBm | 12.03 dBm at tt; 10.999, 11.48, 12.49 and 12.88 dBm at slow_hot, slow_cold, fast_hot and fast_cold, so missed at slow_hot | extracted with wire resistance | `make core CORNER=<corner> CONFIG=signoff/flume_tank_core.toml` |
| Area | none | pa_stack 50,345 um2, q_bank 52,006 um2 | drawn | `make check` |
| Model against transistors, output power at code 5 | at most 1.0 dB | 0.32 dB at tt, 0.14 to 0.43 dB over the corners | model and extracted | `make model CORNER=<corner>` |
| cal_sar's bench around the model | no failure | 0 of 70 cases, every search within one code of the model's crossing (all 70 at it), at most 182.8 ns | model and RTL | `make sar-bench` |
| Unknown outputs after reset and through a search | none | 0 | RTL in Icarus | `make sar-reset` |
| cal_sar through the OpenROAD flow: router violations, worst setup and hold slack at slow and fast with a 5% derate | 0, at least 0 ns, at least 0 ns | 0, 2.834 ns (slow), 0.074 ns (fast), 108 cells | gate level | `make sar-flow` |

The model's own figures are those of the model bench and of
`make model-code-sweep` and `make model-contours`: output power, efficiency
and Von computed by model/flume_tank_model.sv from parameters of block runs.
Every other figure of this page comes from transistors. The table gives the
model bench at code 5, the model against one fixed-code transistor run of the
whole analog branch, at the vb of its own trim on the driver alone
(`make model CORNER=<corner>`).

| Figure at code 5 | tt | slow_hot | slow_cold | fast_hot | fast_cold | typical_hot |
| --- | --- | --- | --- | --- | --- | --- |
| Model Pout (dBm) | 12.70 | 11.61 | 12.16 | 13.12 | 13.52 | 12.31 |
| Transistor Pout (dBm) | 12.38 | 11.17 | 11.79 | 12.94 | 13.38 | 11.90 |
| Error (dB), row at most 1.0 | 0.32 | 0.43 | 0.37 | 0.19 | 0.14 | 0.41 |
| Model DE (%) | 50.5 | 46.9 | 50.3 | 50.0 | 52.7 | 48.1 |
| Transistor DE (%) | 43.5 | 41.4 | 45.7 | 43.9 | 48.0 | 40.4 |
| Model Von (mV) | +10 | +65 | -20 | +35 | -48 | +62 |
| Transistor Von (mV) | +94 | +197 | +40 | +65 | -23 | +133 |

The model's efficiency reads 5 to 8 points high, and its Von rises more
slowly with the code than the transistors', so its crossing at tt sits at
code 6 against their 4 (records of attempts, section 7.4).

Power-added efficiency is (Pout - P_rf_in) over the total supply power. The
driver draws 28 mW of it at tt, about half for the cascode gate's coupling
charge.

The sign-off run of CI runs both configurations whole, and its verdict is
SIGNOFF OPEN: every failing item stands in `signoff/pending`, and the four
planted faults are caught. The last whole CI run on a clean clone (commit 3ad676c, empty HOME,
`.ci/run`, nothing else running) exited 0 and took 54.7 minutes and
287 CPU minutes on this 8-core machine, against the plan's 30 minutes and
80 CPU minutes.

## Commands

The main job, the whole branch at typical:

    make branch CORNER=tt

The tests, then sign-off of every configuration (this is what CI runs):

    make check

`make check` needs `signoff`, the project's sign-off command, which is
installed on the machine. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on the list in `signoff/pending`, which CI prints.

`make layouts` draws both leaves into build/gds, and `make layout-png`
redraws the layout pictures in doc/. Other targets, each at `CORNER` (default
tt): `qsweep`, `offset`, `core`, `duty35`, `code-step`, `driver-duty`,
`strobe-phase`, `branch-rf-late` and `branch-rf-mid` (rf_in starting 150 ns
after reset release, or between the first two decisions),
`branch-offset-high` and `branch-offset-low` (the offset bench's worst sample
of each sign applied as a vref shift), `code-sweep` (with `LFEED`,
`XEXCESS`, `DUTIES` and `CODES`) and `sensor-reading` (the comparator's
reading of Von at a decision after a step down to each of `CODES`, default
5). `CORNER` may also be typical_hot. A deck's parameter goes through `AT`, for
example `make core CORNER=slow_hot AT=code=0,1,2,3`. `SCHEMATIC=1` simulates
the schematics of the drawn leaves, and
`CONFIG=signoff/flume_tank_core.toml` runs a bench of the drawn core's
configuration, with wire resistance. `make crossings` runs the shortest bench
of each block at the crossing corners of benches/crossings.toml, and `make
attempt ATTEMPTS=... BENCH=...` reruns a recorded attempt from doc/attempts.

The model and the logic have targets of their own. `make model CORNER=<corner>`
runs the model bench, `make model-params` writes every corner's parameter file
into tests/cases, `make model-code-sweep` compares the model's code sweep with
the transistors' at tt (from the log of `make code-sweep DUTIES="50 35"`), and
`make model-contours` draws the model's load contours. `make sar-bench`,
`make sar-reset` and `make sar-flow` run cal_sar's bench, reset test and flow.
The datasheet's curves come from recorded runs: `make sweep-data
CORNER=<corner>` runs the code sweep at 50 and 35% and writes its table into
doc/data, `make calibration-data` reads the branch run at tt that `make check`
leaves, and `make plots` draws doc/plot_*.png with gnuplot.

## CPU time

The table gives the time of one run of each bench. Runs that share the
machine take longer, so the CI figures are wall times of single runs inside
the sign-off run.

| Bench | Time | Run |
| --- | --- | --- |
| branch (vb trim and whole branch) | 17 to 27 min over the corners, 22 min at tt | sign-off run of CI, with duty35, the model benches and the offset samples on 8 cores |
| model (block runs, vb trim, model and one fixed-code run) | 4 to 6 min a corner | sign-off run of CI |
| model | about 5.5 min of one core a corner | `make model`, each corner alone |
| sar_bench, 70 cases | 4.4 min | sign-off run of CI, two corners at once |
| sar_reset | 1 s | sign-off run of CI |
| sar_flow (synthesis to routing and two timing runs) | 1.0 min | sign-off run of CI, one thread |
| branch | 12 to 20 min | `make branch`, each corner, five runs at once |
| offset, 20 samples | 10.0 min of one core | `make offset CORNER=tt` |
| code sweep at 50%, 16 codes | 12 to 15 min | `make code-sweep DUTIES=50`, each corner, extracted |
| core, wire resistance | about 3 min a corner, extraction included | `make core CONFIG=signoff/flume_tank_core.toml` |
| qsweep | about 1 min, extraction included | `make qsweep` |

The branch bench misses the plan's 5 minutes of one core. Its 260 ns of
transient evaluates about 560 transistors, 283 of them the drawn leaves'
fingers, each a transistor of its own in the extracted netlist.

## Files

| Folder | Content |
| --- | --- |
| xschem/ | leaf schematics: pa_driver, pa_stack, q_bank, bank_driver, zvs_sensor, strongarm |
| netlist/ | pa_core.spice (stack, bank and bank driver), pa_branch.spice (blocks, pad and logic), board.spice (board model) |
| rtl/ | cal_sar.sv, the calibration search |
| benches/ | plain ngspice decks: qsweep, core, code_step, offset, strobe_phase, driver_duty; crossings.toml for the crossing corners |
| model/ | flume_tank_model.sv, the real-number model, and model_points.sv, its Icarus driver |
| scripts/ | Tcl benches and measurements: branch, code_sweep, sensor_reading, model, model_sweep, sar_bench, waves, branch_figures, sweep_table and cal_trace (plot tables) |
| tests/ | tcltest tests of the measurements; cases/ holds their inputs and the model's parameter files, logic/ the reset test and cal_sar's bench, faults/ the planted faults |
| flow/ | cal_sar through the stock OpenROAD flow: run.sh, config.mk, the SDC and the flow's hooks |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| layout/ | Magic Tcl scripts of the drawn leaves pa_stack and q_bank, resistor_marks.py (the resistors' marker layers that Magic leaves out of its GDS) and render.py (layout pictures) |
| doc/ | datasheet, design review, design notes, records of attempts, the attempts' patches, the plot tables (data/) and their gnuplot scripts (plots/), and the pictures |

The first version of each schematic was written out by a scratch script from
a device list; those scripts are not part of the project, and the xschem files
are the sources that are edited from here on.

## Tools

ngspice 45 with d_cosim, Icarus Verilog 13, xschem, Magic 8.3 with the kit's
device generators, Python with the KLayout and PyYAML modules (`PYTHON_EXE`,
default python3), Tcl 8.6 with tcllib, GNU make, the stock OpenROAD flow
(ORFS at `FLOW_HOME`, default /opt/orfs/flow) with Yosys, OpenROAD and
KLayout, and `signoff`, with the IHP SG13G2 kit under `PDK_ROOT`. `.ci/run`
installs the Debian packages it uses (tcl, tcllib, make, patch, time) and
stops with an error if a tool of the machine image is missing. The plots need
gnuplot from Debian's gnuplot-nox, which CI does not use.
