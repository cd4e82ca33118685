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

1.8 One-shot with no period reference
-------------------------------------
The second driver ended each on-time with a ramp precharged while rf_in was low
and discharged through a floor current. Its longest on-time followed the
corner, so it could not stay under 0.55 of the period at ss and still reach
50% at ff, and its duty collapsed (no pulse) above about 0.9 V of vb at tt. The
on-time is now the AND of rf_in's own high time, stretched slightly, and the
ramp, so no on-time outlasts rf_in's high time plus the stretch (50.7 to 54.0%
over the corners, driver_duty.sp). The vb trim sets the ramp to the target
on-time at each corner, so the last on-time when rf_in stops high equals the
trimmed one.

1.9 Charge-balance one-shot oscillated
--------------------------------------
A ramp charged while rf_in was low and discharged during the on-time carried
its charge from one cycle to the next. An on-time error came back with a gain
of -D/(1-D), so near 50% duty the on-times alternated between 318 and 422 ps.
The ramp is now cleared in every low half-period, so no cycle remembers the
previous one.

1.10 Level shifter latched the wrong way
----------------------------------------
A capacitively coupled level shifter into an hv output stage on vcas sat with
cas_drive at 1.5 V at slow_cold, because 1.08 V of coupled swing did not turn its
pMOS off and a weak restoring inverter held the wrong state. cas_drive is now
an lv stage on vdd (section 2.9), which needs no level shifter.

1.11 Cascode gate rose before the switch conducted
--------------------------------------------------
With the driver in place of the bench drives, Von stayed between +150 and
+180 mV at codes 0 to 5 at tt, so the search found no crossing and ended at
code 2 with Von at +163 mV (branch, tt). The cas_drive pull-up was switched from
the same stage as the gate's, and the cascode gate started rising before the
gate crossed vdd/2. Its channel charge lifted SW from -0.08 V to +0.25 V at
turn-on. The nMOS that turns the pull-up on sets how late the cascode gate
rises. At 16 um instead of 48 um, Von at codes 2, 4 and 6 at tt was -48, -85 and
+28 mV, but at slow_hot the cascode gate then rose so late that the output
power stayed at 10.4 to 10.5 dBm at every code (``make attempt
ATTEMPTS=cas-pullup-16u BENCH=code-sweep CORNER=slow_hot DUTIES=50``). At 24 um, Von at codes 4, 5 and 6 is -38, -28 and +42 mV at tt,
and slow_hot gives 11.1 to 11.2 dBm and 37.6 to 39.4% at codes 4 to 6. At 32 um
Von at codes 4 and 5 at tt stayed near +35 to +40 mV.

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

2.7 No ZVS crossing with a static cascode gate
----------------------------------------------
With the cascode gate held at vcas, Von was +0.44 V at code 0 and rose to
+1.34 V at code 15 at tt, with no crossing at 49.5, 50.0 or 50.5% duty and
none at slow_hot or fast_cold (core_sweep.sp of the first cut, in the
repository's history before the core was split). SW fell to 0.57 V and then
stalled at 0.45 V for 30 ps before the gate edge. Below about vcas - Vth the
cascode conducts again, and the tank must remove the inner node's charge and
the re-forming channel charge before SW can fall further. Five attempts with a
static or passively fed gate failed (records of attempts, section 1).

The cascode gate is now driven: a 29.7 pF cap_cmim couples the cas_drive pulse
onto the gate node, a clamp fixes its low level and a bleed resistor keeps the
clamp conducting. The low level holds the inner node below the level where
the channel re-forms, and the high level lowers the cascode's resistance while
the switch conducts. Von now crosses the target once inside the bank at every
corner (``make core CORNER=<corner> AT=code=0,...,15``, bench drives).

2.8 No hv follower for the clamp
--------------------------------
An sg13_hv_nmos follower from vcas needs about 0.76 V of Vgs with body effect at
1 uA, so with its gate at vcas it cannot hold the gate's low level above about
0.75 V. The clamp is an lv follower whose gate sits on a filtered divider of
vcas. Its gate is then 1.42 to 1.45 V against a grounded bulk, above the
1.32 V lv rating. This hazard stays open.

2.9 Gate drive from vcas too costly
-----------------------------------
The cascode gate node draws about 10 pC a cycle from cas_drive, which is 21 mW
at a 1.5 V swing and 1.4 GHz, and with the PA and the driver it broke the 70 mW
supply row. The vcas pin also dropped to about 0.83 V through its 50 ohm source.
An hv pMOS pull-up gives only 29 uA/um with 1.5 V of gate drive, so an edge
inside the on-time needed about 2 mm of it, whose gate charge would double the stage's
power again. cas_drive is now an lv stage in pa_driver that swings from 0 to
vdd. At tt this costs 1.1 points of drain efficiency and 0.12 dB of output
power against a 1.5 V swing (core.sp, code 2 to 8, bench drives), and the
smaller swing lowers the Von step per code. The vcas pin then carries only the
clamp and the bank drivers: the branch bench keeps its 50 ohm source, with
about 10 mV of ripple, and the core decks use 0.5 ohm.

2.10 Cascode over 3.3 V one code below the result
-------------------------------------------------
With the clamp's reference at 0.89 vcas the gate's low level was 0.75 V, and at
fast_cold the cascode saw 3.24 V at the calibrated code 6 and 3.35 V at code 5
in steady state (core.sp, last four cycles). The search holds the code below
its result for one clock, so code 5 breaks the 3.3 V row. The reference is now
0.96 vcas, which lifts the low level to about 0.9 V and the inner node with it.
Code 5 then gives 3.24 V and code 6 3.14 V, Von at the crossing rises by about
70 mV, and the switch sees 0.73 V.

2.11 Bank re-centred on the driven gate
---------------------------------------
The driven gate puts the Von crossing near a small-signal q of 1.24 to 1.34 at
every corner, for any feed coil from 2.2 to 2.8 nH and any excess reactance
from 20 to 40 ohm, while q must be at least 1.30 at code 0 and at most 1.05 at
code 15. With a 2.4 nH feed coil and 20 ohm of excess reactance, 12.8 um units
(245 fF) and an on/off ratio of 3.8 give q from 1.516 at code 0 to 1.032 at
code 15 (qsweep.sp, tt), and the crossings fall at codes 4 to 6 over the
corners. The on/off ratio trades against the step: a higher ratio centres the
crossing but coarsens the Von step near it.

2.12 Bank switching lifted SW during the search
-----------------------------------------------
In the first whole-branch run with the search, the cascode saw 3.79 V at code 7
and 3.83 V at code 3 at tt, while those codes settle to 2.75 and 3.19 V. The bank
gates fell in about 1.5 ns but rose in about 5 ns, so at a step from 8 to 7 the
eight units of bit 3 were off before the seven new units were on, the tank
briefly had close to the code-0 capacitance, and SW reached 4.14 V (code_step.sp
of the first bank driver, tt, each cycle's peak). The bank driver now switches
units on before it switches others off: the level shifter is 16 um nMOS against
a 2 um latch pMOS, the gate buffer's pMOS is 120 um per unit, and the
predriver's pull-up is a weak 3 um per unit. Units now turn on about 2 ns and
off about 6 ns after the code bit, the cascode peak over a step from 8 to 7 and
the steps after it stays within 0.05 V of the settled level (2.93 V at tt,
3.29 V at fast_cold), and Von settles within 10 mV in 6.1 to 8.2 ns of a step
near the crossing (code_step.sp, tt, slow_cold and fast_cold).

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

3.8 StrongARM too slow inside one on-time
-----------------------------------------
A PMOS-input StrongARM stacks its latch under the tail and the pair, and in
this kit Vtn plus the magnitude of Vtp is about 1.1 V at tt and more than the
1.08 V supply at ss and -40 C. Its outputs settled near 0.55 V with both latch devices barely on,
regeneration took 200 to 260 ps at tt, and at slow_cold it did not decide at
all inside the 280 ps between the strobe and turn-off. Double-tail variants
stalled in the same mid-rail region or decided with the wrong sign at some
corners. The sample is now frozen for the rest of the decision window (3.9),
which gives the StrongARM 2 to 3 ns.

3.9 Frozen sample broke the divider
-----------------------------------
The first held-sample sensor put a freeze switch in series with each sampler.
While frozen, and whenever the tap rose past the point where the NMOS switch
turns off, the hold capacitor left the divider, and the rhigh path then moved
the tap's DC level with a time constant near 15 ns. At tt the tap sat near
-40 mV at turn-on instead of +50 mV, and 19 of 20 samples missed 60 mV. The
sensor now has two stages: the first samples the tap in every off-time whether
or not the sample is frozen, and a transfer switch, closed early in each
on-time until hold rises, copies it onto the capacitor that the comparator
reads.

3.10 Sensor read Von high in the branch
---------------------------------------
In the branch at tt the search ran down to code 1 although Von was +66 mV at
code 6 when it was decided (records of attempts, section 3). SW falls at about
8 V/ns through the gate's crossing, and samp_n, from a weak inverter on the
first taper stage, fell in about 100 ps, so the samplers kept following the
tap for about 50 ps and the 197 fF first stage lagged the tap by a further
25 ps. samp_n now comes from an n-heavy inverter on the gate node with a sharp
fall, and the reading is within about 10 mV at tt. At the slow corners the
same inverter was 20 ps slower relative to the gate, and the reading was low
by 130 mV or more (section 3.12 replaces this samp_n).

3.11 Offset bench decided before the tap settled
------------------------------------------------
The offset deck's first window came 5.7 ns after sw started to swing, while the
tap then settled through rhigh in about 16 ns, and a successive search never leaves
the half that a wrong first decision picks. Its search steps were 200 ps
current pulses integrated with 50 ps time steps and came out 3 to 6% off. sw
now sits at the waveform's mean before the first half-sine, the first window
opens two windows later, and each step is a 3 ns ramp.

3.12 Sensor read Von low once the duty had settled
--------------------------------------------------
With vb trimmed on the settled duty (section 4.8) the search kept code 6 with
Von at +133 mV at tt and +168 mV at typical_hot (branch). At a fixed code the
held reading fell by about 300 mV at SW over 60 ns while Von stayed near
+160 mV (scratch runs of pa_analog at code 6, tt). The 197 fF first stage
could not follow the tap through its swing, because the sampler is weak near
mid-rail and samp_n rose slowly at turn-off, and in every cycle it took charge
from the tap and gave it back at other levels. The rhigh path holds the tap's
mean at vpa/4 with a time constant near 16 ns, so the uneven load drew the
tap's turn-on level down by some 60 mV. samp_n also fell 30 ps after the
gate's crossing at tt and 46 to 49 ps at the slow corners, while SW still fell
at 10 V/ns.

C1 is now 31 fF, small beside the tap's 430 fF, and the divider's rhigh units
are a tenth of their value at the same area, so the tap's mean settles in
about 1.6 ns after a code step and its ratio spread is unchanged. With the
small C1 the 152 fF C2 followed a code step so slowly that the decision read
the code before and the search kept one to two codes low (scratch runs), so
C2 is now 51 fF. samp_n falls through an inverter whose 2 um pMOS barely
fights its pull-down, driven by gate_copy, an inverter on t2 whose rise
follows the switch gate's, and t1 raises it at turn-off, so samp_n now falls
3 to 17 ps after the gate's crossing over the corners (branch). CBOT is
trimmed on the offset bench at tt. The search then keeps a code with Von
between -49 and +36 mV at every corner and typical_hot, and the offset bench
stays within 45 mV in all 20 samples (records of attempts, section 8).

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
evaluated at every step. On the extracted core, whose leaves give one
transistor for each of their 283 fingers, the branch takes 12 to 20 minutes
of one core with five runs sharing the machine. In CI, with ten branch runs
and the offset samples sharing eight cores, the branch at fast_hot and
fast_cold passed its 25-minute limit and was stopped, so the branch benches
now have 50 minutes.

4.5 Decks ran every corner at the typical supplies
--------------------------------------------------
The first cut's decks defined ``.param vdd=1.2 vpa=1.0 vcas=1.5`` after the
corner's own values, and ngspice keeps the last definition, so qsweep,
offset, core_sweep and the other decks ran at the typical supplies at every
corner. No deck defines a supply now.

4.6 Logic reset missed at power-up
----------------------------------
cal_sar's reset acts on rst_n's falling edge, and rst_n started low, so the
code stayed at 0000 until the first clock edge at 3 ns, and the bank was still
switching from code 0 when rf_in started. The first turn-offs then put 3.71 V
on the cascode at tt. The bench now takes rst_n low at 0.2 ns, starts rf_in at
10 ns and releases reset at 30 ns.

4.7 vb trim stalled at the knee
-------------------------------
The duty rises with vb up to rf_in's own high time and then stays flat near
52%, so the regula falsi trim took more than ten runs to reach 50.0 +- 0.1%.
It now allows sixteen runs (twelve to fourteen are used). On the extracted
core the ceiling fell to 51.6% at tt and 50.5% at fast_hot (driver_duty), and
the trim at tt ended after sixteen runs at 49.86%. A bisection step is now
taken whenever two steps have not halved the bracket (test trim-knee), and the
trim allows twenty runs. On the extracted core it used 10 to 16 (branch).

4.8 vb trim read an unsettled duty
----------------------------------
The trim read the duty from 4 to 9 ns of a 9 ns run of the driver on the core,
while the duty kept moving by about one point with a time constant near
15 ns (49.38% over 5 to 10 ns and 49.99% over 70 to 75 ns at tt, code 6, vb
0.608 V, scratch run of pa_analog). The branch therefore ran near 51% in its
measuring window, where Von at code 6 is some 60 mV higher than at 50%, and
the search kept code 5. The bench now takes the short run's vb as a first
guess and trims vb on the duty over the last 8 ns of a 60 ns run of the analog
branch at code 6, within 0.1 point, which costs four to six such runs. The
branch prints the duty of its own measuring window.

5 Calibration search
====================

5.1 Binary search below its result
----------------------------------
A binary search tries codes down to three below its result, and at fast_cold
the cascode sees 3.49 V at code 3 and 3.36 V at code 4 in steady state, while a
result at code 6 would need the row held there (``make core CORNER=fast_cold
AT=code=3,4,5,6``). The search now steps down one code per clock from 1111 and
keeps the first code whose Von reads at or below the target. A decision is read
half a clock after its window closes, so the code under test is one below the
one being decided, and a kept code comes back up by one. A one-code step settles
within 10 mV in 6.1 to 8.2 ns near the crossings (code_step.sp, tt, slow_cold and
fast_cold), and the comparator freezes its sample about 8.6 ns after the code
changes. A search takes 16 clocks to reach code 0, about 230 ns after reset
release, and 173 ns at tt.

5.2 Target
----------
Near the crossings Von rises 90 to 170 mV a code (``make core``, every corner),
and it reaches the row at +120 mV. A target of +75 mV at SW (vref 18.75 mV)
keeps the Von at the code where a correct search stops between +35 and +73 mV
at every corner with bench drives, with room for about 45 mV of sensor error
either way.

6 Layout
========

Figures in this section are from the extracted leaves (``signoff extract
signoff/flume_tank_core.toml pa_stack q_bank`` and qsweep at tt).

6.1 Resistors not recognised in Magic's GDS
-------------------------------------------
Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so the
kit's deck and Magic's own GDS reader see neither resistor. layout/resistor_marks.py
draws both layers back over each generated resistor cell, as the kit's
technology file defines them (body and contact heads grown by 0.18 um).

6.2 Via cuts without endcaps
----------------------------
Magic fills a painted via area with cuts almost to its edge, so the metal above
and below had no endcap (M2 to M5 .c1, V2 to V4 .c1, TV1.d, 172 errors in the
first pa_stack). The metal is now painted over the whole rectangle and the via
area inset by 0.1 um (0.45 um for TopVia1).

6.3 Spacing to wide metal
-------------------------
A Metal1 pad joined to a tap ring made the ring wide, and the 0.22 um rule for
wide Metal1 then failed 0.185 um from the gate bus (M1.e). A 0.3 um slot between
the vss Metal5 bar and the decoupling plates failed M5.f the same way. The pad
now meets the ring only at its corners, and the bar runs up to the plates.

6.4 Untied substrate
--------------------
The hv generator draws no tap ring by default, so the bank switches' bulk came
out on an untied substrate net in LVS. Every device array now has its guard
ring on vss.

6.5 Gate shorted to a vss strip
-------------------------------
A generated device placed by its bounding box lands 0.46 um off the generator's
fixed box, so every strip of the first bank switch row was shifted and a gate
drop landed on a vss strip. Devices are placed against the fixed box.

6.6 Gate bars too close to the strips
-------------------------------------
With connected gates and gate vias the generator draws a Metal2 bar 0.15 um
from the strip ends (M2.b, 420 errors in q_bank). The bank switches use no gate
vias from the generator and have their own Via1 and Metal2 drop at one gate.

6.7 Switch-node capacitance over the plan's 0.1 pF
---------------------------------------------------
The first cut of both leaves added 377 fF at SW (csw_pf_code0 2.687 pF against
2.310 pF on the schematic without wire loads). Zeroing one extracted coupling
at a time showed that only SW's own couplings count, to inner (204 fF) and to
the cascode gate (71 fF), because the switch junctions hold inner near AC
ground. About 145 fF of the sw-to-inner coupling lies in the cascode's own
Metal1 finger strips. The cascode's contacts now cover 70% of each finger
(about 5% more on-resistance by hand, which the capacitance-only extraction
does not show), inner runs on Metal2 to Metal4 and sw on Metal5 and TopMetal1
only, and the bank's mid strips lost their Metal2. The two leaves then added
229 fF (csw_pf_code0 2.539 pF), and the wider straps of section 6.9 brought
it to 286 fF (2.596 pF). Most of it is in the device strips and the bank
plates, so the plan's 0.1 pF is missed. q at code 0 stays 1.440, and the bank
absorbs the difference one code lower (records of attempts, section 6.1).

6.8 Operating point lost on the extracted stack
-----------------------------------------------
At slow_cold the core bench's operating point on the extracted pa_stack
converged to vref at 1.7e13 V and vcas at 2.07 V, and the transient then
stopped at its first step. The schematic found the right point (vref 1.45 V).
Both configurations now run with rshunt 1e12, which puts 1 Tohm from every
node to ground and finds the right point.

6.9 Wire resistance of the drawn leaves
---------------------------------------
With wire resistance extracted (``parasitics = "rc"``), the core bench at tt
fell from 12.26 dBm and 45.9% to 11.67 dBm and 36.8%, and the bank's Q at
code 15 from 31.8 to 4.6 (qsweep). In the bank, each unit's top plate reached
its switch through single via cuts, a 0.3 um Metal3 riser and one 108 um
drain strip fed from one end, 54 to 61 ohm a unit, and SW left the array on a
2 um Metal5 strip (1.3 ohm). The top path now rises on via arrays and a 2 um
Metal4 and Metal5 riser, and SW leaves on TopMetal2 beside the Metal5. In the
stack, Magic treats a via area as one node, so parallel metals shared no
current until the via areas were cut into 4 um blocks; the vss rail and strap
gained TopMetal2, the casg array two TopMetal2 stripes and cas_drive three
Metal4 stripes. The sw, vss and inner paths fell from 186, 151 and 174 mohm
to 98, 106 and 121 mohm. The core bench at tt and code 6 now gives
12.08 dBm and 44.6% with only pa_stack extracted with wire resistance (a
scratch copy of the models configuration, not in the repository), and
11.94 dBm and 40.8% with both leaves (``make core CORNER=tt AT=code=6
CONFIG=signoff/flume_tank_core.toml``). Feeding the bank's drain strips along
their length raised its off-state capacitance by 222 fF for a Q of 12, so the
strips stay fed from one end.

7 Model and logic
=================

7.1 Model crossing with small-signal capacitance
------------------------------------------------
With Csw from the AC run at SW biased at vpa and nothing else, the model's
search at tt kept code 8 against the transistors' 4, and its output power read
0.35 to 0.77 dB high at 50% duty and up to 1.44 dB high at 35% (model code
sweep at tt). The stack's capacitance grows as SW nears 0 V, where the cascode
conducts again. An AC run at SW biased from 0 to 0.8 V at code 0 now gives an
added capacitance below a knee (5.85 pF up to 0.238 V at tt), which moved the
model's crossing to code 6. It still sits two codes high, because the model's
Von rises about 50 mV a code against the transistors' 140 mV.

7.2 Stack resistance after turn-on
----------------------------------
The 35% error came from the cascode gate, which rises about 40 ps after the
switch gate, so the stack stays at 2 to 65 ohm for the first 50 to 150 ps of
each on-time. The model bench replays the driver's own gate and cas_drive
waveforms onto two stacks with SW held at 0.1 and 0.2 V and takes the
resistance in eight 25 ps windows. The first window's mean conductance came
out zero or negative, because the rising cascode gate couples current into
SW, so each window is floored at 1/50 of the settled conductance (65 ohm at
tt). The 35% error fell to at most 0.46 dB over the code sweep.

7.3 Mode changes at whole steps
-------------------------------
Changing the switch mode (off, below the knee, reverse conduction) only at
whole time steps gave Von errors of up to 40 mV at 400 steps a period. A step
in which SW crosses a mode boundary is now a blend of the two modes' steps,
weighted by where SW crosses, and the results agree within 0.1 mV from 200 to
1600 steps.

7.4 Failures hidden by a string select
--------------------------------------
In the first cut of sar_bench every failure was reported as a pass: Icarus
returns an empty string from ``?:`` on strings, so the failure text was empty
and the case was not counted. An ``if`` replaced the select, and the bench now
fails 70 of 70 cases with cal_sar's decision polarity inverted.

7.5 Unknown outputs before the first clock edge
-----------------------------------------------
With rst_n declared low from time 0, Icarus never sees a falling edge, so the
asynchronous reset does not act and cal_sar's outputs stay unknown until the
first clock edges (5.7 ns, and 11.4 ns for decide), 572 unknown samples in
the reset test. Silicon is not affected. The reset test drives rst_n from x
to 0 at time 0, as a power-up does.
