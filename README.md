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

This is the second cut of the whole branch on schematic transistors, with the
calibration logic running in Icarus through ngspice's d_cosim. The search finds
a crossing inside the bank at every corner, and at tt and fast_hot every
binding row of the branch is met. Nothing is drawn yet. The rows below are
unmet and stand in `signoff/pending` with their attempts:

- Von at slow_hot (+170 mV) and slow_cold (+294 mV). The samplers open 48 to
  50 ps after the gate's crossing there, against 32 ps at tt, while SW still
  falls at 8 to 10 V/ns, so the sensor reads Von low and the search stops two
  codes early (records of attempts, section 3).
- Peak Vds on the hv cascode at slow_cold (3.62 V), where the search steps back
  from code 7 to 8, and at fast_cold (3.50 V), after rf_in restarts from a
  3 ns stop (records of attempts, section 4).
- Sensor and comparator offset: 18 of 20 samples within 60 mV, worst
  +60.8 mV, set by the latch devices' mismatch (records of attempts, section
  2.4).

The lv clamp's gate sits above the lv rating against its bulk, and the
driver's last on-time with rf_in stopping high exceeds 0.55 of the period
when vb is left far from its trim. Both are open items of the same list.
Layout, the real-number model, the logic's bench and flow, the planted faults
and the datasheet are later stages.

## Results

The table gives the branch figures at each corner, from `make branch
CORNER=<corner>` (the bench that sign-off runs), on the schematic. Corners are
those of the locked limits (vdd 1.08 V at the slow corners and 1.32 V at the
fast ones, vpa 0.95 and 1.05 V, -40 and 85 C).

| Figure | Limit | tt | slow_hot | slow_cold | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- | --- |
| Output power (dBm) | at least 11 | 12.43 | 11.02 | 11.49 | 12.89 | 13.37 |
| Drain efficiency (%) | at least 35 | 44.1 | 38.8 | 45.2 | 43.2 | 47.6 |
| Von (mV) | magnitude at most 120 | +22 | +170 | +294 | +14 | -40 |
| Calibration time (ns) | at most 300 | 173.6 | 175.2 | 163.0 | 172.8 | 172.0 |
| Peak Vds, hv devices (V) | at most 3.3 | 3.03 | 2.67 | 3.62 | 3.23 | 3.50 |
| Peak Vds, lv switch (V) | at most 1.3 | 0.74 | 0.72 | 0.71 | 0.76 | 0.77 |
| Calibrated code | 4 to 11 at tt | 6 | 6 | 8 | 6 | 6 |
| Code margin | at least 1 | 6 | 6 | 7 | 6 | 6 |
| Total supply power (mW) | at most 70 at tt | 66.6 | 53.2 | 52.0 | 79.8 | 79.5 |
| PAE (%, stretch) | 40 at tt | 26.2 | 23.8 | 27.1 | 24.4 | 27.3 |

Other figures, each from the named run on the schematic:

| Figure | Limit | Result | Run |
| --- | --- | --- | --- |
| q at code 0 | at least 1.30 | 1.511 | `make qsweep CORNER=tt` |
| q at code 15 | at most 1.05 | 1.031 | `make qsweep CORNER=tt` |
| Sensor and comparator offset | at most 60 mV in 20 samples at tt | 18 of 20 within, worst 60.8 mV | `make offset CORNER=tt` |
| Drain efficiency at 35% duty (stretch) | 30% | 47.1% at tt, 37.3 to 50.9% over the corners | `make duty35 CORNER=<corner>` |
| Core output power, bench drives, code 6 | at least 11 dBm (next stage's row) | 12.40 dBm at tt | `make core CORNER=tt` |

Power-added efficiency is (Pout - P_rf_in) over the total supply power. The
driver draws 27 mW of it at tt, about half for the cascode gate's coupling
charge.

The same figures come out of the sign-off run of CI (`make check`), whose
verdict is SIGNOFF OPEN: every failing item stands in `signoff/pending`. The
last CI run on a clean clone took 17.3 minutes and 96.7 CPU minutes on this
8-core machine; the plan's aim is 30 minutes and 80 CPU minutes, so the CPU
total is over it.

## Commands

The main job, the whole branch at typical:

    make branch CORNER=tt

The tests, then sign-off of every configuration (this is what CI runs):

    make check

`make check` needs `signoff`, the project's sign-off command, which is
installed on the machine. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on the list in `signoff/pending`, which CI prints.

Other targets, each at `CORNER` (default tt): `qsweep`, `offset`, `core`,
`duty35`, `code-step`, `driver-duty`, `strobe-phase`, `branch-rf-late` and
`branch-rf-mid` (rf_in starting 150 ns after reset release, or between the
first two decisions), and `code-sweep` (with `LFEED`, `XEXCESS`, `DUTIES` and
`CODES`). A deck's parameter goes through `AT`, for example `make core
CORNER=slow_hot AT=code=0,1,2,3`. `make crossings` runs the shortest bench of
each block at the crossing corners of benches/crossings.toml, and `make attempt
ATTEMPTS=... BENCH=...` reruns a recorded attempt from doc/attempts.

## CPU time

The table gives the CPU time of one run of each bench, on one core.

| Bench | CPU time | Run |
| --- | --- | --- |
| branch (vb trim and whole branch) | 5.7 to 9.1 min over the corners, 7.4 min at tt | `make branch`, each corner, with other runs sharing the machine |
| offset, 20 samples | 10.0 min | `make offset CORNER=tt` |
| core | about 4 s | `make core` |
| qsweep | about 5 s | `make qsweep` |
| code_step | about 15 s | code_step.sp at tt |
| driver_duty | 63 to 115 s | driver_duty.sp, each corner |

The branch bench misses the plan's 5 minutes of one core. Its 260 ns of
transient evaluates about 420 transistors at an average step of 4 ps.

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
