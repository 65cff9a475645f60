v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=VO1}
C {opin.sym} -200 120 0 0 {name=p4 lab=VBN}
C {opin.sym} -200 160 0 0 {name=p5 lab=VBP}
C {opin.sym} -200 200 0 0 {name=p6 lab=RSTN}
C {opin.sym} -200 240 0 0 {name=p7 lab=OVP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {core pmos: one unit, 1 uA} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MP4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {core mirror: one unit} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {core nmos: one unit} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=deg}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {beta ratio 4} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RS model=rppd w=0.5u l=190u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 sig_type=std_logic lab=deg}
C {lab_pin.sym} 1040 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {rppd: 1 uA at tt, narrower spread than rhigh} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MSU1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l19 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1280 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=kmid}
C {lab_pin.sym} 1320 0 0 1 {name=l22 sig_type=std_logic lab=VDDA}
T {start-up pull-up: tens of nA} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MSU2 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l23 sig_type=std_logic lab=kmid}
C {lab_pin.sym} 1540 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 0 0 1 {name=l26 sig_type=std_logic lab=VDDA}
T {start-up pull-up} 1520 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=MSD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l27 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1800 0 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1840 30 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {kick off once bias runs} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MSK l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l31 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 200 0 0 {name=l32 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 200 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {start-up injector} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=CK model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 260 230 0 1 {name=l36 sig_type=std_logic lab=kick}
T {kick follows a fast supply edge} 220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 200 0 0 {name=RT model=rhigh w=0.5u l=585u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 230 0 1 {name=l38 sig_type=std_logic lab=tapa}
T {divider top: 1 uA in all} 480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 200 0 0 {name=RM model=rhigh w=0.5u l=53u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 0 {name=l39 sig_type=std_logic lab=tapa}
C {lab_pin.sym} 780 230 0 1 {name=l40 sig_type=std_logic lab=tapo}
T {reset tap} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 200 0 0 {name=RB model=rhigh w=0.5u l=252u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l41 sig_type=std_logic lab=tapo}
C {lab_pin.sym} 1040 230 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {over-voltage tap} 1000 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=MA l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l43 sig_type=std_logic lab=lowa}
C {lab_pin.sym} 1280 200 0 0 {name=l44 sig_type=std_logic lab=tapa}
C {lab_pin.sym} 1320 230 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {one unit, trips near 1 uA} 1260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1560 200 0 0 {name=RLA1 model=rhigh w=0.5u l=600u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 170 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1560 230 0 1 {name=l48 sig_type=std_logic lab=ha}
T {load from the supply itself, so the bias start does not matter} 1520 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1820 200 0 0 {name=RLA2 model=rhigh w=0.5u l=300u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 170 0 0 {name=l49 sig_type=std_logic lab=ha}
C {lab_pin.sym} 1820 230 0 1 {name=l50 sig_type=std_logic lab=lowa}
T {added after release: hysteresis} 1780 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MHA l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=lowa}
C {lab_pin.sym} -20 400 0 0 {name=l52 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 20 370 0 1 {name=l53 sig_type=std_logic lab=ha}
C {lab_pin.sym} 20 400 0 1 {name=l54 sig_type=std_logic lab=VDDA}
T {shorts hysteresis resistor until release} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=CA model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 260 430 0 1 {name=l56 sig_type=std_logic lab=lowa}
T {holds not-ready on a fast supply edge} 220 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=MB l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l57 sig_type=std_logic lab=lowb}
C {lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=VO1}
C {lab_pin.sym} 540 430 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {weak: trips near 1 V} 480 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 400 0 0 {name=RLB1 model=rhigh w=0.5u l=600u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 370 0 0 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 780 430 0 1 {name=l62 sig_type=std_logic lab=hb}
T {load} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 400 0 0 {name=RLB2 model=rhigh w=0.5u l=300u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l63 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1040 430 0 1 {name=l64 sig_type=std_logic lab=lowb}
T {hysteresis} 1000 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 0 0 {name=MHB l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 1 {name=l65 sig_type=std_logic lab=lowb}
C {lab_pin.sym} 1280 400 0 0 {name=l66 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 1320 370 0 1 {name=l67 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1320 400 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {shorts hysteresis resistor until release} 1260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 400 0 0 {name=CB model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l69 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1560 430 0 1 {name=l70 sig_type=std_logic lab=lowb}
T {holds not-ready on a fast supply edge} 1520 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 400 0 0 {name=MO l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 1 {name=l71 sig_type=std_logic lab=lowo}
C {lab_pin.sym} 1800 400 0 0 {name=l72 sig_type=std_logic lab=tapo}
C {lab_pin.sym} 1840 430 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 400 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {one unit} 1780 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RLO model=rhigh w=0.5u l=600u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l75 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 630 0 1 {name=l76 sig_type=std_logic lab=lowo}
T {load} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 600 0 0 {name=CO model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l77 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 260 630 0 1 {name=l78 sig_type=std_logic lab=lowo}
T {holds the detector quiet on a fast supply edge} 220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 600 0 0 {name=MRP1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l79 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 500 600 0 0 {name=l80 sig_type=std_logic lab=lowa}
C {lab_pin.sym} 540 570 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 600 0 1 {name=l82 sig_type=std_logic lab=VDDA}
T {logic} 480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=MRP2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l83 sig_type=std_logic lab=ready}
C {lab_pin.sym} 760 600 0 0 {name=l84 sig_type=std_logic lab=lowb}
C {lab_pin.sym} 800 570 0 1 {name=l85 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 800 600 0 1 {name=l86 sig_type=std_logic lab=VDDA}
T {logic} 740 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=MRN1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l87 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1020 600 0 0 {name=l88 sig_type=std_logic lab=lowa}
C {lab_pin.sym} 1060 630 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {logic} 1000 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=MRN2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l91 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1280 600 0 0 {name=l92 sig_type=std_logic lab=lowb}
C {lab_pin.sym} 1320 630 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 600 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {logic} 1260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 600 0 0 {name=MIP1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l95 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1540 600 0 0 {name=l96 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1580 570 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 600 0 1 {name=l98 sig_type=std_logic lab=VDDA}
T {logic} 1520 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 600 0 0 {name=MIN1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 570 0 1 {name=l99 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1800 600 0 0 {name=l100 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1840 630 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 600 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {logic} 1780 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MIP2 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l103 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} -20 800 0 0 {name=l104 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 20 770 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 800 0 1 {name=l106 sig_type=std_logic lab=VDDA}
T {output: drives reset fan-out} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MIN2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l107 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 240 800 0 0 {name=l108 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 280 830 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 800 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {output} 220 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=MOP1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 1 {name=l111 sig_type=std_logic lab=os1}
C {lab_pin.sym} 500 800 0 0 {name=l112 sig_type=std_logic lab=lowo}
C {lab_pin.sym} 540 770 0 1 {name=l113 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 540 800 0 1 {name=l114 sig_type=std_logic lab=VDDA}
T {logic} 480 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=MOP2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 830 0 1 {name=l115 sig_type=std_logic lab=OVP}
C {lab_pin.sym} 760 800 0 0 {name=l116 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 800 770 0 1 {name=l117 sig_type=std_logic lab=os1}
C {lab_pin.sym} 800 800 0 1 {name=l118 sig_type=std_logic lab=VDDA}
T {logic} 740 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=MON1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l119 sig_type=std_logic lab=OVP}
C {lab_pin.sym} 1020 800 0 0 {name=l120 sig_type=std_logic lab=lowo}
C {lab_pin.sym} 1060 830 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 800 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {logic} 1000 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=MON2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l123 sig_type=std_logic lab=OVP}
C {lab_pin.sym} 1280 800 0 0 {name=l124 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 1320 830 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 800 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {logic} 1260 845 0 0 0.2 0.2 {}
