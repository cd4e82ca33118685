core: pa_core on the board model with bench drives, typical calibrated code
* ------------------------------------------------------------------------------
* core.sp  Output power of the core at the typical calibrated code
* ------------------------------------------------------------------------------
.include ../netlist/pa_core.spice
.include ../netlist/board.spice
.include ../build/netlist/bank_driver.spice

* ---------------------------------------------------------------- stimulus
* code 5 is the branch's result at tt on the extracted core
.param code   = 5
.param bit3   = {floor(code/8)}
.param bit2   = {floor(code/4) - 2*floor(code/8)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit0   = {code - 2*floor(code/2)}

* ---------------------------------------------------------------- code
Vc3    c3_src 0 {bit3*vdd}
Vc2    c2_src 0 {bit2*vdd}
Vc1    c1_src 0 {bit1*vdd}
Vc0    c0_src 0 {bit0*vdd}
Rc3    c3_src code3 200
Rc2    c2_src code2 200
Rc1    c1_src code1 200
Rc0    c0_src code0 200

.include core_drive.inc

* ---------------------------------------------------------------- run
* 20 cycles; power over the last four.
.control
set num_threads=1
save v(sw) v(gate) v(out) v(vdd) i(vpa) v(vpa) v(xcore.xstack.inner)
tran 2p 14.2857n 0 5p
let rl = @rload[resistance]
let out_squared = v(out)*v(out)
let pa_power = -v(vpa)*i(vpa)
let cascode_vds = v(sw) - v(xcore.xstack.inner)
let out_mean_square = 99
let pa_watts = 99
let von_volts = 99
let cascode_steady = 99
meas tran out_mean_square avg out_squared from=11.4286n to=14.2857n
meas tran pa_watts avg pa_power from=11.4286n to=14.2857n
meas tran cascode_steady max cascode_vds from=11.4286n to=14.2857n
let vhalf = v(vdd)[0]/2
meas tran von_volts find v(sw) when v(gate)=vhalf rise=20
if (out_mean_square > 90) | (pa_watts > 90) | (pa_watts <= 0) | (von_volts > 90) | (cascode_steady > 90)
  echo "core: a measure failed"
  quit 1
end

* The whole-run peak includes the first turn-off from rest.
let dbm = 10*log10(out_mean_square/rl/1e-3)
let de  = 100*out_mean_square/rl/pa_watts
let vonm = 1000*von_volts
let cascode = vecmax(cascode_vds)
let switch = vecmax(v(xcore.xstack.inner))
echo "pout_dbm = $&dbm"
echo "de_pct = $&de"
echo "von_mv = $&vonm"
echo "cascode_vds_peak_v = $&cascode"
echo "cascode_vds_steady_v = $&cascode_steady"
echo "switch_vds_peak_v = $&switch"
quit 0
.endc

.end
