v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_stack: switch, driven hv cascode, gate clamp} -420 -680 0 0 0.40 0.40 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=gate}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=cas_drive}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=sw}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vcas}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=M1 l=0.45u w=100u ng=20 m=26 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=sw}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=casg}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=inner}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {cascode 2600u: about 0.9 ohm with casg near 1.9 V at tt} 60 -460 0 0 0.25 0.25 {}
T {kept as 100u instances: one large instance gives a wrong transient} 60 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M2 l=0.13u w=100u ng=20 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=inner}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=vss}
T {switch 1400u: 0.47 ohm; kept at the driver's gate load, since switch gate power comes from vdd} 60 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=22 spiceprefix=X}
C {lab_pin.sym} 400 -630 0 1 {name=l9 lab=casg}
C {lab_pin.sym} 400 -570 0 1 {name=l10 lab=cas_drive}
T {coupling 30 pF against about 5.7 pF of cascode gate: ratio 0.84, so the 0 to vdd drive lifts casg by about 1.0 V} 440 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l11 lab=vcas}
C {lab_pin.sym} 380 -400 0 0 {name=l12 lab=vref}
C {lab_pin.sym} 420 -370 0 1 {name=l13 lab=casg}
C {lab_pin.sym} 420 -400 0 1 {name=l14 lab=vss}
T {clamp follower: pulls casg up to vref minus its Vgs, so the low level does not follow duty} 440 -460 0 0 0.25 0.25 {}
T {lv device because an hv one needs 0.8 V of Vgs with body effect, which vcas cannot give} 440 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 400 -250 0 0 {name=R1 w=0.5e-6 l=13.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -280 0 1 {name=l15 lab=casg}
C {lab_pin.sym} 400 -220 0 1 {name=l16 lab=vss}
T {bleed 40k: draws 20 to 50 uA so that the clamp conducts every cycle} 440 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 -600 0 0 {name=R2 w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -630 0 1 {name=l17 lab=vcas}
C {lab_pin.sym} 800 -570 0 1 {name=l18 lab=vref}
C {sg13g2_pr/rhigh.sym} 800 -480 0 0 {name=R3 w=0.5e-6 l=44.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -510 0 1 {name=l19 lab=vref}
C {lab_pin.sym} 800 -450 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 -480 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 960 -510 0 1 {name=l21 lab=vref}
C {lab_pin.sym} 960 -450 0 1 {name=l22 lab=vss}
T {reference 0.96 vcas (1.42 to 1.45 V): lifts the off level so the cascode stays inside 3.3 V at the code below the result} 840 -660 0 0 0.25 0.25 {}
T {hazard: the lv clamp gate then sits above the 1.32 V lv rating against its grounded bulk} 840 -640 0 0 0.25 0.25 {}
T {filter 11 pF, 160 ns: casg kicks through the clamp's Cgs stay below 1 mV} 840 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -250 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 800 -280 0 1 {name=l23 lab=vcas}
C {lab_pin.sym} 800 -220 0 1 {name=l24 lab=vss}
T {vcas decoupling 11 pF: the clamp and bank drivers only, since the gate drive runs from vdd} 840 -260 0 0 0.25 0.25 {}
