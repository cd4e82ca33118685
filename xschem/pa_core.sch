v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=gate}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=sw}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=vcas}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=code3}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=code2}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=code1}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=code0}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vss}
T {pa_core: lv switch, hv cascode, 4-bit q bank} -420 -680 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=M1 l=0.45u w=100u ng=20 m=36 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=sw}
C {lab_pin.sym} -20 -400 0 1 {name=l2 lab=vcas}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=inner}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {cascode 3600u: 0.83 ohm at vcas 1.5 V, 1.55 pF at the drain} 60 -460 0 0 0.25 0.25 {}
T {kept as 100u instances: one 3600u instance gives a wrong transient} 60 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M2 l=0.13u w=100u ng=20 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=inner}
C {lab_pin.sym} -20 -250 0 1 {name=l6 lab=gate}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=vss}
T {switch 2000u: 0.31 ohm, the gate load the driver is sized for} 60 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 -250 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=40 spiceprefix=X}
C {lab_pin.sym} -200 -280 0 1 {name=l9 lab=vcas}
C {lab_pin.sym} -200 -220 0 1 {name=l10 lab=vss}
T {vcas decoupling 54 pF: holds the cascode gate against} -330 -200 0 0 0.25 0.25 {}
T {its drain swing through Cgd (100 mV peak to peak at code 0)} -330 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 -250 0 0 {name=C2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 200 -280 0 1 {name=l11 lab=sw}
C {lab_pin.sym} 200 -220 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 -250 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 280 -280 0 1 {name=l13 lab=inner}
C {lab_pin.sym} 280 -220 0 1 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 -250 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 360 -280 0 1 {name=l15 lab=vcas}
C {lab_pin.sym} 360 -220 0 1 {name=l16 lab=vss}
T {wire loads: sw strap over bank and cascode, inner strap, vcas rail} 180 -190 0 0 0.25 0.25 {}
T {bit 0, weight 1} 640 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 700 -600 0 0 {name=C10 model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -630 0 1 {name=l17 lab=bank_top0}
C {lab_pin.sym} 700 -570 0 1 {name=l18 lab=sw}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -480 0 0 {name=M10 l=0.45u w=34u ng=2 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 1 {name=l19 lab=bank_top0}
C {lab_pin.sym} 680 -480 0 1 {name=l20 lab=bank_gate0}
C {lab_pin.sym} 720 -450 0 1 {name=l21 lab=bank_mid0}
C {lab_pin.sym} 720 -480 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -360 0 0 {name=M20 l=0.45u w=34u ng=2 m=24 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=l23 lab=bank_mid0}
C {lab_pin.sym} 680 -360 0 1 {name=l24 lab=bank_gate0}
C {lab_pin.sym} 720 -330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 720 -360 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rhigh.sym} 860 -600 0 0 {name=R10 w=0.5e-6 l=8.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -630 0 1 {name=l27 lab=bank_top0}
C {lab_pin.sym} 860 -570 0 1 {name=l28 lab=bank_bias0}
C {sg13g2_pr/rhigh.sym} 860 -420 0 0 {name=R20 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -450 0 1 {name=l29 lab=bank_mid0}
C {lab_pin.sym} 860 -390 0 1 {name=l30 lab=bank_bias0}
C {sg13g2_pr/cap_cpara.sym} 960 -480 0 0 {name=C20 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 -510 0 1 {name=l31 lab=bank_gate0}
C {lab_pin.sym} 960 -450 0 1 {name=l32 lab=vss}
T {unit about 170 fF, bottom plate on sw} 740 -660 0 0 0.25 0.25 {}
T {top 170u per unit: sets the off capacitance, on/off ratio 3.4} 760 -520 0 0 0.25 0.25 {}
T {bottom 816u per unit: lowers Ron without adding off capacitance} 760 -400 0 0 0.25 0.25 {}
T {28k per unit: top node held at vcas while off, 10 ns with the unit} 900 -660 0 0 0.25 0.25 {}
T {10k per unit: the mid node settles in 8 ns, and its loss reaches sw only through the top device} 900 -370 0 0 0.25 0.25 {}
T {bias returns to 0 V with the gate, so no bias current flows while on} 900 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=l33 lab=code_n0}
C {lab_pin.sym} 680 -200 0 1 {name=l34 lab=code0}
C {lab_pin.sym} 720 -230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 720 -200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l37 lab=code_n0}
C {lab_pin.sym} 680 -120 0 1 {name=l38 lab=code0}
C {lab_pin.sym} 720 -90 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 -120 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=M50 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l41 lab=shift_n0}
C {lab_pin.sym} 880 -200 0 1 {name=l42 lab=shift0}
C {lab_pin.sym} 920 -230 0 1 {name=l43 lab=vcas}
C {lab_pin.sym} 920 -200 0 1 {name=l44 lab=vcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=M60 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 1 {name=l45 lab=shift0}
C {lab_pin.sym} 1080 -200 0 1 {name=l46 lab=shift_n0}
C {lab_pin.sym} 1120 -230 0 1 {name=l47 lab=vcas}
C {lab_pin.sym} 1120 -200 0 1 {name=l48 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -80 0 0 {name=M70 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=l49 lab=shift_n0}
C {lab_pin.sym} 880 -80 0 1 {name=l50 lab=code0}
C {lab_pin.sym} 920 -50 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 920 -80 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -80 0 0 {name=M80 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -110 0 1 {name=l53 lab=shift0}
C {lab_pin.sym} 1080 -80 0 1 {name=l54 lab=code_n0}
C {lab_pin.sym} 1120 -50 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1120 -80 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=M90 l=0.45u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=l57 lab=bank_drive0}
C {lab_pin.sym} 1280 -200 0 1 {name=l58 lab=shift0}
C {lab_pin.sym} 1320 -230 0 1 {name=l59 lab=vcas}
C {lab_pin.sym} 1320 -200 0 1 {name=l60 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -80 0 0 {name=M100 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -110 0 1 {name=l61 lab=bank_drive0}
C {lab_pin.sym} 1280 -80 0 1 {name=l62 lab=shift0}
C {lab_pin.sym} 1320 -50 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 -80 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=M110 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 1 {name=l65 lab=bank_gate0}
C {lab_pin.sym} 1480 -200 0 1 {name=l66 lab=bank_drive0}
C {lab_pin.sym} 1520 -230 0 1 {name=l67 lab=vcas}
C {lab_pin.sym} 1520 -200 0 1 {name=l68 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -80 0 0 {name=M120 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -110 0 1 {name=l69 lab=bank_gate0}
C {lab_pin.sym} 1480 -80 0 1 {name=l70 lab=bank_drive0}
C {lab_pin.sym} 1520 -50 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1520 -80 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -200 0 0 {name=M130 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -170 0 1 {name=l73 lab=bank_bias0}
C {lab_pin.sym} 1680 -200 0 1 {name=l74 lab=shift0}
C {lab_pin.sym} 1720 -230 0 1 {name=l75 lab=vcas}
C {lab_pin.sym} 1720 -200 0 1 {name=l76 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -80 0 0 {name=M140 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -110 0 1 {name=l77 lab=bank_bias0}
C {lab_pin.sym} 1680 -80 0 1 {name=l78 lab=shift0}
C {lab_pin.sym} 1720 -50 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1720 -80 0 1 {name=l80 lab=vss}
T {latch pmos 1u: the 4u nmos must win at vdd 1.08 V} 840 -30 0 0 0.25 0.25 {}
T {predriver and gate buffer: the bank gate falls 5 ns after the code bit} 1240 -30 0 0 0.25 0.25 {}
T {buffer nmos 80u per unit holds the off gate at AC ground; a 20u one cost 13% of the off-state bank Q} 1440 10 0 0 0.25 0.25 {}
T {bias driver scales with the unit, so that its} 1640 -30 0 0 0.25 0.25 {}
T {resistance stays small against the bias resistors} 1640 -10 0 0 0.25 0.25 {}
T {bit 1, weight 2} 1940 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -600 0 0 {name=C11 model=cap_cmim w=10.6e-6 l=10.6e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2000 -630 0 1 {name=l81 lab=bank_top1}
C {lab_pin.sym} 2000 -570 0 1 {name=l82 lab=sw}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -480 0 0 {name=M11 l=0.45u w=34u ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -510 0 1 {name=l83 lab=bank_top1}
C {lab_pin.sym} 1980 -480 0 1 {name=l84 lab=bank_gate1}
C {lab_pin.sym} 2020 -450 0 1 {name=l85 lab=bank_mid1}
C {lab_pin.sym} 2020 -480 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -360 0 0 {name=M21 l=0.45u w=34u ng=2 m=48 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -390 0 1 {name=l87 lab=bank_mid1}
C {lab_pin.sym} 1980 -360 0 1 {name=l88 lab=bank_gate1}
C {lab_pin.sym} 2020 -330 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2020 -360 0 1 {name=l90 lab=vss}
C {sg13g2_pr/rhigh.sym} 2160 -600 0 0 {name=R11 w=0.5e-6 l=8.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2160 -630 0 1 {name=l91 lab=bank_top1}
C {lab_pin.sym} 2160 -570 0 1 {name=l92 lab=bank_bias1}
C {sg13g2_pr/rhigh.sym} 2160 -420 0 0 {name=R21 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2160 -450 0 1 {name=l93 lab=bank_mid1}
C {lab_pin.sym} 2160 -390 0 1 {name=l94 lab=bank_bias1}
C {sg13g2_pr/cap_cpara.sym} 2260 -480 0 0 {name=C21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2260 -510 0 1 {name=l95 lab=bank_gate1}
C {lab_pin.sym} 2260 -450 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l97 lab=code_n1}
C {lab_pin.sym} 1980 -200 0 1 {name=l98 lab=code1}
C {lab_pin.sym} 2020 -230 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2020 -200 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -120 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -150 0 1 {name=l101 lab=code_n1}
C {lab_pin.sym} 1980 -120 0 1 {name=l102 lab=code1}
C {lab_pin.sym} 2020 -90 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2020 -120 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -200 0 0 {name=M51 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -170 0 1 {name=l105 lab=shift_n1}
C {lab_pin.sym} 2180 -200 0 1 {name=l106 lab=shift1}
C {lab_pin.sym} 2220 -230 0 1 {name=l107 lab=vcas}
C {lab_pin.sym} 2220 -200 0 1 {name=l108 lab=vcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=M61 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -170 0 1 {name=l109 lab=shift1}
C {lab_pin.sym} 2380 -200 0 1 {name=l110 lab=shift_n1}
C {lab_pin.sym} 2420 -230 0 1 {name=l111 lab=vcas}
C {lab_pin.sym} 2420 -200 0 1 {name=l112 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -80 0 0 {name=M71 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -110 0 1 {name=l113 lab=shift_n1}
C {lab_pin.sym} 2180 -80 0 1 {name=l114 lab=code1}
C {lab_pin.sym} 2220 -50 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2220 -80 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -80 0 0 {name=M81 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -110 0 1 {name=l117 lab=shift1}
C {lab_pin.sym} 2380 -80 0 1 {name=l118 lab=code_n1}
C {lab_pin.sym} 2420 -50 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2420 -80 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -200 0 0 {name=M91 l=0.45u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -170 0 1 {name=l121 lab=bank_drive1}
C {lab_pin.sym} 2580 -200 0 1 {name=l122 lab=shift1}
C {lab_pin.sym} 2620 -230 0 1 {name=l123 lab=vcas}
C {lab_pin.sym} 2620 -200 0 1 {name=l124 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -80 0 0 {name=M101 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -110 0 1 {name=l125 lab=bank_drive1}
C {lab_pin.sym} 2580 -80 0 1 {name=l126 lab=shift1}
C {lab_pin.sym} 2620 -50 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2620 -80 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -200 0 0 {name=M111 l=0.45u w=40u ng=4 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -170 0 1 {name=l129 lab=bank_gate1}
C {lab_pin.sym} 2780 -200 0 1 {name=l130 lab=bank_drive1}
C {lab_pin.sym} 2820 -230 0 1 {name=l131 lab=vcas}
C {lab_pin.sym} 2820 -200 0 1 {name=l132 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -80 0 0 {name=M121 l=0.45u w=80u ng=8 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -110 0 1 {name=l133 lab=bank_gate1}
C {lab_pin.sym} 2780 -80 0 1 {name=l134 lab=bank_drive1}
C {lab_pin.sym} 2820 -50 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2820 -80 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -200 0 0 {name=M131 l=0.45u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -170 0 1 {name=l137 lab=bank_bias1}
C {lab_pin.sym} 2980 -200 0 1 {name=l138 lab=shift1}
C {lab_pin.sym} 3020 -230 0 1 {name=l139 lab=vcas}
C {lab_pin.sym} 3020 -200 0 1 {name=l140 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -80 0 0 {name=M141 l=0.45u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -110 0 1 {name=l141 lab=bank_bias1}
C {lab_pin.sym} 2980 -80 0 1 {name=l142 lab=shift1}
C {lab_pin.sym} 3020 -50 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 3020 -80 0 1 {name=l144 lab=vss}
T {bit 2, weight 4} 3240 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -600 0 0 {name=C12 model=cap_cmim w=10.6e-6 l=10.6e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 3300 -630 0 1 {name=l145 lab=bank_top2}
C {lab_pin.sym} 3300 -570 0 1 {name=l146 lab=sw}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -480 0 0 {name=M12 l=0.45u w=34u ng=2 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -510 0 1 {name=l147 lab=bank_top2}
C {lab_pin.sym} 3280 -480 0 1 {name=l148 lab=bank_gate2}
C {lab_pin.sym} 3320 -450 0 1 {name=l149 lab=bank_mid2}
C {lab_pin.sym} 3320 -480 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -360 0 0 {name=M22 l=0.45u w=34u ng=2 m=96 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -390 0 1 {name=l151 lab=bank_mid2}
C {lab_pin.sym} 3280 -360 0 1 {name=l152 lab=bank_gate2}
C {lab_pin.sym} 3320 -330 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 3320 -360 0 1 {name=l154 lab=vss}
C {sg13g2_pr/rhigh.sym} 3460 -600 0 0 {name=R12 w=0.5e-6 l=8.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 3460 -630 0 1 {name=l155 lab=bank_top2}
C {lab_pin.sym} 3460 -570 0 1 {name=l156 lab=bank_bias2}
C {sg13g2_pr/rhigh.sym} 3460 -420 0 0 {name=R22 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 3460 -450 0 1 {name=l157 lab=bank_mid2}
C {lab_pin.sym} 3460 -390 0 1 {name=l158 lab=bank_bias2}
C {sg13g2_pr/cap_cpara.sym} 3560 -480 0 0 {name=C22 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 3560 -510 0 1 {name=l159 lab=bank_gate2}
C {lab_pin.sym} 3560 -450 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -170 0 1 {name=l161 lab=code_n2}
C {lab_pin.sym} 3280 -200 0 1 {name=l162 lab=code2}
C {lab_pin.sym} 3320 -230 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 3320 -200 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -120 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -150 0 1 {name=l165 lab=code_n2}
C {lab_pin.sym} 3280 -120 0 1 {name=l166 lab=code2}
C {lab_pin.sym} 3320 -90 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3320 -120 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -200 0 0 {name=M52 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -170 0 1 {name=l169 lab=shift_n2}
C {lab_pin.sym} 3480 -200 0 1 {name=l170 lab=shift2}
C {lab_pin.sym} 3520 -230 0 1 {name=l171 lab=vcas}
C {lab_pin.sym} 3520 -200 0 1 {name=l172 lab=vcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -200 0 0 {name=M62 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -170 0 1 {name=l173 lab=shift2}
C {lab_pin.sym} 3680 -200 0 1 {name=l174 lab=shift_n2}
C {lab_pin.sym} 3720 -230 0 1 {name=l175 lab=vcas}
C {lab_pin.sym} 3720 -200 0 1 {name=l176 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -80 0 0 {name=M72 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -110 0 1 {name=l177 lab=shift_n2}
C {lab_pin.sym} 3480 -80 0 1 {name=l178 lab=code2}
C {lab_pin.sym} 3520 -50 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 3520 -80 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -80 0 0 {name=M82 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -110 0 1 {name=l181 lab=shift2}
C {lab_pin.sym} 3680 -80 0 1 {name=l182 lab=code_n2}
C {lab_pin.sym} 3720 -50 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3720 -80 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -200 0 0 {name=M92 l=0.45u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -170 0 1 {name=l185 lab=bank_drive2}
C {lab_pin.sym} 3880 -200 0 1 {name=l186 lab=shift2}
C {lab_pin.sym} 3920 -230 0 1 {name=l187 lab=vcas}
C {lab_pin.sym} 3920 -200 0 1 {name=l188 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -80 0 0 {name=M102 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -110 0 1 {name=l189 lab=bank_drive2}
C {lab_pin.sym} 3880 -80 0 1 {name=l190 lab=shift2}
C {lab_pin.sym} 3920 -50 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 3920 -80 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -200 0 0 {name=M112 l=0.45u w=40u ng=4 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -170 0 1 {name=l193 lab=bank_gate2}
C {lab_pin.sym} 4080 -200 0 1 {name=l194 lab=bank_drive2}
C {lab_pin.sym} 4120 -230 0 1 {name=l195 lab=vcas}
C {lab_pin.sym} 4120 -200 0 1 {name=l196 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 -80 0 0 {name=M122 l=0.45u w=80u ng=8 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -110 0 1 {name=l197 lab=bank_gate2}
C {lab_pin.sym} 4080 -80 0 1 {name=l198 lab=bank_drive2}
C {lab_pin.sym} 4120 -50 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 4120 -80 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -200 0 0 {name=M132 l=0.45u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -170 0 1 {name=l201 lab=bank_bias2}
C {lab_pin.sym} 4280 -200 0 1 {name=l202 lab=shift2}
C {lab_pin.sym} 4320 -230 0 1 {name=l203 lab=vcas}
C {lab_pin.sym} 4320 -200 0 1 {name=l204 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -80 0 0 {name=M142 l=0.45u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -110 0 1 {name=l205 lab=bank_bias2}
C {lab_pin.sym} 4280 -80 0 1 {name=l206 lab=shift2}
C {lab_pin.sym} 4320 -50 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 4320 -80 0 1 {name=l208 lab=vss}
T {bit 3, weight 8} 4540 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 4600 -600 0 0 {name=C13 model=cap_cmim w=10.6e-6 l=10.6e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 4600 -630 0 1 {name=l209 lab=bank_top3}
C {lab_pin.sym} 4600 -570 0 1 {name=l210 lab=sw}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -480 0 0 {name=M13 l=0.45u w=34u ng=2 m=40 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -510 0 1 {name=l211 lab=bank_top3}
C {lab_pin.sym} 4580 -480 0 1 {name=l212 lab=bank_gate3}
C {lab_pin.sym} 4620 -450 0 1 {name=l213 lab=bank_mid3}
C {lab_pin.sym} 4620 -480 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -360 0 0 {name=M23 l=0.45u w=34u ng=2 m=192 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -390 0 1 {name=l215 lab=bank_mid3}
C {lab_pin.sym} 4580 -360 0 1 {name=l216 lab=bank_gate3}
C {lab_pin.sym} 4620 -330 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 4620 -360 0 1 {name=l218 lab=vss}
C {sg13g2_pr/rhigh.sym} 4760 -600 0 0 {name=R13 w=0.5e-6 l=8.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 4760 -630 0 1 {name=l219 lab=bank_top3}
C {lab_pin.sym} 4760 -570 0 1 {name=l220 lab=bank_bias3}
C {sg13g2_pr/rhigh.sym} 4760 -420 0 0 {name=R23 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 4760 -450 0 1 {name=l221 lab=bank_mid3}
C {lab_pin.sym} 4760 -390 0 1 {name=l222 lab=bank_bias3}
C {sg13g2_pr/cap_cpara.sym} 4860 -480 0 0 {name=C23 model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 4860 -510 0 1 {name=l223 lab=bank_gate3}
C {lab_pin.sym} 4860 -450 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -200 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -170 0 1 {name=l225 lab=code_n3}
C {lab_pin.sym} 4580 -200 0 1 {name=l226 lab=code3}
C {lab_pin.sym} 4620 -230 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 4620 -200 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -120 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -150 0 1 {name=l229 lab=code_n3}
C {lab_pin.sym} 4580 -120 0 1 {name=l230 lab=code3}
C {lab_pin.sym} 4620 -90 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 4620 -120 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -200 0 0 {name=M53 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -170 0 1 {name=l233 lab=shift_n3}
C {lab_pin.sym} 4780 -200 0 1 {name=l234 lab=shift3}
C {lab_pin.sym} 4820 -230 0 1 {name=l235 lab=vcas}
C {lab_pin.sym} 4820 -200 0 1 {name=l236 lab=vcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -200 0 0 {name=M63 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -170 0 1 {name=l237 lab=shift3}
C {lab_pin.sym} 4980 -200 0 1 {name=l238 lab=shift_n3}
C {lab_pin.sym} 5020 -230 0 1 {name=l239 lab=vcas}
C {lab_pin.sym} 5020 -200 0 1 {name=l240 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 -80 0 0 {name=M73 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -110 0 1 {name=l241 lab=shift_n3}
C {lab_pin.sym} 4780 -80 0 1 {name=l242 lab=code3}
C {lab_pin.sym} 4820 -50 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 4820 -80 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -80 0 0 {name=M83 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -110 0 1 {name=l245 lab=shift3}
C {lab_pin.sym} 4980 -80 0 1 {name=l246 lab=code_n3}
C {lab_pin.sym} 5020 -50 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 5020 -80 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -200 0 0 {name=M93 l=0.45u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -170 0 1 {name=l249 lab=bank_drive3}
C {lab_pin.sym} 5180 -200 0 1 {name=l250 lab=shift3}
C {lab_pin.sym} 5220 -230 0 1 {name=l251 lab=vcas}
C {lab_pin.sym} 5220 -200 0 1 {name=l252 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 -80 0 0 {name=M103 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -110 0 1 {name=l253 lab=bank_drive3}
C {lab_pin.sym} 5180 -80 0 1 {name=l254 lab=shift3}
C {lab_pin.sym} 5220 -50 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 5220 -80 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -200 0 0 {name=M113 l=0.45u w=40u ng=4 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -170 0 1 {name=l257 lab=bank_gate3}
C {lab_pin.sym} 5380 -200 0 1 {name=l258 lab=bank_drive3}
C {lab_pin.sym} 5420 -230 0 1 {name=l259 lab=vcas}
C {lab_pin.sym} 5420 -200 0 1 {name=l260 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 -80 0 0 {name=M123 l=0.45u w=80u ng=8 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -110 0 1 {name=l261 lab=bank_gate3}
C {lab_pin.sym} 5380 -80 0 1 {name=l262 lab=bank_drive3}
C {lab_pin.sym} 5420 -50 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 5420 -80 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -200 0 0 {name=M133 l=0.45u w=8u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -170 0 1 {name=l265 lab=bank_bias3}
C {lab_pin.sym} 5580 -200 0 1 {name=l266 lab=shift3}
C {lab_pin.sym} 5620 -230 0 1 {name=l267 lab=vcas}
C {lab_pin.sym} 5620 -200 0 1 {name=l268 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 -80 0 0 {name=M143 l=0.45u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -110 0 1 {name=l269 lab=bank_bias3}
C {lab_pin.sym} 5580 -80 0 1 {name=l270 lab=shift3}
C {lab_pin.sym} 5620 -50 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 5620 -80 0 1 {name=l272 lab=vss}
