..
   ----------------------------------------------------------------------------
   design_review.rst  Review findings of the plan and the runs that cover them
   ----------------------------------------------------------------------------

=============
Design review
=============

1 Scope
=======

The plan was reviewed before any design work by reviewers who had no part in
it, from the requirements and the plan alone. A second review of the plan
followed. Each finding below gives the failing case, its severity, the fix and
the run that covers it, with the result of that run. Figures are from the
schematic. A run at typical names the bench and the corner; runs at the other
corners are left for the corner stage and say so.

2 First review
==============

The table lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Code 0 could not reach q = 1.30 (1.1 pF fixed, on/off ratio 2.5)
     - blocker
     - One budget for all code-0 capacitance with 0.1 pF kept for layout; bank
       on/off ratio of at least 3 with the bank gates at vcas
     - @R1@
   * - R2
     - Cascode resistance against switch-node capacitance: 3 ohm cascode,
       slow_hot output power near 11 dBm
     - blocker
     - Feed coil near 2.8 nH so that Csw spans 2.73 to 4.19 pF and a cascode
       near 1 ohm fits
     - @R2@
   * - R3
     - ZVS crossing lost to duty error, bank loss and corners; search ends at
       0000 with Von near +0.3 V
     - blocker
     - Network of R2 with a Von dip near -0.5 V in the ideal-switch
       calculation, duty trimmed to 50.0 +- 0.3%, crossing at least two codes
       from either end
     - @R3@
   * - R4
     - Von error budget summed to 125 mV
     - major
     - Target half a code step above zero (+40 mV at SW), skew within 10 ps
     - @R4@
   * - R5
     - Single-ended sampler pedestal of about 110 mV at SW
     - major
     - vref sampled by an identical switch onto an identical hold capacitor
       with the same samp_n
     - @R5@
   * - R6
     - Comparator strobe drifts out of the on-time over corners
     - major
     - Strobe is the driver's own pulse inside the on-time, enabled by decide,
       and the decision is registered later
     - @R6@
   * - R7
     - Switch held on while rf_in is static, SW near 10.7 V at the first
       turn-off
     - major
     - The driver's on-time is a one-shot from rf_in's rising edge, so a static
       rf_in at either level holds the switch off
     - @R7@
   * - R8
     - RF late or absent at reset release, search ends silently at 0000
     - major
     - at_limit rises with done at code 0 or 15; the datasheet requires 20 ns
       of RF before reset release
     - @R8@
   * - R9
     - 35% duty search runs the wrong way
     - major
     - Input pol inverts the decision for the 35% setting
     - @R9@

3 Second review
===============

The second review worked three cases through the plan. The table lists them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - S1
     - clk_cal falls inside the last strobe of a decision, the SR latch settles
       the wrong way and the search ends at code 7 instead of 9
     - major
     - decide is cleared on clk_cal's falling edge, and the comparator retimes
       decide through two flip-flops clocked on strobe's falling edge, so only
       whole strobes reach it
     - @S1@
   * - S2
     - RF stops with the switch on, the activity detector acts a period late
       and SW heads for 7 V
     - major
     - The driver ends every on-time after the width set by vb, whatever rf_in
       does; the branch bench stops rf_in high and then low inside the
       peak-voltage window
     - @S2@
   * - S3
     - The Von budget omits random offset, so a part inside the offset row can
       miss 120 mV
     - major
     - Random offset is a term of the Von budget, and the comparator is sized
       for it
     - @S3@

4 Findings of the first cut
===========================

Two failures of the first cut go beyond the plan. The table lists them; both
need a change of the architecture, which gets the same review before it is
built.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - F1
     - Below about vcas - Vth the cascode conducts again and the tank must
       remove the inner node's and the channel's charge, so SW stalls near
       0.44 V and Von never crosses the target at any code
     - blocker
     - None yet. Five changes inside pa_core and the board were simulated and
       none reaches the row (see the records of attempts). The candidates left
       are an active, timed cascode gate drive, or another device stack
     - @F1@
   * - F2
     - The double-tail comparator gains only about 2 before its latch decides,
       so latch mismatch reaches the input almost undivided
     - blocker
     - None yet. A static preamplifier (gain 3 to 4) was simulated and did not
       reach the row; a second gain stage or a larger latch is the next step
     - @F2@
