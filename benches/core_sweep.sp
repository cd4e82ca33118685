* ------------------------------------------------------------------------------
* core_sweep.sp  pa_core on the board model against bank code
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/netlist/pa_core.spice
.include ../netlist/board.spice
.param vdd=1.2 vpa=1.0 vcas=1.5

* ---------------------------------------------------------------- stimulus
.param code   = 0
.param duty   = 0.5
.param period = {1/fcarrier}
.param tedge  = 50p
.param bit3 = {floor(code/8)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

* ---------------------------------------------------------------- sources
Vdd    vdd_src  0 {vdd}
Rdd    vdd_src  vdd 0.1
Vcas   vcas_src 0 {vcas}
Rcas   vcas_src vcas 1
Vpa    vpa_src  0 {vpa}
Rpa    vpa_src  vpa 0.05
Cpa    vpa      0 1n

* Bench gate drive in place of pa_driver. The pulse's flat top is shortened by
* one edge so that the time above vdd/2 is duty times the period.
Vgate  gate_src 0 pulse(0 {vdd} {period/2} {tedge} {tedge} {duty*period - tedge} {period})
Rgate  gate_src gate 1

Vc3    c3_src 0 {bit3*vdd}
Vc2    c2_src 0 {bit2*vdd}
Vc1    c1_src 0 {bit1*vdd}
Vc0    c0_src 0 {bit0*vdd}
Rc3    c3_src code3 200
Rc2    c2_src code2 200
Rc1    c1_src code1 200
Rc0    c0_src code0 200

* ---------------------------------------------------------------- core and loads
xcore  gate sw vcas code3 code2 code1 code0 vdd 0 pa_core
xpad   sw 0 cparasitic C=100f
xsense sw 0 cparasitic C=120f
xboard vpa sw out board
Rload  out 0 {rload}

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- sweep
* 20 cycles; the tank settles within 15. Power is averaged over the last four
* cycles, Von is taken at the last rising gate crossing, peaks over the whole run.
.control
set num_threads=1
let nduty = 3
let duties = vector(3)
let duties[0] = 0.5
let duties[1] = 0.495
let duties[2] = 0.505
let von_all = vector(48)
let rl = @rload[resistance]
let failed = 0

let d = 0
while d < nduty
  let dd = duties[d]
  alterparam duty = $&dd
  let k = 0
  while k < 16
    alterparam code = $&k
    reset
    save v(sw) v(gate) v(out) v(vpa) v(vdd) i(vpa) v(xcore.inner)
    + v(xcore.bank_top0) v(xcore.bank_mid0) v(xcore.bank_top1) v(xcore.bank_mid1)
    + v(xcore.bank_top2) v(xcore.bank_mid2) v(xcore.bank_top3) v(xcore.bank_mid3)
    tran 1p 14.2857n 0 2p

    let von = 99
    let vhalf = v(vdd)[0]/2
    meas tran von find v(sw) when v(gate)=vhalf rise=20
    let poutsq = v(out)*v(out)
    let pvpa = -v(vpa)*i(vpa)
    let pout = 99
    let pin = 99
    meas tran pout avg poutsq from=11.4286n to=14.2857n
    meas tran pin avg pvpa from=11.4286n to=14.2857n
    if (von > 90) | (pout > 90) | (pin > 90) | (pin <= 0)
      let failed = failed + 1
    end
    let von_all[16*d + k] = von
    if d > 0
      let dp = duties[d]*1000
      echo "von_at_duty $&dp code $&k = $&von"
    end

    if d = 0
      let dbm = 10*log10(pout/rl/1e-3)
      let de = pout/rl/pin
      let swpk = vecmax(v(sw))
      let caspk = vecmax(v(sw) - v(xcore.inner))
      let swtpk = vecmax(v(xcore.inner))
      let bankpk = 0
      let bit = 0
      while bit < 4
        let top = v(xcore.bank_top0)
        let mid = v(xcore.bank_mid0)
        if bit = 1
          let top = v(xcore.bank_top1)
          let mid = v(xcore.bank_mid1)
        end
        if bit = 2
          let top = v(xcore.bank_top2)
          let mid = v(xcore.bank_mid2)
        end
        if bit = 3
          let top = v(xcore.bank_top3)
          let mid = v(xcore.bank_mid3)
        end
        let upper = vecmax(abs(top - mid))
        let lower = vecmax(abs(mid))
        if upper > bankpk
          let bankpk = upper
        end
        if lower > bankpk
          let bankpk = lower
        end
        let bit = bit + 1
      end
      echo "pout_dbm_code$&k = $&dbm"
      echo "de_code$&k = $&de"
      echo "von_code$&k = $&von"
      echo "sw_peak_code$&k = $&swpk"
      echo "cascode_vds_peak_code$&k = $&caspk"
      echo "switch_vds_peak_code$&k = $&swtpk"
      echo "bank_vds_peak_code$&k = $&bankpk"
    end
    let k = k + 1
  end
  let d = d + 1
end

if failed > 0
  echo "core_sweep: $&failed measurements not found"
  quit 1
end

* ---------------------------------------------------------------- crossing
* The search needs one rising crossing of the +40 mV target over the bank.
let d = 0
while d < nduty
  let dd = duties[d]*1000
  let crossings = 0
  let first = -1
  let k = 1
  while k < 16
    let a = von_all[16*d + k - 1]
    let b = von_all[16*d + k]
    if (a < 0.04) & (b >= 0.04)
      let crossings = crossings + 1
      if first < 0
        let first = k
      end
    end
    if (a >= 0.04) & (b < 0.04)
      let crossings = crossings + 1
    end
    let k = k + 1
  end
  let below = -99
  if first >= 2
    let below = von_all[16*d]
    let k = 0
    while k <= first - 2
      if von_all[16*d + k] > below
        let below = von_all[16*d + k]
      end
      let k = k + 1
    end
  end
  echo "crossings_duty$&dd = $&crossings"
  echo "crossing_code_duty$&dd = $&first"
  echo "von_max_below_duty$&dd = $&below"
  let d = d + 1
end
quit 0
.endc

.end
