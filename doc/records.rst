..
   ----------------------------------------------------------------------------
   records.rst  Records of attempts at unmet rows of the specification
   ----------------------------------------------------------------------------

=====================
Records of attempts
=====================

Each section records the attempts at one unmet binding row: what was changed
and why, the figures and the run. The attempt runs were made on scratch copies
of the named decks with the change applied; those copies and their generators
are not part of the repository, so the commands below cannot be rerun from it.
All figures are from the schematic at tt (27 C, vdd 1.2 V, vpa 1.0 V, vcas
1.5 V).

1 Switch-node voltage at turn-on
================================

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
