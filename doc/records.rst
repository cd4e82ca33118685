..
   ----------------------------------------------------------------------------
   records.rst  Records of attempts at unmet rows of the specification
   ----------------------------------------------------------------------------

=====================
Records of attempts
=====================

Each section records the attempts at one unmet binding row: what was changed
and why, the figures and the run. Sections 1 and 2.1 to 2.3 record the first
cut, whose attempt runs were made on scratch copies of the named decks; those
copies are not part of the repository, so their commands cannot be rerun from
it, and their figures are from the schematic at tt (27 C, vdd 1.2 V, vpa 1.0 V,
vcas 1.5 V). From section 2.4 on, each attempt is a patch in doc/attempts or
the committed design, and the command given reruns it. Sections 2.4 to 7 were
run on the sensor and driver of that time, whose vb trim read the duty of a
9 ns run of the driver alone. The patch sensor-before-repair restores that
sensor and driver (add it first to the ATTEMPTS of those commands), but the
bench now trims vb on the settled duty (section 8), so its figures differ from
the ones recorded there.

1 Switch-node voltage at turn-on, first cut
===========================================

The row is the magnitude of Von, at most 120 mV at every corner, calibrated. The search needs
Von to cross +40 mV once inside the bank. The runs are copies of core_sweep.sp
(pa_core on the board model, a bench gate drive of 0 to vdd with 50 ps edges,
50.0% duty), restricted to codes 0, 4, 8, 12 and 15, each with its own copy of
qsweep.sp for q.

1.1 Committed design
--------------------

Von rises from +0.440 V at code 0 to +1.335 V at code 15 (core_sweep.sp, all
16 codes). At code 0 the output power is 12.41 dBm and the drain efficiency
43.3%. The waveform at code 0 shows SW falling fast to 0.57 V and then stalling
at 0.45 V while the inner node (0.73 V) is discharged through the re-formed
cascode channel. The gate crosses vdd/2 inside the stall.

1.2 Attempts
------------

The table compares the attempts at code 0, where Von is lowest in every one,
and at code 8, mid-bank.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Von code 0 / 8 (V)
     - Pout code 0 / 8 (dBm)
     - DE code 0 / 8 (%)
     - Peak SW, cascode, switch (V)
     - q code 0 / 15
   * - 1
     - Cascode gate fed from vcas through 561 ohm of rhigh with 10.8 pF to
       vss, so the channel charge can come from the gate
     - 0.462 / 0.663
     - 12.16 / 11.84
     - 41.7 / 41.5
     - 3.51, 2.61, 1.11
     - 1.357 / 1.037
   * - 2
     - Cascode 1800 um and switch 1200 um (half the channel charge), a
       0.78 pF MIM at SW keeps q
     - 0.314 / 0.519
     - 11.64 / 11.32
     - 40.9 / 42.1
     - 3.38, 2.60, 1.11
     - 1.334 / 1.026
   * - 3
     - Lf 2.0 nH, bank units scaled by 1.4, a 0.73 pF MIM at SW, excess
       reactance 20 ohm
     - 0.375 / 0.842
     - 12.46 / 12.00
     - 41.8 / 40.7
     - 3.69, 2.89, 1.10
     - 1.338 / 1.028
   * - 4
     - Attempts 2 and 3 together, 1.5 pF MIM at SW
     - 0.246 / 0.562
     - 11.50 / 11.17
     - 36.9 / 38.9
     - 3.31, 2.54, 1.11
     - 1.337 / 1.028
   * - 5
     - Cascode gate coupled to the switch gate by 21.6 pF, 119 ohm from vcas
     - 0.503 / 0.954
     - 12.90 / 12.55
     - 47.7 / 49.4
     - 3.96, 3.17, 1.30
     - 1.347 / 1.032

Attempt 3 with an excess reactance of 32 ohm gave 0.310 V at code 0, at
10.94 dBm and 36.9%. A feed resistor of tens of kohm in attempt 1 left the gate
unsettled after 0.3 to 0.7 us, so those runs are not used. With vcas lowered to
1.2 V (not allowed by the specification, a diagnostic only) Von was 0.256 V at
code 0.

1.3 Result
----------

No attempt brings the magnitude of Von within 120 mV at any code, and none gives a crossing for
the search. An RC-fed gate moves in the wrong phase (up with SW while the switch
is off, down while it conducts). A gate coupled to the switch gate moves in the
right phase and lets SW reach 0.185 V, but its rising edge pushes charge into
the cascode channel before the switch conducts and lifts SW back to 0.50 V; it
also puts the lv switch at exactly 1.30 V at tt. Smaller devices and a lower
feed coil lower Von by 0.07 to 0.19 V at a cost of up to 0.9 dBm and 6 points
of efficiency. The committed design is unchanged, with a best figure of
+0.44 V. The candidates left need a change of the architecture: a cascode gate
that is lowered before the switch edge and raised after the switch conducts, or
another device stack.

2 Sensor and comparator offset
==============================

The row is the offset at SW, untrimmed, at most 60 mV in each of 20 mismatch
samples at tt. The runs are copies of offset.sp with ``.option seed=N``.

2.1 Committed design
--------------------

The table gives the offset at SW of the 20 samples of the sign-off run of
offset.sp at tt ("no flip": the comparator did not change its decision inside
the +-150 mV sweep, and the bench prints no figure).

.. list-table::
   :header-rows: 1

   * - Seeds 1 to 5
     - Seeds 6 to 10
     - Seeds 11 to 15
     - Seeds 16 to 20
   * - +27, -25, -9, no flip, -19
     - no flip, -73, -61, no flip, +29
     - no flip, -125, +143, -33, -107
     - -125, -87, +39, +41, -49

Without mismatch models the offset is -9 mV. At fast_cold it is -15 mV; at
slow_hot the comparator does not decide.

2.2 Attempts
------------

A static PMOS preamplifier (gain 3.1 to 3.9, time constant 55 to 85 ps, about
0.6 mA) was placed ahead of the double-tail stage. The table gives the offset
at SW in mV for the seeds that were run.

.. list-table::
   :header-rows: 1

   * - Variant
     - No mismatch
     - Seed 4
     - Seed 6
     - Seed 9
     - Seed 13
   * - Committed comparator
     - -9
     - no flip
     - no flip
     - no flip
     - +143
   * - c1, preamplifier, no reset
     - -121
     - -91
     -
     -
     -
   * - c2, c1 with an equalizer while strobe is low
     - -1
     - no flip
     -
     -
     -
   * - l3, c2 with a 4 um first-stage tail and latch devices three times
       wider and longer
     - +45
     - -27
     - no flip
     - +67
     - +17

2.3 Result
----------

No variant was better than the committed comparator over the seeds run, and
none has a 20-sample table, so the committed design is unchanged. A PMOS pair
whose gates sit near 0 V cannot lift its output common mode much above 0.3 V,
which caps a resistively loaded preamplifier at a gain of 2 to 4. The first
stage of the double-tail integrates to about 1 V within 60 ps of the strobe,
before the preamplifier has settled. About ten times of gain ahead of the
latch, or a latch whose own offset is a few mV, is needed.

2.4 Attempts on the held-sample comparator
------------------------------------------

The comparator now freezes the sample on the fourth strobe of each decision
window and evaluates a PMOS-input StrongARM for the rest of the window, behind a
two-stage sampler (design notes, section 3). The table gives the 20-sample
result of offset.sp at tt (``make offset CORNER=tt``, which runs the 20
samples through signoff) for each bench and design that was run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Within 60 mV
     - Worst
     - Run
   * - 1
     - Sample frozen by a switch in series with the sampler
     - 1 of 20
     - +411.9 mV
     - offset, tt, 20 samples, first held-sample sensor
   * - 2
     - Two-stage sampler, the first stage unchanged in every cycle
     - 17 of 20
     - +64.3 mV (seed 9)
     - offset, tt, 20 samples
   * - 3
     - Bench: sw at its mean before the first window, the search starting two
       windows later, and 3 ns search steps in place of 200 ps ones, which
       came out 3 to 6% off
     - 18 of 20
     - +60.8 mV (seed 9)
     - ``make offset CORNER=tt`` on the committed design

In the last run 17 samples lie between -11.9 and -3.6 mV and three lie at
+59.0, +60.2 and +60.8 mV (seeds 6, 15 and 9). With the mismatch of one device
group switched on at a time, the latch pMOS alone gives +62.5 and +66.7 mV for
seeds 6 and 9 and the latch nMOS +50.7 mV for seed 15, while the input pair
and the sensor add less than 5 mV (scratch runs with a copy of the kit's
mismatch model that keeps every draw). Latch devices of four 1.5 x 0.5 um
instances a side brought seeds 6 and 9 to +16.9 and +8.2 mV, but at slow_cold
the latch then did not resolve 0.6 mV before the window closed. The row stays
unmet at a best figure of 60.8 mV.

3 Switch-node voltage at turn-on, driven cascode gate
=====================================================

With the driven cascode gate, Von crosses the +75 mV target once inside the
bank at every corner with bench drives (``make core CORNER=<corner>
AT=code=0,1,...,15``) and with the driver (``make code-sweep CORNER=<corner>
DUTIES=50``). The row is judged at the code that the search finds, so the
sensor's reading at turn-on decides it. The table gives the branch runs.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
     - Run
   * - 1
     - samp_n from the first taper stage through a weak inverter, cas_drive
       pull-up turned on by a 48 um nMOS
     - tt: Von +150 to +180 mV at codes 0 to 5 with no crossing; the search
       ends at code 2 with Von +163 mV
     - ``make attempt ATTEMPTS="sensor-before-repair cas-pullup-48u
       samp-from-taper" BENCH=branch CORNER=tt``
   * - 2
     - As 1 with a 16 um pull-up nMOS, so that the cascode gate rises after
       the switch conducts
     - tt: Von crosses between codes 5 and 6 (+66 mV at code 6 when the
       search decided), but the samplers follow SW about 50 ps past turn-on
       and read it 100 mV or more high, so the search runs down to code 1
       and done comes after the measuring window
     - ``make attempt ATTEMPTS="sensor-before-repair cas-pullup-16u
       samp-from-taper" BENCH=branch CORNER=tt``
   * - 3
     - samp_n from an n-heavy inverter on the gate node itself, with a sharp
       fall; 16 um pull-up nMOS
     - tt +50 mV at code 6, fast_hot -10 mV, fast_cold +84 mV: met.
       slow_hot +203 mV and slow_cold +334 mV: unmet, and slow_hot gives only
       10.68 dBm
     - ``make attempt ATTEMPTS="sensor-before-repair cas-pullup-16u"
       BENCH=branch CORNER=<corner>``
   * - 4
     - As 3 with a 24 um pull-up nMOS (the design until section 8)
     - tt +22 mV (code 6), fast_hot +14 mV (code 6), fast_cold -40 mV (code
       6): met. slow_hot +170 mV (code 6) and slow_cold +294 mV (code 8):
       unmet
     - ``make attempt ATTEMPTS=sensor-before-repair BENCH=branch
       CORNER=<corner>``

The row stayed unmet at slow_hot and slow_cold until section 8. Analysis: near the crossing SW
still falls at 8 to 10 V/ns when the gate crosses vdd/2, so each picosecond of
difference between the sampler's opening and the gate's crossing is 8 to 10 mV
at SW. samp_n falls 32 ps after the gate's crossing at tt, 20 ps at the fast
corners and 48 to 50 ps at the slow ones, so at the slow corners the sensor
reads Von some 150 mV low and the search stops two codes early. The next step
is a sampler opened by a replica of the gate's last stage, so that both paths
track over the corners, together with a first-stage time constant of a few
picoseconds.

4 Peak drain-source voltage on the hv devices
=============================================

The row holds at every code that the search visits in steady state (``make
core`` and ``make code-sweep``), but the whole-run peak of the branch also
takes in the bank switching during the search and the stops of rf_in. The
table gives the runs.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
     - Run
   * - 1
     - First bank driver: units switched off in about 1.5 ns and on in about
       5 ns
     - tt: 3.83 V at code 3 and 3.79 V at code 7 during the search, against
       settled peaks of 3.19 and 2.75 V; SW reached 4.14 V at a step from 8
       to 7
     - design notes, section 2.12; the branch of attempt 1 in section 3
   * - 2
     - Clamp reference 0.96 vcas in place of 0.89 vcas, which lifts the inner
       node
     - fast_cold: 3.24 V at code 5 in steady state, against 3.35 V
     - ``make core CORNER=fast_cold AT=code=5,6``
   * - 3
     - Bank driver that switches units on about 2 ns and off about 6 ns after
       the code bit (committed)
     - tt 3.03 V and fast_hot 3.23 V: met. slow_cold 3.62 V, where the search
       steps back from 7 to 8 and the eight units of bit 3 switch on at once,
       and fast_cold 3.50 V, at the first turn-offs after rf_in restarts from
       a 3 ns stop: unmet
     - ``make branch CORNER=<corner>``

The row stays unmet at slow_cold and fast_cold. A unit that switches on pulls
its top node from about vcas to ground, and that charge passes through the
tank, so eight units at once disturb SW most; a top-node bias nearer the mean
of SW, or a search that does not step back up, are the next steps. The peak after a restart of
rf_in is the tank's start from rest at the calibrated code (3.49 V at code 6
at fast_cold over the first cycles in ``make core CORNER=fast_cold
AT=code=6``), which a soft start of the driver would lower.

5 Crossing runs
===============

The shortest bench of each block was run once at the crossings of the
specification's ranges, outside CI, with ``make crossings`` (corners in
benches/crossings.toml). The table gives what each block did.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Driver (driver_duty)
     - Core and bank (core, qsweep, code_step)
     - Sensor and comparator (offset, strobe_phase)
   * - ss, -40 C, vdd 1.32 V, vpa 1.05 V
     - works
     - 12.99 dBm, 47.4% at code 6; q 1.493 at code 0; a one-code step
       settles in 8.2 ns
     - -3.7 mV without mismatch; no wrong decision
   * - ff, 85 C, vdd 1.08 V, vpa 0.95 V
     - fails: no gate pulse at vb = 0, so the duty sweep stops
     - 11.72 dBm, 41.0% at code 6; q 1.530 at code 0; settles in 6.8 ns
     - -3.7 mV; no wrong decision
   * - ss devices, fast passives, 27 C
     - works
     - 12.42 dBm, 42.9% at code 6; q 1.526 at code 0; settles in 8.2 ns
     - -3.9 mV; no wrong decision
   * - ff devices, slow passives, 27 C
     - works
     - 12.34 dBm, 44.6% at code 6, where Von is +521 mV, so the crossing
       moves to lower codes; q 1.497 at code 0; settles in 6.8 ns
     - -3.9 mV; no wrong decision

At ff, 85 C and 1.08 V the driver's ramp at vb = 0 is too short to pass the
taper, so no pulse reaches the gate. The trim for 50% sits far from there (vb
1.04 V at fast_hot, driver_duty), but a vb pin left at 0 V would stop the PA. The case is listed
in signoff/pending as crossing-driver-fast-hot-low.

6 Runs on the drawn core
========================

These runs simulate pa_stack and q_bank from their extracted netlists
(capacitance only, as in the sign-off run) and every other block from its
schematic. Sections 6.1 to 6.3 ran on the layouts from before the wire
resistance was cut (the start of section 6.4), which add 229 fF at SW against
286 fF now; the branch runs without offset in section 6.3 ran on a pa_stack
one revision earlier still, 7 fF lighter at SW. The schematic runs were made
at the same time, on schematics that carry no estimated wire loads in the two
drawn leaves.

6.1 Code sweep at every corner
------------------------------

The table gives the code that the search keeps (the first code from 15 down
whose Von is at or below the +75 mV target) in the driver code sweep at 50.0%
duty, ``make code-sweep CORNER=<corner> DUTIES=50`` for the extracted core and
the same with ``SCHEMATIC=1``, with Von at that code and the next one up.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic: code, Von (mV)
     - Extracted: code, Von (mV)
     - Extracted: Von at codes 0 and 15 (mV)
   * - tt
     - 6: +21, +127
     - 5: +54, +184
     - -82, +1224
   * - slow_hot
     - 5: +49, +148
     - 4: +48, +158
     - -54, +1177
   * - slow_cold
     - 6: -14, +115
     - 5: +7, +146
     - -112, +1139
   * - fast_hot
     - 6: +39, +90
     - 5: +42, +134
     - -35, +1182
   * - fast_cold
     - 7: +11, +92
     - 6: +45, +166
     - -78, +1181

The crossing moves down by one code at every corner, because the drawn leaves
add 229 fF at SW (design notes, section 6.7). Each extracted sweep has one
crossing, with four to six codes below the result and nine to eleven above it,
and Von at code 0 lies 129 to 187 mV under the target. The schematic sweep at
slow_hot crosses twice, since Von rises again to +106 mV at code 0.

6.2 Peak Vds at fast_cold at the codes of the search
----------------------------------------------------

The search at fast_cold visits codes 15 down to 5 (its result is code 6 and it
tries the code below). The table gives the hv peak of each fixed-code run of
the same sweep, from rest over the whole run and in steady state after 16 ns.

.. list-table::
   :header-rows: 1

   * - Code
     - 15
     - 14
     - 13
     - 12
     - 11
     - 10
     - 9
     - 8
     - 7
     - 6
     - 5
   * - Whole run (V)
     - 2.90
     - 2.94
     - 2.98
     - 3.02
     - 3.06
     - 3.11
     - 3.16
     - 3.21
     - 3.27
     - 3.34
     - 3.41
   * - Steady (V)
     - 2.50
     - 2.54
     - 2.58
     - 2.63
     - 2.69
     - 2.75
     - 2.82
     - 2.89
     - 2.97
     - 3.07
     - 3.16

The steady state stays inside 3.3 V at every code of the search. The start
from rest passes 3.3 V at codes 6 and 5, and the branch reaches 3.44 V at the
first turn-offs after rf_in restarts from its 3 ns stop, at code 6
(``make branch CORNER=fast_cold``). The row stays unmet there, as in section 4.

6.3 Branch with the worst comparator offsets
--------------------------------------------

The offset bench's worst samples at tt are +60.36 mV (seed 9) and -12.47 mV
(seed 17) (``make offset CORNER=tt``). The branch draws its mismatch in its
own netlist order, so the same seed there gives other devices other draws. Each
offset is therefore applied as a shift of vref by a quarter of it, which moves
the comparator's trip point at SW by the same amount
(``make branch-offset-high CORNER=<corner>`` and ``branch-offset-low``).

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - Von (mV)
     - Output power (dBm)
     - Drain efficiency (%)
     - Peak Vds, hv (V)
   * - slow_hot, no offset
     - 5
     - +140
     - 11.17
     - 40.2
     - 2.56
   * - slow_hot, +60.36 mV
     - 6
     - +276
     - 11.05
     - 40.9
     - 2.47
   * - slow_hot, -12.47 mV
     - 5
     - +144
     - 11.17
     - 40.2
     - 2.56
   * - fast_cold, no offset
     - 6
     - -15
     - 13.32
     - 49.0
     - 3.44
   * - fast_cold, +60.36 mV
     - 6
     - -11
     - 13.31
     - 49.1
     - 3.44
   * - fast_cold, -12.47 mV
     - 6
     - -11
     - 13.31
     - 49.1
     - 3.44

With the positive offset the search at slow_hot stops one code higher and Von
doubles. The two benches now apply the worst samples of the current sensor
(+35.37 and -44.82 mV, again seeds 9 and 17, records of attempts, section
8.3), so they no longer rerun this table. Output power and efficiency stay inside their rows in every run. At
fast_cold neither offset moves the result.

6.4 Output power of the drawn core with wire resistance
-------------------------------------------------------

The analog configuration extracts pa_stack and q_bank with wire resistance and
holds the core bench (bench drives at the typical calibrated code) to at least
11 dBm at every corner. The attempts ran at code 6, the branch's code at tt
before the wire resistance was cut. The table gives each layout that was run,
with the core bench at tt and slow_hot (``make attempt ATTEMPTS="..."
BENCH=core CORNER=tt,slow_hot CONFIG=signoff/flume_tank_core.toml
AT=code=6``, or ``make core CORNER=tt,slow_hot
CONFIG=signoff/flume_tank_core.toml AT=code=6`` for the committed layouts).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Layouts
     - tt: dBm, DE %
     - slow_hot: dBm, DE %
     - Run (ATTEMPTS)
   * - Start
     - Both leaves as drawn for capacitance (design notes, section 6.7)
     - 11.67, 36.8
     - 10.59, 34.3
     - ``stack-before-resistance bank-before-resistance``
   * - 1
     - pa_stack's straps doubled on TopMetal2 and its via areas cut into
       4 um blocks (sw, vss and inner 98, 106 and 121 mohm)
     - 11.83, 37.9
     - 10.76, 35.3
     - ``bank-before-resistance``
   * - 2
     - Attempt 1 and the bank's top path on via arrays with a TopMetal2 sw
       exit (the committed layouts)
     - 11.94, 40.8
     - 10.90, 38.1
     - committed
   * - 3
     - Attempt 2 with each unit's top drain strip tapped in nine places up to
       a TopMetal1 riser (top path 7 to 10 ohm a unit against 27 to 30)
     - 11.97, 42.8
     - 10.95, 40.1
     - ``bank-strip-taps``

Attempt 3 raised the bank's off-state capacitance at code 0 from 1.185 to
1.325 pF for 0.04 dB, so it was not kept. With the bank's drain resistance cut
by three, its Q at code 15 rose only from 7.6 to 11.4 (31.8 with capacitance
alone), and where the rest of the loss lies was not located. The next step is
a redraw of the switch groups with shorter fingers, whose strips carry less
current each. With capacitance alone the core bench gives 11.30 dBm at slow_hot
at code 6 (``make core CORNER=slow_hot AT=code=6``), so the row is missed
only where wire resistance is counted.

With the committed layouts the branch at tt keeps code 5 (sign-off run), and
the core bench now runs there. At code 5 it gives 12.03 dBm at tt and
10.999 dBm at slow_hot, still under the row (``make core
CORNER=tt,slow_hot CONFIG=signoff/flume_tank_core.toml``).

7 Code sweeps and planted faults
================================

7.1 Code sweeps at 50% and 35% duty
-----------------------------------

The sweeps hold the code fixed and trim vb on the driver with the core as its
load, on the extracted core (``make sweep-data CORNER=<corner>``, which runs
``make code-sweep DUTIES="50 35"`` and writes doc/data/code_sweep_<corner>.dat).
The table gives, at 50% duty, the code that a correct search keeps (the first
code from 15 down whose Von is at or below +75 mV) with Von there and one code
up, output power and efficiency at that code, and the steady hv peak at
code 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code kept, Von and Von one up (mV)
     - Pout (dBm), DE (%) at that code
     - Von at codes 0 and 15 (mV)
     - Steady hv Vds at code 0 (V)
   * - tt
     - 4: -14, +97
     - 12.49, 43.0
     - -90, +1255
     - 3.40
   * - slow_hot
     - 4: +73, +189
     - 11.28, 40.5
     - -70, +1190
     - 2.92
   * - slow_cold
     - 5: +38, +183
     - 11.81, 45.6
     - -124, +1154
     - 3.22
   * - fast_hot
     - 5: +66, +166
     - 12.94, 44.0
     - -36, +1202
     - 3.48
   * - fast_cold
     - 5: -23, +78
     - 13.39, 48.1
     - -78, +1197
     - 3.75

The fixed-code sweep keeps one code less than the branch's search at every
corner but fast_hot, where both keep code 5 (sign-off run); the search reads
Von through the sensor. Codes 0
to 3 are not visited by a search that keeps code 4 or 5, so the steady peaks
over 3.3 V at code 0 at tt and the fast corners lie outside the search's
run.

At 35% duty Von falls with the code to a minimum and rises again, and stays
above the target at every code at every corner, so the search with pol high
keeps code 15 at its first decision. Drain efficiency is highest at code 15 at
every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least Von (mV) and its code
     - Code 15: Von (mV), Pout (dBm), DE (%)
   * - tt
     - +168 at 10
     - +354, 10.82, 46.6
   * - slow_hot
     - +361 at 9
     - +514, 8.17, 38.4
   * - slow_cold
     - +311 at 9
     - +451, 8.53, 42.1
   * - fast_hot
     - +192 at 11
     - +270, 11.71, 47.1
   * - fast_cold
     - +130 at 12
     - +191, 12.18, 51.6

7.2 Code sweeps at 49.5% and 50.5% duty
---------------------------------------

The sweeps at 49.5% and 50.5% duty cover codes 2 to 9, around every crossing
(``make code-sweep CORNER=<corner> DUTIES="49.5 50.5" CODES="2 3 4 5 6 7 8
9"``). The table gives the trimmed duty and the kept code with its Von and
the Von one code up.

.. list-table::
   :header-rows: 1

   * - Corner
     - 49.5%: duty, code kept, Von and Von one up (mV)
     - 50.5%: duty, code kept, Von and Von one up (mV)
   * - tt
     - 49.56%, 5: +47, +168
     - 50.56%, 4: -1, +120
   * - slow_hot
     - 49.50%, 4: +57, +165
     - 50.55%, 3: -6, +98
   * - slow_cold
     - 49.52%, 5: +19, +153
     - 50.47%, 5: +64, +216
   * - fast_hot
     - 49.57%, 5: +52, +144
     - 50.55%, 4: +7, +90
   * - fast_cold
     - 49.49%, 6: +55, +174
     - 50.43%, 5: -13, +94

Every sweep has one crossing inside codes 2 to 9, and one percent of duty
moves the kept code by at most one. At slow_cold and fast_cold the trim stopped at
50.47% and 50.43%, 0.03 and 0.07 points short of 50.5%, at the driver's duty
ceiling there (driver-duty-ceiling in signoff/pending).

7.3 Planted faults
------------------

Each planted fault is a patch in tests/faults that sign-off applies to a copy
of the project. Before the four were chosen, three other slips were tried on
the core bench of the drawn core's configuration at tt, where the row needs
11 dBm and the clean core gives 12.03 dBm. None was kept.

.. list-table::
   :header-rows: 1

   * - Slip tried
     - Result at tt
   * - pa_core's code bus to bank_driver in reverse bit order (code 5 acts as
       code 10)
     - 11.62 dBm, still over the row, because output power changes by only
       about 0.1 dB a code
   * - pa_stack's cas_drive and vcas pins swapped in pa_core
     - ngspice stopped, which is no catch
   * - The bias inverters of every bank bit fed from the other level-shifter
       phase
     - 12.00 dBm, Von +624 mV, no row missed

The faults that were kept, and what each fails, are listed in the table
(each from a run of the named check on a patched copy).

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Fails
   * - bank_bit3_phase
     - The pre-driver of bank bit 3 reads the other level-shifter phase, so
       bit 3 is in while code3 is low. It moves the model's Csw at every code
     - q_bank_high: q at code 0 is 1.160 (qsweep)
   * - bank_bit2_pins
     - pa_core's instance of q_bank takes bit 2's gate and bias nets in each
       other's places
     - q_bank_low: q at code 15 is 1.093 (qsweep), and q at code 0 1.277
   * - bank_map_typo
     - One unit of bit 2 in q_bank's array map typed as bit 3
     - lvs of q_bank in the drawn core's configuration (cap_cmim areas differ
       on bits 2 and 3)
   * - sar_polarity
     - cal_sar's decision polarity inverted
     - logic_bench: 70 of 70 cases fail (sar_bench)

7.4 Model against the transistors
---------------------------------

``make model-code-sweep`` runs the model at every code at tt with the
parameters of tests/cases/model_tt.params (50.04% and 34.97% duty, the duties
of the transistors' sweep) and compares it with the transistors' code sweep of
section 7.1. Output power lies within 0.50 dB at 50% duty (largest at code 0)
and within 0.46 dB at 35%. The model keeps code 6 at 50% against the
transistors' 4, and both keep code 15 at 35%. The model's Von at 35% falls
from +817 mV at code 0 to +183 mV at code 9 and lies within 45 mV of the
transistors' from code 3 to code 13.

``make model-contours`` maps the model's output power and drain efficiency at
tt over load resistances of 10 to 60 ohm and excess reactances of -30 to
+50 ohm, at codes 0, 8 and 15 and at 50% and 35% duty (doc/model_contours_*.png).
At 50% duty the output power peak moves from about 15 + j5 ohm at code 0 to
10 + j5 ohm at code 15, and the efficiency contours turn towards higher excess
reactance as the code rises.

8 Switch-node voltage at turn-on with the settled trim
======================================================

The branch bench now trims vb on the settled duty of the analog branch
(datasheet, section 7; design notes, section 4.8), and the branch rows are
also held at typical_hot (typical devices, 85 C, vdd 1.08 V, vpa 1.0 V).
Section 8.1 gives the sensor and driver of sections 3 to 7 on that bench,
section 8.2 the analysis of the sensor's reading and section 8.3 the
attempts that mend it. Every run here is on the extracted core.

8.1 Previous sensor with the settled trim
-----------------------------------------

The table gives the branch with the sensor and driver of sections 3 to 7
(``make attempt ATTEMPTS=sensor-before-repair BENCH=branch
CORNER=tt,typical_hot``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Von (mV)
     - Duty in the window (%)
     - Output power (dBm), DE (%)
   * - tt
     - 6
     - +132.7
     - 50.11
     - 12.37, 46.2
   * - typical_hot
     - 6
     - +168.0
     - 49.91
     - 11.89, 42.4

Both miss the 120 mV row. The search kept code 6 because the sensor read its
Von at or below the +75 mV target.

8.2 Analysis of the sensor's reading
------------------------------------

These runs were made with scratch copies of the netlists and scratch scripts
that are not in the repository. Fixed-code runs of pa_analog at code 6 gave
the reading (the held difference referred to SW, plus the target) against Von
of the same run. With the previous sensor the reading fell by about 300 mV
over 60 ns at tt while Von stayed near +160 mV, and after 30 ns it lay 100 to
400 mV below Von over the corners. Without the samplers the tap stayed within
20 mV of SW/4 at turn-on, so the first stage's load, not the divider, moved
the tap (design notes, section 3.12). The table gives the reading minus Von at
code 6 after 25 ns for the variants that were run on the way, at three
corners.

.. list-table::
   :header-rows: 1

   * - Variant
     - fast_hot (mV)
     - tt (mV)
     - slow_cold (mV)
   * - 31 fF first stage, divider units at a tenth, samp_n as before
     - -33
     - -111
     - -227
   * - As above, samp_n from an n-heavy inverter on gate_copy
     - +22
     - -50
     - -165
   * - As above, the inverter's pMOS 2 um and t1 raising samp_n
     - +60
     - +7
     - -80

The last variant in the branch (152 fF C2, divider units 2 x 6.72 um) kept
codes 4, 2 and 4 at tt, slow_hot and slow_cold with Von at -82, -59 and
-110 mV: the slow C2 still held the code before when the search decided, so
its readings ran high. With C2 at 51 fF the reading at the decision after a
step from code 6 to 5 lay +52, +12 and -51 mV from the settled Von at
fast_hot, tt and slow_cold. The committed bench ``make sensor-reading
CORNER=<corner> CODES="..."`` measures that reading.

8.3 Attempts
------------

The table gives the attempts that ran on the committed benches: the branch at
every corner and the offset bench at tt (20 samples).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Branch: code and Von (mV)
     - Offset bench
     - Run (ATTEMPTS)
   * - 1
     - 31 fF first stage with two sampler instances a side, 51 fF C2,
       divider units at a tenth with the same area, CBOT 13.4 um, samp_n from
       gate_copy
     - tt 4, -74.8; slow_hot 4, +36.6; slow_cold 5, -5.1; fast_hot 4,
       -48.7; typical_hot 4, -14.7; fast_cold stopped at the 50 minute limit
     - 18 of 20 within 60 mV, worst -108.1 mV
     - ``sensor-two-switches``
   * - 2
     - As 1 with four sampler instances a side, CBOT 13.55 um
     - not run
     - 6 of 20 within, worst -107.4 mV
     - ``sensor-cbot-13u55``
   * - 3
     - As 2 with CBOT 12.6 um, trimmed on the offset bench (committed)
     - tt 5, +11.3; slow_hot 4, +36.0; slow_cold 5, -5.3; fast_hot 4,
       -48.9; fast_cold 6, -7.7; typical_hot 4, -14.7
     - 20 of 20 within, worst -44.8 mV
     - committed (``make branch CORNER=<corner>``, ``make offset
       CORNER=tt``)

The Von row now holds at every corner and at typical_hot, and the offset row
holds in all 20 samples. The offset bench's figure is a signed shift of the
trip point at SW, so a sensor that reads high gives a negative offset. With
four sampler instances the offset's spread over the samples is that of the
earlier sensor, and CBOT sets its centre (1 fF moves it by about 1.7 mV).
The peak Vds on the hv cascode at fast_cold is 3.39 V at 254.4 ns, at the
first turn-offs after rf_in restarts from its 3 ns stop at code 6, against
3.42 V before (section 4).
