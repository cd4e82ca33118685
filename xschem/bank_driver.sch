v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
bank_driver.sch
Level shifters and drivers of the bank switches
------------------------------------------------} -400 -900 0 0 0.3 0.3 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=code3}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=code2}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=code1}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=code0}
C {opin.sym} -400 -540 0 0 {name=p5 lab=bank_gate3}
C {opin.sym} -400 -500 0 0 {name=p6 lab=bank_gate2}
C {opin.sym} -400 -460 0 0 {name=p7 lab=bank_gate1}
C {opin.sym} -400 -420 0 0 {name=p8 lab=bank_gate0}
C {opin.sym} -400 -380 0 0 {name=p9 lab=bank_bias3}
C {opin.sym} -400 -340 0 0 {name=p10 lab=bank_bias2}
C {opin.sym} -400 -300 0 0 {name=p11 lab=bank_bias1}
C {opin.sym} -400 -260 0 0 {name=p12 lab=bank_bias0}
C {iopin.sym} -400 -220 0 0 {name=p13 lab=vcas}
C {iopin.sym} -400 -180 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p15 lab=vss}
T {bit 0} 0 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=code_n0}
C {lab_pin.sym} -20 -600 0 1 {name=l2 lab=code0}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l5 lab=code_n0}
C {lab_pin.sym} -20 -480 0 1 {name=l6 lab=code0}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 0 {name=M50 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l9 lab=shift_n0}
C {lab_pin.sym} 180 -600 0 1 {name=l10 lab=shift0}
C {lab_pin.sym} 220 -570 0 1 {name=l11 lab=vcas}
C {lab_pin.sym} 220 -600 0 1 {name=l12 lab=vcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=M60 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l13 lab=shift0}
C {lab_pin.sym} 380 -600 0 1 {name=l14 lab=shift_n0}
C {lab_pin.sym} 420 -570 0 1 {name=l15 lab=vcas}
C {lab_pin.sym} 420 -600 0 1 {name=l16 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -480 0 0 {name=M70 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -510 0 1 {name=l17 lab=shift_n0}
C {lab_pin.sym} 180 -480 0 1 {name=l18 lab=code0}
C {lab_pin.sym} 220 -450 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -480 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -480 0 0 {name=M80 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l21 lab=shift0}
C {lab_pin.sym} 380 -480 0 1 {name=l22 lab=code_n0}
C {lab_pin.sym} 420 -450 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 -480 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=M90 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l25 lab=bank_drive0}
C {lab_pin.sym} 580 -600 0 1 {name=l26 lab=shift0}
C {lab_pin.sym} 620 -570 0 1 {name=l27 lab=vcas}
C {lab_pin.sym} 620 -600 0 1 {name=l28 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -480 0 0 {name=M100 l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=l29 lab=bank_drive0}
C {lab_pin.sym} 580 -480 0 1 {name=l30 lab=shift0}
C {lab_pin.sym} 620 -450 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 -480 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=M110 l=0.45u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l33 lab=bank_gate0}
C {lab_pin.sym} 780 -600 0 1 {name=l34 lab=bank_drive0}
C {lab_pin.sym} 820 -570 0 1 {name=l35 lab=vcas}
C {lab_pin.sym} 820 -600 0 1 {name=l36 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -480 0 0 {name=M120 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -510 0 1 {name=l37 lab=bank_gate0}
C {lab_pin.sym} 780 -480 0 1 {name=l38 lab=bank_drive0}
C {lab_pin.sym} 820 -450 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 -480 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -600 0 0 {name=M130 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l41 lab=bank_bias0}
C {lab_pin.sym} 980 -600 0 1 {name=l42 lab=shift0}
C {lab_pin.sym} 1020 -570 0 1 {name=l43 lab=vcas}
C {lab_pin.sym} 1020 -600 0 1 {name=l44 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -480 0 0 {name=M140 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -510 0 1 {name=l45 lab=bank_bias0}
C {lab_pin.sym} 980 -480 0 1 {name=l46 lab=shift0}
C {lab_pin.sym} 1020 -450 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 -480 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -600 0 0 {name=C20 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 1 {name=l49 lab=bank_gate0}
C {lab_pin.sym} 1200 -570 0 1 {name=l50 lab=vss}
T {level shifter: 16u nmos against a 2u latch pmos, so the bank acts about 2 ns after the code bit} 0 -380 0 0 0.25 0.25 {}
T {predriver: strong pull-down, weak 3u pull-up per unit, so a unit turns on in about 2 ns and off about 6 ns after the code bit} 0 -350 0 0 0.25 0.25 {}
T {switching on before off keeps the tank from a dip in capacitance, which put 4.1 V on sw at 8 to 7} 0 -320 0 0 0.25 0.25 {}
T {buffer pmos 120u per unit turns the unit on fast; nmos 80u per unit holds the off gate at AC ground, a 20u one cost 13% of the off-state Q} 0 -290 0 0 0.25 0.25 {}
T {bias driver scales with the unit; bias returns to 0 V with the gate, so no bias current flows while on} 0 -260 0 0 0.25 0.25 {}
T {bit 1} 1500 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l51 lab=code_n1}
C {lab_pin.sym} 1480 -600 0 1 {name=l52 lab=code1}
C {lab_pin.sym} 1520 -570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1520 -600 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -480 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -510 0 1 {name=l55 lab=code_n1}
C {lab_pin.sym} 1480 -480 0 1 {name=l56 lab=code1}
C {lab_pin.sym} 1520 -450 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1520 -480 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -600 0 0 {name=M51 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l59 lab=shift_n1}
C {lab_pin.sym} 1680 -600 0 1 {name=l60 lab=shift1}
C {lab_pin.sym} 1720 -570 0 1 {name=l61 lab=vcas}
C {lab_pin.sym} 1720 -600 0 1 {name=l62 lab=vcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -600 0 0 {name=M61 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 1 {name=l63 lab=shift1}
C {lab_pin.sym} 1880 -600 0 1 {name=l64 lab=shift_n1}
C {lab_pin.sym} 1920 -570 0 1 {name=l65 lab=vcas}
C {lab_pin.sym} 1920 -600 0 1 {name=l66 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -480 0 0 {name=M71 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -510 0 1 {name=l67 lab=shift_n1}
C {lab_pin.sym} 1680 -480 0 1 {name=l68 lab=code1}
C {lab_pin.sym} 1720 -450 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1720 -480 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -480 0 0 {name=M81 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -510 0 1 {name=l71 lab=shift1}
C {lab_pin.sym} 1880 -480 0 1 {name=l72 lab=code_n1}
C {lab_pin.sym} 1920 -450 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1920 -480 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -600 0 0 {name=M91 l=0.45u w=3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l75 lab=bank_drive1}
C {lab_pin.sym} 2080 -600 0 1 {name=l76 lab=shift1}
C {lab_pin.sym} 2120 -570 0 1 {name=l77 lab=vcas}
C {lab_pin.sym} 2120 -600 0 1 {name=l78 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -480 0 0 {name=M101 l=0.45u w=24u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -510 0 1 {name=l79 lab=bank_drive1}
C {lab_pin.sym} 2080 -480 0 1 {name=l80 lab=shift1}
C {lab_pin.sym} 2120 -450 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2120 -480 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -600 0 0 {name=M111 l=0.45u w=120u ng=12 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -630 0 1 {name=l83 lab=bank_gate1}
C {lab_pin.sym} 2280 -600 0 1 {name=l84 lab=bank_drive1}
C {lab_pin.sym} 2320 -570 0 1 {name=l85 lab=vcas}
C {lab_pin.sym} 2320 -600 0 1 {name=l86 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -480 0 0 {name=M121 l=0.45u w=80u ng=8 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -510 0 1 {name=l87 lab=bank_gate1}
C {lab_pin.sym} 2280 -480 0 1 {name=l88 lab=bank_drive1}
C {lab_pin.sym} 2320 -450 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2320 -480 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -600 0 0 {name=M131 l=0.45u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -630 0 1 {name=l91 lab=bank_bias1}
C {lab_pin.sym} 2480 -600 0 1 {name=l92 lab=shift1}
C {lab_pin.sym} 2520 -570 0 1 {name=l93 lab=vcas}
C {lab_pin.sym} 2520 -600 0 1 {name=l94 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -480 0 0 {name=M141 l=0.45u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -510 0 1 {name=l95 lab=bank_bias1}
C {lab_pin.sym} 2480 -480 0 1 {name=l96 lab=shift1}
C {lab_pin.sym} 2520 -450 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2520 -480 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 -600 0 0 {name=C21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2700 -630 0 1 {name=l99 lab=bank_gate1}
C {lab_pin.sym} 2700 -570 0 1 {name=l100 lab=vss}
T {bit 2} 3000 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l101 lab=code_n2}
C {lab_pin.sym} 2980 -600 0 1 {name=l102 lab=code2}
C {lab_pin.sym} 3020 -570 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 3020 -600 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -480 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -510 0 1 {name=l105 lab=code_n2}
C {lab_pin.sym} 2980 -480 0 1 {name=l106 lab=code2}
C {lab_pin.sym} 3020 -450 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3020 -480 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -600 0 0 {name=M52 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -630 0 1 {name=l109 lab=shift_n2}
C {lab_pin.sym} 3180 -600 0 1 {name=l110 lab=shift2}
C {lab_pin.sym} 3220 -570 0 1 {name=l111 lab=vcas}
C {lab_pin.sym} 3220 -600 0 1 {name=l112 lab=vcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -600 0 0 {name=M62 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -630 0 1 {name=l113 lab=shift2}
C {lab_pin.sym} 3380 -600 0 1 {name=l114 lab=shift_n2}
C {lab_pin.sym} 3420 -570 0 1 {name=l115 lab=vcas}
C {lab_pin.sym} 3420 -600 0 1 {name=l116 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -480 0 0 {name=M72 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -510 0 1 {name=l117 lab=shift_n2}
C {lab_pin.sym} 3180 -480 0 1 {name=l118 lab=code2}
C {lab_pin.sym} 3220 -450 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3220 -480 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -480 0 0 {name=M82 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -510 0 1 {name=l121 lab=shift2}
C {lab_pin.sym} 3380 -480 0 1 {name=l122 lab=code_n2}
C {lab_pin.sym} 3420 -450 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3420 -480 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -600 0 0 {name=M92 l=0.45u w=3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -630 0 1 {name=l125 lab=bank_drive2}
C {lab_pin.sym} 3580 -600 0 1 {name=l126 lab=shift2}
C {lab_pin.sym} 3620 -570 0 1 {name=l127 lab=vcas}
C {lab_pin.sym} 3620 -600 0 1 {name=l128 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -480 0 0 {name=M102 l=0.45u w=24u ng=4 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -510 0 1 {name=l129 lab=bank_drive2}
C {lab_pin.sym} 3580 -480 0 1 {name=l130 lab=shift2}
C {lab_pin.sym} 3620 -450 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3620 -480 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -600 0 0 {name=M112 l=0.45u w=120u ng=12 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -630 0 1 {name=l133 lab=bank_gate2}
C {lab_pin.sym} 3780 -600 0 1 {name=l134 lab=bank_drive2}
C {lab_pin.sym} 3820 -570 0 1 {name=l135 lab=vcas}
C {lab_pin.sym} 3820 -600 0 1 {name=l136 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -480 0 0 {name=M122 l=0.45u w=80u ng=8 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -510 0 1 {name=l137 lab=bank_gate2}
C {lab_pin.sym} 3780 -480 0 1 {name=l138 lab=bank_drive2}
C {lab_pin.sym} 3820 -450 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 3820 -480 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -600 0 0 {name=M132 l=0.45u w=8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -630 0 1 {name=l141 lab=bank_bias2}
C {lab_pin.sym} 3980 -600 0 1 {name=l142 lab=shift2}
C {lab_pin.sym} 4020 -570 0 1 {name=l143 lab=vcas}
C {lab_pin.sym} 4020 -600 0 1 {name=l144 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -480 0 0 {name=M142 l=0.45u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -510 0 1 {name=l145 lab=bank_bias2}
C {lab_pin.sym} 3980 -480 0 1 {name=l146 lab=shift2}
C {lab_pin.sym} 4020 -450 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 4020 -480 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 -600 0 0 {name=C22 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 4200 -630 0 1 {name=l149 lab=bank_gate2}
C {lab_pin.sym} 4200 -570 0 1 {name=l150 lab=vss}
T {bit 3} 4500 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -600 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -630 0 1 {name=l151 lab=code_n3}
C {lab_pin.sym} 4480 -600 0 1 {name=l152 lab=code3}
C {lab_pin.sym} 4520 -570 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 4520 -600 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -480 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -510 0 1 {name=l155 lab=code_n3}
C {lab_pin.sym} 4480 -480 0 1 {name=l156 lab=code3}
C {lab_pin.sym} 4520 -450 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 4520 -480 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -600 0 0 {name=M53 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 -630 0 1 {name=l159 lab=shift_n3}
C {lab_pin.sym} 4680 -600 0 1 {name=l160 lab=shift3}
C {lab_pin.sym} 4720 -570 0 1 {name=l161 lab=vcas}
C {lab_pin.sym} 4720 -600 0 1 {name=l162 lab=vcas}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -600 0 0 {name=M63 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -630 0 1 {name=l163 lab=shift3}
C {lab_pin.sym} 4880 -600 0 1 {name=l164 lab=shift_n3}
C {lab_pin.sym} 4920 -570 0 1 {name=l165 lab=vcas}
C {lab_pin.sym} 4920 -600 0 1 {name=l166 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 -480 0 0 {name=M73 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 -510 0 1 {name=l167 lab=shift_n3}
C {lab_pin.sym} 4680 -480 0 1 {name=l168 lab=code3}
C {lab_pin.sym} 4720 -450 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 4720 -480 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 -480 0 0 {name=M83 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -510 0 1 {name=l171 lab=shift3}
C {lab_pin.sym} 4880 -480 0 1 {name=l172 lab=code_n3}
C {lab_pin.sym} 4920 -450 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 4920 -480 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -600 0 0 {name=M93 l=0.45u w=3u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -630 0 1 {name=l175 lab=bank_drive3}
C {lab_pin.sym} 5080 -600 0 1 {name=l176 lab=shift3}
C {lab_pin.sym} 5120 -570 0 1 {name=l177 lab=vcas}
C {lab_pin.sym} 5120 -600 0 1 {name=l178 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -480 0 0 {name=M103 l=0.45u w=24u ng=4 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 -510 0 1 {name=l179 lab=bank_drive3}
C {lab_pin.sym} 5080 -480 0 1 {name=l180 lab=shift3}
C {lab_pin.sym} 5120 -450 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 5120 -480 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -600 0 0 {name=M113 l=0.45u w=120u ng=12 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -630 0 1 {name=l183 lab=bank_gate3}
C {lab_pin.sym} 5280 -600 0 1 {name=l184 lab=bank_drive3}
C {lab_pin.sym} 5320 -570 0 1 {name=l185 lab=vcas}
C {lab_pin.sym} 5320 -600 0 1 {name=l186 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 -480 0 0 {name=M123 l=0.45u w=80u ng=8 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 -510 0 1 {name=l187 lab=bank_gate3}
C {lab_pin.sym} 5280 -480 0 1 {name=l188 lab=bank_drive3}
C {lab_pin.sym} 5320 -450 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 5320 -480 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 -600 0 0 {name=M133 l=0.45u w=8u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 -630 0 1 {name=l191 lab=bank_bias3}
C {lab_pin.sym} 5480 -600 0 1 {name=l192 lab=shift3}
C {lab_pin.sym} 5520 -570 0 1 {name=l193 lab=vcas}
C {lab_pin.sym} 5520 -600 0 1 {name=l194 lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 -480 0 0 {name=M143 l=0.45u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 -510 0 1 {name=l195 lab=bank_bias3}
C {lab_pin.sym} 5480 -480 0 1 {name=l196 lab=shift3}
C {lab_pin.sym} 5520 -450 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 5520 -480 0 1 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5700 -600 0 0 {name=C23 model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 5700 -630 0 1 {name=l199 lab=bank_gate3}
C {lab_pin.sym} 5700 -570 0 1 {name=l200 lab=vss}
