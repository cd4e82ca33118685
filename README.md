# flume-tank

flume-tank is one self-tuning class E branch of a 1.4 GHz outphasing transmitter
on IHP SG13G2. A tapered inverter chain drives an sg13_lv switch under an
sg13_hv cascode. A 4-bit binary-weighted cap_cmim bank at the switch node (SW)
sets the relative tank resonance q = 1/(w0 sqrt(Lf Csw)), and a start-up
successive search in SystemVerilog moves the code until the switch-node voltage
sampled just before turn-on (Von) crosses a small positive target. The feed
coil, the series output filter and the 20 ohm load are a lumped board model
outside the core.

```
 rf_in --> [pa_driver] --gate--> [pa_core: switch, cascode, q bank] --sw--> board model --> 20 ohm
              |  samp_n, strobe                    |  sw
              v                                    v
         [zvs_sensor: 1/4 divider, sw and vref samplers] --hold_sw, hold_ref--> [strongarm] --cmp--+
                                                                                     ^ decide       |
 clk_cal 87.5 MHz, rst_n, pol ----------------------------> [cal_sar] --------------+--------------+
                                                                 |
                                                                 +--code[3:0]--> pa_core
```

## Status

This is the first cut of the whole branch on schematic transistors, with the
calibration logic running in Icarus through ngspice's d_cosim. The driver,
bank, sensor, comparator and search operate together at every corner, and
output power, drain efficiency, calibration time, peak Vds and supply power
meet their rows at every corner on the schematic. These binding rows are unmet
and stand in `signoff/pending`:

- Von never falls below about +0.40 V at any code or corner, because the
  hard-biased cascode conducts again below vcas - Vth and SW stalls while the
  tank removes its charge. The search therefore ends at code 0 with at_limit
  high, which also misses the code rows. Five attempts are recorded in the
  records of attempts, section 1.
- The comparator's random offset exceeds the 60 mV row in 7 of 20 samples,
  and 4 samples never flip inside the bench's sweep (records of attempts,
  section 2).

A search made without RF ends silently inside the bank, the strobe outlasts
the on-time at the slow corners and at 35% duty, and the branch bench takes
longer than its CPU budget. These are open items of the same list. Layout,
the real-number model, the logic's bench and flow, the planted faults and the
datasheet are later stages.

## Results

The table gives the main figures at typical (tt, 27 C, vdd 1.2 V, vpa 1.0 V,
vcas 1.5 V), each with the run that made it. All figures are from the
schematic.

| Row | Limit | Figure | Status | Run |
| --- | --- | --- | --- | --- |
| Output power | at least 11 dBm | 12.32 dBm | met at tt | branch, tt |
| Drain efficiency | at least 35% | 43.3% | met at tt | branch, tt |
| Switch-node voltage at turn-on | at most 120 mV | +454 mV | unmet | branch, tt |
| Calibration time | at most 300 ns | 204.7 ns | met at tt | branch, tt |
| Peak Vds, sg13_hv devices | at most 3.3 V | 2.83 V | met at tt | branch, tt |
| Peak Vds, lv switch | at most 1.3 V | 1.05 V | met at tt | branch, tt |
| Total supply power | at most 70 mW | 53.9 mW | met | branch, tt |
| Calibrated code | 4 to 11 at tt | 0 (at_limit high) | unmet | branch, tt |
| Code margin | at least 1 | 0 | unmet | branch, tt |
| q at code 0 | at least 1.30 | 1.335 | met | qsweep, tt |
| q at code 15 | at most 1.05 | 1.026 | met | qsweep, tt |
| Sensor and comparator offset | at most 60 mV in 20 samples | 143 mV, and 4 samples with no flip | unmet | offset, tt, 20 samples |
| Power-added efficiency (stretch) | 40% | 31.7% | unmet | branch, tt |
| Drain efficiency at 35% duty (stretch) | 30% | 43.2% | met at tt | duty35, tt |

The branch and duty35 figures come from `signoff sim signoff/flume_tank.toml
branch --corner tt` (and duty35), the q figures from qsweep and the offset
from the 20 samples of offset, each run through signoff. Power-added
efficiency is (Pout - P_rf_in) / (P_PA + P_driver).

The branch at the other corners gives the figures below, from the same bench
(fast corners in a whole `signoff run`, slow corners in `signoff sim` at each
corner).

| Corner | Pout (dBm) | DE (%) | Von (mV) | Peak Vds hv / switch (V) | Code |
| --- | --- | --- | --- | --- | --- |
| slow_hot | 11.25 | 40.0 | +442 | 2.72 / 1.02 | 0 |
| slow_cold | 11.79 | 44.8 | +404 | 2.88 / 1.03 | 0 |
| fast_hot | 12.72 | 41.6 | +472 | 2.98 / 1.05 | 0 |
| fast_cold | 13.14 | 45.8 | +470 | 3.22 / 1.12 | 0 |

Calibration settles in 204.7 ns at every corner, and the search ends at code 0
with at_limit high at every corner.

## Commands

The main job, the whole branch at typical:

    make branch CORNER=tt

The tests, then sign-off of every configuration (this is what CI runs):

    make check

`make check` needs `signoff`, the project's sign-off command, which is
installed on the machine. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on the list in `signoff/pending`, which CI prints.

Other targets: `make qsweep`, `make offset`, `make duty35`, `make
branch-rf-late` and `make code-sweep`, each at `CORNER` (default tt).

## CPU time

The table gives the CPU time of one run of each bench at typical, on one core.

| Bench | CPU time |
| --- | --- |
| branch (vb trim and whole branch) | 13.8 min |
| duty35 | 14.1 min |
| offset, one sample | 76 to 111 s |
| qsweep | about 5 s |
| strobe_phase | 24 to 28 s |
| driver_duty | about 60 s |
| cascode_ron | under 1 s |
| core_sweep, 48 runs | 705 s |

The branch and duty35 times are from the signoff runs of the results table;
the others are from runs of each deck at tt on this machine while the blocks
were designed.

The branch bench misses its budget of 8 minutes of one core. A 10 ps step
bound, trtol 10 and a 20 ns window took it from 25 minutes to 13.8, and most
of what is left is the 238 transistors evaluated at every step.

## Files

| Folder | Content |
| --- | --- |
| xschem/ | leaf schematics: pa_driver, pa_core, zvs_sensor, strongarm |
| netlist/ | pa_branch.spice (joins the blocks, pad and logic), board.spice (board model) |
| rtl/ | cal_sar.sv, the calibration search |
| benches/ | plain ngspice decks: qsweep, offset, strobe_phase, driver_duty, cascode_ron, core_sweep |
| scripts/ | Tcl benches and measurements: branch, code_sweep, waves, branch_figures |
| tests/ | tcltest tests of the measurements; cases/ holds their input tables |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and records of attempts |

The first version of each schematic was written out by a scratch script from
a device list; those scripts are not part of the project, and the xschem files
are the sources that are edited from here on.

## Tools

ngspice 45 with d_cosim, Icarus Verilog 13, xschem, Tcl 8.6 with tcllib, GNU
make and `signoff`, with the IHP SG13G2 kit under `PDK_ROOT`. `.ci/run`
installs the Debian packages it uses (tcl, tcllib, make) and stops with
an error if a tool of the machine image is missing.
