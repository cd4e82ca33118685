v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
zvs_sensor.sch
Switch-node divider and two-stage matched samplers
------------------------------------------------} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=sw}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 80 0 0 {name=p3 lab=samp_n}
C {ipin.sym} -400 120 0 0 {name=p4 lab=hold}
C {opin.sym} -400 160 0 0 {name=p5 lab=hold_sw}
C {opin.sym} -400 200 0 0 {name=p6 lab=hold_ref}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CTOP model=cap_cmim w=8.8e-6 l=8.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l1 lab=sw}
C {lab_pin.sym} 0 430 0 1 {name=l2 lab=tap}
T {top of the 1/4 divider, 118 fF} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 400 0 0 {name=CBOT model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l3 lab=tap}
C {lab_pin.sym} 360 430 0 1 {name=l4 lab=vss}
T {240 fF, trimmed on the offset bench at tt, where 1 fF here moves the offset by about 1.7 mV at sw} 400 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 400 0 0 {name=RTOP0 w=6.32e-6 l=21.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 370 0 1 {name=l5 lab=sw}
C {lab_pin.sym} 720 430 0 1 {name=l6 lab=r1}
T {three units against one set the tap mean to sw/4; 4.6 kOhm each, so the mean settles in about 1.6 ns after a code step; 134 um2 each for a ratio sigma of 0.34%} 760 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 400 0 0 {name=RTOP1 w=6.32e-6 l=21.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 370 0 1 {name=l7 lab=r1}
C {lab_pin.sym} 1080 430 0 1 {name=l8 lab=r2}
C {sg13g2_pr/rhigh.sym} 1440 400 0 0 {name=RTOP2 w=6.32e-6 l=21.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 370 0 1 {name=l9 lab=r2}
C {lab_pin.sym} 1440 430 0 1 {name=l10 lab=tap}
C {sg13g2_pr/rhigh.sym} 1800 400 0 0 {name=RBOT w=6.32e-6 l=21.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 1 {name=l11 lab=tap}
C {lab_pin.sym} 1800 430 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 620 0 0 {name=RREF0 w=6.32e-6 l=21.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 590 0 1 {name=l13 lab=vref}
C {lab_pin.sym} 0 650 0 1 {name=l14 lab=ref_r1}
T {same 3.4 kOhm and the same capacitance as the tap, so injection and kickback settle alike on both sides} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 360 620 0 0 {name=RREF1 w=6.32e-6 l=21.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 590 0 1 {name=l15 lab=ref_r1}
C {lab_pin.sym} 360 650 0 1 {name=l16 lab=ref_r2}
C {sg13g2_pr/rhigh.sym} 720 620 0 0 {name=RREF2 w=6.32e-6 l=21.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 590 0 1 {name=l17 lab=ref_r2}
C {lab_pin.sym} 720 650 0 1 {name=l18 lab=ref_tap}
C {sg13g2_pr/rhigh.sym} 1080 620 0 0 {name=RREF3 w=6.32e-6 l=21.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 590 0 1 {name=l19 lab=vref}
C {lab_pin.sym} 1080 650 0 1 {name=l20 lab=ref_tap}
C {sg13g2_pr/cap_cmim.sym} 1440 620 0 0 {name=CRTOP model=cap_cmim w=8.8e-6 l=8.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 590 0 1 {name=l21 lab=ref_tap}
C {lab_pin.sym} 1440 650 0 1 {name=l22 lab=vss}
T {copies of CTOP and CBOT} 1480 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 620 0 0 {name=CRBOT model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 590 0 1 {name=l23 lab=ref_tap}
C {lab_pin.sym} 1800 650 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=ISAMPP l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l25 lab=sampling}
C {lab_pin.sym} -20 840 0 1 {name=l26 lab=samp_n}
C {lab_pin.sym} 20 810 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 840 0 1 {name=l28 lab=vdd}
T {sampling drives the pMOS halves} 40 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 840 0 0 {name=ISAMPN l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 810 0 1 {name=l29 lab=sampling}
C {lab_pin.sym} 340 840 0 1 {name=l30 lab=samp_n}
C {lab_pin.sym} 380 870 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 380 840 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 840 0 0 {name=IDL1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l33 lab=delay_1}
C {lab_pin.sym} 700 840 0 1 {name=l34 lab=samp_n}
C {lab_pin.sym} 740 810 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 740 840 0 1 {name=l36 lab=vdd}
T {opened rises 110 ps after turn-on at tt (80 to 165 ps over the corners) and ends the transfer before samp_n rises, so stage 2 never sees the tap} 760 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 840 0 0 {name=IDL1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 810 0 1 {name=l37 lab=delay_1}
C {lab_pin.sym} 1060 840 0 1 {name=l38 lab=samp_n}
C {lab_pin.sym} 1100 870 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1100 840 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 840 0 0 {name=IDL2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 870 0 1 {name=l41 lab=delay_2}
C {lab_pin.sym} 1420 840 0 1 {name=l42 lab=delay_1}
C {lab_pin.sym} 1460 810 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1460 840 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 840 0 0 {name=IDL2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 810 0 1 {name=l45 lab=delay_2}
C {lab_pin.sym} 1780 840 0 1 {name=l46 lab=delay_1}
C {lab_pin.sym} 1820 870 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1820 840 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=IDL3P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l49 lab=opened}
C {lab_pin.sym} -20 1060 0 1 {name=l50 lab=delay_2}
C {lab_pin.sym} 20 1030 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 1060 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1060 0 0 {name=IDL3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1030 0 1 {name=l53 lab=opened}
C {lab_pin.sym} 340 1060 0 1 {name=l54 lab=delay_2}
C {lab_pin.sym} 380 1090 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 380 1060 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1060 0 0 {name=NTRP0 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1090 0 1 {name=l57 lab=transfer_1}
C {lab_pin.sym} 700 1060 0 1 {name=l58 lab=hold}
C {lab_pin.sym} 740 1030 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 740 1060 0 1 {name=l60 lab=vdd}
T {transfer = NOR(samp_n, hold, opened); samp_n next to the output, so the inner nodes are charged before turn-on} 760 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1060 0 0 {name=NTRP1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1090 0 1 {name=l61 lab=transfer_2}
C {lab_pin.sym} 1060 1060 0 1 {name=l62 lab=opened}
C {lab_pin.sym} 1100 1030 0 1 {name=l63 lab=transfer_1}
C {lab_pin.sym} 1100 1060 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1060 0 0 {name=NTRP2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1090 0 1 {name=l65 lab=transfer}
C {lab_pin.sym} 1420 1060 0 1 {name=l66 lab=samp_n}
C {lab_pin.sym} 1460 1030 0 1 {name=l67 lab=transfer_2}
C {lab_pin.sym} 1460 1060 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1060 0 0 {name=NTRN0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l69 lab=transfer}
C {lab_pin.sym} 1780 1060 0 1 {name=l70 lab=samp_n}
C {lab_pin.sym} 1820 1090 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1820 1060 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=NTRN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l73 lab=transfer}
C {lab_pin.sym} -20 1280 0 1 {name=l74 lab=opened}
C {lab_pin.sym} 20 1310 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1280 0 0 {name=NTRN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1250 0 1 {name=l77 lab=transfer}
C {lab_pin.sym} 340 1280 0 1 {name=l78 lab=hold}
C {lab_pin.sym} 380 1310 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 380 1280 0 1 {name=l80 lab=vss}
T {hold opens stage 2 within one fall time} 400 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1280 0 0 {name=MSN0 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1250 0 1 {name=l81 lab=tap}
C {lab_pin.sym} 700 1280 0 1 {name=l82 lab=samp_n}
C {lab_pin.sym} 740 1310 0 1 {name=l83 lab=sample_sw}
C {lab_pin.sym} 740 1280 0 1 {name=l84 lab=vss}
T {stage 1 on samp_n, tracks in every off-time; four instances average their L errors} 760 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1280 0 0 {name=MSN1 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1250 0 1 {name=l85 lab=tap}
C {lab_pin.sym} 1060 1280 0 1 {name=l86 lab=samp_n}
C {lab_pin.sym} 1100 1310 0 1 {name=l87 lab=sample_sw}
C {lab_pin.sym} 1100 1280 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1280 0 0 {name=MSN2 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1250 0 1 {name=l89 lab=tap}
C {lab_pin.sym} 1420 1280 0 1 {name=l90 lab=samp_n}
C {lab_pin.sym} 1460 1310 0 1 {name=l91 lab=sample_sw}
C {lab_pin.sym} 1460 1280 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1280 0 0 {name=MSN3 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 1 {name=l93 lab=tap}
C {lab_pin.sym} 1780 1280 0 1 {name=l94 lab=samp_n}
C {lab_pin.sym} 1820 1310 0 1 {name=l95 lab=sample_sw}
C {lab_pin.sym} 1820 1280 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MSP0 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l97 lab=tap}
C {lab_pin.sym} -20 1500 0 1 {name=l98 lab=sampling}
C {lab_pin.sym} 20 1470 0 1 {name=l99 lab=sample_sw}
C {lab_pin.sym} 20 1500 0 1 {name=l100 lab=vdd}
T {pMOS halves keep C1 on the tap while it swings to 1 V} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1500 0 0 {name=MSP1 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1530 0 1 {name=l101 lab=tap}
C {lab_pin.sym} 340 1500 0 1 {name=l102 lab=sampling}
C {lab_pin.sym} 380 1470 0 1 {name=l103 lab=sample_sw}
C {lab_pin.sym} 380 1500 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=MSP2 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 1 {name=l105 lab=tap}
C {lab_pin.sym} 700 1500 0 1 {name=l106 lab=sampling}
C {lab_pin.sym} 740 1470 0 1 {name=l107 lab=sample_sw}
C {lab_pin.sym} 740 1500 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1500 0 0 {name=MSP3 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1530 0 1 {name=l109 lab=tap}
C {lab_pin.sym} 1060 1500 0 1 {name=l110 lab=sampling}
C {lab_pin.sym} 1100 1470 0 1 {name=l111 lab=sample_sw}
C {lab_pin.sym} 1100 1500 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1500 0 0 {name=MST l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 1 {name=l113 lab=sample_sw}
C {lab_pin.sym} 1420 1500 0 1 {name=l114 lab=transfer}
C {lab_pin.sym} 1460 1530 0 1 {name=l115 lab=hold_sw}
C {lab_pin.sym} 1460 1500 0 1 {name=l116 lab=vss}
T {stage 2, shares C1 with C2 early in each on-time until hold rises} 1480 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MRN0 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l117 lab=ref_tap}
C {lab_pin.sym} 1780 1500 0 1 {name=l118 lab=samp_n}
C {lab_pin.sym} 1820 1530 0 1 {name=l119 lab=sample_ref}
C {lab_pin.sym} 1820 1500 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1720 0 0 {name=MRN1 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1690 0 1 {name=l121 lab=ref_tap}
C {lab_pin.sym} -20 1720 0 1 {name=l122 lab=samp_n}
C {lab_pin.sym} 20 1750 0 1 {name=l123 lab=sample_ref}
C {lab_pin.sym} 20 1720 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1720 0 0 {name=MRN2 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1690 0 1 {name=l125 lab=ref_tap}
C {lab_pin.sym} 340 1720 0 1 {name=l126 lab=samp_n}
C {lab_pin.sym} 380 1750 0 1 {name=l127 lab=sample_ref}
C {lab_pin.sym} 380 1720 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1720 0 0 {name=MRN3 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1690 0 1 {name=l129 lab=ref_tap}
C {lab_pin.sym} 700 1720 0 1 {name=l130 lab=samp_n}
C {lab_pin.sym} 740 1750 0 1 {name=l131 lab=sample_ref}
C {lab_pin.sym} 740 1720 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1720 0 0 {name=MRP0 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1750 0 1 {name=l133 lab=ref_tap}
C {lab_pin.sym} 1060 1720 0 1 {name=l134 lab=sampling}
C {lab_pin.sym} 1100 1690 0 1 {name=l135 lab=sample_ref}
C {lab_pin.sym} 1100 1720 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1720 0 0 {name=MRP1 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1750 0 1 {name=l137 lab=ref_tap}
C {lab_pin.sym} 1420 1720 0 1 {name=l138 lab=sampling}
C {lab_pin.sym} 1460 1690 0 1 {name=l139 lab=sample_ref}
C {lab_pin.sym} 1460 1720 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1720 0 0 {name=MRP2 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1750 0 1 {name=l141 lab=ref_tap}
C {lab_pin.sym} 1780 1720 0 1 {name=l142 lab=sampling}
C {lab_pin.sym} 1820 1690 0 1 {name=l143 lab=sample_ref}
C {lab_pin.sym} 1820 1720 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1940 0 0 {name=MRP3 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l145 lab=ref_tap}
C {lab_pin.sym} -20 1940 0 1 {name=l146 lab=sampling}
C {lab_pin.sym} 20 1910 0 1 {name=l147 lab=sample_ref}
C {lab_pin.sym} 20 1940 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1940 0 0 {name=MRT l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1910 0 1 {name=l149 lab=sample_ref}
C {lab_pin.sym} 340 1940 0 1 {name=l150 lab=transfer}
C {lab_pin.sym} 380 1970 0 1 {name=l151 lab=hold_ref}
C {lab_pin.sym} 380 1940 0 1 {name=l152 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1940 0 0 {name=CS1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1910 0 1 {name=l153 lab=sample_sw}
C {lab_pin.sym} 720 1970 0 1 {name=l154 lab=vss}
T {C1, 31 fF: small beside the tap's 430 fF, so its lag and release in each cycle barely move the tap's mean} 760 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1940 0 0 {name=CR1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1910 0 1 {name=l155 lab=sample_ref}
C {lab_pin.sym} 1080 1970 0 1 {name=l156 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1940 0 0 {name=CS2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1910 0 1 {name=l157 lab=hold_sw}
C {lab_pin.sym} 1440 1970 0 1 {name=l158 lab=vss}
T {C2, 51 fF beside about 55 fF of comparator input; C1 moves the pair about a fifth of the way each cycle, so a sample follows a code step within the decision's 8 ns} 1480 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1940 0 0 {name=CR2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1910 0 1 {name=l159 lab=hold_ref}
C {lab_pin.sym} 1800 1970 0 1 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2160 0 0 {name=CWSW model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2130 0 1 {name=l161 lab=sw}
C {lab_pin.sym} 0 2190 0 1 {name=l162 lab=vss}
T {sw wire to the pad side} 40 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 2160 0 0 {name=CWTAP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 360 2130 0 1 {name=l163 lab=tap}
C {lab_pin.sym} 360 2190 0 1 {name=l164 lab=vss}
T {tap wire and CTOP bottom plate} 400 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 2160 0 0 {name=CWRTAP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 720 2130 0 1 {name=l165 lab=ref_tap}
C {lab_pin.sym} 720 2190 0 1 {name=l166 lab=vss}
T {equal to the tap wire} 760 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 2160 0 0 {name=CWS1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1080 2130 0 1 {name=l167 lab=sample_sw}
C {lab_pin.sym} 1080 2190 0 1 {name=l168 lab=vss}
T {C1 wires} 1120 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 2160 0 0 {name=CWR1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 2130 0 1 {name=l169 lab=sample_ref}
C {lab_pin.sym} 1440 2190 0 1 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2160 0 0 {name=CWHS model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 2130 0 1 {name=l171 lab=hold_sw}
C {lab_pin.sym} 1800 2190 0 1 {name=l172 lab=vss}
T {route to the comparator} 1840 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2380 0 0 {name=CWHR model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2350 0 1 {name=l173 lab=hold_ref}
C {lab_pin.sym} 0 2410 0 1 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 2380 0 0 {name=CWREF model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 2350 0 1 {name=l175 lab=vref}
C {lab_pin.sym} 360 2410 0 1 {name=l176 lab=vss}
T {vref wire} 400 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 2380 0 0 {name=CWSAMP model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 720 2350 0 1 {name=l177 lab=samp_n}
C {lab_pin.sym} 720 2410 0 1 {name=l178 lab=vss}
T {samp_n wire to both samplers} 760 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 2380 0 0 {name=CWTR model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1080 2350 0 1 {name=l179 lab=transfer}
C {lab_pin.sym} 1080 2410 0 1 {name=l180 lab=vss}
T {transfer wire} 1120 2310 0 0 0.2 0.2 {}
