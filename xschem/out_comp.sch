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
C {opin.sym} -200 240 0 0 {name=p7 lab=FULL}
C {opin.sym} -200 280 0 0 {name=p8 lab=RES}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MT l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {tail: 6 units, sets the preamplifier speed} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=VS}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input: 20 um2 for 1 mV sigma} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input: matched to M1} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 0 0 0 {name=RLA model=rhigh w=0.5u l=20u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 780 30 0 1 {name=l14 sig_type=std_logic lab=a}
T {load: 60 kohm, gain 3, swing limited by the tail} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=RLB model=rhigh w=0.5u l=20u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1040 30 0 1 {name=l16 sig_type=std_logic lab=b}
T {load} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MH l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l17 sig_type=std_logic lab=hs}
C {lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {hysteresis sink: quarter unit, 5 mV at the input} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MHS l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 1540 0 0 0 {name=l22 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 1580 30 0 1 {name=l23 sig_type=std_logic lab=hs}
C {lab_pin.sym} 1580 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {on while full is low} 1520 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=MBT l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l25 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 1800 0 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1840 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {tail: 6 units} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l29 sig_type=std_logic lab=e}
C {lab_pin.sym} -20 200 0 0 {name=l30 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 230 0 1 {name=l31 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 20 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {second pair} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=MB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l33 sig_type=std_logic lab=c}
C {lab_pin.sym} 240 200 0 0 {name=l34 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 230 0 1 {name=l35 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 280 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {second pair} 220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=MB3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l37 sig_type=std_logic lab=e}
C {lab_pin.sym} 500 200 0 0 {name=l38 sig_type=std_logic lab=e}
C {lab_pin.sym} 540 170 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 200 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {mirror} 480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 200 0 0 {name=MB4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l41 sig_type=std_logic lab=c}
C {lab_pin.sym} 760 200 0 0 {name=l42 sig_type=std_logic lab=e}
C {lab_pin.sym} 800 170 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 200 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {mirror} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l45 sig_type=std_logic lab=f}
C {lab_pin.sym} 1020 200 0 0 {name=l46 sig_type=std_logic lab=c}
C {lab_pin.sym} 1060 170 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 200 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {turns on hard as c falls: the stop edge} 1000 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MCL l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l49 sig_type=std_logic lab=f}
C {lab_pin.sym} 1280 200 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 230 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {load: one unit, flows only while full} 1260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 200 0 0 {name=MI1P l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l53 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 1540 200 0 0 {name=l54 sig_type=std_logic lab=f}
C {lab_pin.sym} 1580 170 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 200 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {logic} 1520 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 200 0 0 {name=MI1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 1 {name=l57 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 1800 200 0 0 {name=l58 sig_type=std_logic lab=f}
C {lab_pin.sym} 1840 230 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {logic} 1780 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MI2P l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l61 sig_type=std_logic lab=FULL}
C {lab_pin.sym} -20 400 0 0 {name=l62 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 20 370 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 400 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {output} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=MI2N l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l65 sig_type=std_logic lab=FULL}
C {lab_pin.sym} 240 400 0 0 {name=l66 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 280 430 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {output} 220 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=MRT l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l69 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 500 400 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 430 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {tail: one unit} 480 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MR1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l73 sig_type=std_logic lab=ra}
C {lab_pin.sym} 760 400 0 0 {name=l74 sig_type=std_logic lab=VS}
C {lab_pin.sym} 800 430 0 1 {name=l75 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 800 400 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {input} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MR2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l77 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1020 400 0 0 {name=l78 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1060 430 0 1 {name=l79 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1060 400 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {input} 1000 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=MRH l=7u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l81 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1280 400 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 430 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {offset sink: 32 mV} 1260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 400 0 0 {name=MRLA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l85 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1540 400 0 0 {name=l86 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1580 370 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 400 0 1 {name=l88 sig_type=std_logic lab=VDDA}
T {mirror load} 1520 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 400 0 0 {name=MRLB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 430 0 1 {name=l89 sig_type=std_logic lab=res0}
C {lab_pin.sym} 1800 400 0 0 {name=l90 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1840 370 0 1 {name=l91 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1840 400 0 1 {name=l92 sig_type=std_logic lab=VDDA}
T {mirror load} 1780 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MRLC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l93 sig_type=std_logic lab=rb}
C {lab_pin.sym} -20 600 0 0 {name=l94 sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 570 0 1 {name=l95 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 600 0 1 {name=l96 sig_type=std_logic lab=VDDA}
T {diode for the reference side} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=MRM1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l97 sig_type=std_logic lab=rm}
C {lab_pin.sym} 240 600 0 0 {name=l98 sig_type=std_logic lab=rm}
C {lab_pin.sym} 280 630 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 600 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {output mirror} 220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 600 0 0 {name=MRM2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l101 sig_type=std_logic lab=rm}
C {lab_pin.sym} 500 600 0 0 {name=l102 sig_type=std_logic lab=rb}
C {lab_pin.sym} 540 570 0 1 {name=l103 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 600 0 1 {name=l104 sig_type=std_logic lab=VDDA}
T {output mirror} 480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 600 0 0 {name=MRM3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l105 sig_type=std_logic lab=res0}
C {lab_pin.sym} 760 600 0 0 {name=l106 sig_type=std_logic lab=rm}
C {lab_pin.sym} 800 630 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 600 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {output mirror} 740 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=MR3P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l109 sig_type=std_logic lab=resb}
C {lab_pin.sym} 1020 600 0 0 {name=l110 sig_type=std_logic lab=res0}
C {lab_pin.sym} 1060 570 0 1 {name=l111 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 600 0 1 {name=l112 sig_type=std_logic lab=VDDA}
T {logic} 1000 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=MR3N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l113 sig_type=std_logic lab=resb}
C {lab_pin.sym} 1280 600 0 0 {name=l114 sig_type=std_logic lab=res0}
C {lab_pin.sym} 1320 630 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 600 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {logic} 1260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 600 0 0 {name=MR4P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l117 sig_type=std_logic lab=RES}
C {lab_pin.sym} 1540 600 0 0 {name=l118 sig_type=std_logic lab=resb}
C {lab_pin.sym} 1580 570 0 1 {name=l119 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 600 0 1 {name=l120 sig_type=std_logic lab=VDDA}
T {logic} 1520 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 600 0 0 {name=MR4N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 570 0 1 {name=l121 sig_type=std_logic lab=RES}
C {lab_pin.sym} 1800 600 0 0 {name=l122 sig_type=std_logic lab=resb}
C {lab_pin.sym} 1840 630 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 600 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {logic} 1780 645 0 0 0.2 0.2 {}
