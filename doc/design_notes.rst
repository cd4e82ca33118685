..
   ----------------------------------------------------------------------------
   design_notes.rst  Design failures met on the way, with cause and fix
   ----------------------------------------------------------------------------

============
Design notes
============

Each note is a failure that a simulation showed, its cause and the fix. Figures
are from the schematic unless a note says otherwise, and each names the bench
that showed it.

1 Driver
========

1.1 Stretch stage never released
--------------------------------
In the first cut the internal signal ``a`` never went low, so the duty ramp never
fired (driver_duty.sp, tt). A 0.3/0.5 um pull-down with a MIM load and a 0.5 um
pull-up on the low-threshold inverter were too weak. The MIM was removed, the
pull-down became 0.5/0.13 um and the pull-up 1.5 um, which gives about 200 ps of
stretch at tt.

1.2 Duty ramp not reset in time
-------------------------------
With ``a`` low for only about 120 ps, a 2 um reset PMOS could not recharge 64 fF,
so the next on-time started from a partly discharged ramp. The reset device is
now 6 um and the stretch shorter.

1.3 Gate edges too slow
-----------------------
The gate rose in 100 ps with a 220 um PMOS in the last stage and in 62 ps with
600 um. The last stage is now 800/350 um (p/n) with a fan-out of about five
per stage. The rise is 48 ps at tt and 62 ps at slow_cold, and the driver power
went from 11.2 to 13.0 mW at tt (driver_duty.sp).

1.4 35% duty out of reach
-------------------------
With a narrow starving device the duty bottomed out at 37.6% with vb at vdd.
The starving NMOS is now 5 um wide, which reaches 31.4% at vb = 1.08 V at tt,
at the cost of a steeper vb curve (about 1.1% per 10 mV near 50%).

1.5 Strobe late at low duty
---------------------------
A strobe ramp started from ``a`` carried a large fixed delay and fell late in
the on-time at 35% duty. Its start and reset moved to the first taper output
with a high-threshold detector. This mends tt only; the slow corners are open
(section 5).

1.6 Bench read the wrong cycle at ss
------------------------------------
At ss and 85 C the rf_in-to-gate delay is longer than at tt (330 ps there), and
the strobe and samp_n measures picked up the previous cycle's edges, giving a
false margin of -560 ps. The measures now start from the gate's turn-on edge.

1.7 Runt strobe in the branch
-----------------------------
In the first whole-branch run at tt the strobe peaked at 0.80 V with the
comparator's clock gates as its load, the enable retiming never clocked, and the
search kept every bit: code 15 with Von at +1.27 V. The strobe's delay inverters
are now 0.22 um long, its NAND 2 um wide and its output inverter 10/5 um, and
the strobe reaches the rail; the next branch run ended at code 0 as Von above
the target at every code requires.

2 Switch, cascode and bank
==========================

2.1 Wide single MOS instances
-----------------------------
A 4800 um cascode written as one instance (w=4800u ng=960) let its source follow
the drain to 1.9 V with the gate at 1.5 V and gave an off-state Q of 2 at sw.
The same width as 100 um instances multiplied with m behaves normally, so every
device of pa_core is 100 um or narrower, multiplied with m. The cause inside the
model was not found.

2.2 Bias resistor across the bank capacitor
-------------------------------------------
With the top node's rhigh tied to sw, it shunted the MIM while the unit was on
and the on-state Q fell to 14 at slow_hot (qsweep.sp). The resistor now goes to
the unit's own bias net, and the Q with most units on is 36 to 40 at tt.

2.3 Off-state Q against the bias time constant
----------------------------------------------
The bias resistor caps the off-state Q near w tau / (ratio - 1), and it was 13.4
at fast_hot. An 80 um-per-unit gate buffer makes the off gate a real AC ground,
and the top rhigh is 28 kohm per unit. The Q is now 16.4 at fast_hot, with a
bias time constant of 10.0 ns at tt.

2.4 Bank gate never fell
------------------------
The gate buffer was fed from the bias net, and the bias resistors to the on
unit's grounded nodes held that net at 0.48 V. The predriver and the bias driver
are now separate.

2.5 Slow level shifter
----------------------
A 0.5 um latch PMOS took 55 ns to turn the MSB off. A 1/4 um latch and a
24/12 um predriver bring the bank gate down 4.7 ns after the code bit.

2.6 Slow mid node
-----------------
The stack's mid node took 17 ns to reach its bias. A 10 kohm-per-unit mid rhigh
gives 8 ns.

2.7 No ZVS crossing (open)
--------------------------
With an ideal switch and a linear Csw the board crosses Von = 0 near 3.55 pF,
as the plan expects. With transistors, Von is +0.44 V at code 0 and rises to
+1.34 V at code 15 at tt (core_sweep.sp), with no crossing at 49.5, 50.0 or
50.5% duty and none at slow_hot or fast_cold. The waveform at code 0 shows SW
falling to 0.57 V and then stalling at 0.45 V for 30 ps before the gate edge.
Below about vcas - Vth the hard-biased cascode conducts again, and the tank must
remove the inner node's charge and the re-forming channel charge before SW can
fall further. For a given Ron that channel charge is fixed by the hv device's
0.45 um length. Five attempts are recorded (records of attempts, section 1);
none reaches the row, and the design is unchanged.

3 Sensor and comparator
=======================

3.1 Comparator clocked straight from the strobe never resolved
--------------------------------------------------------------
The clock chain added about 130 ps and slow edges, and a latch at mid-supply
needs about 175 ps for 1 mV. The comparator clock is now one AOI21 gate held
open about 90 ps past the strobe by a gated copy, feeding a double-tail
comparator.

3.2 Weak input pair
-------------------
At W 8 um and L 0.75 um the pair gave about 65 uA and the integrating nodes
charged too slowly. The pair is now L 0.18 um and 33.6 um per side in four
instances, at the same area.

3.3 Hysteresis from the SR latch
--------------------------------
The latch loaded the two comparator outputs unequally with its own state, a
state-dependent offset of more than 3 mV. Two equal inverters now sit between
the outputs and the latch.

3.4 Reference sampler on a stiff source
---------------------------------------
The tap keeps the sampler's injected charge while a stiff vref drained it, about
8 mV at the tap. The reference side now has the same rhigh and capacitor source
as the tap.

3.5 Divider ratio off while tracking
------------------------------------
The sampler and comparator gates load the tap only while tracking, so the ratio
is lower than the resistor ratio, -31 mV at sw (offset.sp, tt, no mismatch).
The bottom capacitor was trimmed from 13.0 to 12.55 um, which gives -9 mV.

3.6 Reset too weak
------------------
A 0.5 um reset device left one decision's state in place at the next strobe, so
the output never flipped. It is now 1 um.

3.7 Random offset beyond the row (open)
---------------------------------------
Across 20 samples at tt, 9 offsets lie inside 60 mV, 7 lie outside and 4
samples never flip inside the +-150 mV sweep (offset.sp through signoff). The
first stage gains only about 2 before the latch decides, so latch mismatch
reaches the input almost undivided. A static preamplifier ahead of the
double-tail stage was tried (records of attempts, section 2) without reaching
the row. At slow_hot the comparator does not decide at all, and strobe_phase.sp
makes 4 wrong decisions at ss.

4 Benches and logic
===================

4.1 Bridge unknown band doubled the clock
-----------------------------------------
With an adc_bridge band between 0.5 and 0.7 V, every clock edge passed through
X, which the Verilog counts as a second edge, so the search stepped every two
clocks instead of four. The bridges now switch at vdd/2 with no band.

4.2 Logic image not found
-------------------------
d_cosim resolves sim_args against ngspice's working folder, and the first branch
run looked for the image in the project's root and ran on without logic. The
bench now runs ngspice in its run folder, where the image is linked, and fails
on the message.

4.3 Skew and strobe margins read the wrong cycle
------------------------------------------------
When samp_n fell after the gate's crossing, the skew measure took the previous
cycle's edge and printed 706 ps instead of -8 ps. At 35% duty a strobe that
outlasted its on-time gave a margin of 702 ps against the next turn-off. Both
are signed now, against the nearest samp_n edge and the turn-off that ends the
strobe's own on-time, and each case has a test.

4.4 Branch bench too slow (open)
--------------------------------
With a 2 ps step bound and reltol 1e-4 the whole branch took more than 25
minutes of one core at tt and timed out. A 10 ps step bound, trtol 10, the
default reltol and a 20 ns window ending at 282 ns bring it to 13.8 minutes,
still over the 8-minute budget. Most of the rest is the 238 transistors
evaluated at every step.

5 Open at the slow corners
==========================

The driver bench (driver_duty.sp) at ss, 1.08 V, 85 C and -40 C gives a
hold-to-turn-on skew of 31 to 35 ps against the 10 ps budget, because the
single NOR that makes samp_n does not track the three-stage taper. Feeding it
from the second taper stage made samp_n late by 16 to 33 ps at tt. At 35% duty
the strobe rises at about 55% of the on-time at ss and falls only 0.4 ps before
turn-off at 85 C. Both are work for the corner stage.

In the first sign-off run the vb trim at slow_hot and slow_cold stopped at its
first point: with vb at 0 V the stretch stage never released at ss, and the gate
stayed high for the whole run, so the switch was held on. The duty measure now
reads a level that never crosses as 0% or 100%, so the trim goes on, but the
hazard stays open: a vb pin at 0 V at the slow corners holds the switch on.
