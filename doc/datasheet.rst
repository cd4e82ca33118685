..
   ----------------------------------------------------------------------------
   datasheet.rst  flume-tank self-tuning class E branch
   ----------------------------------------------------------------------------

=========================================
flume-tank: self-tuning class E PA branch
=========================================

1 Description
=============

flume-tank is one class E branch of a 1.4 GHz outphasing transmitter on IHP
SG13G2. An sg13_lv switch under an sg13_hv cascode drives the switch node
(SW), which carries a 4-bit binary-weighted cap_cmim bank. The bank sets the
relative tank resonance q = 1/(w0 sqrt(Lf Csw)), where Lf is the feed coil and
Csw all capacitance at SW. At start-up a search steps the bank code down from
1111 until the switch-node voltage sampled just before turn-on (Von) falls to
a small positive target, which restores zero-voltage switching (ZVS) despite
process spread and layout capacitance. The technique is the rotation of the
power and efficiency contours by q (section 8).

The feed coil (Q 15), the series output filter (loaded Q 5, coil Q 15, 20 ohm
excess reactance) and the 20 ohm load are a lumped board model outside the
core.

::

    rf_in --> [pa_driver] --gate, cas_drive--> [pa_core: pa_stack, q_bank, bank_driver] --sw--> board --> 20 ohm
                 |  samp_n, strobe                          |  sw
                 v                                          v
            [zvs_sensor: 1/4 divider, sw and vref samplers] --hold_sw, hold_ref--> [strongarm] --cmp, valid--+
                            ^ hold                                                   ^ decide             |
    clk_cal 87.5 MHz, rst_n, pol ------------------------------------------> [cal_sar] -----------------+
                                                                                 |
                                                                                 +--code[3:0]--> pa_core

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Block
     - View
     - Function
   * - pa_driver
     - schematic
     - Input buffer, current-starved duty stage set by vb, taper to the switch
       gate, a one-shot that bounds every on-time to 0.55 of the period with
       vb trimmed, the cascode gate's drive (cas_drive), the sampler's samp_n,
       which falls from a copy of the switch gate's rise, and the
       comparator's strobe
   * - pa_stack
     - drawn
     - lv switch 28 x 50 um, hv cascode 52 x 50 um, 29.7 pF coupling
       cap_cmim onto the cascode gate, gate clamp, bias divider and vcas
       decoupling
   * - q_bank
     - drawn
     - 15 cap_cmim units of 12.8 um in a 6 x 6 array with dummies, each bit
       over two stacked hv switches, rhigh bias of the off-state nodes
   * - bank_driver
     - schematic
     - Level shifters and drivers of the bank switches on the vcas rail
   * - zvs_sensor
     - schematic
     - cap_cmim divider of about 1/4 with an rhigh path in the same ratio, and
       identical two-stage samplers on the divider tap and on vref (31 fF
       first stage, 51 fF hold capacitor)
   * - strongarm
     - schematic
     - PMOS-input StrongARM comparator, latch preset when decide rises, valid
       after a whole strobe inside the decide window
   * - cal_sar
     - SystemVerilog
     - Reset synchroniser and the downward search of the code (section 6)

The specification places the cascode gate at 1.5 V from a pin. In this design
the vcas pin sets the gate's bias, the clamp's reference and the bank drivers'
rail, and the driver adds a swing through the coupling capacitor. With the gate
held static at 1.5 V the first cut's SW stalled near 0.45 V before turn-on at
every code and corner, because the cascode conducted again below about
vcas - Vth, so the search found no crossing (design notes, section 2.7).

2 Pins
======

The branch's pins are listed below. Levels are those of the operating
conditions in section 3.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - rf_in
     - input
     - RF drive, 1.4 GHz square wave at vdd levels through 50 ohm
   * - vb
     - input
     - Duty control of the driver, 0 to vdd; trimmed to 50.0% (or 35%) at
       the switch gate at the operating temperature (section 7)
   * - vcas
     - input
     - 1.5 V bias of the cascode gate, the clamp's reference and the bank
       drivers' rail
   * - vref
     - input
     - Comparator reference, the Von target divided by four (18.75 mV)
   * - clk_cal
     - input
     - 87.5 MHz calibration clock
   * - rst_n
     - input
     - Active-low reset; code 1111 while low
   * - pol
     - input
     - Decision polarity: low at 50% duty, high at 35%
   * - code[3:0]
     - output
     - Bank code from the search
   * - done
     - output
     - High after a search in which every decision was strobed
   * - at_limit
     - output
     - High with done when the search ended at code 0 or 15
   * - sw
     - inout
     - Switch node pad, to the feed coil and the output filter
   * - vdd, vss
     - supply
     - Core supply and ground

The PA supply vpa reaches SW only through the feed coil of the board model.

3 Operating conditions
======================

Every figure of this datasheet is taken at one of the corners below, with the
RF carrier at 1.4 GHz and vcas at 1.5 V. The slow corners use the kit's
worst-case resistors and capacitors and the fast corners its best-case ones.
typical_hot takes typical devices and passives at the hot end of the
temperature range and the low end of the core supply, a point inside the
ranges that the other five corners do not cover.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd (V)
     - vpa (V)
     - Temperature (C)
   * - tt
     - typical
     - 1.20
     - 1.00
     - 27
   * - slow_hot
     - ss
     - 1.08
     - 0.95
     - 85
   * - slow_cold
     - ss
     - 1.08
     - 0.95
     - -40
   * - fast_hot
     - ff
     - 1.32
     - 1.05
     - 85
   * - fast_cold
     - ff
     - 1.32
     - 1.05
     - -40
   * - typical_hot
     - typical
     - 1.08
     - 1.00
     - 85

At power-up the clamp's reference inside pa_stack settles through its 160 ns
filter to 0.96 vcas (about 1.43 V). rf_in may start 2 us after vcas and vdd
are up, and rst_n is released at least 20 ns after rf_in starts. RF that
starts sooner meets a cascode gate whose low level is still pulled down by
the unsettled reference, and the hv cascode then breaks the 3.3 V row at the
fast corners. With every supply ramped from 0 V in 1 ns and rf_in starting
0.5 ns later at code 1111, the reference is still near 0.70 V after 40 ns and
the cascode peaks at 3.53 V at fast_hot and 3.78 V at fast_cold, against at
most 2.93 V with 2 us ramps and RF after them (power-up runs of the branch
deck, made outside the benches). With rf_in static at either level the
driver holds the switch off.

4 Results
=========

The table gives the branch at each corner, calibrated by its own search, from
the branch bench (``make branch CORNER=<corner>``, which the sign-off run of
``make check`` also runs). pa_stack and q_bank are simulated from
their layouts extracted with capacitance only, and the other blocks as
schematic transistors, with cal_sar in Icarus through ngspice's d_cosim.
Figures marked with an asterisk miss their limit and are listed in section 11.
Von is v(sw) at the switch gate's rising crossing of vdd/2, averaged over the
measuring window from 235 to 250 ns, as the branch bench takes it.

.. list-table::
   :header-rows: 1
   :widths: 28 16 9 9 9 9 9 11

   * - Figure (extracted, branch)
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
     - typical_hot
   * - Output power (dBm)
     - at least 11
     - 12.47
     - 11.18
     - 11.78
     - 13.01
     - 13.28
     - 12.05
   * - Drain efficiency (%)
     - at least 35
     - 45.6
     - 39.6
     - 44.9
     - 44.2
     - 49.1
     - 41.3
   * - Von (mV)
     - magnitude at most 120
     - +11
     - +36
     - -5
     - -49
     - -8
     - -15
   * - Calibration time (ns)
     - at most 300
     - 181.4
     - 200.2
     - 181.6
     - 197.8
     - 172.0
     - 198.6
   * - Peak Vds, hv devices (V)
     - at most 3.3
     - 2.99
     - 2.67
     - 2.77
     - 3.26
     - 3.39*
     - 2.86
   * - Peak Vds, lv switch (V)
     - at most 1.3
     - 0.65
     - 0.64
     - 0.64
     - 0.68
     - 0.68
     - 0.65
   * - Calibrated code
     - 4 to 11 at tt
     - 5
     - 4
     - 5
     - 4
     - 6
     - 4
   * - Code margin
     - at least 1
     - 5
     - 4
     - 5
     - 4
     - 6
     - 4
   * - Total supply power (mW)
     - at most 70 at tt
     - 66.8
     - 54.7
     - 54.9
     - 81.3
     - 79.1
     - 61.7
   * - PAE (%, stretch)
     - 40 at tt
     - 26.4
     - 24.0
     - 27.4
     - 24.6
     - 26.9
     - 26.0
   * - Gate duty in the window (%)
     - 50.0, trimmed
     - 50.04
     - 49.81
     - 49.84
     - 49.92
     - 49.98
     - 49.83

The next table gives the figures of the other benches, each with its source
and the bench of the sign-off run that made it.

.. list-table::
   :header-rows: 1
   :widths: 26 16 30 12 16

   * - Figure
     - Limit
     - Result
     - Source
     - Run
   * - q at code 0
     - at least 1.30
     - 1.439
     - extracted
     - qsweep at tt
   * - q at code 15
     - at most 1.05
     - 1.019
     - extracted
     - qsweep at tt
   * - Csw at code 0
     - 0.1 pF kept for layout
     - 2.602 pF against 2.315 pF on the schematic
     - extracted
     - qsweep at tt; the schematic's figure from ``make qsweep
       SCHEMATIC=1``
   * - Sensor and comparator offset, 20 samples at tt
     - at most 60 mV
     - 20 of 20 within, worst -44.8 mV
     - schematic
     - offset
   * - Drawn core output power, code 5, bench drives
     - at least 11 dBm
     - 12.03 dBm at tt; 10.999*, 11.48, 12.49 and 12.88 dBm at slow_hot,
       slow_cold, fast_hot and fast_cold
     - extracted with wire resistance
     - core, drawn core's configuration
   * - Model against transistors, output power at code 5
     - at most 1.0 dB
     - 0.14 to 0.43 dB over the corners (section 8)
     - model and extracted
     - model
   * - Logic bench failures
     - 0
     - 0 of 70 cases
     - model and RTL
     - sar_bench
   * - Unknown outputs after reset
     - 0
     - 0
     - RTL
     - sar_reset
   * - Router violations, setup and hold slack at slow and fast, 5% derate
     - 0, at least 0 ns, at least 0 ns
     - 0, 2.834 ns, 0.074 ns (108 cells)
     - cal_sar through the OpenROAD flow
     - sar_flow
   * - Area
     - none
     - pa_stack 50,345 um2, q_bank 52,006 um2
     - drawn
     - drawn core's configuration

Power-added efficiency is (Pout - P(rf_in)) over the total supply power. The
driver draws 28 mW of the total at tt, about half of it for the cascode gate's
coupling charge.

5 Code sweep
============

The curves below give output power, drain efficiency and Von against the
bank code with the code held fixed and vb trimmed on the driver, at 50% and
35% duty at tt (transistors, extracted core) with the real-number model beside
them, and at 50% duty at every corner.

.. image:: plot_code_sweep.png

.. image:: plot_corners.png

The sweeps are drawn from doc/data/code_sweep_<corner>.dat, written by
``make sweep-data CORNER=<corner>`` (the code sweep at 50% and 35% duty,
transistors with the extracted core), and the model's curves from
``make model-code-sweep``. At 50% duty Von rises with the code through the
target at every corner, with one crossing between codes 3 and 6, three or
more codes below it and ten or more above it. Output power falls by about
0.1 dB a code, and efficiency rises towards the upper half of the bank. The
table gives the code that a correct search keeps in the sweep, the first code
from 15 down whose Von is at or below the target, with its figures.

.. list-table::
   :header-rows: 1

   * - Corner (extracted, code sweep)
     - Code kept
     - Von (mV)
     - Von one code up (mV)
     - Pout (dBm)
     - DE (%)
   * - tt
     - 4
     - -18
     - +94
     - 12.48
     - 43.1
   * - slow_hot
     - 3
     - -14
     - +80
     - 11.36
     - 39.8
   * - slow_cold
     - 5
     - +40
     - +182
     - 11.79
     - 45.7
   * - fast_hot
     - 5
     - +65
     - +166
     - 12.94
     - 43.9
   * - fast_cold
     - 5
     - -23
     - +75
     - 13.38
     - 48.0

The sweep runs each code for 24 ns with vb from the driver's short trim, so
its duty has not settled, and the branch reads Von through the sensor. The
branch's own search (section 4) keeps a code within one of the sweep's at
every corner: one more at tt, slow_hot and fast_cold, the same at slow_cold
and one less at fast_hot. q runs from 1.439 at code 0 to 1.019 at code 15 at
tt (qsweep, extracted), which covers the specification's range of 1.05 to
1.3.

6 Calibration
=============

While rst_n is low the code is 1111, where SW peaks lowest. After release a
two-flop synchroniser starts the search, which steps the code down by one each
clock of clk_cal. In the second half of each clock decide is high, and the
comparator weighs the held Von sample against vref at every strobe inside that
window. The code under decision is read half a clock later, so the code steps
one below the code under test, and a kept code comes back up by one. done
rises with the kept code, and at_limit rises with done when the result is
code 0 or 15.

A decision without a whole strobe (no RF) sends the search back to 1111, so
without RF done stays low and the code stays at 1111, and RF that starts late
ends at the right code, later. At 35% duty pol is high, which inverts the
decision.

.. image:: plot_calibration.png

The trace is Von at each turn-on and the code during the search at tt (branch
bench, reset release at 30 ns), written by scripts/cal_trace.tcl from that
run (``make calibration-data`` does the same from the run that ``make check``
leaves) and drawn by ``make plots``. The code
steps from 15 down to 4, comes back to 5 and settles there, 181 ns after reset
release.

7 Duty modes
============

The driver's duty at the switch gate is set by vb, which the branch bench
trims to 50.0% within 0.1 point. The duty keeps moving by about one point
for tens of ns after RF starts, so the trim reads it once it has settled. A
9 ns run of the driver on the core gives a first guess, and vb is then
brought to 50.0% on the duty over the last 8 ns of a 60 ns run of the analog
branch (driver, core, sensor and comparator) at code 6. The bench prints the
duty that the gate then has in its measuring window. At 50% duty with pol
low, Von rises with the code, and the search keeps the first code whose Von
is at or below the target. At 35% duty the bank is searched again with pol
high.

The trim and the searched code hold only at the temperature where they were
made, because at a fixed vb the duty moves with temperature. Trimmed to 50%
at -40 C the driver runs at 38.0% at 85 C at the slow corner and at 34.7% at
the fast corner, and trimmed at 27 C it runs at 40.6% at 85 C at tt. vb must
therefore be trimmed at the operating temperature, and trimmed again, with
the search rerun by a reset, after the die temperature moves. A vb and code
kept from another temperature fail the rows. Kept from a start-up at
slow_cold with the die at slow_hot, output power falls to 9.47 dBm, and kept
from slow_hot and run at slow_cold, Von is +408 mV (branch runs with vb and
the code held from the other corner, made outside the benches).

The table gives the branch at 35% duty with pol high, searched again from
reset (``make duty35 CORNER=<corner>``, the duty35 bench that the sign-off run
also runs, extracted).

.. list-table::
   :header-rows: 1

   * - Figure (extracted, duty35)
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
     - typical_hot
   * - Output power (dBm)
     - 10.81
     - 8.05
     - 8.42
     - 11.65
     - 12.13
     - 10.05
   * - Drain efficiency (%, stretch 30)
     - 48.3
     - 38.5
     - 42.5
     - 47.3
     - 51.7
     - 43.8
   * - Code
     - 15
     - 15
     - 15
     - 15
     - 15
     - 15
   * - at_limit
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Duty at the gate in the window (%)
     - 35.14
     - 34.82
     - 34.78
     - 35.17
     - 35.16
     - 34.92

At 35% duty Von does not fall below the target at any code. It has a minimum
near the middle of the bank (172 mV at code 10 at tt and 367 mV at code 9 at
slow_hot, ``make sweep-data``), so with pol high the first decision keeps code
15 and the search ends there with at_limit high. At 35% duty drain efficiency
is highest at code 15 at every corner, so the search's result is also the
sweep's most efficient code. The 30% efficiency of the specification's
stretch row is met at every corner.

8 Real-number model
===================

model/flume_tank_model.sv is a real-number SystemVerilog model of output
power, drain efficiency and Von against code, duty and PA supply, which runs in
Icarus. Its state is the feed coil's current, the SW voltage, the output
branch's current and the filter capacitor's voltage. Within each switch mode
the state equations are linear, so each time step is the exact exponential of
the mode's matrix, and the steady state is found by Newton's method on the map
of one RF period. The modes are the switch on (the stack's resistance), the
switch off, SW below the knee where the cascode conducts again (an added
capacitance) and SW below zero (the stack's reverse conduction). The board
model's values are parameters with the board model's defaults.

The model bench (``make model CORNER=<corner>``, and every corner in the
sign-off run) takes the other parameters from block runs at the same corner,
listed below, and writes them to a parameter file.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block run
   * - On-resistance of the stack
     - pa_stack switched at the carrier with its gate and cascode gate driven
   * - Resistance after turn-on, eight 25 ps windows
     - The driver's own gate and cas_drive waveforms replayed onto the stack
       with SW held at 0.1 and 0.2 V
   * - Csw and the bank's loss for each code
     - The AC run of the qsweep bench, at SW biased at vpa
   * - Added capacitance below the knee
     - AC at SW biased from 0 to 0.8 V at code 0
   * - Reverse conduction
     - An off pa_stack ramped below 0 V
   * - Duty at the switch gate
     - The vb trim of the driver with the core as its load

The bench then runs the model and one transistor run of the whole analog
branch (driver, core, sensor, comparator and board model, extracted leaves) at
code 5 and the duty of its vb trim, and compares output power. Code 5 is the
branch's result at tt and slow_cold and one above or below it at the other
corners. The table gives the comparison at every corner (``make model
CORNER=<corner>``, the model bench that the sign-off run also runs).

.. list-table::
   :header-rows: 1

   * - Figure at code 5
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
     - typical_hot
   * - Model Pout (dBm)
     - 12.70
     - 11.61
     - 12.16
     - 13.12
     - 13.52
     - 12.31
   * - Transistor Pout (dBm)
     - 12.38
     - 11.17
     - 11.79
     - 12.94
     - 13.38
     - 11.90
   * - Error (dB, row at most 1.0)
     - 0.32
     - 0.43
     - 0.37
     - 0.19
     - 0.14
     - 0.41
   * - Model DE (%)
     - 50.5
     - 46.9
     - 50.3
     - 50.0
     - 52.7
     - 48.1
   * - Transistor DE (%)
     - 43.5
     - 41.4
     - 45.7
     - 43.9
     - 48.0
     - 40.4
   * - Model Von (mV)
     - +10
     - +65
     - -20
     - +35
     - -48
     - +62
   * - Transistor Von (mV)
     - +94
     - +197
     - +40
     - +65
     - -23
     - +133

The model meets the agreement row (1 dB) with output power reading 0.1 to
0.4 dB high. Its drain efficiency reads 5 to 8 points high, and its Von rises
by about 50 mV a code against 140 mV in the transistors, so its crossing of
the target sits two codes above theirs at tt (code 6 against 4 in the code
sweep). Both are listed as open in section 11. Over the whole code sweep at tt
the model's output power lies within 0.50 dB of the transistors' at 50% duty
and 0.47 dB at 35% (``make model-code-sweep``).

The contours below are the model's output power and efficiency at tt against
the load resistance and the excess reactance of the series filter, for codes
0, 8 and 15 (q 1.44, 1.16 and 1.02), from ``make model-contours``. The
board's load is 20 ohm with 20 ohm of excess reactance. Raising the code (lower
q) turns the efficiency contours towards higher excess reactance and draws the
power contours in towards lower load resistance, so the bank moves the
efficient region of the load plane across the fixed load.

.. image:: model_contours_pout_d500.png

.. image:: model_contours_de_d500.png

.. image:: model_contours_pout_d350.png

.. image:: model_contours_de_d350.png

9 Layout
========

pa_stack and q_bank are drawn in Magic Tcl (layout/pa_stack.tcl and
layout/q_bank.tcl) with the kit's device generators. Both are clean in the
kit's KLayout deck and match their schematics in the sign-off run of the
drawn core's configuration, which also runs the core bench on them extracted
with wire resistance.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Content
   * - pa_stack
     - 50,345
     - switch 28 x 50 um (lv), cascode 52 x 50 um (hv, in two halves), 29.7 pF
       coupling array, clamp, bias divider, vcas decoupling
   * - q_bank
     - 52,006
     - 6 x 6 unit array of 12.8 um cap_cmim (15 units and 21 dummies), 15
       switch groups of 13 fingers, rhigh biases

.. image:: layout_pa_stack.png

.. image:: layout_q_bank.png

The drawn leaves add 286 fF at SW against the plan's 0.1 pF (qsweep at tt,
2.596 pF extracted against 2.310 pF on the schematic), most of it in the
cascode's finger strips and the bank plates. The search absorbs it: every
corner's crossing moved down by one code and stays inside the bank.

10 Design review
================

The plan was reviewed before design work, and again after the first cut and
after each change of the architecture. The table summarises the findings of
each round (design review, sections 2 to 6).

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - Round
     - Findings
     - Open after the latest runs
   * - First review of the plan
     - R1 to R9, three blockers
     - R6 (samp_n 14 to 17 ps after the gate's crossing at the slow
       corners)
   * - Second review of the plan
     - S1 to S3
     - S3 (the offset bench's worst samples not run again in the branch on
       the current sensor)
   * - First cut
     - F1 and F2, both blockers
     - none
   * - Review of the second version
     - V1 to V9, three blockers
     - V1 (peak Vds at fast_cold), V2 (untrimmed on-time when rf_in stops
       high), V4 (CPU time of the branch)
   * - Drawn core
     - L1 to L3, and R1 to R3, V1 and S3 rerun
     - R2 (slow_hot output power with wire resistance), L1 (the branch not
       run with wire resistance), V1

11 Unmet rows and open items
============================

The rows below miss their limits, each after three recorded attempts (records
of attempts), and stand in the pending list that CI prints.

.. list-table::
   :header-rows: 1
   :widths: 22 14 30 34

   * - Row
     - Limit
     - Best figure (run)
     - Cause
   * - Peak Vds, hv devices
     - at most 3.3 V
     - 3.39 V at fast_cold (branch, extracted)
     - The first turn-offs after rf_in restarts from a 3 ns stop at the
       calibrated code 6; the steady peak at code 6 is 3.07 V (records of
       attempts, section 6.2)
   * - Drawn core output power
     - at least 11 dBm
     - 10.999 dBm at slow_hot at code 5 (core, extracted with wire
       resistance)
     - Wire resistance of the drawn leaves, 0.4 dB at tt

The open items of the same list are the capacitance that the layout adds at
SW (286 fF against the plan's 0.1 pF), the driver's duty ceiling at the fast
corners, the branch not run with wire resistance, the lv clamp's gate above
the lv rating against its bulk, the on-time when rf_in stops high with vb
left untrimmed, samp_n's lag behind the gate's crossing at the slow corners,
the search at 35% duty, which keeps code 15 at once, and the CPU time of the
branch bench and of CI.
