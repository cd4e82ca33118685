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
calibration logic running in Icarus through ngspice's d_cosim. It works at
typical in the sense that the driver, bank, sensor, comparator and search all
operate together, but two binding rows are unmet by design and stand in
`signoff/pending`:

- Von never falls below about +0.44 V at any code, because the hard-biased
  cascode conducts again below vcas - Vth and SW stalls while the tank removes
  its charge. The search therefore ends at code 0 with at_limit high. Five
  attempts are recorded in `doc/records.rst`.
- The comparator's random offset exceeds the 60 mV row in 7 of 20 samples,
  and 4 samples never flip inside the bench's sweep.

Corners, layout, the real-number model, the logic's bench and flow, the
planted faults and the datasheet are later stages and are listed in
`signoff/pending`.

## Results

The table gives the main figures at typical (tt, 27 C, vdd 1.2 V, vpa 1.0 V,
vcas 1.5 V), each with the run that made it. All figures are from the
schematic.

@RESULTS@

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

@CPU@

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

## Tools

ngspice 45 with d_cosim, Icarus Verilog 13, xschem, Tcl 8.6 with tcllib, GNU
make and `signoff`, with the IHP SG13G2 kit under `PDK_ROOT`. `.ci/run`
installs the Debian packages it uses (tcl, tcllib, make, rsync) and stops with
an error if a tool of the machine image is missing.
