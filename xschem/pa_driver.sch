v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rf_in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vb}
C {opin.sym} -400 80 0 0 {name=p3 lab=gate}
C {opin.sym} -400 120 0 0 {name=p4 lab=samp_n}
C {opin.sym} -400 160 0 0 {name=p5 lab=strobe}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=rf_n}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l3 lab=rf_in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {small input cap on the 50 ohm source} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MNIN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=rf_n}
C {lab_pin.sym} 380 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l7 lab=rf_in}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {min input load} 400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MPST l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=stretch}
C {lab_pin.sym} 740 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 700 0 0 1 {name=l11 lab=rf_n}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {fast rise with rf_in} 760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MNST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=stretch}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l15 lab=rf_n}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {weak pull-down stretches a about 200 ps past rf_in} 1120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPST1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=a_n}
C {lab_pin.sym} 1460 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l19 lab=stretch}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
T {low threshold, detects the slow fall late} 1480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNST1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=a_n}
C {lab_pin.sym} 1820 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1780 0 0 1 {name=l23 lab=stretch}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
T {strong pull-down, low threshold} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPST2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=a}
C {lab_pin.sym} 20 170 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -20 200 0 1 {name=l27 lab=a_n}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {drives the NAND and the duty ramp} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=MNST2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l29 lab=a}
C {lab_pin.sym} 380 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 340 200 0 1 {name=l31 lab=a_n}
C {lab_pin.sym} 380 200 0 1 {name=l32 lab=vss}
T {fan-out 4 to a} 400 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 200 0 0 {name=CWA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l33 lab=a}
C {lab_pin.sym} 720 230 0 1 {name=l34 lab=vss}
T {wire a} 760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 200 0 0 {name=MPD l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l35 lab=ramp}
C {lab_pin.sym} 1100 170 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1060 200 0 1 {name=l37 lab=a}
C {lab_pin.sym} 1100 200 0 1 {name=l38 lab=vdd}
T {fast reset of the ramp while a is low} 1120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MND l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l39 lab=ramp}
C {lab_pin.sym} 1460 230 0 1 {name=l40 lab=dtail}
C {lab_pin.sym} 1420 200 0 1 {name=l41 lab=a}
C {lab_pin.sym} 1460 200 0 1 {name=l42 lab=vss}
T {switch above the starved device} 1480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNDS l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l43 lab=dtail}
C {lab_pin.sym} 1820 230 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1780 200 0 1 {name=l45 lab=vb}
C {lab_pin.sym} 1820 200 0 1 {name=l46 lab=vss}
T {starved current sets the on-time} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CD model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l47 lab=ramp}
C {lab_pin.sym} 0 430 0 1 {name=l48 lab=vss}
T {ramp capacitor, about 30 fF} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 400 0 0 {name=MPDL1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 430 0 1 {name=l49 lab=ramp_n}
C {lab_pin.sym} 380 370 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 340 400 0 1 {name=l51 lab=ramp}
C {lab_pin.sym} 380 400 0 1 {name=l52 lab=vdd}
T {sharpens the slow ramp} 400 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MNDL1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l53 lab=ramp_n}
C {lab_pin.sym} 740 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 700 400 0 1 {name=l55 lab=ramp}
C {lab_pin.sym} 740 400 0 1 {name=l56 lab=vss}
T {sharpens the slow ramp} 760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 400 0 0 {name=MPDL2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 430 0 1 {name=l57 lab=ramp_b}
C {lab_pin.sym} 1100 370 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1060 400 0 1 {name=l59 lab=ramp_n}
C {lab_pin.sym} 1100 400 0 1 {name=l60 lab=vdd}
T {drives the NAND} 1120 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=MNDL2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l61 lab=ramp_b}
C {lab_pin.sym} 1460 430 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l63 lab=ramp_n}
C {lab_pin.sym} 1460 400 0 1 {name=l64 lab=vss}
T {drives the NAND} 1480 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPG1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l65 lab=pulse_n}
C {lab_pin.sym} 1820 370 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1780 400 0 1 {name=l67 lab=a}
C {lab_pin.sym} 1820 400 0 1 {name=l68 lab=vdd}
T {NAND pull-up} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPG2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l69 lab=pulse_n}
C {lab_pin.sym} 20 570 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} -20 600 0 1 {name=l71 lab=ramp_b}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=vdd}
T {NAND pull-up} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=MNG1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l73 lab=pulse_n}
C {lab_pin.sym} 380 630 0 1 {name=l74 lab=gmid}
C {lab_pin.sym} 340 600 0 1 {name=l75 lab=a}
C {lab_pin.sym} 380 600 0 1 {name=l76 lab=vss}
T {NAND of a and the delayed ramp} 400 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MNG2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l77 lab=gmid}
C {lab_pin.sym} 740 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 700 600 0 1 {name=l79 lab=ramp_b}
C {lab_pin.sym} 740 600 0 1 {name=l80 lab=vss}
T {series pair, twice unit width} 760 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 600 0 0 {name=CWP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1080 570 0 1 {name=l81 lab=pulse_n}
C {lab_pin.sym} 1080 630 0 1 {name=l82 lab=vss}
T {wire pulse_n} 1120 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MPTP1 l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l83 lab=drive1}
C {lab_pin.sym} 1460 570 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1420 600 0 1 {name=l85 lab=pulse_n}
C {lab_pin.sym} 1460 600 0 1 {name=l86 lab=vdd}
T {fan-out about 5} 1480 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNTP1 l=0.13u w=18u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l87 lab=drive1}
C {lab_pin.sym} 1820 630 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1780 600 0 1 {name=l89 lab=pulse_n}
C {lab_pin.sym} 1820 600 0 1 {name=l90 lab=vss}
T {fan-out about 5} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPTP2 l=0.13u w=200u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l91 lab=drive2}
C {lab_pin.sym} 20 770 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} -20 800 0 1 {name=l93 lab=drive1}
C {lab_pin.sym} 20 800 0 1 {name=l94 lab=vdd}
T {fan-out about 5 to the output stage} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=MNTP2 l=0.13u w=90u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l95 lab=drive2}
C {lab_pin.sym} 380 830 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 340 800 0 1 {name=l97 lab=drive1}
C {lab_pin.sym} 380 800 0 1 {name=l98 lab=vss}
T {fan-out about 5 to the output stage} 400 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 800 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l99 lab=drive2}
C {lab_pin.sym} 720 830 0 1 {name=l100 lab=vss}
T {wire to the output stage} 760 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 800 0 0 {name=MPTP3 l=0.13u w=800u ng=160 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 1 {name=l101 lab=gate}
C {lab_pin.sym} 1100 770 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1060 800 0 1 {name=l103 lab=drive2}
C {lab_pin.sym} 1100 800 0 1 {name=l104 lab=vdd}
T {sized for a 2000 um, 0.13 um sg13_lv switch gate plus 50 fF (2.4 pF); scale all TP stages with it} 1120 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=MNTP3 l=0.13u w=350u ng=70 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l105 lab=gate}
C {lab_pin.sym} 1460 830 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l107 lab=drive2}
C {lab_pin.sym} 1460 800 0 1 {name=l108 lab=vss}
T {sets a 40 ps fall into 2.4 pF} 1480 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MPSA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 1 {name=l109 lab=smid}
C {lab_pin.sym} 1820 770 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1780 800 0 1 {name=l111 lab=gate}
C {lab_pin.sym} 1820 800 0 1 {name=l112 lab=vdd}
T {series pull-up, 20 fF sampler load} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPSB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l113 lab=samp_n}
C {lab_pin.sym} 20 970 0 1 {name=l114 lab=smid}
C {lab_pin.sym} -20 1000 0 1 {name=l115 lab=drive1}
C {lab_pin.sym} 20 1000 0 1 {name=l116 lab=vdd}
T {rises only after gate has fallen} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1000 0 0 {name=MNSA l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 970 0 1 {name=l117 lab=samp_n}
C {lab_pin.sym} 380 1030 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 340 1000 0 1 {name=l119 lab=drive1}
C {lab_pin.sym} 380 1000 0 1 {name=l120 lab=vss}
T {weak on purpose, sets samp_n about 10 ps ahead of gate} 400 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MNSB l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l121 lab=samp_n}
C {lab_pin.sym} 740 1030 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 700 1000 0 1 {name=l123 lab=gate}
C {lab_pin.sym} 740 1000 0 1 {name=l124 lab=vss}
T {holds samp_n low while gate is high} 760 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1000 0 0 {name=MPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1030 0 1 {name=l125 lab=sramp}
C {lab_pin.sym} 1100 970 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1060 1000 0 1 {name=l127 lab=drive1}
C {lab_pin.sym} 1100 1000 0 1 {name=l128 lab=vdd}
T {resets at turn-off, so the strobe ends inside the on-time} 1120 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=MNS l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l129 lab=sramp}
C {lab_pin.sym} 1460 1030 0 1 {name=l130 lab=stail}
C {lab_pin.sym} 1420 1000 0 1 {name=l131 lab=drive1}
C {lab_pin.sym} 1460 1000 0 1 {name=l132 lab=vss}
T {switch above the starved device} 1480 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MNSS l=0.5u w=8.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l133 lab=stail}
C {lab_pin.sym} 1820 1030 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1780 1000 0 1 {name=l135 lab=vb}
C {lab_pin.sym} 1820 1000 0 1 {name=l136 lab=vss}
T {1.7x the duty current, strobe near a third of the on-time} 1840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CS model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l137 lab=sramp}
C {lab_pin.sym} 0 1230 0 1 {name=l138 lab=vss}
T {0.6x the duty ramp capacitor, about 18 fF} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1200 0 0 {name=MPSR1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1230 0 1 {name=l139 lab=strobe_on}
C {lab_pin.sym} 380 1170 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 340 1200 0 1 {name=l141 lab=sramp}
C {lab_pin.sym} 380 1200 0 1 {name=l142 lab=vdd}
T {high threshold, strobe starts early on the ramp} 400 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MNSR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l143 lab=strobe_on}
C {lab_pin.sym} 740 1230 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 700 1200 0 1 {name=l145 lab=sramp}
C {lab_pin.sym} 740 1200 0 1 {name=l146 lab=vss}
T {high threshold} 760 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1200 0 0 {name=MPSR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1230 0 1 {name=l147 lab=strobe_on_n}
C {lab_pin.sym} 1100 1170 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 1060 1200 0 1 {name=l149 lab=strobe_on}
C {lab_pin.sym} 1100 1200 0 1 {name=l150 lab=vdd}
T {minimum} 1120 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=MNSR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l151 lab=strobe_on_n}
C {lab_pin.sym} 1460 1230 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1420 1200 0 1 {name=l153 lab=strobe_on}
C {lab_pin.sym} 1460 1200 0 1 {name=l154 lab=vss}
T {minimum} 1480 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MPSD1 l=0.22u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l155 lab=sdel}
C {lab_pin.sym} 1820 1170 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 1780 1200 0 1 {name=l157 lab=strobe_on_n}
C {lab_pin.sym} 1820 1200 0 1 {name=l158 lab=vdd}
T {long channels set the strobe width} 1840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNSD1 l=0.22u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l159 lab=sdel}
C {lab_pin.sym} 20 1430 0 1 {name=l160 lab=vss}
C {lab_pin.sym} -20 1400 0 1 {name=l161 lab=strobe_on_n}
C {lab_pin.sym} 20 1400 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1400 0 0 {name=MPSD2 l=0.22u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1430 0 1 {name=l163 lab=strobe_off_n}
C {lab_pin.sym} 380 1370 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 340 1400 0 1 {name=l165 lab=sdel}
C {lab_pin.sym} 380 1400 0 1 {name=l166 lab=vdd}
T {long channel, width delay} 400 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1400 0 0 {name=MNSD2 l=0.22u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1370 0 1 {name=l167 lab=strobe_off_n}
C {lab_pin.sym} 740 1430 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 700 1400 0 1 {name=l169 lab=sdel}
C {lab_pin.sym} 740 1400 0 1 {name=l170 lab=vss}
T {long channel, width delay} 760 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1400 0 0 {name=MPN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1430 0 1 {name=l171 lab=strobe_n}
C {lab_pin.sym} 1100 1370 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 1060 1400 0 1 {name=l173 lab=strobe_on}
C {lab_pin.sym} 1100 1400 0 1 {name=l174 lab=vdd}
T {minimum NAND} 1120 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1400 0 0 {name=MPN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1430 0 1 {name=l175 lab=strobe_n}
C {lab_pin.sym} 1460 1370 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 1420 1400 0 1 {name=l177 lab=strobe_off_n}
C {lab_pin.sym} 1460 1400 0 1 {name=l178 lab=vdd}
T {minimum NAND} 1480 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MNN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l179 lab=strobe_n}
C {lab_pin.sym} 1820 1430 0 1 {name=l180 lab=nmid}
C {lab_pin.sym} 1780 1400 0 1 {name=l181 lab=strobe_on}
C {lab_pin.sym} 1820 1400 0 1 {name=l182 lab=vss}
T {minimum NAND} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l183 lab=nmid}
C {lab_pin.sym} 20 1630 0 1 {name=l184 lab=vss}
C {lab_pin.sym} -20 1600 0 1 {name=l185 lab=strobe_off_n}
C {lab_pin.sym} 20 1600 0 1 {name=l186 lab=vss}
T {minimum NAND} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1600 0 0 {name=MPSO l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1630 0 1 {name=l187 lab=strobe}
C {lab_pin.sym} 380 1570 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 340 1600 0 1 {name=l189 lab=strobe_n}
C {lab_pin.sym} 380 1600 0 1 {name=l190 lab=vdd}
T {sized for 50 fF of comparator clock gates} 400 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MNSO l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 1 {name=l191 lab=strobe}
C {lab_pin.sym} 740 1630 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 700 1600 0 1 {name=l193 lab=strobe_n}
C {lab_pin.sym} 740 1600 0 1 {name=l194 lab=vss}
T {drives the 20 fF strobe load} 760 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1600 0 0 {name=CVB model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1570 0 1 {name=l195 lab=vb}
C {lab_pin.sym} 1080 1630 0 1 {name=l196 lab=vss}
T {holds vb against ramp kickback} 1120 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1600 0 0 {name=CDEC model=cap_cmim w=40u l=40u m=4 spiceprefix=X}
C {lab_pin.sym} 1440 1570 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1440 1630 0 1 {name=l198 lab=vss}
T {local decoupling, about 10 pF} 1480 1540 0 0 0.2 0.2 {}
