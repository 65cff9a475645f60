v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=AC}
C {ipin.sym} -200 40 0 0 {name=p2 lab=VO2}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VSS}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDDA}
C {ipin.sym} -200 160 0 0 {name=p5 lab=VBN}
C {ipin.sym} -200 200 0 0 {name=p6 lab=VBP}
C {opin.sym} -200 240 0 0 {name=p7 lab=TRN}
C {opin.sym} -200 280 0 0 {name=p8 lab=TRP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MSN1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {replica feed: one unit} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MRN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=xn}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=xn}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {replica of the common-gate device} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 0 0 0 {name=RSN model=rhigh w=0.5u l=310u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=xn}
C {lab_pin.sym} 520 30 0 1 {name=l10 sig_type=std_logic lab=gn}
T {divider: gate at a third of the replica gate voltage, trip about -0.36 V} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 0 0 0 {name=RDN model=rhigh w=0.5u l=160u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l11 sig_type=std_logic lab=gn}
C {lab_pin.sym} 780 30 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {divider: 0.5 uA, ratio tracks the replica} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MCN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1060 30 0 1 {name=l15 sig_type=std_logic lab=AC}
C {lab_pin.sym} 1060 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {common gate: trips at AC = -0.4 V, subthreshold for a steep edge} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MLN l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 -30 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {load: one unit, draws only when tripped} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MIN1P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l21 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 1540 0 0 0 {name=l22 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1580 -30 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 0 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {logic} 1520 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=MIN1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l25 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 1800 0 0 0 {name=l26 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1840 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {logic} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MIN2P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l29 sig_type=std_logic lab=n1c}
C {lab_pin.sym} -20 200 0 0 {name=l30 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 20 170 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 200 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {logic} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=MIN2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l33 sig_type=std_logic lab=n1c}
C {lab_pin.sym} 240 200 0 0 {name=l34 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 280 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {logic} 220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=MIN3P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l37 sig_type=std_logic lab=TRN}
C {lab_pin.sym} 500 200 0 0 {name=l38 sig_type=std_logic lab=n1c}
C {lab_pin.sym} 540 170 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 200 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {logic} 480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=MIN3N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l41 sig_type=std_logic lab=TRN}
C {lab_pin.sym} 760 200 0 0 {name=l42 sig_type=std_logic lab=n1c}
C {lab_pin.sym} 800 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {logic} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=MSP1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l45 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1020 200 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {replica feed: one unit} 1000 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MRP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l49 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1280 200 0 0 {name=l50 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1320 170 0 1 {name=l51 sig_type=std_logic lab=VO2}
C {lab_pin.sym} 1320 200 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {replica on vo2} 1260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 200 0 0 {name=RSP model=rhigh w=0.5u l=317u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 170 0 0 {name=l53 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1560 230 0 1 {name=l54 sig_type=std_logic lab=xp}
T {divider: trip about vo2 + 0.35 V} 1520 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1820 200 0 0 {name=RDP model=rhigh w=0.5u l=153u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 170 0 0 {name=l55 sig_type=std_logic lab=VO2}
C {lab_pin.sym} 1820 230 0 1 {name=l56 sig_type=std_logic lab=gp}
T {divider} 1780 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MCP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l57 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 400 0 0 {name=l58 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 370 0 1 {name=l59 sig_type=std_logic lab=AC}
C {lab_pin.sym} 20 400 0 1 {name=l60 sig_type=std_logic lab=VDDA}
T {common gate: trips at AC = vo2 + 0.4 V} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=MLP l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l61 sig_type=std_logic lab=p1}
C {lab_pin.sym} 240 400 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 430 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {load: one unit} 220 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 400 0 0 {name=MIP1P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l65 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 500 400 0 0 {name=l66 sig_type=std_logic lab=p1}
C {lab_pin.sym} 540 370 0 1 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 400 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {logic} 480 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MIP1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l69 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 760 400 0 0 {name=l70 sig_type=std_logic lab=p1}
C {lab_pin.sym} 800 430 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {logic} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MIP2P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l73 sig_type=std_logic lab=TRP}
C {lab_pin.sym} 1020 400 0 0 {name=l74 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1060 370 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 400 0 1 {name=l76 sig_type=std_logic lab=VDDA}
T {logic} 1000 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=MIP2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l77 sig_type=std_logic lab=TRP}
C {lab_pin.sym} 1280 400 0 0 {name=l78 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1320 430 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {logic} 1260 445 0 0 0.2 0.2 {}
