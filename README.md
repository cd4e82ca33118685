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

This is the third cut: the whole branch with pa_stack and q_bank drawn in
Magic Tcl (doc/layout_pa_stack.png, doc/layout_q_bank.png), both clean in the
kit's KLayout deck and matching their schematics, and the other blocks as
schematic transistors, with the calibration logic running in Icarus through
ngspice's d_cosim. The search finds a crossing inside the bank at every
corner, one code lower than on the schematic. The rows below are unmet and
stand in `signoff/pending` with their attempts:

- Von at slow_hot and slow_cold (+176 and +186 mV). The samplers open 46 to
  49 ps after the gate's crossing there while SW still falls at 9 to 10 V/ns,
  so the sensor reads Von low and the search stops one code early (records of
  attempts, sections 3 and 6.1).
- Peak Vds on the hv cascode at fast_cold (3.42 V at 254.4 ns), at the first
  turn-offs after rf_in restarts from a 3 ns stop (records of attempts,
  sections 4 and 6.2).
- Sensor and comparator offset: 18 of 20 samples within 60 mV, worst
  +60.36 mV, set by the latch devices' mismatch (records of attempts, section
  2.4).
- Output power of the drawn core with its wire resistance, 10.999 dBm at
  slow_hot at code 5 (records of attempts, section 6.4).

The branch rows are judged on the leaves extracted with capacitance only.
Wire resistance is extracted in the analog configuration of the drawn core,
where it costs 0.4 dB and 5 points of drain efficiency at tt and slow_hot
(core bench at code 6, 12.30 dBm and 45.5% against 11.94 dBm and 40.8% at
tt, from `make core CORNER=tt,slow_hot AT=code=6` without and with
`CONFIG=signoff/flume_tank_core.toml`). A branch that lost as much
would come near the 35% efficiency row at slow_hot. That run was not
finished: with wire resistance the branch's vb trim alone had not ended after
20 minutes of one core at tt, and the run was stopped. The drawn leaves add
about 0.29 pF at SW (qsweep, below) against the plan's 0.1 pF. The lv clamp's gate sits above
the lv rating against its bulk, and the driver's duty tops out 0.5% above
50% at the fast corners (`make driver-duty CORNER=fast_hot`). These are open items of the same list. The
real-number model, the logic's bench and flow, the planted faults and the
datasheet are the next stage.

## Results

The table gives the branch figures at each corner from the sign-off run of CI
(`make check`, the branch bench, which `make branch CORNER=<corner>` also
runs), with pa_stack and q_bank extracted with capacitance only. Corners are
those of the locked limits (vdd 1.08 V at the slow corners and 1.32 V at the
fast ones, vpa 0.95 and 1.05 V, -40 and 85 C).

| Figure | Limit | tt | slow_hot | slow_cold | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- | --- |
| Output power (dBm) | at least 11 | 12.49 | 11.15 | 11.68 | 12.94 | 13.29 |
| Drain efficiency (%) | at least 35 | 45.7 | 40.4 | 45.7 | 44.8 | 49.3 |
| Von (mV) | magnitude at most 120 | +62 | +176 | +186 | +13 | +19 |
| Calibration time (ns) | at most 300 | 181.4 | 182.3 | 174.4 | 181.3 | 172.0 |
| Peak Vds, hv devices (V) | at most 3.3 | 3.04 | 2.53 | 2.70 | 3.22 | 3.42 |
| Peak Vds, lv switch (V) | at most 1.3 | 0.65 | 0.64 | 0.63 | 0.68 | 0.68 |
| Calibrated code | 4 to 11 at tt | 5 | 5 | 6 | 5 | 6 |
| Code margin | at least 1 | 5 | 5 | 6 | 5 | 6 |
| Total supply power (mW) | at most 70 at tt | 66.7 | 53.5 | 53.6 | 79.9 | 78.7 |
| PAE (%, stretch) | 40 at tt | 26.6 | 24.3 | 27.4 | 24.6 | 27.1 |
| vb trim runs | none | 13 | 10 | 12 | 16 | 16 |

Other figures, each from the named run:

| Figure | Limit | Result | Source | Run |
| --- | --- | --- | --- | --- |
| q at code 0 | at least 1.30 | 1.440 | extracted | `make qsweep CORNER=tt` |
| q at code 15 | at most 1.05 | 1.019 | extracted | `make qsweep CORNER=tt` |
| Capacitance at SW, code 0 | plan: 0.1 pF for layout | 2.596 pF against 2.310 pF, so the layout adds 286 fF | extracted and schematic | `make qsweep CORNER=tt`, and with `SCHEMATIC=1` |
| Sensor and comparator offset | at most 60 mV in 20 samples at tt | 18 of 20 within, worst 60.36 mV | schematic | `make offset CORNER=tt` |
| Drain efficiency at 35% duty (stretch) | 30% | 48.5% at tt, 39.0 to 51.9% over the corners | extracted | `make duty35 CORNER=<corner>` |
| Drawn core output power, bench drives, code 5 | at least 11 dBm | 12.03 dBm at tt; 10.999, 11.48, 12.49 and 12.88 dBm at slow_hot, slow_cold, fast_hot and fast_cold, so missed at slow_hot | extracted with wire resistance | `make core CORNER=<corner> CONFIG=signoff/flume_tank_core.toml` |
| Area | none | pa_stack 50,345 um2, q_bank 52,006 um2 | drawn | `make check` |

Power-added efficiency is (Pout - P_rf_in) over the total supply power. The
driver draws 28 mW of it at tt, about half for the cascode gate's coupling
charge.

The sign-off run of CI runs both configurations whole, and its verdict is
SIGNOFF OPEN: every failing item stands in `signoff/pending`. The last whole
CI run on a clean clone took 48.7 minutes and 248 CPU minutes on this 8-core
machine, against the plan's 30 minutes and 80 CPU minutes. It ran the core
bench at code 6; the move to code 5, which no row of the models configuration
reads, was then signed off in a clean clone with `make all` and `signoff run
signoff/flume_tank_core.toml` (SIGNOFF OPEN, 4.2 minutes).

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
of each sign applied as a vref shift), and `code-sweep` (with `LFEED`,
`XEXCESS`, `DUTIES` and `CODES`). A deck's parameter goes through `AT`, for
example `make core CORNER=slow_hot AT=code=0,1,2,3`. `SCHEMATIC=1` simulates
the schematics of the drawn leaves, and
`CONFIG=signoff/flume_tank_core.toml` runs a bench of the drawn core's
configuration, with wire resistance. `make crossings` runs the shortest bench
of each block at the crossing corners of benches/crossings.toml, and `make
attempt ATTEMPTS=... BENCH=...` reruns a recorded attempt from doc/attempts.

## CPU time

The table gives the time of one run of each bench. Runs that share the
machine take longer, so the CI figures are wall times of single runs inside
the sign-off run.

| Bench | Time | Run |
| --- | --- | --- |
| branch (vb trim and whole branch) | 17 to 36 min over the corners, 22.5 min at tt | sign-off run of CI, ten branch runs and the offset samples on 8 cores |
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
| scripts/ | Tcl benches and measurements: branch, code_sweep, waves, branch_figures |
| tests/ | tcltest tests of the measurements; cases/ holds their input tables |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| layout/ | Magic Tcl scripts of the drawn leaves pa_stack and q_bank, resistor_marks.py (the resistors' marker layers that Magic leaves out of its GDS) and render.py (layout pictures) |
| doc/ | design review, design notes, records of attempts, the attempts' patches and the layout pictures |

The first version of each schematic was written out by a scratch script from
a device list; those scripts are not part of the project, and the xschem files
are the sources that are edited from here on.

## Tools

ngspice 45 with d_cosim, Icarus Verilog 13, xschem, Magic 8.3 with the kit's
device generators, Python with the KLayout module (`PYTHON_EXE`, default
python3), Tcl 8.6 with tcllib, GNU make and `signoff`, with the IHP SG13G2 kit
under `PDK_ROOT`. `.ci/run`
installs the Debian packages it uses (tcl, tcllib, make, patch) and stops with
an error if a tool of the machine image is missing.
