* ------------------------------------------------------------------------------
* cascode_ron.sp  switch and cascode on-resistance and drain capacitance
* ------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.param vdd=1.2 vpa=1.0 vcas=1.5

* The devices carry the sizes of pa_core's switch (M2) and cascode (M1), and
* must follow them.

* ---------------------------------------------------------------- on-resistance
* 10 mV across each device, gates at their on levels
Vcg_on   cg_on   0 {vcas + 0}
Vcd_on   cd_on   0 0.01
xcas_on  cd_on   cg_on  0 0 sg13_hv_nmos w=100u l=0.45u ng=20 m=36

Vsg_on   sg_on   0 {vdd}
Vsd_on   sd_on   0 0.01
xsw_on   sd_on   sg_on  0 0 sg13_lv_nmos w=100u l=0.13u ng=20 m=20

* series pair as in pa_core, 20 mV across
Vpg      pg      0 {vdd}
Vpc      pc      0 {vcas + 0}
Vpd      pd      0 0.02
xcas_pr  pd      pc     pinner 0 sg13_hv_nmos w=100u l=0.45u ng=20 m=36
xsw_pr   pinner  pg     0 0 sg13_lv_nmos w=100u l=0.13u ng=20 m=20

* ---------------------------------------------------------------- off capacitance
* Drain at vpa, switch gate low. The cascode's source settles on the off switch
* (pair); each device is then measured alone with its inner terminal held at
* that voltage.
Vog      og      0 0
Voc      oc      0 {vcas + 0}
Vod      od      0 dc {vpa} ac 1
xcas_off od      oc     oinner 0 sg13_hv_nmos w=100u l=0.45u ng=20 m=36
xsw_off  oinner  og     0 0 sg13_lv_nmos w=100u l=0.13u ng=20 m=20

Vcc      cc      0 {vcas + 0}
Vcd      cd      0 dc {vpa} ac 1
Vcs      cs      0 {vpa}
xcas_c   cd      cc     cs 0 sg13_hv_nmos w=100u l=0.45u ng=20 m=36

Vsg      sg      0 0
Vsd      sd      0 dc {vpa} ac 1
xsw_c    sd      sg     0 0 sg13_lv_nmos w=100u l=0.13u ng=20 m=20

.control
set num_threads=1
op
let r_cascode = -0.01/i(vcd_on)
let r_switch  = -0.01/i(vsd_on)
let r_pair    = -0.02/i(vpd)
let v_inner   = v(oinner)
if (r_cascode <= 0) | (r_switch <= 0) | (r_pair <= 0) | (v_inner <= 0)
  echo "cascode_ron: operating point not found"
  quit 1
end
echo "cascode_ron_ohm = $&r_cascode"
echo "switch_ron_ohm = $&r_switch"
echo "pair_ron_ohm = $&r_pair"
echo "off_inner_v = $&v_inner"

alter vcs dc = $&v_inner
alter vsd dc = $&v_inner
ac lin 1 1.4e9 1.4e9
let w = 2*pi*1.4e9
let c_cascode = -imag(i(vcd))/w*1e12
let c_switch  = -imag(i(vsd))/w*1e12
let c_pair    = -imag(i(vod))/w*1e12
if (c_cascode <= 0) | (c_switch <= 0) | (c_pair <= 0)
  echo "cascode_ron: capacitance not found"
  quit 1
end
echo "cascode_drain_pf = $&c_cascode"
echo "switch_drain_pf = $&c_switch"
echo "pair_drain_pf = $&c_pair"
quit 0
.endc

.end
