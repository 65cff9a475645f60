v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=VS}
C {ipin.sym} -200 40 0 0 {name=p2 lab=VREF}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {ipin.sym} -200 160 0 0 {name=p5 lab=VBN}
C {ipin.sym} -200 200 0 0 {name=p6 lab=VBP}
C {ipin.sym} -200 240 0 0 {name=p7 lab=TRIM4}
C {ipin.sym} -200 280 0 0 {name=p8 lab=TRIM3}
C {ipin.sym} -200 320 0 0 {name=p9 lab=TRIM2}
C {ipin.sym} -200 360 0 0 {name=p10 lab=TRIM1}
C {ipin.sym} -200 400 0 0 {name=p11 lab=TRIM0}
C {opin.sym} -200 440 0 0 {name=p12 lab=FULL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MT l=2u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {tail: 32 units, 16 uA a side sets the preamp speed} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M1 l=0.5u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=s1}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=VS}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input: 60 um2, l=0.5u halves the gate load on DIV} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M2 l=0.5u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=s2}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input: matched to M1} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MC1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=s1}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {cascode on VDDA: hides the wide input drain} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MC2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {cascode} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=RLA model=rhigh w=1u l=22u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1300 30 0 1 {name=l22 sig_type=std_logic lab=a}
T {load: 30 kohm, gain 11} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 0 0 0 {name=RLB model=rhigh w=1u l=22u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1560 30 0 1 {name=l24 sig_type=std_logic lab=b}
T {load} 1520 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MH l=2u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=hs}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {hysteresis sink: 1.6 uA over the preamp gm} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=MHS l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l29 sig_type=std_logic lab=b}
C {lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 280 230 0 1 {name=l31 sig_type=std_logic lab=hs}
C {lab_pin.sym} 280 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {switch: on while FULL is low} 220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MU0 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 sig_type=std_logic lab=d0}
C {lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {trim unit: 0.2 uA, 0.45 mV at the input} 480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=MU1 l=10u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l37 sig_type=std_logic lab=d1}
C {lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 800 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {trim: 2 units} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=MU2 l=10u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {trim: 4 units} 1000 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MU3 l=10u w=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {trim: 8 units} 1260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 200 0 0 {name=MS0 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l49 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1540 200 0 0 {name=l50 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1580 230 0 1 {name=l51 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1580 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {trim bit switch} 1520 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=l54 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 20 430 0 1 {name=l55 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {trim bit switch} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=MS2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l57 sig_type=std_logic lab=n2}
C {lab_pin.sym} 240 400 0 0 {name=l58 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 280 430 0 1 {name=l59 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {trim bit switch} 220 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=MS3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l61 sig_type=std_logic lab=n3}
C {lab_pin.sym} 500 400 0 0 {name=l62 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 540 430 0 1 {name=l63 sig_type=std_logic lab=d3}
C {lab_pin.sym} 540 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {trim bit switch} 480 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MP0 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l65 sig_type=std_logic lab=b}
C {lab_pin.sym} 760 400 0 0 {name=l66 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 800 430 0 1 {name=l67 sig_type=std_logic lab=n0}
C {lab_pin.sym} 800 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {sign set: sink from b, level up} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MP1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l69 sig_type=std_logic lab=b}
C {lab_pin.sym} 1020 400 0 0 {name=l70 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1060 430 0 1 {name=l71 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {sign switch} 1000 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=MP2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l73 sig_type=std_logic lab=b}
C {lab_pin.sym} 1280 400 0 0 {name=l74 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1320 430 0 1 {name=l75 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1320 400 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {sign switch} 1260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 400 0 0 {name=MP3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l77 sig_type=std_logic lab=b}
C {lab_pin.sym} 1540 400 0 0 {name=l78 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1580 430 0 1 {name=l79 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1580 400 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {sign switch} 1520 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN0 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l81 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 600 0 0 {name=l82 sig_type=std_logic lab=signb}
C {lab_pin.sym} 20 630 0 1 {name=l83 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {sign clear: sink from a, level down} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=MN1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l85 sig_type=std_logic lab=a}
C {lab_pin.sym} 240 600 0 0 {name=l86 sig_type=std_logic lab=signb}
C {lab_pin.sym} 280 630 0 1 {name=l87 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {sign switch} 220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=MN2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l89 sig_type=std_logic lab=a}
C {lab_pin.sym} 500 600 0 0 {name=l90 sig_type=std_logic lab=signb}
C {lab_pin.sym} 540 630 0 1 {name=l91 sig_type=std_logic lab=n2}
C {lab_pin.sym} 540 600 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {sign switch} 480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 600 0 0 {name=MN3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l93 sig_type=std_logic lab=a}
C {lab_pin.sym} 760 600 0 0 {name=l94 sig_type=std_logic lab=signb}
C {lab_pin.sym} 800 630 0 1 {name=l95 sig_type=std_logic lab=n3}
C {lab_pin.sym} 800 600 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {sign switch} 740 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=MSP l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 600 0 0 {name=l98 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1060 630 0 1 {name=l99 sig_type=std_logic lab=signb}
C {lab_pin.sym} 1060 600 0 1 {name=l100 sig_type=std_logic lab=VDDA}
T {sign inverter} 1000 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=MSN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l101 sig_type=std_logic lab=signb}
C {lab_pin.sym} 1280 600 0 0 {name=l102 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1320 630 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 600 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {sign inverter} 1260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 600 0 0 {name=MBT l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l105 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 1540 600 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1580 630 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 600 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {tail: 12 units} 1520 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MB1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l109 sig_type=std_logic lab=e}
C {lab_pin.sym} -20 800 0 0 {name=l110 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 830 0 1 {name=l111 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 20 800 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {second pair: small for a light preamp load, its offset is divided by 11} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MB2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l113 sig_type=std_logic lab=c}
C {lab_pin.sym} 240 800 0 0 {name=l114 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 830 0 1 {name=l115 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 280 800 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {second pair} 220 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=MB3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l117 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 800 0 0 {name=l118 sig_type=std_logic lab=e}
C {lab_pin.sym} 540 830 0 1 {name=l119 sig_type=std_logic lab=e}
C {lab_pin.sym} 540 800 0 1 {name=l120 sig_type=std_logic lab=VDDA}
T {mirror: short and narrow for a fast c node} 480 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=MB4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l121 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 760 800 0 0 {name=l122 sig_type=std_logic lab=e}
C {lab_pin.sym} 800 830 0 1 {name=l123 sig_type=std_logic lab=c}
C {lab_pin.sym} 800 800 0 1 {name=l124 sig_type=std_logic lab=VDDA}
T {mirror} 740 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=MO l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l125 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 800 0 0 {name=l126 sig_type=std_logic lab=c}
C {lab_pin.sym} 1060 830 0 1 {name=l127 sig_type=std_logic lab=f}
C {lab_pin.sym} 1060 800 0 1 {name=l128 sig_type=std_logic lab=VDDA}
T {pulls f up as c falls, small gate on c} 1000 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=MOL l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l129 sig_type=std_logic lab=f}
C {lab_pin.sym} 1280 800 0 0 {name=l130 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 830 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 800 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {one unit: f falls slowly, only the rise is timed} 1260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 800 0 0 {name=MI1P l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l133 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1540 800 0 0 {name=l134 sig_type=std_logic lab=f}
C {lab_pin.sym} 1580 830 0 1 {name=l135 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 1580 800 0 1 {name=l136 sig_type=std_logic lab=VDDA}
T {inverter} 1520 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MI1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l137 sig_type=std_logic lab=fullb}
C {lab_pin.sym} -20 1000 0 0 {name=l138 sig_type=std_logic lab=f}
C {lab_pin.sym} 20 1030 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {inverter} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1000 0 0 {name=MI2P l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l141 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 240 1000 0 0 {name=l142 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 280 1030 0 1 {name=l143 sig_type=std_logic lab=FULL}
C {lab_pin.sym} 280 1000 0 1 {name=l144 sig_type=std_logic lab=VDDA}
T {output: drives the stop path} 220 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1000 0 0 {name=MI2N l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l145 sig_type=std_logic lab=FULL}
C {lab_pin.sym} 500 1000 0 0 {name=l146 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 540 1030 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1000 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {output} 480 1045 0 0 0.2 0.2 {}
