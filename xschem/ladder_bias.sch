v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=VREF}
C {ipin.sym} -200 120 0 0 {name=p4 lab=VBN}
C {ipin.sym} -200 160 0 0 {name=p5 lab=VBP}
C {opin.sym} -200 200 0 0 {name=p6 lab=VLP}
C {opin.sym} -200 240 0 0 {name=p7 lab=VLN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MT1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {tail: one unit} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MT2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {tail: second unit, 2 uA in all} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=mir}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=fb}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input: sees the reference resistor} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 0 0 0 {name=RPROBE model=rhigh w=0.5u l=7u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l13 sig_type=std_logic lab=VR}
C {lab_pin.sym} 780 30 0 1 {name=l14 sig_type=std_logic lab=fb}
T {loop probe point: 20 kohm into a gate, no effect on the loop} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l15 sig_type=std_logic lab=VLP}
C {lab_pin.sym} 1020 0 0 0 {name=l16 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {input: matched to M1} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l19 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1280 0 0 0 {name=l20 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 0 0 1 {name=l22 sig_type=std_logic lab=VDDA}
T {mirror load} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l23 sig_type=std_logic lab=VLP}
C {lab_pin.sym} 1540 0 0 0 {name=l24 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 0 0 1 {name=l26 sig_type=std_logic lab=VDDA}
T {mirror load} 1520 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 0 0 0 {name=CC model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 sig_type=std_logic lab=VLP}
C {lab_pin.sym} 1820 30 0 1 {name=l28 sig_type=std_logic lab=cz}
T {miller: 1.2 pF, loop crossover near 1.4 MHz} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RZ model=rhigh w=0.5u l=40u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l29 sig_type=std_logic lab=cz}
C {lab_pin.sym} 0 230 0 1 {name=l30 sig_type=std_logic lab=VR}
T {about 115 kohm: zero well left of the crossover} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=MREF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l31 sig_type=std_logic lab=VR}
C {lab_pin.sym} 240 200 0 0 {name=l32 sig_type=std_logic lab=VLP}
C {lab_pin.sym} 280 170 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 200 0 1 {name=l34 sig_type=std_logic lab=VDDA}
T {same unit as every ladder source} 220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 200 0 0 {name=RREF model=rhigh w=1u l=407u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l35 sig_type=std_logic lab=VR}
C {lab_pin.sym} 520 230 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {rref: 600 kohm, 2 uA at 1.2 V; w matches the ladders} 480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 200 0 0 {name=MLN l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l37 sig_type=std_logic lab=VLN}
C {lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=VLP}
C {lab_pin.sym} 800 170 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 200 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {copies IL into the nmos unit} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=MNU l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l41 sig_type=std_logic lab=VLN}
C {lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=VLN}
C {lab_pin.sym} 1060 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {nmos ladder unit} 1000 245 0 0 0.2 0.2 {}
