driver_duty: pa_driver duty against vb, trim, timing, hold-off and supply power
* ------------------------------------------------------------------------------
* driver_duty.sp  pa_driver trim, timing, hold-off and supply power
* ------------------------------------------------------------------------------
.include ../netlist/pa_core.spice
.include ../netlist/board.spice

* ---------------------------------------------------------------- stimulus
.param code   = 6
.param bit3   = {floor(code/8)}
.param bit2   = {floor(code/4) - 2*floor(code/8)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit0   = {code - 2*floor(code/2)}

* ---------------------------------------------------------------- sources
* The driver has a supply source of its own, so that its power is measured
* without the bank driver's.
Vdrv   drv_src  0 {vdd}
Rdrv   drv_src  vdd_drv 0.1
Vdd    vdd_src  0 {vdd}
Rdd    vdd_src  vdd 0.1
Vcas   vcas_src 0 {vcas}
Rcas   vcas_src vcas 0.5
Vpa    vpa_src  0 {vpa}
Rpa    vpa_src  vpa 0.05
Vvb    vb_src   0 0
Rvb    vb_src   vb 1k
Rrf    rf_src   rf_in 50

* rf_in runs six cycles, stops high for 3 ns, runs three cycles and stops low.
Vrf    rf_src   0 pwl(0.00p 0 332.14p 0 382.14p {vdd} 689.29p {vdd} 739.29p 0 1046.43p 0 
+ 1096.43p {vdd} 1403.57p {vdd} 1453.57p 0 1760.71p 0 1810.71p {vdd} 2117.86p {vdd} 
+ 2167.86p 0 2475.00p 0 2525.00p {vdd} 2832.14p {vdd} 2882.14p 0 3189.29p 0 3239.29p {vdd} 
+ 3546.43p {vdd} 3596.43p 0 3903.57p 0 3953.57p {vdd} 4260.71p {vdd} 4310.71p 0 4617.86p 0 
+ 4667.86p {vdd} 7667.86p {vdd} 7717.86p 0 8050.00p 0 8100.00p {vdd} 8407.14p {vdd} 
+ 8457.14p 0 8764.29p 0 8814.29p {vdd} 9121.43p {vdd} 9171.43p 0 9478.57p 0 9528.57p {vdd} 
+ 9835.71p {vdd} 9885.71p 0)

Vc3    c3_src 0 {bit3*vdd}
Vc2    c2_src 0 {bit2*vdd}
Vc1    c1_src 0 {bit1*vdd}
Vc0    c0_src 0 {bit0*vdd}
Rc3    c3_src code3 200
Rc2    c2_src code2 200
Rc1    c1_src code1 200
Rc0    c0_src code0 200

* ---------------------------------------------------------------- driver and loads
xdrv   rf_in vb gate cas_drive samp_n strobe vdd_drv 0 pa_driver
xcore  gate cas_drive sw vcas code3 code2 code1 code0 vdd 0 pa_core
xpad   sw 0 cparasitic C=100f
xwire  sw 0 cparasitic C=30f
xsense sw 0 cparasitic C=120f
xboard vpa sw out board
Rload  out 0 {rload}

* Two samplers on 300 fF hold capacitors and the comparator's clock gates.
xsa1   tap samp_n hold1 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=4
xsa2   tap samp_n hold2 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=4
Vtap   tap 0 {0.25 + 0}
xh1    hold1 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xh2    hold2 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
xws    samp_n 0 cparasitic C=10f
xst    strobe 0 cparasitic C=50f

.control
set num_threads=1
option method=gear reltol=1e-4
save gate cas_drive samp_n strobe xcore.xstack.casg vdrv#branch

* ---------------------------------------------------------------- constants
setplot const
let supply      = @vdrv[dc]
let vhalf       = supply/2
let period      = 714.2857e-12
let t_cycle4    = 3189.3e-12
let t_stop_high = 4617.9e-12
let t_release   = 7667.9e-12
let t_stop_low  = 9885.7e-12
let vbs         = vector(11)*supply/10
let duties      = vector(11)
let last_ons    = vector(11)

* ---------------------------------------------------------------- duty against vb
* Each run measures the duty of cycle 4 and the last on-time after rf_in
* stops high.
let k = 0
while k < 11
  setplot const
  let vbnow = vbs[k]
  alter vvb dc = $&vbnow
  tran 2p 7117.9e-12 0 5p
  let on       = -1e30
  let off      = -1e30
  let last_on  = -1e30
  let last_off = -1e30
  meas tran on       when v(gate)=$&const.vhalf rise=1 td=$&const.t_cycle4
  meas tran off      when v(gate)=$&const.vhalf fall=1 td=on
  meas tran last_on  when v(gate)=$&const.vhalf rise=1 td=$&const.t_stop_high
  meas tran last_off when v(gate)=$&const.vhalf fall=1 td=last_on
  if on < -1e29 or off < -1e29 or last_on < -1e29 or last_off < -1e29
    echo "error: no gate pulse at vb = $&vbnow"
    quit 1
  end
  let duty_now = 100*(off - on)/const.period
  let last_now = 1e12*(last_off - last_on)
  setplot const
  let duties[k]   = tran1.duty_now
  let last_ons[k] = tran1.last_now
  let duty_print = duties[k]
  let last_print = last_ons[k]
  echo "sweep_vb_v_$&k = $&vbnow"
  echo "sweep_duty_pct_$&k = $&duty_print"
  echo "sweep_last_on_ps_$&k = $&last_print"
  destroy all
  let k = k + 1
end
let last_low  = last_ons[0]
let last_high = last_ons[10]
echo "last_on_vb0_ps = $&last_low"
echo "last_on_vbvdd_ps = $&last_high"

* ---------------------------------------------------------------- trim for 50%
* Start from the sweep's bracket, then regula falsi with the Illinois step on
* short runs, since the duty bends sharply where rf_in's own high time takes over.
setplot const
let target = 50
let low    = -1
let k = 0
while k < 10
  if low < 0 and duties[k] <= target and duties[k+1] > target
    let low       = vbs[k]
    let high      = vbs[k+1]
    let duty_low  = duties[k]
    let duty_high = duties[k+1]
  end
  let k = k + 1
end
if low < 0
  echo "error: duty never crosses 50% between vb = 0 and vdd"
  quit 1
end
let vb_trim = low + (high - low)*(target - duty_low)/(duty_high - duty_low)
let steps = 0
let error = 100
let side  = 0
while steps < 8 and abs(error) > 0.05
  setplot const
  alter vvb dc = $&vb_trim
  tran 2p 7117.9e-12 0 5p
  let on  = -1e30
  let off = -1e30
  meas tran on  when v(gate)=$&const.vhalf rise=1 td=$&const.t_cycle4
  meas tran off when v(gate)=$&const.vhalf fall=1 td=on
  if on < -1e29 or off < -1e29
    echo "error: no gate pulse during the 50% trim"
    quit 1
  end
  let duty_now = 100*(off - on)/const.period
  setplot const
  let duty_trim = tran1.duty_now
  let error = duty_trim - target
  destroy all
  if error < 0
    let low      = vb_trim
    let duty_low = duty_trim
    if side < -0.5
      let duty_high = target + (duty_high - target)/2
    end
    let side = -1
  else
    let high      = vb_trim
    let duty_high = duty_trim
    if side > 0.5
      let duty_low = target + (duty_low - target)/2
    end
    let side = 1
  end
  if abs(error) > 0.05
    let vb_trim = low + (high - low)*(target - duty_low)/(duty_high - duty_low)
  end
  let steps = steps + 1
end
if abs(error) > 0.1
  echo "error: trim for 50% ended $&error points off"
  quit 1
end

* ---------------------------------------------------------------- timing at 50%
setplot const
alter vvb dc = $&vb_trim
tran 2p 12385.7e-12 0 5p
let on         = -1e30
let off        = -1e30
let next       = -1e30
let hold       = -1e30
let strobe_on  = -1e30
let strobe_off = -1e30
let cas_on     = -1e30
let cas_off    = -1e30
let casg_high  = -1e30
let casg_low   = -1e30
let casg_up    = -1e30
let supply_avg = -1e30
let last_on    = -1e30
let last_off   = -1e30
let gate_high  = -1e30
let cas_high   = -1e30
let gate_low   = -1e30
let cas_low    = -1e30
meas tran on         when v(gate)=$&const.vhalf rise=1 td=$&const.t_cycle4
meas tran off        when v(gate)=$&const.vhalf fall=1 td=on
meas tran next       when v(gate)=$&const.vhalf rise=1 td=off
meas tran hold       when v(samp_n)=$&const.vhalf fall=1 td=$&const.t_cycle4
meas tran strobe_on  when v(strobe)=$&const.vhalf rise=1 td=hold
meas tran strobe_off when v(strobe)=$&const.vhalf fall=1 td=strobe_on
meas tran cas_on     when v(cas_drive)=$&const.vhalf rise=1 td=$&const.t_cycle4
meas tran cas_off    when v(cas_drive)=$&const.vhalf fall=1 td=cas_on
meas tran casg_high  max v(xcore.xstack.casg) from=on to=next
meas tran casg_low   min v(xcore.xstack.casg) from=on to=next
let casg_level = casg_low + 0.9*(casg_high - casg_low)
meas tran casg_up    when v(xcore.xstack.casg)=$&casg_level rise=1 td=$&const.t_cycle4
meas tran supply_avg avg vdrv#branch from=on to=next
meas tran last_on    when v(gate)=$&const.vhalf rise=1 td=$&const.t_stop_high
meas tran last_off   when v(gate)=$&const.vhalf fall=1 td=last_on
* The last on-time ends one rf_in-to-gate delay after it starts, which at the
* slow corners is more than half a period, so the hold-off window after a stop
* high opens 50 ps after the last fall of the gate.
let after_high = last_off + 50e-12
let after_low  = const.t_stop_low + const.period
meas tran gate_high  max v(gate) from=$&after_high to=$&const.t_release
meas tran cas_high   max v(cas_drive) from=$&after_high to=$&const.t_release
meas tran gate_low   max v(gate) from=$&after_low to=12385.7e-12
meas tran cas_low    max v(cas_drive) from=$&after_low to=12385.7e-12
foreach name on off next hold strobe_on strobe_off cas_on cas_off casg_high casg_low casg_up supply_avg last_on last_off gate_high cas_high gate_low cas_low
  if $name < -1e29
    echo "error: measure $name failed at 50%"
    quit 1
  end
end

let duty          = 100*(off - on)/(next - on)
let samp_skew     = 1e12*(hold - on)
let strobe_start  = 1e12*(strobe_on - hold)
let strobe_length = 1e12*(strobe_off - strobe_on)
let strobe_margin = 1e12*(off - strobe_off)
let cas_lag       = 1e12*(cas_on - on)
let cas_lead      = 1e12*(off - cas_off)
let casg_rise     = 1e12*(casg_up - on)
let last_ontime   = 1e12*(last_off - last_on)
let gate_low_by   = 1e12*(last_off - const.t_stop_high)
let power         = -1e3*supply_avg*const.supply
echo "vb50_v = $&const.vb_trim"
echo "duty50_pct = $&duty"
echo "samp_skew50_ps = $&samp_skew"
echo "strobe_start50_ps = $&strobe_start"
echo "strobe_length50_ps = $&strobe_length"
echo "strobe_margin50_ps = $&strobe_margin"
echo "cas_lag50_ps = $&cas_lag"
echo "cas_lead50_ps = $&cas_lead"
echo "casg_rise50_ps = $&casg_rise"
echo "casg_high50_v = $&casg_high"
echo "casg_low50_v = $&casg_low"
echo "last_on50_ps = $&last_ontime"
echo "gate_low_after_stop50_ps = $&gate_low_by"
echo "gate_after_high50_v = $&gate_high"
echo "cas_after_high50_v = $&cas_high"
echo "gate_after_low50_v = $&gate_low"
echo "cas_after_low50_v = $&cas_low"
echo "power50_mw = $&power"
destroy all

* ---------------------------------------------------------------- trim for 35%
* Start from the sweep's bracket, then regula falsi with the Illinois step on
* short runs, since the duty bends sharply where rf_in's own high time takes over.
setplot const
let target = 35
let low    = -1
let k = 0
while k < 10
  if low < 0 and duties[k] <= target and duties[k+1] > target
    let low       = vbs[k]
    let high      = vbs[k+1]
    let duty_low  = duties[k]
    let duty_high = duties[k+1]
  end
  let k = k + 1
end
if low < 0
  echo "error: duty never crosses 35% between vb = 0 and vdd"
  quit 1
end
let vb_trim = low + (high - low)*(target - duty_low)/(duty_high - duty_low)
let steps = 0
let error = 100
let side  = 0
while steps < 8 and abs(error) > 0.05
  setplot const
  alter vvb dc = $&vb_trim
  tran 2p 7117.9e-12 0 5p
  let on  = -1e30
  let off = -1e30
  meas tran on  when v(gate)=$&const.vhalf rise=1 td=$&const.t_cycle4
  meas tran off when v(gate)=$&const.vhalf fall=1 td=on
  if on < -1e29 or off < -1e29
    echo "error: no gate pulse during the 35% trim"
    quit 1
  end
  let duty_now = 100*(off - on)/const.period
  setplot const
  let duty_trim = tran1.duty_now
  let error = duty_trim - target
  destroy all
  if error < 0
    let low      = vb_trim
    let duty_low = duty_trim
    if side < -0.5
      let duty_high = target + (duty_high - target)/2
    end
    let side = -1
  else
    let high      = vb_trim
    let duty_high = duty_trim
    if side > 0.5
      let duty_low = target + (duty_low - target)/2
    end
    let side = 1
  end
  if abs(error) > 0.05
    let vb_trim = low + (high - low)*(target - duty_low)/(duty_high - duty_low)
  end
  let steps = steps + 1
end
if abs(error) > 0.1
  echo "error: trim for 35% ended $&error points off"
  quit 1
end

* ---------------------------------------------------------------- timing at 35%
setplot const
alter vvb dc = $&vb_trim
tran 2p 12385.7e-12 0 5p
let on         = -1e30
let off        = -1e30
let next       = -1e30
let hold       = -1e30
let strobe_on  = -1e30
let strobe_off = -1e30
let cas_on     = -1e30
let cas_off    = -1e30
let casg_high  = -1e30
let casg_low   = -1e30
let casg_up    = -1e30
let supply_avg = -1e30
let last_on    = -1e30
let last_off   = -1e30
let gate_high  = -1e30
let cas_high   = -1e30
let gate_low   = -1e30
let cas_low    = -1e30
meas tran on         when v(gate)=$&const.vhalf rise=1 td=$&const.t_cycle4
meas tran off        when v(gate)=$&const.vhalf fall=1 td=on
meas tran next       when v(gate)=$&const.vhalf rise=1 td=off
meas tran hold       when v(samp_n)=$&const.vhalf fall=1 td=$&const.t_cycle4
meas tran strobe_on  when v(strobe)=$&const.vhalf rise=1 td=hold
meas tran strobe_off when v(strobe)=$&const.vhalf fall=1 td=strobe_on
meas tran cas_on     when v(cas_drive)=$&const.vhalf rise=1 td=$&const.t_cycle4
meas tran cas_off    when v(cas_drive)=$&const.vhalf fall=1 td=cas_on
meas tran casg_high  max v(xcore.xstack.casg) from=on to=next
meas tran casg_low   min v(xcore.xstack.casg) from=on to=next
let casg_level = casg_low + 0.9*(casg_high - casg_low)
meas tran casg_up    when v(xcore.xstack.casg)=$&casg_level rise=1 td=$&const.t_cycle4
meas tran supply_avg avg vdrv#branch from=on to=next
meas tran last_on    when v(gate)=$&const.vhalf rise=1 td=$&const.t_stop_high
meas tran last_off   when v(gate)=$&const.vhalf fall=1 td=last_on
* The last on-time ends one rf_in-to-gate delay after it starts, which at the
* slow corners is more than half a period, so the hold-off window after a stop
* high opens 50 ps after the last fall of the gate.
let after_high = last_off + 50e-12
let after_low  = const.t_stop_low + const.period
meas tran gate_high  max v(gate) from=$&after_high to=$&const.t_release
meas tran cas_high   max v(cas_drive) from=$&after_high to=$&const.t_release
meas tran gate_low   max v(gate) from=$&after_low to=12385.7e-12
meas tran cas_low    max v(cas_drive) from=$&after_low to=12385.7e-12
foreach name on off next hold strobe_on strobe_off cas_on cas_off casg_high casg_low casg_up supply_avg last_on last_off gate_high cas_high gate_low cas_low
  if $name < -1e29
    echo "error: measure $name failed at 35%"
    quit 1
  end
end

let duty          = 100*(off - on)/(next - on)
let samp_skew     = 1e12*(hold - on)
let strobe_start  = 1e12*(strobe_on - hold)
let strobe_length = 1e12*(strobe_off - strobe_on)
let strobe_margin = 1e12*(off - strobe_off)
let cas_lag       = 1e12*(cas_on - on)
let cas_lead      = 1e12*(off - cas_off)
let casg_rise     = 1e12*(casg_up - on)
let last_ontime   = 1e12*(last_off - last_on)
let gate_low_by   = 1e12*(last_off - const.t_stop_high)
let power         = -1e3*supply_avg*const.supply
echo "vb35_v = $&const.vb_trim"
echo "duty35_pct = $&duty"
echo "samp_skew35_ps = $&samp_skew"
echo "strobe_start35_ps = $&strobe_start"
echo "strobe_length35_ps = $&strobe_length"
echo "strobe_margin35_ps = $&strobe_margin"
echo "cas_lag35_ps = $&cas_lag"
echo "cas_lead35_ps = $&cas_lead"
echo "casg_rise35_ps = $&casg_rise"
echo "casg_high35_v = $&casg_high"
echo "casg_low35_v = $&casg_low"
echo "last_on35_ps = $&last_ontime"
echo "gate_low_after_stop35_ps = $&gate_low_by"
echo "gate_after_high35_v = $&gate_high"
echo "cas_after_high35_v = $&cas_high"
echo "gate_after_low35_v = $&gate_low"
echo "cas_after_low35_v = $&cas_low"
echo "power35_mw = $&power"
destroy all
.endc
.end
