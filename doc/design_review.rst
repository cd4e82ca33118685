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
followed, and the second version of the plan, written after the first cut, was
reviewed in two more rounds. Each finding below gives the failing case, its
severity, the fix and the run that covers it, with the result of that run.
Figures are from the schematic. Sections 2 to 4 give the runs of the first cut,
whose circuits have since changed; section 5 gives the runs of the second cut,
section 6 those of the drawn core and section 7 those of the model and the
logic.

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
     - qsweep.sp, tt: q 1.335 at code 0 and 1.026 at code 15, Csw 2.588 and
       4.381 pF; with 0.1 pF added for layout q at code 0 is 1.310 by hand
       from the same Csw. Bank on/off ratio 3.41, least bank Q 23.1. Met at tt
       on the schematic; extraction is left for the layout stage
   * - R2
     - Cascode resistance against switch-node capacitance: 3 ohm cascode,
       slow_hot output power near 11 dBm
     - blocker
     - Feed coil near 2.8 nH so that Csw spans 2.73 to 4.19 pF and a cascode
       near 1 ohm fits
     - cascode_ron.sp, tt: cascode 0.831 ohm and 1.547 pF (1.29 ps), switch
       0.313 ohm, pair 1.152 ohm against 1.2 ohm. Branch at slow_hot:
       11.25 dBm and 40.0% (branch, slow_hot), inside the rows with 0.25 dB
       of margin before layout
   * - R3
     - ZVS crossing lost to duty error, bank loss and corners; search ends at
       0000 with Von near +0.3 V
     - blocker
     - Network of R2 with a Von dip near -0.5 V in the ideal-switch
       calculation, duty trimmed to 50.0 +- 0.3%, crossing at least two codes
       from either end
     - core_sweep.sp, tt, 49.5, 50.0 and 50.5% duty, and slow_hot at 50%: Von
       runs from +0.44 V at code 0 to +1.34 V at code 15 with no crossing and
       no dip. Open, see F1
   * - R4
     - Von error budget summed to 125 mV
     - major
     - Target half a code step above zero (+40 mV at SW), skew within 10 ps
     - branch, tt: Von +454 mV at the calibrated code 0, turn-on slope
       -4.9 V/ns, samp_n 3.1 ps ahead of the gate. The budget cannot close
       while F1 leaves no crossing
   * - R5
     - Single-ended sampler pedestal of about 110 mV at SW
     - major
     - vref sampled by an identical switch onto an identical hold capacitor
       with the same samp_n
     - offset.sp, tt without mismatch: -9 mV at SW. Mean of the 16 samples
       that flip: -27 mV. fast_cold -15 mV (scratch corner copy of the deck);
       slow_hot: the comparator does not decide. Open, see F2
   * - R6
     - Comparator strobe drifts out of the on-time over corners
     - major
     - Strobe is the driver's own pulse inside the on-time, enabled by decide,
       and the decision is registered later
     - branch, tt: strobe 109 ps after turn-on and 70 ps before turn-off.
       slow_cold: 151 ps after turn-on but 33 ps past turn-off, and slow_hot
       62 ps past it, so the comparator can decide after the samplers reopen.
       Open for the corner stage. duty35, tt: strobe 85 ps after turn-on but
       12 ps past turn-off (fast_hot and fast_cold: 38 and 61 ps before it).
       Open: at 35% duty the widened strobe outlasts the on-time at tt
   * - R7
     - Switch held on while rf_in is static, SW near 10.7 V at the first
       turn-off
     - major
     - The driver's on-time is a one-shot from rf_in's rising edge, so a static
       rf_in at either level holds the switch off
     - Every branch run holds rf_in high for its first 20 ns and takes the
       peaks from t = 0. tt: 2.83 V on the hv devices, 1.05 V on the switch.
       fast_cold (sign-off run): 3.22 V on the hv devices, 1.12 V on the
       switch, both inside their rows
   * - R8
     - RF late or absent at reset release, search ends silently at 0000
     - major
     - at_limit rises with done at code 0 or 15; the datasheet requires 20 ns
       of RF before reset release
     - branch_rf_late, fast_cold: with no strobe during the search the
       comparator is never clocked, the SR latch keeps its power-up state and
       the search ends at code 12 with at_limit low, silently. Open: the
       comparator's latch must be preset to "above target" when decide rises,
       so that a search with no strobe ends at 0000 with at_limit high
   * - R9
     - 35% duty search runs the wrong way
     - major
     - Input pol inverts the decision for the 35% setting
     - duty35, tt: pol high, the search ends at code 15 with at_limit high,
       drain efficiency 43.2% (stretch row met at tt). The 35% code sweep that
       names the best-efficiency code is not run yet, so the check is open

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
     - strobe_phase.sp, tt: enable switched at eight phases of one RF period,
       0 wrong decisions and 0 cut strobes (36 clock pulses, shortest 192 ps,
       all whole). In the branch run decide is high for half a clk_cal period
       (5.71 ns). At ss, 1.08 V, 85 C a scratch corner copy gave 4 wrong
       decisions; open for the corner stage
   * - S2
     - RF stops with the switch on, the activity detector acts a period late
       and SW heads for 7 V
     - major
     - The driver ends every on-time after the width set by vb, whatever rf_in
       does; the branch bench stops rf_in high and then low inside the
       peak-voltage window
     - Every branch run stops rf_in high at 282 ns and low at 288 ns, inside
       the peak window; tt: 2.83 V hv, 1.05 V switch. driver_duty.sp (scratch
       corner copies): the last on-time is at most 8.8 ps longer than a normal
       one, at ss and 85 C
   * - S3
     - The Von budget omits random offset, so a part inside the offset row can
       miss 120 mV
     - major
     - Random offset is a term of the Von budget, and the comparator is sized
       for it
     - Open: the offset row is unmet (F2), so the random term cannot be
       budgeted yet, and the branch with the offset bench's worst seeds is not
       run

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
     - core_sweep.sp, tt: +0.44 V at code 0; five attempts in the records of
       attempts, best +0.25 V at 11.5 dBm and 36.9%. Branch, tt: code 0,
       at_limit high, Von +454 mV
   * - F2
     - The double-tail comparator gains only about 2 before its latch decides,
       so latch mismatch reaches the input almost undivided
     - blocker
     - None yet. A static preamplifier (gain 3 to 4) was simulated and did not
       reach the row; a second gain stage or a larger latch is the next step
     - offset.sp, 20 samples at tt: 9 within 60 mV, 7 outside (worst
       +143 mV), 4 with no flip

5 Review of the second version
==============================

The findings of the first cut (F1, F2) and of the reviews of the second
version (V1 to V9) are covered by the runs below, on the second cut's
schematic. Four findings of the first review are run again because the
circuit changed under them. The table lists them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - F1
     - With a static cascode gate SW stalls near 0.45 V and Von never crosses
       the target
     - blocker
     - Driven cascode gate with a clamped low level (design notes, section
       2.7)
     - ``make core AT=code=0,...,15`` at every corner, bench drives: one
       crossing of +75 mV, between codes 4 and 6 and codes 5 and 7. ``make
       code-sweep CORNER=tt DUTIES=50`` with the driver: one crossing, between
       codes 5 (-28 mV) and 6 (+42 mV). The driver sweeps at slow_hot and
       fast_cold ran with the 16 um pull-up of attempt 3 (records of attempts,
       section 3), one crossing each. Closed
   * - F2
     - The double-tail comparator's offset misses the row
     - blocker
     - PMOS-input StrongARM with the sample frozen for the rest of the window,
       behind a two-stage sampler (design notes, sections 3.8 to 3.11)
     - ``make offset CORNER=tt``: 18 of 20 samples within 60 mV, worst
       +60.8 mV. Open, records of attempts section 2.4
   * - V1
     - Cascode over 3.3 V at low codes, and a search without strobes ends at
       the worst code
     - blocker
     - Code 1111 in reset and a search that starts with decisions at 1111 and
       steps down; without a strobe it stays at 1111
     - ``make core CORNER=fast_cold``: 3.14 V at code 6 and 3.24 V at code 5,
       one below, in steady state. The whole-run peak of the branch is open
       at slow_cold and fast_cold (records of attempts, section 4). The run
       without RF is branch_rf_late (R8 below)
   * - V2
     - A last on-time of one RF period drives SW near 6.5 V
     - major
     - Every on-time is the AND of rf_in's high time and the vb ramp
     - driver_duty.sp at every corner: the last on-time with rf_in stopping
       high is 323 to 331 ps at the 50% trim; with vb left at vdd it is 363 to
       1036 ps, open. Every branch run stops rf_in high and low inside the peak
       window
   * - V3
     - The coupled gate's levels move with duty, so the stall returns at 35%
     - major
     - Clamp from a filtered divider of vcas
     - branch at tt: cascode gate 0.82 to 1.91 V over the measuring window;
       at 35% duty the bench-drive sweep keeps Von above the target at every
       code, so the 35% search keeps code 15 (R9)
   * - V4
     - The CPU budget misses the 30-minute CI aim
     - major
     - One clock per code step, and the vb trim on the driver and core alone
     - branch 5.7 to 9.1 minutes of one core over the corners, against the
       plan's 5. Open; CI time in the README
   * - V5
     - Any binary search visits codes below its result
     - blocker
     - Downward search; the code one below the one being decided is held for
       one clock
     - As V1. The step back from the code below is where the whole-run peak
       breaks the row at slow_cold (records of attempts, section 4)
   * - V6
     - One Von target cannot serve tt and fast_cold within the offset budget
     - blocker
     - Target +75 mV at SW; Von rises 90 to 170 mV a code near the crossings
     - ``make core`` at every corner: the code where a correct search stops
       has Von between +35 and +73 mV. In the branch the sensor's reading
       error decides instead (records of attempts, section 3). The branch with
       the worst seeds is not run (mismatch-branch in signoff/pending)
   * - V7
     - RF arriving in the middle of a search ends it at a wrong code
     - major
     - A decision without a whole strobe sends the search back to 1111
     - branch_rf_mid at fast_cold (``make branch-rf-mid CORNER=fast_cold``,
       rf_in starting 37 ns after reset release, between the first two
       decisions): the search restarts and ends at code 7 with Von +4 mV, one
       code above the normal run's code 6
   * - V8
     - The vcas-powered gate drive had no port and would put lv devices on
       1.5 V
     - major
     - cas_drive is an lv stage on vdd (design notes, section 2.9); vcas keeps
       only the clamp and the bank drivers
     - branch at slow_hot: cascode gate 0.83 to 1.84 V, vcas ripple 10.6 mV
   * - V9
     - The preset was defined two ways
     - major
     - One definition: when enable rises, out is preset to pol
     - strobe_phase.sp at tt and slow_cold: no wrong decision, valid in every
       full window, and out stays at pol with valid low in a window with too
       few strobes or none
   * - R3
     - Crossing lost to duty error, bank loss and corners
     - blocker
     - Re-centred bank, code sweep at the corners
     - As F1; the sweeps at 49.5 and 50.5% duty and at slow_cold and
       fast_hot were run later on the drawn core (section 6)
   * - R8
     - RF late or absent at reset release
     - major
     - The search stays at 1111 until decisions are strobed
     - branch_rf_late at fast_cold (``make branch-rf-late CORNER=fast_cold``,
       rf_in starting 150 ns after reset release): the code stays at 1111
       with done low until rf_in runs, then the search ends at code 6, as
       in the normal run, with Von -30 mV, 282 ns after reset release
   * - S3
     - Random offset not in the Von budget
     - major
     - Sized comparator, target with room for sensor error
     - Open: the branch with the offset bench's worst seeds is not run
   * - R9
     - 35% duty search runs the wrong way
     - major
     - pol high keeps a code whose Von reads above the target
     - duty35 in the sign-off run (README); the 35% sweep with bench drives
       peaks in efficiency at code 15 (47.6% at tt, a scratch copy of core.sp
       at 35% duty). The 35% sweep with the driver is not run

6 Runs of the drawn core
========================

pa_stack and q_bank are drawn (layout/), pass the kit's DRC deck and match
their schematics, and the findings that asked for extracted runs are run
again on them. Unless a run says otherwise, the drawn leaves are extracted with
capacitance only, as the sign-off run of the branch does. The table lists the
runs.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Code 0 could not reach q = 1.30
     - blocker
     - As section 5, with the layout's capacitance measured
     - qsweep at tt, both leaves extracted: q 1.440 at code 0 and 1.019 at
       code 15. The leaves add 286 fF at SW against the plan's 0.1 pF
       (design notes, section 6.7; sw-layout-capacitance in signoff/pending)
   * - R2
     - Output power at slow_hot after layout
     - blocker
     - Cascode of about 1 ohm, feed coil re-centred
     - branch at slow_hot, extracted with capacitance only: 11.15 dBm and
       40.4% (sign-off run, README). With wire resistance the core bench
       gives 10.999 dBm at slow_hot at code 5 (the core configuration), so
       the drawn core's row is missed there (records of attempts, section
       6.4). Open
   * - R3
     - Crossing lost to layout
     - blocker
     - Typical code near mid-range so that the bank absorbs the layout
     - ``make code-sweep DUTIES=50`` at every corner, schematic and
       extracted: one crossing each on the extracted core, one code lower
       than on the schematic at every corner, with four to six codes below
       and nine to eleven above (records of attempts, section 6.1). On the
       final layouts at 49.5 and 50.5% duty: one crossing at every corner,
       and one percent of duty moves the kept code by at most one (records
       of attempts, section 7.2)
   * - V1
     - Cascode over 3.3 V at the codes that the search visits
     - blocker
     - As section 5
     - Fixed-code runs at fast_cold, extracted: steady state 2.50 to 3.16 V
       over codes 15 to 5, from rest 3.34 and 3.41 V at codes 6 and 5; the
       branch peaks at 3.44 V after the rf_in restart (records of attempts,
       section 6.2). Open
   * - S3
     - Random offset not in the Von budget
     - major
     - Target with room for sensor error
     - The offset bench's worst samples (+60.36 and -12.47 mV) applied as
       vref shifts in the branch at slow_hot and fast_cold: output power and
       efficiency hold; at slow_hot the positive offset keeps one code more
       and Von reaches +276 mV (records of attempts, section 6.3). Open with
       zvs_error
   * - L1
     - Wire resistance of the drawn leaves, not seen by a capacitance-only
       extraction
     - major
     - Wider and doubled straps on the thick metals, via arrays cut into
       blocks, bank top path on via arrays and a TopMetal2 sw exit (design
       notes, section 6.9)
     - core bench at tt with wire resistance: 11.67 dBm and 36.8% before,
       against 12.26 dBm and 45.9% with capacitance only; the core
       configuration now extracts both leaves with wire resistance. Open at
       slow_hot (records of attempts, section 6.4)
   * - L2
     - Trim on the unsettled duty ran the branch near 51%, hiding low Von
       readings
     - major
     - Settled trim, 31 fF first stage, samp_n from a gate copy
     - branch: Von within 120 mV at every corner (records of attempts,
       section 8)
   * - L3
     - Early RF, before the clamp's reference settles, puts 3.78 V on the hv
       cascode
     - major
     - rf_in starts 2 us after vcas and vdd (datasheet)
     - Power-up runs outside the benches: 3.78 V with 1 ns ramps, 2.93 V
       with 2 us

7 Runs of the model and the logic
=================================

The self-checking bench, the reset test and the flow of cal_sar, and the
model's comparison with the transistors, found the cases below. None changes
the architecture, and none is fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - M1
     - At 35% duty with pol high the downward search keeps code 15 at its
       first decision, so the bank is never searched at 35%
     - major
     - None yet: pol's inversion was planned for a search that met the
       crossing from either side. The stretch row is met at code 15, where
       efficiency is highest at every corner
     - Code sweep at 35% duty at every corner: Von stays above the target at
       every code, least +130 to +361 mV (records of attempts, section 7.1);
       duty35 in the sign-off run keeps code 15 with at_limit high at every
       corner. Open (duty35-no-search in signoff/pending)
   * - M2
     - at_limit is a decode of the code gated by done, so a kept code 1 can
       pulse it in gates as the code leaves 0000
     - minor
     - A register for at_limit would remove it; not made
     - sar_bench on the RTL and a scratch zero-delay run of the flow's gate
       netlist, which is not in the repository: no pulse seen; no run with
       SDF timing. Open (at-limit-decode)
   * - M3
     - The flow's hold slack on cmp and valid rests on the comparator moving
       them no sooner than 0.3 ns after clk_cal's falling edge
     - minor
     - The SDC states the assumption
     - sar_flow: 0.274 ns of input hold slack at fast; the StrongARM's
       preset delay against that edge is not measured. Open (sar-input-hold)
   * - M4
     - The model's drain efficiency and Von slope against the transistors'
     - minor
     - Only output power has a row; the model's efficiency is not used to
       choose a code
     - Model bench at every corner: efficiency 5 to 7 points high; model code
       sweep at tt: crossing at code 6 against 4. Open (model-efficiency)
