v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
strongarm.sch
StrongARM comparator with retimed enable
------------------------------------------------} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=strobe}
C {ipin.sym} -400 120 0 0 {name=p4 lab=enable}
C {opin.sym} -400 160 0 0 {name=p5 lab=out}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=ICK0P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l1 lab=strb_n}
C {lab_pin.sym} -20 400 0 1 {name=l2 lab=strobe}
C {lab_pin.sym} 20 370 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vdd}
T {local strobe phases for the retiming flops} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 400 0 0 {name=ICK0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l5 lab=strb_n}
C {lab_pin.sym} 340 400 0 1 {name=l6 lab=strobe}
C {lab_pin.sym} 380 430 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 400 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=ICK1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 430 0 1 {name=l9 lab=strb}
C {lab_pin.sym} 700 400 0 1 {name=l10 lab=strb_n}
C {lab_pin.sym} 740 370 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 0 {name=ICK1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l13 lab=strb}
C {lab_pin.sym} 1060 400 0 1 {name=l14 lab=strb_n}
C {lab_pin.sym} 1100 430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 400 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=FATMN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l17 lab=enable}
C {lab_pin.sym} 1420 400 0 1 {name=l18 lab=strb}
C {lab_pin.sym} 1460 430 0 1 {name=l19 lab=fa_m}
C {lab_pin.sym} 1460 400 0 1 {name=l20 lab=vss}
T {first retiming flop, static, falling edge of strobe} 1480 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=FATMP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l21 lab=enable}
C {lab_pin.sym} 1780 400 0 1 {name=l22 lab=strb_n}
C {lab_pin.sym} 1820 370 0 1 {name=l23 lab=fa_m}
C {lab_pin.sym} 1820 400 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=FAIMP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l25 lab=fa_mb}
C {lab_pin.sym} -20 620 0 1 {name=l26 lab=fa_m}
C {lab_pin.sym} 20 590 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 620 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 620 0 0 {name=FAIMN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 590 0 1 {name=l29 lab=fa_mb}
C {lab_pin.sym} 340 620 0 1 {name=l30 lab=fa_m}
C {lab_pin.sym} 380 650 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 380 620 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 620 0 0 {name=FAFMP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 650 0 1 {name=l33 lab=fafm_p}
C {lab_pin.sym} 700 620 0 1 {name=l34 lab=fa_mb}
C {lab_pin.sym} 740 590 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 740 620 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 620 0 0 {name=FAFMP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 650 0 1 {name=l37 lab=fa_m}
C {lab_pin.sym} 1060 620 0 1 {name=l38 lab=strb}
C {lab_pin.sym} 1100 590 0 1 {name=l39 lab=fafm_p}
C {lab_pin.sym} 1100 620 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 620 0 0 {name=FAFMN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 590 0 1 {name=l41 lab=fa_m}
C {lab_pin.sym} 1420 620 0 1 {name=l42 lab=strb_n}
C {lab_pin.sym} 1460 650 0 1 {name=l43 lab=fafm_n}
C {lab_pin.sym} 1460 620 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 620 0 0 {name=FAFMN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 590 0 1 {name=l45 lab=fafm_n}
C {lab_pin.sym} 1780 620 0 1 {name=l46 lab=fa_mb}
C {lab_pin.sym} 1820 650 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1820 620 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=FATSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l49 lab=fa_mb}
C {lab_pin.sym} -20 840 0 1 {name=l50 lab=strb_n}
C {lab_pin.sym} 20 870 0 1 {name=l51 lab=fa_n}
C {lab_pin.sym} 20 840 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 840 0 0 {name=FATSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 870 0 1 {name=l53 lab=fa_mb}
C {lab_pin.sym} 340 840 0 1 {name=l54 lab=strb}
C {lab_pin.sym} 380 810 0 1 {name=l55 lab=fa_n}
C {lab_pin.sym} 380 840 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 840 0 0 {name=FAISP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l57 lab=en_a}
C {lab_pin.sym} 700 840 0 1 {name=l58 lab=fa_n}
C {lab_pin.sym} 740 810 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 740 840 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 840 0 0 {name=FAISN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 810 0 1 {name=l61 lab=en_a}
C {lab_pin.sym} 1060 840 0 1 {name=l62 lab=fa_n}
C {lab_pin.sym} 1100 870 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1100 840 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 840 0 0 {name=FAFSP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 870 0 1 {name=l65 lab=fafs_p}
C {lab_pin.sym} 1420 840 0 1 {name=l66 lab=en_a}
C {lab_pin.sym} 1460 810 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1460 840 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 840 0 0 {name=FAFSP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l69 lab=fa_n}
C {lab_pin.sym} 1780 840 0 1 {name=l70 lab=strb_n}
C {lab_pin.sym} 1820 810 0 1 {name=l71 lab=fafs_p}
C {lab_pin.sym} 1820 840 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=FAFSN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l73 lab=fa_n}
C {lab_pin.sym} -20 1060 0 1 {name=l74 lab=strb}
C {lab_pin.sym} 20 1090 0 1 {name=l75 lab=fafs_n}
C {lab_pin.sym} 20 1060 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1060 0 0 {name=FAFSN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1030 0 1 {name=l77 lab=fafs_n}
C {lab_pin.sym} 340 1060 0 1 {name=l78 lab=en_a}
C {lab_pin.sym} 380 1090 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 380 1060 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1060 0 0 {name=FBTMN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1030 0 1 {name=l81 lab=en_a}
C {lab_pin.sym} 700 1060 0 1 {name=l82 lab=strb}
C {lab_pin.sym} 740 1090 0 1 {name=l83 lab=fb_m}
C {lab_pin.sym} 740 1060 0 1 {name=l84 lab=vss}
T {second flop; en_b only moves while strobe is low} 760 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1060 0 0 {name=FBTMP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1090 0 1 {name=l85 lab=en_a}
C {lab_pin.sym} 1060 1060 0 1 {name=l86 lab=strb_n}
C {lab_pin.sym} 1100 1030 0 1 {name=l87 lab=fb_m}
C {lab_pin.sym} 1100 1060 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1060 0 0 {name=FBIMP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1090 0 1 {name=l89 lab=fb_mb}
C {lab_pin.sym} 1420 1060 0 1 {name=l90 lab=fb_m}
C {lab_pin.sym} 1460 1030 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1460 1060 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1060 0 0 {name=FBIMN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l93 lab=fb_mb}
C {lab_pin.sym} 1780 1060 0 1 {name=l94 lab=fb_m}
C {lab_pin.sym} 1820 1090 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1820 1060 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=FBFMP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l97 lab=fbfm_p}
C {lab_pin.sym} -20 1280 0 1 {name=l98 lab=fb_mb}
C {lab_pin.sym} 20 1250 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1280 0 0 {name=FBFMP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1310 0 1 {name=l101 lab=fb_m}
C {lab_pin.sym} 340 1280 0 1 {name=l102 lab=strb}
C {lab_pin.sym} 380 1250 0 1 {name=l103 lab=fbfm_p}
C {lab_pin.sym} 380 1280 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1280 0 0 {name=FBFMN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1250 0 1 {name=l105 lab=fb_m}
C {lab_pin.sym} 700 1280 0 1 {name=l106 lab=strb_n}
C {lab_pin.sym} 740 1310 0 1 {name=l107 lab=fbfm_n}
C {lab_pin.sym} 740 1280 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1280 0 0 {name=FBFMN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1250 0 1 {name=l109 lab=fbfm_n}
C {lab_pin.sym} 1060 1280 0 1 {name=l110 lab=fb_mb}
C {lab_pin.sym} 1100 1310 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1100 1280 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1280 0 0 {name=FBTSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1250 0 1 {name=l113 lab=fb_mb}
C {lab_pin.sym} 1420 1280 0 1 {name=l114 lab=strb_n}
C {lab_pin.sym} 1460 1310 0 1 {name=l115 lab=fb_n}
C {lab_pin.sym} 1460 1280 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1280 0 0 {name=FBTSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1310 0 1 {name=l117 lab=fb_mb}
C {lab_pin.sym} 1780 1280 0 1 {name=l118 lab=strb}
C {lab_pin.sym} 1820 1250 0 1 {name=l119 lab=fb_n}
C {lab_pin.sym} 1820 1280 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=FBISP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l121 lab=en_b}
C {lab_pin.sym} -20 1500 0 1 {name=l122 lab=fb_n}
C {lab_pin.sym} 20 1470 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1500 0 0 {name=FBISN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1470 0 1 {name=l125 lab=en_b}
C {lab_pin.sym} 340 1500 0 1 {name=l126 lab=fb_n}
C {lab_pin.sym} 380 1530 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 380 1500 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=FBFSP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 1 {name=l129 lab=fbfs_p}
C {lab_pin.sym} 700 1500 0 1 {name=l130 lab=en_b}
C {lab_pin.sym} 740 1470 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 740 1500 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1500 0 0 {name=FBFSP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1530 0 1 {name=l133 lab=fb_n}
C {lab_pin.sym} 1060 1500 0 1 {name=l134 lab=strb_n}
C {lab_pin.sym} 1100 1470 0 1 {name=l135 lab=fbfs_p}
C {lab_pin.sym} 1100 1500 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1500 0 0 {name=FBFSN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 1 {name=l137 lab=fb_n}
C {lab_pin.sym} 1420 1500 0 1 {name=l138 lab=strb}
C {lab_pin.sym} 1460 1530 0 1 {name=l139 lab=fbfs_n}
C {lab_pin.sym} 1460 1500 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=FBFSN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l141 lab=fbfs_n}
C {lab_pin.sym} 1780 1500 0 1 {name=l142 lab=en_b}
C {lab_pin.sym} 1820 1530 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1820 1500 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1720 0 0 {name=MGA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l145 lab=gate_n}
C {lab_pin.sym} -20 1720 0 1 {name=l146 lab=strobe}
C {lab_pin.sym} 20 1690 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1720 0 1 {name=l148 lab=vdd}
T {NAND of strobe and en_b: whole strobes only} 40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1720 0 0 {name=MGB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1750 0 1 {name=l149 lab=gate_n}
C {lab_pin.sym} 340 1720 0 1 {name=l150 lab=en_b}
C {lab_pin.sym} 380 1690 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 380 1720 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1720 0 0 {name=MGC l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1690 0 1 {name=l153 lab=gate_n}
C {lab_pin.sym} 700 1720 0 1 {name=l154 lab=strobe}
C {lab_pin.sym} 740 1750 0 1 {name=l155 lab=gate_x}
C {lab_pin.sym} 740 1720 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1720 0 0 {name=MGD l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1690 0 1 {name=l157 lab=gate_x}
C {lab_pin.sym} 1060 1720 0 1 {name=l158 lab=en_b}
C {lab_pin.sym} 1100 1750 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1100 1720 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1720 0 0 {name=IGATEP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1750 0 1 {name=l161 lab=gated}
C {lab_pin.sym} 1420 1720 0 1 {name=l162 lab=gate_n}
C {lab_pin.sym} 1460 1690 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1460 1720 0 1 {name=l164 lab=vdd}
T {gated strobe} 1480 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1720 0 0 {name=IGATEN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1690 0 1 {name=l165 lab=gated}
C {lab_pin.sym} 1780 1720 0 1 {name=l166 lab=gate_n}
C {lab_pin.sym} 1820 1750 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1820 1720 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1940 0 0 {name=MAOA l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l169 lab=clk_n}
C {lab_pin.sym} -20 1940 0 1 {name=l170 lab=strobe}
C {lab_pin.sym} 20 1970 0 1 {name=l171 lab=aoi_x}
C {lab_pin.sym} 20 1940 0 1 {name=l172 lab=vss}
T {AOI21: a single gate from strobe to the tail, held on by the later gated copy so that each decision runs past the strobe} 40 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1940 0 0 {name=MAOB l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1910 0 1 {name=l173 lab=aoi_x}
C {lab_pin.sym} 340 1940 0 1 {name=l174 lab=en_b}
C {lab_pin.sym} 380 1970 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 380 1940 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1940 0 0 {name=MAOC l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1910 0 1 {name=l177 lab=clk_n}
C {lab_pin.sym} 700 1940 0 1 {name=l178 lab=gated}
C {lab_pin.sym} 740 1970 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 740 1940 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1940 0 0 {name=MAOD l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1970 0 1 {name=l181 lab=aoi_y}
C {lab_pin.sym} 1060 1940 0 1 {name=l182 lab=strobe}
C {lab_pin.sym} 1100 1910 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1100 1940 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1940 0 0 {name=MAOE l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 1 {name=l185 lab=aoi_y}
C {lab_pin.sym} 1420 1940 0 1 {name=l186 lab=en_b}
C {lab_pin.sym} 1460 1910 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1460 1940 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1940 0 0 {name=MAOF l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l189 lab=clk_n}
C {lab_pin.sym} 1780 1940 0 1 {name=l190 lab=gated}
C {lab_pin.sym} 1820 1910 0 1 {name=l191 lab=aoi_y}
C {lab_pin.sym} 1820 1940 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=ICLKP l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2190 0 1 {name=l193 lab=clk}
C {lab_pin.sym} -20 2160 0 1 {name=l194 lab=clk_n}
C {lab_pin.sym} 20 2130 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 2160 0 1 {name=l196 lab=vdd}
T {second-stage clock, one gate after clk_n} 40 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2160 0 0 {name=ICLKN l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2130 0 1 {name=l197 lab=clk}
C {lab_pin.sym} 340 2160 0 1 {name=l198 lab=clk_n}
C {lab_pin.sym} 380 2190 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 380 2160 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2160 0 0 {name=MTAIL l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2190 0 1 {name=l201 lab=tail}
C {lab_pin.sym} 700 2160 0 1 {name=l202 lab=clk_n}
C {lab_pin.sym} 740 2130 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 740 2160 0 1 {name=l204 lab=vdd}
T {first-stage tail, about 1 mA while deciding} 760 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2160 0 0 {name=MINP0 l=0.18u w=8.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2190 0 1 {name=l205 lab=fa}
C {lab_pin.sym} 1060 2160 0 1 {name=l206 lab=inp}
C {lab_pin.sym} 1100 2130 0 1 {name=l207 lab=tail}
C {lab_pin.sym} 1100 2160 0 1 {name=l208 lab=vdd}
T {pMOS pair for inputs near 0 V; 6 um2 per side in four instances, so that their L errors average} 1120 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2160 0 0 {name=MINN0 l=0.18u w=8.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2190 0 1 {name=l209 lab=fb}
C {lab_pin.sym} 1420 2160 0 1 {name=l210 lab=inn}
C {lab_pin.sym} 1460 2130 0 1 {name=l211 lab=tail}
C {lab_pin.sym} 1460 2160 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2160 0 0 {name=MINP1 l=0.18u w=8.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2190 0 1 {name=l213 lab=fa}
C {lab_pin.sym} 1780 2160 0 1 {name=l214 lab=inp}
C {lab_pin.sym} 1820 2130 0 1 {name=l215 lab=tail}
C {lab_pin.sym} 1820 2160 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2380 0 0 {name=MINN1 l=0.18u w=8.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 1 {name=l217 lab=fb}
C {lab_pin.sym} -20 2380 0 1 {name=l218 lab=inn}
C {lab_pin.sym} 20 2350 0 1 {name=l219 lab=tail}
C {lab_pin.sym} 20 2380 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2380 0 0 {name=MINP2 l=0.18u w=8.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2410 0 1 {name=l221 lab=fa}
C {lab_pin.sym} 340 2380 0 1 {name=l222 lab=inp}
C {lab_pin.sym} 380 2350 0 1 {name=l223 lab=tail}
C {lab_pin.sym} 380 2380 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2380 0 0 {name=MINN2 l=0.18u w=8.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2410 0 1 {name=l225 lab=fb}
C {lab_pin.sym} 700 2380 0 1 {name=l226 lab=inn}
C {lab_pin.sym} 740 2350 0 1 {name=l227 lab=tail}
C {lab_pin.sym} 740 2380 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2380 0 0 {name=MINP3 l=0.18u w=8.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2410 0 1 {name=l229 lab=fa}
C {lab_pin.sym} 1060 2380 0 1 {name=l230 lab=inp}
C {lab_pin.sym} 1100 2350 0 1 {name=l231 lab=tail}
C {lab_pin.sym} 1100 2380 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2380 0 0 {name=MINN3 l=0.18u w=8.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2410 0 1 {name=l233 lab=fb}
C {lab_pin.sym} 1420 2380 0 1 {name=l234 lab=inn}
C {lab_pin.sym} 1460 2350 0 1 {name=l235 lab=tail}
C {lab_pin.sym} 1460 2380 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2380 0 0 {name=MRSA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2350 0 1 {name=l237 lab=fa}
C {lab_pin.sym} 1780 2380 0 1 {name=l238 lab=clk_n}
C {lab_pin.sym} 1820 2410 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1820 2380 0 1 {name=l240 lab=vss}
T {resets the integrating nodes to vss} 1840 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MRSB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l241 lab=fb}
C {lab_pin.sym} -20 2600 0 1 {name=l242 lab=clk_n}
C {lab_pin.sym} 20 2630 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2600 0 0 {name=MTAIL2 l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2570 0 1 {name=l245 lab=tail2}
C {lab_pin.sym} 340 2600 0 1 {name=l246 lab=clk}
C {lab_pin.sym} 380 2630 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 380 2600 0 1 {name=l248 lab=vss}
T {second-stage tail} 400 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2600 0 0 {name=MXNA l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2570 0 1 {name=l249 lab=outa}
C {lab_pin.sym} 700 2600 0 1 {name=l250 lab=outb}
C {lab_pin.sym} 740 2630 0 1 {name=l251 lab=tail2}
C {lab_pin.sym} 740 2600 0 1 {name=l252 lab=vss}
T {latch, starts from vdd with full overdrive} 760 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2600 0 0 {name=MXNB l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2570 0 1 {name=l253 lab=outb}
C {lab_pin.sym} 1060 2600 0 1 {name=l254 lab=outa}
C {lab_pin.sym} 1100 2630 0 1 {name=l255 lab=tail2}
C {lab_pin.sym} 1100 2600 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2600 0 0 {name=MXPA l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2630 0 1 {name=l257 lab=outa}
C {lab_pin.sym} 1420 2600 0 1 {name=l258 lab=outb}
C {lab_pin.sym} 1460 2570 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 1460 2600 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2600 0 0 {name=MXPB l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2630 0 1 {name=l261 lab=outb}
C {lab_pin.sym} 1780 2600 0 1 {name=l262 lab=outa}
C {lab_pin.sym} 1820 2570 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1820 2600 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2820 0 0 {name=MHA l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l265 lab=outa}
C {lab_pin.sym} -20 2820 0 1 {name=l266 lab=fa}
C {lab_pin.sym} 20 2790 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 20 2820 0 1 {name=l268 lab=vdd}
T {hold outa high until fa rises; the slower side keeps its output} 40 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2820 0 0 {name=MHB l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2850 0 1 {name=l269 lab=outb}
C {lab_pin.sym} 340 2820 0 1 {name=l270 lab=fb}
C {lab_pin.sym} 380 2790 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 380 2820 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2820 0 0 {name=IBUFAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2850 0 1 {name=l273 lab=sa}
C {lab_pin.sym} 700 2820 0 1 {name=l274 lab=outa}
C {lab_pin.sym} 740 2790 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 740 2820 0 1 {name=l276 lab=vdd}
T {equal buffers, so the latch state never loads outa and outb unequally; low threshold, only a clear low counts} 760 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2820 0 0 {name=IBUFAN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2790 0 1 {name=l277 lab=sa}
C {lab_pin.sym} 1060 2820 0 1 {name=l278 lab=outa}
C {lab_pin.sym} 1100 2850 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1100 2820 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2820 0 0 {name=IBUFBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2850 0 1 {name=l281 lab=sb}
C {lab_pin.sym} 1420 2820 0 1 {name=l282 lab=outb}
C {lab_pin.sym} 1460 2790 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1460 2820 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2820 0 0 {name=IBUFBN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2790 0 1 {name=l285 lab=sb}
C {lab_pin.sym} 1780 2820 0 1 {name=l286 lab=outb}
C {lab_pin.sym} 1820 2850 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1820 2820 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3040 0 0 {name=MLAP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=l289 lab=la_x}
C {lab_pin.sym} -20 3040 0 1 {name=l290 lab=sa}
C {lab_pin.sym} 20 3010 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 20 3040 0 1 {name=l292 lab=vdd}
T {NOR latch, sb sets q} 40 2970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3040 0 0 {name=MLAP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3070 0 1 {name=l293 lab=q}
C {lab_pin.sym} 340 3040 0 1 {name=l294 lab=q_n}
C {lab_pin.sym} 380 3010 0 1 {name=l295 lab=la_x}
C {lab_pin.sym} 380 3040 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3040 0 0 {name=MLAN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3010 0 1 {name=l297 lab=q}
C {lab_pin.sym} 700 3040 0 1 {name=l298 lab=sa}
C {lab_pin.sym} 740 3070 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 740 3040 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3040 0 0 {name=MLAN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3010 0 1 {name=l301 lab=q}
C {lab_pin.sym} 1060 3040 0 1 {name=l302 lab=q_n}
C {lab_pin.sym} 1100 3070 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1100 3040 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3040 0 0 {name=MLBP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 3070 0 1 {name=l305 lab=lb_x}
C {lab_pin.sym} 1420 3040 0 1 {name=l306 lab=sb}
C {lab_pin.sym} 1460 3010 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 1460 3040 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3040 0 0 {name=MLBP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3070 0 1 {name=l309 lab=q_n}
C {lab_pin.sym} 1780 3040 0 1 {name=l310 lab=q}
C {lab_pin.sym} 1820 3010 0 1 {name=l311 lab=lb_x}
C {lab_pin.sym} 1820 3040 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3260 0 0 {name=MLBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 1 {name=l313 lab=q_n}
C {lab_pin.sym} -20 3260 0 1 {name=l314 lab=sb}
C {lab_pin.sym} 20 3290 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 20 3260 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3260 0 0 {name=MLBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3230 0 1 {name=l317 lab=q_n}
C {lab_pin.sym} 340 3260 0 1 {name=l318 lab=q}
C {lab_pin.sym} 380 3290 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 380 3260 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3260 0 0 {name=IOUTP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3290 0 1 {name=l321 lab=out}
C {lab_pin.sym} 700 3260 0 1 {name=l322 lab=q_n}
C {lab_pin.sym} 740 3230 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 740 3260 0 1 {name=l324 lab=vdd}
T {output buffer, out = q} 760 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3260 0 0 {name=IOUTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3230 0 1 {name=l325 lab=out}
C {lab_pin.sym} 1060 3260 0 1 {name=l326 lab=q_n}
C {lab_pin.sym} 1100 3290 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1100 3260 0 1 {name=l328 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 3260 0 0 {name=CWCK model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1440 3230 0 1 {name=l329 lab=clk_n}
C {lab_pin.sym} 1440 3290 0 1 {name=l330 lab=vss}
T {clock wire to tail and resets} 1480 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 3260 0 0 {name=CWOUT model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 3230 0 1 {name=l331 lab=out}
C {lab_pin.sym} 1800 3290 0 1 {name=l332 lab=vss}
T {out wire} 1840 3190 0 0 0.2 0.2 {}
