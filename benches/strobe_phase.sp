strobe_phase: zvs_sensor and strongarm with enable moved across one RF period
* ------------------------------------------------------------------
* strobe_phase.sp
* Enable phase, short windows and the preset to pol
* ------------------------------------------------------------------

.param per     = {1/1.4e9}
.param ton     = 357p
.param t_on    = 250p
.param vtarget = 75m
.param ratio   = 0.25
.param vheld   = 10m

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
* The switch node stays flat at the target plus or minus 4*vheld, so the
* held input is known; its sign alternates from window to window.
Vlevel   sw_src   0        PWL(
+ 0.0p {vtarget + 4*vheld} 11817.9p {vtarget + 4*vheld} 11867.9p {vtarget - 4*vheld} 23335.7p {vtarget - 4*vheld} 23385.7p {vtarget + 4*vheld} 34853.6p {vtarget + 4*vheld}
+ 34903.6p {vtarget - 4*vheld} 46371.4p {vtarget - 4*vheld} 46421.4p {vtarget + 4*vheld} 57889.3p {vtarget + 4*vheld} 57939.3p {vtarget - 4*vheld} 69407.1p {vtarget - 4*vheld}
+ 69457.1p {vtarget + 4*vheld} 80925.0p {vtarget + 4*vheld} 80975.0p {vtarget - 4*vheld} 91728.6p {vtarget - 4*vheld} 91778.6p {vtarget + 4*vheld} 103157.1p {vtarget + 4*vheld}
+ 103207.1p {vtarget + 4*vheld} 114585.7p {vtarget + 4*vheld} 114635.7p {vtarget + 4*vheld} 126014.3p {vtarget + 4*vheld} 126064.3p {vtarget + 4*vheld})
Rsw      sw_src   sw       4

* ------------------------------------------------------------------
* Driver and cal_sar timing
* ------------------------------------------------------------------
* Enable rises one eighth of a period later in each of the first eight
* windows. Then two windows keep only three strobes and two keep none,
* with pol set against the held input so that a stray decision shows.
Vsamp    samp_src   0 PULSE({vdd} 0 {t_on-25p} 50p 50p {ton-50p} {per})
Rsamp    samp_src   samp_n 50
Vpulse   pulse      0 PULSE(0 {vdd} {t_on+60p} 50p 50p 50p {per})
Vgate    gate       0 PWL(
+ 0.0p 1 99435.7p 1 99485.7p 0 103257.1p 0 103307.1p 1 110864.3p 1
+ 110914.3p 0 114685.7p 0 114735.7p 1 120150.0p 1 120200.0p 0 126114.3p 0
+ 126164.3p 1 131578.6p 1 131628.6p 0 137542.9p 0 137592.9p 1)
Bstrobe  strobe_src 0 V = v(pulse)*v(gate)
Rstrobe  strobe_src strobe 50
Venable  enable_src 0 PWL(
+ 0.0p 0 5714.3p 0 5764.3p {vdd} 11428.6p {vdd}
+ 11478.6p 0 17232.1p 0 17282.1p {vdd} 22946.4p {vdd}
+ 22996.4p 0 28750.0p 0 28800.0p {vdd} 34464.3p {vdd}
+ 34514.3p 0 40267.9p 0 40317.9p {vdd} 45982.1p {vdd}
+ 46032.1p 0 51785.7p 0 51835.7p {vdd} 57500.0p {vdd}
+ 57550.0p 0 63303.6p 0 63353.6p {vdd} 69017.9p {vdd}
+ 69067.9p 0 74821.4p 0 74871.4p {vdd} 80535.7p {vdd}
+ 80585.7p 0 86339.3p 0 86389.3p {vdd} 92053.6p {vdd}
+ 92103.6p 0 97142.9p 0 97192.9p {vdd} 102857.1p {vdd}
+ 102907.1p 0 108571.4p 0 108621.4p {vdd} 114285.7p {vdd}
+ 114335.7p 0 120000.0p 0 120050.0p {vdd} 125714.3p {vdd}
+ 125764.3p 0 131428.6p 0 131478.6p {vdd} 137142.9p {vdd}
+ 137192.9p 0)
Renable  enable_src enable 50
Vpol     pol_src    0 PWL(
+ 0.0p 0 11817.9p {0*vdd} 11867.9p {1*vdd} 23335.7p {1*vdd} 23385.7p {0*vdd} 34853.6p {0*vdd}
+ 34903.6p {1*vdd} 46371.4p {1*vdd} 46421.4p {0*vdd} 57889.3p {0*vdd} 57939.3p {1*vdd} 69407.1p {1*vdd}
+ 69457.1p {0*vdd} 80925.0p {0*vdd} 80975.0p {1*vdd} 91728.6p {1*vdd} 91778.6p {1*vdd} 103157.1p {1*vdd}
+ 103207.1p {0*vdd} 114585.7p {0*vdd} 114635.7p {1*vdd} 126014.3p {1*vdd} 126064.3p {0*vdd})
Rpol     pol_src    pol 50

* ------------------------------------------------------------------
* Sensor and comparator
* ------------------------------------------------------------------
Xsensor  sw vref samp_n hold hold_sw hold_ref vdd vss zvs_sensor
Xcompare hold_sw hold_ref strobe enable pol out valid hold vdd vss strongarm
Cout     out   0 5f
Cvalid   valid 0 5f

.option method=gear
.csparam supply={vdd}
.control
set num_threads=1
save v(out) v(valid)
tran 50p 137742.9p

* read every window just before enable falls
let half = supply/2
let wrong_decisions = 0
let windows_without_valid = 0
let idle_failures = 0
let out_now = -1
let valid_now = -1
meas tran out_now FIND v(out) AT=11408.6p
meas tran valid_now FIND v(valid) AT=11408.6p
if (out_now lt -0.5) | (valid_now lt -0.5)
  echo "strobe_phase: no reading in window 0"
  quit 1
end
if (out_now gt half) ne 1
  let wrong_decisions = wrong_decisions + 1
end
if valid_now lt half
  let windows_without_valid = windows_without_valid + 1
end
let out_now = -1
let valid_now = -1
meas tran out_now FIND v(out) AT=22926.4p
meas tran valid_now FIND v(valid) AT=22926.4p
if (out_now lt -0.5) | (valid_now lt -0.5)
  echo "strobe_phase: no reading in window 1"
  quit 1
end
if (out_now gt half) ne 0
  let wrong_decisions = wrong_decisions + 1
end
if valid_now lt half
  let windows_without_valid = windows_without_valid + 1
end
let out_now = -1
let valid_now = -1
meas tran out_now FIND v(out) AT=34444.3p
meas tran valid_now FIND v(valid) AT=34444.3p
if (out_now lt -0.5) | (valid_now lt -0.5)
  echo "strobe_phase: no reading in window 2"
  quit 1
end
if (out_now gt half) ne 1
  let wrong_decisions = wrong_decisions + 1
end
if valid_now lt half
  let windows_without_valid = windows_without_valid + 1
end
let out_now = -1
let valid_now = -1
meas tran out_now FIND v(out) AT=45962.1p
meas tran valid_now FIND v(valid) AT=45962.1p
if (out_now lt -0.5) | (valid_now lt -0.5)
  echo "strobe_phase: no reading in window 3"
  quit 1
end
if (out_now gt half) ne 0
  let wrong_decisions = wrong_decisions + 1
end
if valid_now lt half
  let windows_without_valid = windows_without_valid + 1
end
let out_now = -1
let valid_now = -1
meas tran out_now FIND v(out) AT=57480.0p
meas tran valid_now FIND v(valid) AT=57480.0p
if (out_now lt -0.5) | (valid_now lt -0.5)
  echo "strobe_phase: no reading in window 4"
  quit 1
end
if (out_now gt half) ne 1
  let wrong_decisions = wrong_decisions + 1
end
if valid_now lt half
  let windows_without_valid = windows_without_valid + 1
end
let out_now = -1
let valid_now = -1
meas tran out_now FIND v(out) AT=68997.9p
meas tran valid_now FIND v(valid) AT=68997.9p
if (out_now lt -0.5) | (valid_now lt -0.5)
  echo "strobe_phase: no reading in window 5"
  quit 1
end
if (out_now gt half) ne 0
  let wrong_decisions = wrong_decisions + 1
end
if valid_now lt half
  let windows_without_valid = windows_without_valid + 1
end
let out_now = -1
let valid_now = -1
meas tran out_now FIND v(out) AT=80515.7p
meas tran valid_now FIND v(valid) AT=80515.7p
if (out_now lt -0.5) | (valid_now lt -0.5)
  echo "strobe_phase: no reading in window 6"
  quit 1
end
if (out_now gt half) ne 1
  let wrong_decisions = wrong_decisions + 1
end
if valid_now lt half
  let windows_without_valid = windows_without_valid + 1
end
let out_now = -1
let valid_now = -1
meas tran out_now FIND v(out) AT=92033.6p
meas tran valid_now FIND v(valid) AT=92033.6p
if (out_now lt -0.5) | (valid_now lt -0.5)
  echo "strobe_phase: no reading in window 7"
  quit 1
end
if (out_now gt half) ne 0
  let wrong_decisions = wrong_decisions + 1
end
if valid_now lt half
  let windows_without_valid = windows_without_valid + 1
end
let out_now = -1
let valid_now = -1
meas tran out_now FIND v(out) AT=102837.1p
meas tran valid_now FIND v(valid) AT=102837.1p
if (out_now lt -0.5) | (valid_now lt -0.5)
  echo "strobe_phase: no reading in window 8"
  quit 1
end
if ((out_now gt half) ne 1) | (valid_now gt half)
  let idle_failures = idle_failures + 1
end
let out_now = -1
let valid_now = -1
meas tran out_now FIND v(out) AT=114265.7p
meas tran valid_now FIND v(valid) AT=114265.7p
if (out_now lt -0.5) | (valid_now lt -0.5)
  echo "strobe_phase: no reading in window 9"
  quit 1
end
if ((out_now gt half) ne 0) | (valid_now gt half)
  let idle_failures = idle_failures + 1
end
let out_now = -1
let valid_now = -1
meas tran out_now FIND v(out) AT=125694.3p
meas tran valid_now FIND v(valid) AT=125694.3p
if (out_now lt -0.5) | (valid_now lt -0.5)
  echo "strobe_phase: no reading in window 10"
  quit 1
end
if ((out_now gt half) ne 1) | (valid_now gt half)
  let idle_failures = idle_failures + 1
end
let out_now = -1
let valid_now = -1
meas tran out_now FIND v(out) AT=137122.9p
meas tran valid_now FIND v(valid) AT=137122.9p
if (out_now lt -0.5) | (valid_now lt -0.5)
  echo "strobe_phase: no reading in window 11"
  quit 1
end
if ((out_now gt half) ne 0) | (valid_now gt half)
  let idle_failures = idle_failures + 1
end

print wrong_decisions
print windows_without_valid
print idle_failures
.endc
.end
