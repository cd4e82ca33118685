code_step: settling of Von and the bank nodes after a code change
* ------------------------------------------------------------------------------
* code_step.sp  Von settling after each code step of a search
* ------------------------------------------------------------------------------
.include ../netlist/pa_core.spice
.include ../netlist/board.spice

* ---------------------------------------------------------------- stimulus
* Codes 8, 7, 6 and 5 in turn, 15 ns each, as the downward search steps near
* the crossings: every bit at once, then bit 0, then bits 1 and 0.
.param tstep  = 15n

* ---------------------------------------------------------------- code
Vc3    c3_src 0 pwl(0 {vdd} {tstep} {vdd} {tstep + tedge} 0)
Vc2    c2_src 0 pwl(0 0 {tstep} 0 {tstep + tedge} {vdd})
Vc1    c1_src 0 pwl(0 0 {tstep} 0 {tstep + tedge} {vdd} {3*tstep} {vdd} {3*tstep + tedge} 0)
Vc0    c0_src 0 pwl(0 0 {tstep} 0 {tstep + tedge} {vdd} {2*tstep} {vdd} {2*tstep + tedge} 0
+             {3*tstep} 0 {3*tstep + tedge} {vdd})
Rc3    c3_src code3 200
Rc2    c2_src code2 200
Rc1    c1_src code1 200
Rc0    c0_src code0 200

.include core_drive.inc

* ---------------------------------------------------------------- run
* Von at every turn-on; a step has settled at the first turn-on after which
* every Von of its segment stays within 10 mV of the segment's last one.
.control
set num_threads=1
save v(sw) v(gate) v(vdd)
tran 2p 60n 0 5p
let vhalf = v(vdd)[0]/2
let ncycles = 83
let von = vector(84)
let ton = vector(84)
let n = 1
while n <= ncycles
  let value = 99
  let when = 99
  meas tran value find v(sw) when v(gate)=vhalf rise=$&n
  meas tran when when v(gate)=vhalf rise=$&n
  if (value > 90) | (when > 90)
    echo "code_step: turn-on $&n not found"
    quit 1
  end
  let von[n] = value
  let ton[n] = when
  let n = n + 1
end

let tstep = 15e-9
let worst = 0
let segment = 1
while segment <= 3
  let start = segment*tstep
  let stop = (segment + 1)*tstep
  let last = 0
  let n = 1
  while n <= ncycles
    if (ton[n] > start) & (ton[n] < stop)
      let last = n
    end
    let n = n + 1
  end
  let settled = start
  let n = 1
  while n <= last
    if (ton[n] > start) & (abs(von[n] - von[last]) > 0.01)
      let settled = ton[n]
    end
    let n = n + 1
  end
  let settle_ns = (settled - start)*1e9
  let final_mv = von[last]*1000
  echo "settle_ns_step$&segment = $&settle_ns"
  echo "von_mv_step$&segment = $&final_mv"
  if settle_ns > worst
    let worst = settle_ns
  end
  let segment = segment + 1
end
echo "settle_ns_worst = $&worst"
quit 0
.endc

.end
