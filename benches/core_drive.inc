* ------------------------------------------------------------------------------
* core_drive.inc  Supplies, bench drives and loads of the core decks
* ------------------------------------------------------------------------------
* The including deck defines the code sources (code3 to code0).

* ---------------------------------------------------------------- supplies
Vdd    vdd_src  0 {vdd}
Rdd    vdd_src  vdd 0.1
Vcas   vcas_src 0 {vcas}
Rcas   vcas_src vcas 0.5
Vpa    vpa_src  0 {vpa}
Rpa    vpa_src  vpa 0.05

* ---------------------------------------------------------------- bench drives
* In place of pa_driver, 50% duty at the vdd/2 crossings. The cascode gate
* drive swings to vdd, rises tlag after the switch gate and falls with it.
.param period = {1/fcarrier}
.param tedge  = 50p
.param tlag   = 30p
Vgate  gate_src 0 pulse(0 {vdd} {period/2} {tedge} {tedge} {period/2 - tedge} {period})
Rgate  gate_src gate 1
Vcasd  casd_src 0 pulse(0 {vdd} {period/2 + tlag} {tedge} {tedge} {period/2 - tedge - tlag} {period})
Rcasd  casd_src cas_drive 5

* ---------------------------------------------------------------- core and loads
* Pad, wire and sensor divider as the branch loads sw.
xcore  gate cas_drive sw vcas code3 code2 code1 code0 vdd 0 pa_core
xpad   sw 0 cparasitic C=100f
xwire  sw 0 cparasitic C=30f
xsense sw 0 cparasitic C=120f
xboard vpa sw out board
Rload  out 0 {rload}
