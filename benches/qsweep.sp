* ------------------------------------------------------------------------------
* qsweep.sp  switch-node capacitance and q against bank code
* ------------------------------------------------------------------------------
.include ../netlist/pa_core.spice
.include ../netlist/board.spice

* ---------------------------------------------------------------- code
.param code = 0
.param bit3 = {floor(code/8)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

* ---------------------------------------------------------------- sources
Vdd    vdd_src  0 {vdd}
Rdd    vdd_src  vdd 0.1
Vcas   vcas_src 0 {vcas}
Rcas   vcas_src vcas 1
Vpa    vpa      0 {vpa}
Vgate  gate_src 0 0
Rgate  gate_src gate 1
Vcasd  casd_src 0 0
Rcasd  casd_src cas_drive 5

* code bits at logic levels, through the logic's output resistance
Vc3    c3_src 0 {bit3*vdd}
Vc2    c2_src 0 {bit2*vdd}
Vc1    c1_src 0 {bit1*vdd}
Vc0    c0_src 0 {bit0*vdd}
Rc3    c3_src code3 200
Rc2    c2_src code2 200
Rc1    c1_src code1 200
Rc0    c0_src code0 200

* ---------------------------------------------------------------- core and loads
* sw is biased at vpa through the feed coil; the coil's own admittance is
* taken out of the result. The sensor tracks (samp_n high), which is its
* larger load, and the pad and wire are those of the branch.
xcore  gate cas_drive sw vcas code3 code2 code1 code0 vdd 0 pa_core
Lbias  vpa  feed {lfeed}
Rbias  feed sw   {rfeed}
xpad   sw 0 cparasitic C=100f
xwire  sw 0 cparasitic C=30f
xsense sw vref samp_n hold hold_sw hold_ref vdd 0 zvs_sensor
Vref   vref 0 0.01
Vsamp  samp_src 0 {vdd}
Rsamp  samp_src samp_n 50
Vhold  hold_src 0 0
Rhold  hold_src hold 50
Iac    0 sw dc 0 ac 1

* Reference: the same stack and loads without the bank, so that the bank's
* own admittance is the difference.
xrstk  gate cas_drive ref vcas 0 pa_stack
xrpad  ref 0 cparasitic C=100f
xrwire ref 0 cparasitic C=30f
xrsens ref vref samp_n hold ref_hold_sw ref_hold_ref vdd 0 zvs_sensor
Lref   vpa  ref_feed {lfeed}
Rref   ref_feed ref  {rfeed}
Iref   0 ref dc 0 ac 1

.control
set num_threads=1
let w0    = 2*pi*1.4e9
let lf    = @lbias[inductance]
let rf    = @rbias[resistance]
let yfeed = 1/(rf + j(w0*lf))
let csw   = vector(16)
let cbank = vector(16)
let qbank = vector(16)
let qsw   = vector(16)
let failed = 0

let k = 0
while k < 16
  alterparam code = $&k
  reset
  ac lin 1 1.4e9 1.4e9
  let y  = 1/v(sw) - yfeed
  let yr = 1/v(ref) - yfeed
  let yb = y - yr
  let csw[k]   = imag(y)/w0
  let qsw[k]   = imag(y)/real(y)
  let cbank[k] = imag(yb)/w0
  let qbank[k] = imag(yb)/real(yb)
  if (csw[k] <= 0) | (cbank[k] <= 0)
    let failed = 1
  end
  let k = k + 1
end

if failed > 0
  echo "qsweep: switch-node capacitance not found"
  quit 1
end

let lfn = lf*1e9
echo "lfeed_nh = $&lfn"
let k = 0
while k < 16
  let c  = csw[k]
  let q  = 1/(w0*sqrt(lf*c))
  let cp = c*1e12
  let bp = cbank[k]*1e12
  let qb = qbank[k]
  let qs = qsw[k]
  echo "q_code$&k = $&q"
  echo "csw_pf_code$&k = $&cp"
  echo "bank_pf_code$&k = $&bp"
  echo "bank_q_code$&k = $&qb"
  echo "sw_q_code$&k = $&qs"
  let k = k + 1
end

let ratio = cbank[15]/cbank[0]
let qmin  = vecmin(qbank)
echo "bank_on_off_ratio = $&ratio"
echo "bank_q_min = $&qmin"
quit 0
.endc

.end
