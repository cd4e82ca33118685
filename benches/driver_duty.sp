* ------------------------------------------------------------------------------
* driver_duty.sp  pa_driver duty trim, edges, strobe and static rf
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/netlist/pa_driver.spice
.param vdd=1.2 vbias=0.6

* ---------------------------------------------------------------- sources
* rf_in runs six cycles, stays high to 6.5 ns, runs four more and stays low.
Vsup  vdd_src 0 {vdd}
Rsup  vdd_src vdd 0.1
Vvb   vb_src  0 {vbias}
Rvb   vb_src  vb 1k
Rrf   rf_src  rf_in 50
Vrf   rf_src  0 pwl(
+ 0.00p 0  200.00p 0  250.00p {vdd}  557.14p {vdd}  607.14p 0  914.29p 0  964.29p {vdd}
+ 1271.43p {vdd}  1321.43p 0  1628.57p 0  1678.57p {vdd}  1985.71p {vdd}  2035.71p 0
+ 2342.86p 0  2392.86p {vdd}  2700.00p {vdd}  2750.00p 0  3057.14p 0  3107.14p {vdd}
+ 3414.29p {vdd}  3464.29p 0  3771.43p 0  3821.43p {vdd}  6500.00p {vdd}  6550.00p 0
+ 7000.00p 0  7050.00p {vdd}  7357.14p {vdd}  7407.14p 0  7714.29p 0  7764.29p {vdd}
+ 8071.43p {vdd}  8121.43p 0  8428.57p 0  8478.57p {vdd}  8785.71p {vdd}  8835.71p 0
+ 9142.86p 0  9192.86p {vdd}  9500.00p {vdd}  9550.00p 0  12000.00p 0)

* ---------------------------------------------------------------- driver and loads
xdrv  rf_in vb gate samp_n strobe vdd 0 pa_driver

* switch gate, 2000 um with its drain at 0.5 V, and 50 fF of wire
xsw   sw_drain gate 0 0 sg13_lv_nmos w=2000u l=0.13u ng=200
Vswd  sw_drain 0 {0.5 + 0}
xwg   gate 0 cparasitic C=50f

* two sampler gates, their channels near the divider tap voltage
xsmp1 tap samp_n hold1 0 sg13_lv_nmos w=4u l=0.13u ng=1
xsmp2 tap samp_n hold2 0 sg13_lv_nmos w=4u l=0.13u ng=1
Vtap  tap 0 {0.25 + 0}
xch1  hold1 0 cap_cmim w=11.5u l=11.5u m=1
xch2  hold2 0 cap_cmim w=11.5u l=11.5u m=1
xws   samp_n 0 cparasitic C=10f

* comparator and flip-flop clock inputs
xwst  strobe 0 cparasitic C=20f

.control
set num_threads=1
option method=gear reltol=1e-4
save gate samp_n strobe vsup#branch

* ---------------------------------------------------------------- constants
setplot const
let supply = @vsup[dc]
let vhalf  = 0.5*supply
let v10    = 0.1*supply
let v90    = 0.9*supply
let period = 714.2857e-12
let tcycle = 200e-12 + 2*period
let tend   = tcycle + period
let vb50   = 0
let vb35   = 0

* ---------------------------------------------------------------- vb trim
* Bisection on the duty over the third cycle. Duty falls as vb rises.
foreach target 50 35
  setplot const
  let lo   = 0
  let hi   = supply
  let step = 0
  while step < 12
    let vbtry = 0.5*(lo + hi)
    alterparam vbias = $&vbtry
    reset
    tran 2p 3.2n
    let above = v(gate) gt const.vhalf
    meas tran trim_int integ above from=$&const.tcycle to=$&const.tend
    let trim_duty = 100*trim_int/const.period
    set dutynow = "$&trim_duty"
    destroy all
    setplot const
    if $dutynow > $target
      let lo = vbtry
    else
      let hi = vbtry
    end
    let step = step + 1
  end
  if $target = 50
    let vb50 = 0.5*(lo + hi)
  else
    let vb35 = 0.5*(lo + hi)
  end
end

* ---------------------------------------------------------------- 35% duty
alterparam vbias = $&const.vb35
reset
tran 2p 3.2n
meas tran d35_on  when v(gate)=$&const.vhalf rise=1 td=$&const.tcycle
meas tran d35_off when v(gate)=$&const.vhalf fall=1 td=$&d35_on
meas tran d35_sr  when v(strobe)=$&const.vhalf rise=1 td=$&d35_on
meas tran d35_sf  when v(strobe)=$&const.vhalf fall=1 td=$&d35_sr
let duty35   = 100*(d35_off - d35_on)/const.period
let son35    = 1e12*(d35_sr - d35_on)
let soff35   = 1e12*(d35_off - d35_sf)
let swidth35 = 1e12*(d35_sf - d35_sr)
set duty35 = "$&duty35"
set son35 = "$&son35"
set soff35 = "$&soff35"
set swidth35 = "$&swidth35"
destroy all

* ---------------------------------------------------------------- 50% duty and static rf
alterparam vbias = $&const.vb50
reset
tran 2p 12n
setplot const
let t4      = 200e-12 + 4*period
let t5      = 200e-12 + 5*period
let tlast   = 7e-9 + 3*period
let tpower  = tcycle + 2*period
setplot tran1
meas tran d50_on  when v(gate)=$&const.vhalf rise=1 td=$&const.tcycle
meas tran d50_off when v(gate)=$&const.vhalf fall=1 td=$&d50_on
meas tran g10     when v(gate)=$&const.v10 rise=1 td=$&const.tcycle
meas tran g90     when v(gate)=$&const.v90 rise=1 td=$&const.tcycle
meas tran f90     when v(gate)=$&const.v90 fall=1 td=$&d50_on
meas tran f10     when v(gate)=$&const.v10 fall=1 td=$&d50_on
let hold_from = d50_on - 200e-12
meas tran hold    when v(samp_n)=$&const.vhalf fall=1 td=$&hold_from
meas tran track   when v(samp_n)=$&const.vhalf rise=1 td=$&hold
meas tran d50_sr  when v(strobe)=$&const.vhalf rise=1 td=$&d50_on
meas tran d50_sf  when v(strobe)=$&const.vhalf fall=1 td=$&d50_sr
meas tran isup    avg vsup#branch from=$&const.tcycle to=$&const.tpower

meas tran on4     when v(gate)=$&const.vhalf rise=1 td=$&const.t4
meas tran off4    when v(gate)=$&const.vhalf fall=1 td=$&on4
meas tran on5     when v(gate)=$&const.vhalf rise=1 td=$&const.t5
meas tran off5    when v(gate)=$&const.vhalf fall=1 td=$&on5
let quiet_high = off5 + 150e-12
meas tran peak_high max v(gate) from=$&quiet_high to=6.95e-9
meas tran onl     when v(gate)=$&const.vhalf rise=1 td=$&const.tlast
meas tran offl    when v(gate)=$&const.vhalf fall=1 td=$&onl
let quiet_low = offl + 150e-12
meas tran peak_low max v(gate) from=$&quiet_low to=12e-9

* ---------------------------------------------------------------- figures
let duty     = 100*(d50_off - d50_on)/const.period
let rise     = 1e12*(g90 - g10)
let fall     = 1e12*(f10 - f90)
let skew     = 1e12*(d50_on - hold)
let track_after_off = 1e12*(track - d50_off)
let son      = 1e12*(d50_sr - d50_on)
let soff     = 1e12*(d50_off - d50_sf)
let swidth   = 1e12*(d50_sf - d50_sr)
let pdrv     = -1e3*isup*const.supply
let normal   = 1e12*(off4 - on4)
let last     = 1e12*(off5 - on5)
let lastlow  = 1e12*(offl - onl)
let excess   = last - normal
let peakhigh = 1e3*peak_high
let peaklow  = 1e3*peak_low
echo "vb50_v = $&const.vb50"
echo "vb35_v = $&const.vb35"
echo "duty_pct = $&duty"
echo "duty35_pct = $duty35"
echo "gate_rise_ps = $&rise"
echo "gate_fall_ps = $&fall"
echo "skew_ps = $&skew"
echo "track_after_off_ps = $&track_after_off"
echo "strobe_on_margin_ps = $&son"
echo "strobe_off_margin_ps = $&soff"
echo "strobe_width_ps = $&swidth"
echo "strobe_on_margin35_ps = $son35"
echo "strobe_off_margin35_ps = $soff35"
echo "strobe_width35_ps = $swidth35"
echo "pdrv_mw = $&pdrv"
echo "ontime_ps = $&normal"
echo "last_ontime_high_ps = $&last"
echo "last_ontime_low_ps = $&lastlow"
echo "last_ontime_excess_ps = $&excess"
echo "gate_peak_static_high_mv = $&peakhigh"
echo "gate_peak_static_low_mv = $&peaklow"
.endc
.end
