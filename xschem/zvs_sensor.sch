v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
zvs_sensor.sch
Switch-node divider and matched samplers
------------------------------------------------} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=sw}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 80 0 0 {name=p3 lab=samp_n}
C {opin.sym} -400 120 0 0 {name=p4 lab=hold_sw}
C {opin.sym} -400 160 0 0 {name=p5 lab=hold_ref}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CTOP model=cap_cmim w=8.8e-6 l=8.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l1 lab=sw}
C {lab_pin.sym} 0 430 0 1 {name=l2 lab=tap}
T {top of the 1/4 divider, about 120 fF, 90 fF load on sw} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 400 0 0 {name=CBOT model=cap_cmim w=12.55e-6 l=12.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l3 lab=tap}
C {lab_pin.sym} 360 430 0 1 {name=l4 lab=vss}
T {about 3 x CTOP with the sampler, comparator gate and wire load; trimmed at tt for a small systematic offset} 400 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 400 0 0 {name=RTOP0 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 370 0 1 {name=l5 lab=sw}
C {lab_pin.sym} 720 430 0 1 {name=l6 lab=r1}
T {three units against one, about 50 kOhm each, 5 uA from sw} 760 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 400 0 0 {name=RTOP1 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 370 0 1 {name=l7 lab=r1}
C {lab_pin.sym} 1080 430 0 1 {name=l8 lab=r2}
C {sg13g2_pr/rhigh.sym} 1440 400 0 0 {name=RTOP2 w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 370 0 1 {name=l9 lab=r2}
C {lab_pin.sym} 1440 430 0 1 {name=l10 lab=tap}
C {sg13g2_pr/rhigh.sym} 1800 400 0 0 {name=RBOT w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 1 {name=l11 lab=tap}
C {lab_pin.sym} 1800 430 0 1 {name=l12 lab=vss}
T {same unit, keeps the tap at sw/4 at DC} 1840 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 620 0 0 {name=RREF w=0.5e-6 l=16.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 590 0 1 {name=l13 lab=vref}
C {lab_pin.sym} 0 650 0 1 {name=l14 lab=ref_tap}
T {same unit, so ref_tap keeps injected charge as long as the tap does} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 620 0 0 {name=MS0 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 590 0 1 {name=l15 lab=tap}
C {lab_pin.sym} 340 620 0 1 {name=l16 lab=samp_n}
C {lab_pin.sym} 380 650 0 1 {name=l17 lab=hold_sw}
C {lab_pin.sym} 380 620 0 1 {name=l18 lab=vss}
T {four instances, so that their L errors average; 40 Ohm in all, about 5 ps with the hold load} 400 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 620 0 0 {name=MS1 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 590 0 1 {name=l19 lab=tap}
C {lab_pin.sym} 700 620 0 1 {name=l20 lab=samp_n}
C {lab_pin.sym} 740 650 0 1 {name=l21 lab=hold_sw}
C {lab_pin.sym} 740 620 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 620 0 0 {name=MS2 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 590 0 1 {name=l23 lab=tap}
C {lab_pin.sym} 1060 620 0 1 {name=l24 lab=samp_n}
C {lab_pin.sym} 1100 650 0 1 {name=l25 lab=hold_sw}
C {lab_pin.sym} 1100 620 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 620 0 0 {name=MS3 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 590 0 1 {name=l27 lab=tap}
C {lab_pin.sym} 1420 620 0 1 {name=l28 lab=samp_n}
C {lab_pin.sym} 1460 650 0 1 {name=l29 lab=hold_sw}
C {lab_pin.sym} 1460 620 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 620 0 0 {name=CHS model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 590 0 1 {name=l31 lab=hold_sw}
C {lab_pin.sym} 1800 650 0 1 {name=l32 lab=vss}
T {hold capacitor; the comparator pair adds 60 to 90 fF of gate} 1840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MR0 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l33 lab=ref_tap}
C {lab_pin.sym} -20 840 0 1 {name=l34 lab=samp_n}
C {lab_pin.sym} 20 870 0 1 {name=l35 lab=hold_ref}
C {lab_pin.sym} 20 840 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 840 0 0 {name=MR1 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 810 0 1 {name=l37 lab=ref_tap}
C {lab_pin.sym} 340 840 0 1 {name=l38 lab=samp_n}
C {lab_pin.sym} 380 870 0 1 {name=l39 lab=hold_ref}
C {lab_pin.sym} 380 840 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 840 0 0 {name=MR2 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 810 0 1 {name=l41 lab=ref_tap}
C {lab_pin.sym} 700 840 0 1 {name=l42 lab=samp_n}
C {lab_pin.sym} 740 870 0 1 {name=l43 lab=hold_ref}
C {lab_pin.sym} 740 840 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 840 0 0 {name=MR3 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 810 0 1 {name=l45 lab=ref_tap}
C {lab_pin.sym} 1060 840 0 1 {name=l46 lab=samp_n}
C {lab_pin.sym} 1100 870 0 1 {name=l47 lab=hold_ref}
C {lab_pin.sym} 1100 840 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 840 0 0 {name=CHR model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 810 0 1 {name=l49 lab=hold_ref}
C {lab_pin.sym} 1440 870 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 840 0 0 {name=CREF model=cap_cmim w=16.0e-6 l=16.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 810 0 1 {name=l51 lab=ref_tap}
C {lab_pin.sym} 1800 870 0 1 {name=l52 lab=vss}
T {about CTOP plus CBOT, so both samplers see a like source} 1840 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1060 0 0 {name=CWSW model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1030 0 1 {name=l53 lab=sw}
C {lab_pin.sym} 0 1090 0 1 {name=l54 lab=vss}
T {sw wire to the pad side} 40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1060 0 0 {name=CWTAP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 360 1030 0 1 {name=l55 lab=tap}
C {lab_pin.sym} 360 1090 0 1 {name=l56 lab=vss}
T {tap wire and CTOP bottom plate} 400 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1060 0 0 {name=CWHS model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 1030 0 1 {name=l57 lab=hold_sw}
C {lab_pin.sym} 720 1090 0 1 {name=l58 lab=vss}
T {route to the comparator} 760 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 1060 0 0 {name=CWHR model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1080 1030 0 1 {name=l59 lab=hold_ref}
C {lab_pin.sym} 1080 1090 0 1 {name=l60 lab=vss}
T {route to the comparator} 1120 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 1060 0 0 {name=CWREF model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1440 1030 0 1 {name=l61 lab=vref}
C {lab_pin.sym} 1440 1090 0 1 {name=l62 lab=vss}
T {vref wire} 1480 990 0 0 0.2 0.2 {}
T {vdd is not used inside the sensor; it is kept for a uniform block interface} 0 -260 0 0 0.25 0.25 {}
