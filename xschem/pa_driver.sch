v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
pa_driver.sch
Switch gate, cascode gate, sampler and strobe drive
------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=rf_in}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=vb}
C {opin.sym} -400 -120 0 0 {name=p3 lab=gate}
C {opin.sym} -400 -80 0 0 {name=p4 lab=cas_drive}
C {opin.sym} -400 -40 0 0 {name=p5 lab=samp_n}
C {opin.sym} -400 0 0 0 {name=p6 lab=strobe}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
T {input buffer} 0 -400 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -290 0 0 {name=MP1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -260 0 1 {name=l1 lab=rf_n}
C {lab_pin.sym} 60 -320 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -290 0 0 {name=l3 lab=rf_in}
C {lab_pin.sym} 60 -290 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -290 0 0 {name=MN1 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -320 0 1 {name=l5 lab=rf_n}
C {lab_pin.sym} 820 -260 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 780 -290 0 0 {name=l7 lab=rf_in}
C {lab_pin.sym} 820 -290 0 1 {name=l8 lab=vss}
T {n-heavy: its low threshold holds the rf_in bound between 50.7 and 54% over the corners} 870 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -290 0 0 {name=MP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -260 0 1 {name=l9 lab=rf_b}
C {lab_pin.sym} 1580 -320 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1540 -290 0 0 {name=l11 lab=rf_n}
C {lab_pin.sym} 1580 -290 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -290 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 -320 0 1 {name=l13 lab=rf_b}
C {lab_pin.sym} 2340 -260 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 2300 -290 0 0 {name=l15 lab=rf_n}
C {lab_pin.sym} 2340 -290 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -90 0 0 {name=MP3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -60 0 1 {name=l17 lab=rf_c}
C {lab_pin.sym} 60 -120 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 -90 0 0 {name=l19 lab=rf_b}
C {lab_pin.sym} 60 -90 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -90 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -120 0 1 {name=l21 lab=rf_c}
C {lab_pin.sym} 820 -60 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 780 -90 0 0 {name=l23 lab=rf_b}
C {lab_pin.sym} 820 -90 0 1 {name=l24 lab=vss}
T {rf_b to rf_d: as many stages as the watcher, so both delays cancel in the on-time} 870 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -90 0 0 {name=MP4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -60 0 1 {name=l25 lab=rf_d}
C {lab_pin.sym} 1580 -120 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1540 -90 0 0 {name=l27 lab=rf_c}
C {lab_pin.sym} 1580 -90 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -90 0 0 {name=MN4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 -120 0 1 {name=l29 lab=rf_d}
C {lab_pin.sym} 2340 -60 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2300 -90 0 0 {name=l31 lab=rf_c}
C {lab_pin.sym} 2340 -90 0 1 {name=l32 lab=vss}
T {one-shot} 0 170 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 280 0 0 {name=MP5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 310 0 1 {name=l33 lab=top}
C {lab_pin.sym} 60 250 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l35 lab=rf_n}
C {lab_pin.sym} 60 280 0 1 {name=l36 lab=vdd}
T {connects the ramp resistors to vdd on the rising edge of rf_in} 110 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l37 lab=ramp}
C {lab_pin.sym} 820 310 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 780 280 0 0 {name=l39 lab=rf_n}
C {lab_pin.sym} 820 280 0 1 {name=l40 lab=vss}
T {clears the ramp while rf_in is low} 870 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 280 0 0 {name=R1 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 250 0 1 {name=l41 lab=top}
C {lab_pin.sym} 1560 310 0 1 {name=l42 lab=ramp}
T {27 kohm floor: the longest on-time, at vb = vdd, stays finite} 1630 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2320 280 0 0 {name=R2 w=0.5e-6 l=7.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 250 0 1 {name=l43 lab=vb}
C {lab_pin.sym} 2320 310 0 1 {name=l44 lab=vb_part}
T {vb_part = 0.87 vb, so the trim PMOS is off at vb = vdd at the fast corners} 2390 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 40 480 0 0 {name=R3 w=0.5e-6 l=51.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 450 0 1 {name=l45 lab=vb_part}
C {lab_pin.sym} 40 510 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 480 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l47 lab=vb_part}
C {lab_pin.sym} 800 510 0 1 {name=l48 lab=vss}
T {600 fF filter on vb_part} 870 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 480 0 0 {name=MP6 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 510 0 1 {name=l49 lab=trim}
C {lab_pin.sym} 1580 450 0 1 {name=l50 lab=top}
C {lab_pin.sym} 1540 480 0 0 {name=l51 lab=vb_part}
C {lab_pin.sym} 1580 480 0 1 {name=l52 lab=vdd}
T {conductance grows as vb falls, L 0.3 um for a gentler slope} 1630 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2320 480 0 0 {name=R4 w=1e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 450 0 1 {name=l53 lab=trim}
C {lab_pin.sym} 2320 510 0 1 {name=l54 lab=ramp}
T {4 kohm ceiling: the shortest on-time, at vb = 0, is 9% of the period at fast_hot} 2390 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 680 0 0 {name=C2 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 650 0 1 {name=l55 lab=ramp}
C {lab_pin.sym} 40 710 0 1 {name=l56 lab=vss}
T {ramp capacitor, the watcher gates add about twice as much} 110 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 680 0 0 {name=MP7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 710 0 1 {name=l57 lab=watch}
C {lab_pin.sym} 820 650 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 780 680 0 0 {name=l59 lab=ramp}
C {lab_pin.sym} 820 680 0 1 {name=l60 lab=vdd}
T {watcher, trips near vdd/2} 870 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 680 0 0 {name=MN6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 650 0 1 {name=l61 lab=watch}
C {lab_pin.sym} 1580 710 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1540 680 0 0 {name=l63 lab=ramp}
C {lab_pin.sym} 1580 680 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 680 0 0 {name=MP8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 710 0 1 {name=l65 lab=watch_b}
C {lab_pin.sym} 2340 650 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 2300 680 0 0 {name=l67 lab=watch}
C {lab_pin.sym} 2340 680 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 880 0 0 {name=MN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 850 0 1 {name=l69 lab=watch_b}
C {lab_pin.sym} 60 910 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l71 lab=watch}
C {lab_pin.sym} 60 880 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 880 0 0 {name=MP9 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 910 0 1 {name=l73 lab=ramp_n}
C {lab_pin.sym} 820 850 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 780 880 0 0 {name=l75 lab=watch_b}
C {lab_pin.sym} 820 880 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 880 0 0 {name=MN8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l77 lab=ramp_n}
C {lab_pin.sym} 1580 910 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1540 880 0 0 {name=l79 lab=watch_b}
C {lab_pin.sym} 1580 880 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 880 0 0 {name=MP10 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 910 0 1 {name=l81 lab=on_n}
C {lab_pin.sym} 2340 850 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2300 880 0 0 {name=l83 lab=rf_d}
C {lab_pin.sym} 2340 880 0 1 {name=l84 lab=vdd}
T {on_n is low while rf_in is high and the ramp has not tripped, wide PMOS for a fast end of the on-time} 2390 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1080 0 0 {name=MP11 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1110 0 1 {name=l85 lab=on_n}
C {lab_pin.sym} 60 1050 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 20 1080 0 0 {name=l87 lab=ramp_n}
C {lab_pin.sym} 60 1080 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1080 0 0 {name=MN9 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1050 0 1 {name=l89 lab=on_n}
C {lab_pin.sym} 820 1110 0 1 {name=l90 lab=stack}
C {lab_pin.sym} 780 1080 0 0 {name=l91 lab=rf_d}
C {lab_pin.sym} 820 1080 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1080 0 0 {name=MN10 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1050 0 1 {name=l93 lab=stack}
C {lab_pin.sym} 1580 1110 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1540 1080 0 0 {name=l95 lab=ramp_n}
C {lab_pin.sym} 1580 1080 0 1 {name=l96 lab=vss}
T {taper} 0 1340 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1450 0 0 {name=MP12 l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1480 0 1 {name=l97 lab=t1}
C {lab_pin.sym} 60 1420 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 20 1450 0 0 {name=l99 lab=on_n}
C {lab_pin.sym} 60 1450 0 1 {name=l100 lab=vdd}
T {drives t2, both cas_drive predrivers and samp_n} 110 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1450 0 0 {name=MN11 l=0.13u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1420 0 1 {name=l101 lab=t1}
C {lab_pin.sym} 820 1480 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 780 1450 0 0 {name=l103 lab=on_n}
C {lab_pin.sym} 820 1450 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1450 0 0 {name=MP13 l=0.13u w=65u ng=32 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1480 0 1 {name=l105 lab=t2}
C {lab_pin.sym} 1580 1420 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1540 1450 0 0 {name=l107 lab=t1}
C {lab_pin.sym} 1580 1450 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1450 0 0 {name=MN12 l=0.13u w=65u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 1420 0 1 {name=l109 lab=t2}
C {lab_pin.sym} 2340 1480 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2300 1450 0 0 {name=l111 lab=t1}
C {lab_pin.sym} 2340 1450 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1650 0 0 {name=MP14 l=0.13u w=90u ng=45 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1680 0 1 {name=l113 lab=gate}
C {lab_pin.sym} 60 1620 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 20 1650 0 0 {name=l115 lab=t2}
C {lab_pin.sym} 60 1650 0 1 {name=l116 lab=vdd}
T {1.75 pF of switch gate and wire} 110 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1650 0 0 {name=MN13 l=0.13u w=70u ng=35 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1620 0 1 {name=l117 lab=gate}
C {lab_pin.sym} 820 1680 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 780 1650 0 0 {name=l119 lab=t2}
C {lab_pin.sym} 820 1650 0 1 {name=l120 lab=vss}
T {wide against the Miller charge of the switch at turn-off} 870 1600 0 0 0.2 0.2 {}
T {cas_drive} 0 1910 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2020 0 0 {name=MP15 l=0.13u w=80u ng=40 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2050 0 1 {name=l121 lab=pull_n}
C {lab_pin.sym} 60 1990 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 20 2020 0 0 {name=l123 lab=t1}
C {lab_pin.sym} 60 2020 0 1 {name=l124 lab=vdd}
T {strong: turns the output PMOS off before the NMOS turns on} 110 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2020 0 0 {name=MN14 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1990 0 1 {name=l125 lab=pull_n}
C {lab_pin.sym} 820 2050 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 780 2020 0 0 {name=l127 lab=t1}
C {lab_pin.sym} 820 2020 0 1 {name=l128 lab=vss}
T {weak on purpose: casg must start rising after the switch conducts, or SW is lifted by 0.3 V at turn-on} 870 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2020 0 0 {name=MP16 l=0.13u w=65u ng=32 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2050 0 1 {name=l129 lab=push}
C {lab_pin.sym} 1580 1990 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1540 2020 0 0 {name=l131 lab=t1}
C {lab_pin.sym} 1580 2020 0 1 {name=l132 lab=vdd}
T {fast enough that cas_drive falls ahead of the gate} 1630 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 2020 0 0 {name=MN15 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 1990 0 1 {name=l133 lab=push}
C {lab_pin.sym} 2340 2050 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 2300 2020 0 0 {name=l135 lab=t1}
C {lab_pin.sym} 2340 2020 0 1 {name=l136 lab=vss}
T {weak: the output NMOS turns off early at turn-on} 2390 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2220 0 0 {name=MP17 l=0.13u w=55u ng=27 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2250 0 1 {name=l137 lab=cas_drive}
C {lab_pin.sym} 60 2190 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 20 2220 0 0 {name=l139 lab=pull_n}
C {lab_pin.sym} 60 2220 0 1 {name=l140 lab=vdd}
T {29.7 pF coupling into the 5.7 pF cascode gate, casg reaches 90% of its swing in about 95 ps at tt} 110 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2220 0 0 {name=MN16 l=0.13u w=100u ng=50 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2190 0 1 {name=l141 lab=cas_drive}
C {lab_pin.sym} 820 2250 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 780 2220 0 0 {name=l143 lab=push}
C {lab_pin.sym} 820 2220 0 1 {name=l144 lab=vss}
T {samp_n and strobe} 0 2480 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2590 0 0 {name=MP18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2620 0 1 {name=l145 lab=samp_n}
C {lab_pin.sym} 60 2560 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 20 2590 0 0 {name=l147 lab=gate_copy}
C {lab_pin.sym} 60 2590 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2590 0 0 {name=MN17 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2560 0 1 {name=l149 lab=samp_n}
C {lab_pin.sym} 820 2620 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 780 2590 0 0 {name=l151 lab=gate_copy}
C {lab_pin.sym} 820 2590 0 1 {name=l152 lab=vss}
T {pull-down only at turn-on: the 2 um pMOS barely fights it, so samp_n falls as soon as gate_copy passes Vt} 870 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2590 0 0 {name=MP19 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2620 0 1 {name=l153 lab=end_n}
C {lab_pin.sym} 1580 2560 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 1540 2590 0 0 {name=l155 lab=on_n}
C {lab_pin.sym} 1580 2590 0 1 {name=l156 lab=vdd}
T {on_n two stages late ends the strobe before turn-off} 1630 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 2590 0 0 {name=MN18 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 2560 0 1 {name=l157 lab=end_n}
C {lab_pin.sym} 2340 2620 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 2300 2590 0 0 {name=l159 lab=on_n}
C {lab_pin.sym} 2340 2590 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2790 0 0 {name=MP20 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2820 0 1 {name=l161 lab=end}
C {lab_pin.sym} 60 2760 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 20 2790 0 0 {name=l163 lab=end_n}
C {lab_pin.sym} 60 2790 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2790 0 0 {name=MN19 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2760 0 1 {name=l165 lab=end}
C {lab_pin.sym} 820 2820 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 780 2790 0 0 {name=l167 lab=end_n}
C {lab_pin.sym} 820 2790 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2790 0 0 {name=MP21 l=0.13u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2820 0 1 {name=l169 lab=strobe_m}
C {lab_pin.sym} 1580 2760 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 1540 2790 0 0 {name=l171 lab=end}
C {lab_pin.sym} 1580 2790 0 1 {name=l172 lab=vdd}
T {strobe while gate_copy_n and end are low, 50 fF of comparator load} 1630 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 2790 0 0 {name=MP22 l=0.13u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 2820 0 1 {name=l173 lab=strobe}
C {lab_pin.sym} 2340 2760 0 1 {name=l174 lab=strobe_m}
C {lab_pin.sym} 2300 2790 0 0 {name=l175 lab=gate_copy_n}
C {lab_pin.sym} 2340 2790 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 2990 0 0 {name=MN20 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 2960 0 1 {name=l177 lab=strobe}
C {lab_pin.sym} 60 3020 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 20 2990 0 0 {name=l179 lab=end}
C {lab_pin.sym} 60 2990 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2990 0 0 {name=MN21 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2960 0 1 {name=l181 lab=strobe}
C {lab_pin.sym} 820 3020 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 780 2990 0 0 {name=l183 lab=gate_copy_n}
C {lab_pin.sym} 820 2990 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2990 0 0 {name=MP23 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3020 0 1 {name=l187 lab=gate_copy}
C {lab_pin.sym} 1580 2960 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 1540 2990 0 0 {name=l189 lab=t2}
C {lab_pin.sym} 1580 2990 0 1 {name=l190 lab=vdd}
T {copy of the switch gate's rise, set by t2's slow fall as the gate is} 1630 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 2990 0 0 {name=MN22 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 2960 0 1 {name=l191 lab=gate_copy}
C {lab_pin.sym} 2340 3020 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 2300 2990 0 0 {name=l193 lab=t2}
C {lab_pin.sym} 2340 2990 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 3130 0 0 {name=MP25 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 3160 0 1 {name=l195 lab=samp_n}
C {lab_pin.sym} 60 3100 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 20 3130 0 0 {name=l197 lab=t1}
C {lab_pin.sym} 60 3130 0 1 {name=l198 lab=vdd}
T {raises samp_n when t1 falls at turn-off; t1 is high through every turn-on} 110 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3130 0 0 {name=MP24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3160 0 1 {name=l199 lab=gate_copy_n}
C {lab_pin.sym} 820 3100 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 780 3130 0 0 {name=l201 lab=gate_copy}
C {lab_pin.sym} 820 3130 0 1 {name=l202 lab=vdd}
T {the strobe's own copy, so its 40 um of gates stay off samp_n} 870 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3130 0 0 {name=MN23 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3100 0 1 {name=l203 lab=gate_copy_n}
C {lab_pin.sym} 1580 3160 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 1540 3130 0 0 {name=l205 lab=gate_copy}
C {lab_pin.sym} 1580 3130 0 1 {name=l206 lab=vss}
T {decoupling} 0 3250 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 40 3360 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=40 spiceprefix=X}
C {lab_pin.sym} 40 3330 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 40 3390 0 1 {name=l186 lab=vss}
T {54 pF of local vdd decoupling} 110 3310 0 0 0.2 0.2 {}
