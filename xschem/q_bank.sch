v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
q_bank.sch
Binary cap_cmim bank with stacked hv switches
------------------------------------------------} -400 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=sw}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=bank_gate3}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=bank_gate2}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=bank_gate1}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=bank_gate0}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=bank_bias3}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=bank_bias2}
C {ipin.sym} -400 -420 0 0 {name=p8 lab=bank_bias1}
C {ipin.sym} -400 -380 0 0 {name=p9 lab=bank_bias0}
C {iopin.sym} -400 -340 0 0 {name=p10 lab=vss}
T {bit 0, weight 1} 0 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 60 -600 0 0 {name=C10 model=cap_cmim w=12.8e-6 l=12.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -630 0 1 {name=l1 lab=bank_top0}
C {lab_pin.sym} 60 -570 0 1 {name=l2 lab=sw}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -480 0 0 {name=M10 l=0.45u w=36u ng=2 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -510 0 1 {name=l3 lab=bank_top0}
C {lab_pin.sym} 40 -480 0 1 {name=l4 lab=bank_gate0}
C {lab_pin.sym} 80 -450 0 1 {name=l5 lab=bank_mid0}
C {lab_pin.sym} 80 -480 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -360 0 0 {name=M20 l=0.45u w=34u ng=2 m=35 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -390 0 1 {name=l7 lab=bank_mid0}
C {lab_pin.sym} 40 -360 0 1 {name=l8 lab=bank_gate0}
C {lab_pin.sym} 80 -330 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 80 -360 0 1 {name=l10 lab=vss}
C {sg13g2_pr/rhigh.sym} 220 -600 0 0 {name=R10 w=0.5e-6 l=8.5e-6 model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l11 lab=bank_top0}
C {lab_pin.sym} 220 -570 0 1 {name=l12 lab=bank_bias0}
C {sg13g2_pr/rhigh.sym} 220 -420 0 0 {name=R20 w=0.5e-6 l=3e-6 model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l13 lab=bank_mid0}
C {lab_pin.sym} 220 -390 0 1 {name=l14 lab=bank_bias0}
T {unit 245 fF, bottom plate on sw: 15 units give q 1.03 at code 15 with Lf 2.4 nH} 100 -660 0 0 0.25 0.25 {}
T {top 216u per unit: on/off ratio near 3.8, so code 0 leaves room above the crossing} 100 -520 0 0 0.25 0.25 {}
T {bottom 1190u per unit: lowers Ron without adding off capacitance} 100 -400 0 0 0.25 0.25 {}
T {28k per unit: top node held at vcas while off, about 13 ns} 100 -640 0 0 0.25 0.25 {}
T {10k per unit: the mid node settles in about 10 ns} 100 -380 0 0 0.25 0.25 {}
T {bit 1, weight 2} 1300 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -600 0 0 {name=C11 model=cap_cmim w=12.8e-6 l=12.8e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1360 -630 0 1 {name=l15 lab=bank_top1}
C {lab_pin.sym} 1360 -570 0 1 {name=l16 lab=sw}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -480 0 0 {name=M11 l=0.45u w=36u ng=2 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -510 0 1 {name=l17 lab=bank_top1}
C {lab_pin.sym} 1340 -480 0 1 {name=l18 lab=bank_gate1}
C {lab_pin.sym} 1380 -450 0 1 {name=l19 lab=bank_mid1}
C {lab_pin.sym} 1380 -480 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -360 0 0 {name=M21 l=0.45u w=34u ng=2 m=70 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -390 0 1 {name=l21 lab=bank_mid1}
C {lab_pin.sym} 1340 -360 0 1 {name=l22 lab=bank_gate1}
C {lab_pin.sym} 1380 -330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1380 -360 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rhigh.sym} 1520 -600 0 0 {name=R11 w=0.5e-6 l=8.5e-6 model=rhigh body=vss b=0 m=2 spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l25 lab=bank_top1}
C {lab_pin.sym} 1520 -570 0 1 {name=l26 lab=bank_bias1}
C {sg13g2_pr/rhigh.sym} 1520 -420 0 0 {name=R21 w=0.5e-6 l=3e-6 model=rhigh body=vss b=0 m=2 spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 1 {name=l27 lab=bank_mid1}
C {lab_pin.sym} 1520 -390 0 1 {name=l28 lab=bank_bias1}
T {bit 2, weight 4} 2600 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 2660 -600 0 0 {name=C12 model=cap_cmim w=12.8e-6 l=12.8e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2660 -630 0 1 {name=l29 lab=bank_top2}
C {lab_pin.sym} 2660 -570 0 1 {name=l30 lab=sw}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 -480 0 0 {name=M12 l=0.45u w=36u ng=2 m=24 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -510 0 1 {name=l31 lab=bank_top2}
C {lab_pin.sym} 2640 -480 0 1 {name=l32 lab=bank_gate2}
C {lab_pin.sym} 2680 -450 0 1 {name=l33 lab=bank_mid2}
C {lab_pin.sym} 2680 -480 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 -360 0 0 {name=M22 l=0.45u w=34u ng=2 m=140 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -390 0 1 {name=l35 lab=bank_mid2}
C {lab_pin.sym} 2640 -360 0 1 {name=l36 lab=bank_gate2}
C {lab_pin.sym} 2680 -330 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2680 -360 0 1 {name=l38 lab=vss}
C {sg13g2_pr/rhigh.sym} 2820 -600 0 0 {name=R12 w=0.5e-6 l=8.5e-6 model=rhigh body=vss b=0 m=4 spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l39 lab=bank_top2}
C {lab_pin.sym} 2820 -570 0 1 {name=l40 lab=bank_bias2}
C {sg13g2_pr/rhigh.sym} 2820 -420 0 0 {name=R22 w=0.5e-6 l=3e-6 model=rhigh body=vss b=0 m=4 spiceprefix=X}
C {lab_pin.sym} 2820 -450 0 1 {name=l41 lab=bank_mid2}
C {lab_pin.sym} 2820 -390 0 1 {name=l42 lab=bank_bias2}
T {bit 3, weight 8} 3900 -700 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 3960 -600 0 0 {name=C13 model=cap_cmim w=12.8e-6 l=12.8e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 3960 -630 0 1 {name=l43 lab=bank_top3}
C {lab_pin.sym} 3960 -570 0 1 {name=l44 lab=sw}
C {sg13g2_pr/sg13_hv_nmos.sym} 3960 -480 0 0 {name=M13 l=0.45u w=36u ng=2 m=48 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -510 0 1 {name=l45 lab=bank_top3}
C {lab_pin.sym} 3940 -480 0 1 {name=l46 lab=bank_gate3}
C {lab_pin.sym} 3980 -450 0 1 {name=l47 lab=bank_mid3}
C {lab_pin.sym} 3980 -480 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3960 -360 0 0 {name=M23 l=0.45u w=34u ng=2 m=280 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -390 0 1 {name=l49 lab=bank_mid3}
C {lab_pin.sym} 3940 -360 0 1 {name=l50 lab=bank_gate3}
C {lab_pin.sym} 3980 -330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 3980 -360 0 1 {name=l52 lab=vss}
C {sg13g2_pr/rhigh.sym} 4120 -600 0 0 {name=R13 w=0.5e-6 l=8.5e-6 model=rhigh body=vss b=0 m=8 spiceprefix=X}
C {lab_pin.sym} 4120 -630 0 1 {name=l53 lab=bank_top3}
C {lab_pin.sym} 4120 -570 0 1 {name=l54 lab=bank_bias3}
C {sg13g2_pr/rhigh.sym} 4120 -420 0 0 {name=R23 w=0.5e-6 l=3e-6 model=rhigh body=vss b=0 m=8 spiceprefix=X}
C {lab_pin.sym} 4120 -450 0 1 {name=l55 lab=bank_mid3}
C {lab_pin.sym} 4120 -390 0 1 {name=l56 lab=bank_bias3}
T {dummy units around the array, both plates on vss} 0 -150 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 60 -50 0 0 {name=C30 model=cap_cmim w=12.8e-6 l=12.8e-6 m=21 spiceprefix=X}
C {lab_pin.sym} 60 -80 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 60 -20 0 1 {name=l58 lab=vss}
T {ring of 21 dummies around the 4 x 4 unit array (15 units, one spare)} 120 -100 0 0 0.25 0.25 {}
