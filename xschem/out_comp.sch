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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MT l=2u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {tail: 24 units, 12 uA a side for input gm} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M1 l=1u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=s1}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=VS}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input: 120 um2 for 0.6 mV sigma, l=1u to stay fast} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M2 l=1u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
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
T {load: about 30 kohm, gain 8, pole near 160 MHz} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 0 0 0 {name=RLB model=rhigh w=1u l=22u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1560 30 0 1 {name=l24 sig_type=std_logic lab=b}
T {load} 1520 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=MH l=3.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l25 sig_type=std_logic lab=hs}
C {lab_pin.sym} 1800 0 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1840 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {hysteresis sink: 2 units, 5 mV at the input} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MHS l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l29 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 200 0 0 {name=l30 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 20 230 0 1 {name=l31 sig_type=std_logic lab=hs}
C {lab_pin.sym} 20 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {switch: on while full is low} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=MBT l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l33 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 240 200 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {tail: 16 units} 220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l37 sig_type=std_logic lab=e}
C {lab_pin.sym} 500 200 0 0 {name=l38 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 230 0 1 {name=l39 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 540 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {second pair: small, so it loads the preamp lightly} 480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=MB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l41 sig_type=std_logic lab=c}
C {lab_pin.sym} 760 200 0 0 {name=l42 sig_type=std_logic lab=b}
C {lab_pin.sym} 800 230 0 1 {name=l43 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 800 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {second pair} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MB3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l45 sig_type=std_logic lab=e}
C {lab_pin.sym} 1020 200 0 0 {name=l46 sig_type=std_logic lab=e}
C {lab_pin.sym} 1060 170 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 200 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {mirror: short and narrow for a fast c node} 1000 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MB4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l49 sig_type=std_logic lab=c}
C {lab_pin.sym} 1280 200 0 0 {name=l50 sig_type=std_logic lab=e}
C {lab_pin.sym} 1320 170 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 200 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {mirror} 1260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 200 0 0 {name=MO l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 1 {name=l53 sig_type=std_logic lab=f}
C {lab_pin.sym} 1540 200 0 0 {name=l54 sig_type=std_logic lab=c}
C {lab_pin.sym} 1580 170 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 200 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {pulls f up as c falls} 1520 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 200 0 0 {name=MOL l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 1 {name=l57 sig_type=std_logic lab=f}
C {lab_pin.sym} 1800 200 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1840 230 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {three units: f falls in a few ns, only the rise is timed} 1780 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MI1P l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l61 sig_type=std_logic lab=fullb}
C {lab_pin.sym} -20 400 0 0 {name=l62 sig_type=std_logic lab=f}
C {lab_pin.sym} 20 370 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 400 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {inverter} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=MI1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l65 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 240 400 0 0 {name=l66 sig_type=std_logic lab=f}
C {lab_pin.sym} 280 430 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {inverter} 220 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 400 0 0 {name=MI2P l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l69 sig_type=std_logic lab=FULL}
C {lab_pin.sym} 500 400 0 0 {name=l70 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 540 370 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 400 0 1 {name=l72 sig_type=std_logic lab=VDDA}
T {output: drives the stop path} 480 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MI2N l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l73 sig_type=std_logic lab=FULL}
C {lab_pin.sym} 760 400 0 0 {name=l74 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 800 430 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {output} 740 445 0 0 0.2 0.2 {}
