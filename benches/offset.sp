offset: zvs_sensor and strongarm against a searched switch-node level
* ------------------------------------------------------------------
* offset.sp  Sensor and comparator offset referred to sw
* ------------------------------------------------------------------

.param per     = {1/1.4e9}
.param cal     = {1/87.5e6}
.param ton     = 357p
.param t_on    = 250p
.param swing   = 3.3
.param t_rise  = {t_on + ton + 10p}
.param t_half  = 270p
.param vtarget = 75m
.param ratio   = 0.25
.param centre  = 75m
.param range   = 512m
.param count   = 8
.param t_first = {cal/2 + 2*cal}

* ------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------
Vsupply  vdd_src  0        {vdd}
Rsupply  vdd_src  vdd      0.5
Vground  vss      0        0
Vref     vref_src 0        {vtarget*ratio + 0}
Rref     vref_src vref     50

* ------------------------------------------------------------------
* Switch node
* ------------------------------------------------------------------
* One successive-approximation step per window: out high moves the level
* down by range/2, range/4 and so on. Each step is a 3 ns ramp that
* starts 300 ps after enable falls and ends 2.4 ns before the next window;
* a shorter ramp integrated with 50 ps steps came out 3 to 6% off.
Bstep    0        offset   I = {1p/3n} * range * pow(2, -1 - floor((time - t_first - cal/2)/cal))
+                          * (v(out) > 0.5*v(vdd) ? -1 : 1)
+                          * ((time - t_first - cal/2 - 300p) - cal*floor((time - t_first - cal/2 - 300p)/cal) < 3n)
+                          * (time > t_first + cal/2 + 300p)
Coffset  offset   0        1p
Roffset  offset   0        1T

* A 3.3 V half-sine fills the off-time from 10 ps after turn-off and ends
* 77 ps before the next turn-on, where sw sits flat at the searched level.
* The tap then carries the full class E swing and a mean near vpa.
* Until the first half-sine sw sits at the waveform's mean, and the first
* window opens two windows later, so the tap has settled through rhigh
* (about 2 ns). An unsettled first window decides wrongly whenever the
* loaded ratio is off 1/4, and the search can never leave that half.
Bsw      sw_src   0        V = centre + v(offset) + swing
+                          * ((time - t_rise) - per*floor((time - t_rise)/per) < t_half)
+                          * (time > t_rise)
+                          * sin(3.14159265*((time - t_rise) - per*floor((time - t_rise)/per))/t_half)
+                          + (time <= t_rise) * swing * 2/3.14159265 * t_half/per
Rsw      sw_src   sw       4

* ------------------------------------------------------------------
* Driver and cal_sar timing
* ------------------------------------------------------------------
* samp_n falls at turn-on and rises at turn-off; the strobe is 100 ps
* wide, 85 ps into the on-time.
Vsamp    samp_src   0 PULSE({vdd} 0 {t_on-25p} 50p 50p {ton-50p} {per})
Rsamp    samp_src   samp_n 50
Vstrobe  strobe_src 0 PULSE(0 {vdd} {t_on+60p} 50p 50p 50p {per})
Rstrobe  strobe_src strobe 50
Venable  enable_src 0 PULSE(0 {vdd} {t_first} 50p 50p {cal/2-50p} {cal})
Renable  enable_src enable 50
Vpol     pol_src    0 {0*vdd}
Rpol     pol_src    pol 50

* ------------------------------------------------------------------
* Sensor and comparator
* ------------------------------------------------------------------
Xsensor  sw vref samp_n hold hold_sw hold_ref vdd vss zvs_sensor
Xcompare hold_sw hold_ref strobe enable pol out valid hold vdd vss strongarm
Cout     out   0 5f
Cvalid   valid 0 5f

.option method=gear
.csparam supply={vdd} cal={cal} t_first={t_first} count={count} centre={centre}
.csparam vtarget={vtarget} range={range}
.control
set num_threads=1
save v(out) v(valid) v(offset)
let t_end = t_first + (count - 1)*cal + cal/2 + 600p
tran 50p $&t_end

* one decision per window, read before enable falls
let half = supply/2
let highs = 0
let lows = 0
let k = 0
while k < count
  let t_read = t_first + k*cal + cal/2 - 20p
  let out_now = -1
  let valid_now = -1
  meas tran out_now FIND v(out) AT=$&t_read
  meas tran valid_now FIND v(valid) AT=$&t_read
  if (out_now lt -0.5) | (valid_now lt -0.5)
    echo "offset: no reading in window $&k"
    quit 1
  end
  if valid_now lt half
    echo "offset: no valid decision in window $&k"
    quit 1
  end
  meas tran level_now FIND v(offset) AT=$&t_read
  let level_mv = (centre + level_now)*1000
  if out_now gt half
    let highs = highs + 1
    echo "window $&k at $&level_mv mV: out high"
  else
    let lows = lows + 1
    echo "window $&k at $&level_mv mV: out low"
  end
  let k = k + 1
end
if (highs eq 0) | (lows eq 0)
  echo "offset: out never flipped inside the searched range"
  quit 1
end

* the next level to try lies within range/2^count of the trip point
meas tran final FIND v(offset) AT=$&t_end
let vos_mv = (centre + final - vtarget)*1000
let vos_abs_mv = abs(vos_mv)
print vos_mv
print vos_abs_mv
.endc
.end
