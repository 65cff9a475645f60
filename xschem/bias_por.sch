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
C {ipin.sym} -200 280 0 0 {name=p8 lab=VREF}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MSU l=80u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l19 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1280 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 0 0 1 {name=l22 sig_type=std_logic lab=VDDA}
T {one long pull-up, tens of nA; no inner node to float} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MSD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l23 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1540 0 0 0 {name=l24 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1580 30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {kick off once bias runs} 1520 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=MSK l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l27 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1800 0 0 0 {name=l28 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1840 30 0 1 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1840 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {start-up injector} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CK model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 230 0 1 {name=l32 sig_type=std_logic lab=kick}
T {kick follows a fast supply edge} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 200 0 0 {name=RV1 model=rhigh w=0.5u l=800u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 0 {name=l33 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 260 230 0 1 {name=l34 sig_type=std_logic lab=half}
T {VREF/2 for all three comparators, 0.25 uA from VREF} 220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 200 0 0 {name=RV2 model=rhigh w=0.5u l=800u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l35 sig_type=std_logic lab=half}
C {lab_pin.sym} 520 230 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {matched to RV1} 480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 200 0 0 {name=RB model=rhigh w=0.5u l=1040u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 0 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 780 230 0 1 {name=l38 sig_type=std_logic lab=tapr}
T {release string in 130 um units: 8 above the tap} 740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 200 0 0 {name=RD model=rhigh w=0.5u l=390u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l39 sig_type=std_logic lab=tapr}
C {lab_pin.sym} 1040 230 0 1 {name=l40 sig_type=std_logic lab=bot2}
T {3 units: tap 3/11, 2.2 V} 1000 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 200 0 0 {name=RH model=rhigh w=0.5u l=130u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l41 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 1300 230 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {1 unit added at release: reset again below 1.8 V} 1260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 200 0 0 {name=MH2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l43 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 1540 200 0 0 {name=l44 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1580 230 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {shorts RH until release} 1520 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1820 200 0 0 {name=RO1 model=rhigh w=0.5u l=1100u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 170 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 230 0 1 {name=l48 sig_type=std_logic lab=tapo}
T {own over-voltage string, so the release hysteresis never moves it} 1780 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RO2 model=rhigh w=0.5u l=330u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l49 sig_type=std_logic lab=tapo}
C {lab_pin.sym} 0 430 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {tap 3/13, 2.6 V} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 400 0 0 {name=RE model=rhigh w=0.5u l=240u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 370 0 0 {name=l51 sig_type=std_logic lab=VO1}
C {lab_pin.sym} 260 430 0 1 {name=l52 sig_type=std_logic lab=tap1}
T {VO1 string in 60 um units: 4 above the tap} 220 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 400 0 0 {name=RF model=rhigh w=0.5u l=360u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 370 0 0 {name=l53 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 520 430 0 1 {name=l54 sig_type=std_logic lab=bot1}
T {6 units: tap 0.6 of VO1, 1.0 V} 480 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 400 0 0 {name=RG model=rhigh w=0.5u l=360u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 370 0 0 {name=l55 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 780 430 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {6 units added at release: reset again below 0.8 V} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MH1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l57 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 1020 400 0 0 {name=l58 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1060 430 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {shorts RG until release} 1000 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 0 0 {name=MTR l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 1 {name=l61 sig_type=std_logic lab=csr}
C {lab_pin.sym} 1280 400 0 0 {name=l62 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 370 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 400 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {tail: one unit} 1260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 400 0 0 {name=MAR l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l65 sig_type=std_logic lab=cdr}
C {lab_pin.sym} 1540 400 0 0 {name=l66 sig_type=std_logic lab=tapr}
C {lab_pin.sym} 1580 370 0 1 {name=l67 sig_type=std_logic lab=csr}
C {lab_pin.sym} 1580 400 0 1 {name=l68 sig_type=std_logic lab=csr}
T {pair on its own well: input near 0.6 V at VDDA down to 1.8 V} 1520 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 400 0 0 {name=MBR l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 430 0 1 {name=l69 sig_type=std_logic lab=cor}
C {lab_pin.sym} 1800 400 0 0 {name=l70 sig_type=std_logic lab=half}
C {lab_pin.sym} 1840 370 0 1 {name=l71 sig_type=std_logic lab=csr}
C {lab_pin.sym} 1840 400 0 1 {name=l72 sig_type=std_logic lab=csr}
T {pair} 1780 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MDR l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 sig_type=std_logic lab=cdr}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=cdr}
C {lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {mirror load} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=MMR l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l77 sig_type=std_logic lab=cor}
C {lab_pin.sym} 240 600 0 0 {name=l78 sig_type=std_logic lab=cdr}
C {lab_pin.sym} 280 630 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {mirror load} 220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=MGR l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l81 sig_type=std_logic lab=lowr}
C {lab_pin.sym} 500 600 0 0 {name=l82 sig_type=std_logic lab=cor}
C {lab_pin.sym} 540 630 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {twice the mirror at twice its current: no systematic offset} 480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=MLR l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l85 sig_type=std_logic lab=lowr}
C {lab_pin.sym} 760 600 0 0 {name=l86 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 570 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 600 0 1 {name=l88 sig_type=std_logic lab=VDDA}
T {one unit: low is high while the tap is below VREF/2} 740 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=MAO l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l93 sig_type=std_logic lab=cdo}
C {lab_pin.sym} 1280 600 0 0 {name=l94 sig_type=std_logic lab=tapo}
C {lab_pin.sym} 1320 570 0 1 {name=l95 sig_type=std_logic lab=cso}
C {lab_pin.sym} 1320 600 0 1 {name=l96 sig_type=std_logic lab=cso}
T {pair} 1260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 600 0 0 {name=MBO l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l97 sig_type=std_logic lab=coo}
C {lab_pin.sym} 1540 600 0 0 {name=l98 sig_type=std_logic lab=half}
C {lab_pin.sym} 1580 570 0 1 {name=l99 sig_type=std_logic lab=cso}
C {lab_pin.sym} 1580 600 0 1 {name=l100 sig_type=std_logic lab=cso}
T {pair} 1520 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 600 0 0 {name=MDO l=4u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 570 0 1 {name=l101 sig_type=std_logic lab=cdo}
C {lab_pin.sym} 1800 600 0 0 {name=l102 sig_type=std_logic lab=cdo}
C {lab_pin.sym} 1840 630 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 600 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {mirror load, four units for the reset tail} 1780 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MMO l=4u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l105 sig_type=std_logic lab=coo}
C {lab_pin.sym} -20 800 0 0 {name=l106 sig_type=std_logic lab=cdo}
C {lab_pin.sym} 20 830 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {as MDO} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MGO l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l109 sig_type=std_logic lab=lowo}
C {lab_pin.sym} 240 800 0 0 {name=l110 sig_type=std_logic lab=coo}
C {lab_pin.sym} 280 830 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 800 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {second stage, short because its gate is most of the load on coo} 220 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=MT1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 830 0 1 {name=l117 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 760 800 0 0 {name=l118 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 770 0 1 {name=l119 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 800 0 1 {name=l120 sig_type=std_logic lab=VDDA}
T {tail} 740 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=MA1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l121 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 1020 800 0 0 {name=l122 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1060 770 0 1 {name=l123 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1060 800 0 1 {name=l124 sig_type=std_logic lab=cs1}
T {pair} 1000 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 800 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 830 0 1 {name=l125 sig_type=std_logic lab=co1}
C {lab_pin.sym} 1280 800 0 0 {name=l126 sig_type=std_logic lab=half}
C {lab_pin.sym} 1320 770 0 1 {name=l127 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1320 800 0 1 {name=l128 sig_type=std_logic lab=cs1}
T {pair} 1260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 800 0 0 {name=MD1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l129 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 1540 800 0 0 {name=l130 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 1580 830 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 800 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {mirror load} 1520 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 800 0 0 {name=MM1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 1 {name=l133 sig_type=std_logic lab=co1}
C {lab_pin.sym} 1800 800 0 0 {name=l134 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 1840 830 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 800 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {mirror load} 1780 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MG1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l137 sig_type=std_logic lab=low1}
C {lab_pin.sym} -20 1000 0 0 {name=l138 sig_type=std_logic lab=co1}
C {lab_pin.sym} 20 1030 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {second stage} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1000 0 0 {name=ML1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1030 0 1 {name=l141 sig_type=std_logic lab=low1}
C {lab_pin.sym} 240 1000 0 0 {name=l142 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 970 0 1 {name=l143 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 1000 0 1 {name=l144 sig_type=std_logic lab=VDDA}
T {second stage load} 220 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1000 0 0 {name=MOK l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l145 sig_type=std_logic lab=biasb}
C {lab_pin.sym} 500 1000 0 0 {name=l146 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 1030 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1000 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {one unit against a third of one: low once the bias runs} 480 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1000 0 0 {name=MUK l=80u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1030 0 1 {name=l149 sig_type=std_logic lab=biasb}
C {lab_pin.sym} 760 1000 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 970 0 1 {name=l151 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 1000 0 1 {name=l152 sig_type=std_logic lab=VDDA}
T {tens of nA: holds reset while the bias is dead} 740 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1000 0 0 {name=COK model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 0 {name=l153 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1040 1030 0 1 {name=l154 sig_type=std_logic lab=biasb}
T {holds reset on a fast supply edge} 1000 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1000 0 0 {name=MRP1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 1 {name=l155 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 1280 1000 0 0 {name=l156 sig_type=std_logic lab=lowr}
C {lab_pin.sym} 1320 970 0 1 {name=l157 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 1000 0 1 {name=l158 sig_type=std_logic lab=VDDA}
T {logic} 1260 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1000 0 0 {name=MRP2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1030 0 1 {name=l159 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 1540 1000 0 0 {name=l160 sig_type=std_logic lab=low1}
C {lab_pin.sym} 1580 970 0 1 {name=l161 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 1580 1000 0 1 {name=l162 sig_type=std_logic lab=VDDA}
T {logic} 1520 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1000 0 0 {name=MRP3 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1030 0 1 {name=l163 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1800 1000 0 0 {name=l164 sig_type=std_logic lab=biasb}
C {lab_pin.sym} 1840 970 0 1 {name=l165 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 1840 1000 0 1 {name=l166 sig_type=std_logic lab=VDDA}
T {logic} 1780 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MRN1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l167 sig_type=std_logic lab=ready}
C {lab_pin.sym} -20 1200 0 0 {name=l168 sig_type=std_logic lab=lowr}
C {lab_pin.sym} 20 1230 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {logic} -40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1200 0 0 {name=MRN2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l171 sig_type=std_logic lab=ready}
C {lab_pin.sym} 240 1200 0 0 {name=l172 sig_type=std_logic lab=low1}
C {lab_pin.sym} 280 1230 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1200 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {logic} 220 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1200 0 0 {name=MRN3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l175 sig_type=std_logic lab=ready}
C {lab_pin.sym} 500 1200 0 0 {name=l176 sig_type=std_logic lab=biasb}
C {lab_pin.sym} 540 1230 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1200 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {logic} 480 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1200 0 0 {name=MIP1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1230 0 1 {name=l179 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 760 1200 0 0 {name=l180 sig_type=std_logic lab=ready}
C {lab_pin.sym} 800 1170 0 1 {name=l181 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 1200 0 1 {name=l182 sig_type=std_logic lab=VDDA}
T {logic} 740 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1200 0 0 {name=MIN1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l183 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1020 1200 0 0 {name=l184 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1060 1230 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1200 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {logic} 1000 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1200 0 0 {name=MIP2 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 1 {name=l187 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 1280 1200 0 0 {name=l188 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1320 1170 0 1 {name=l189 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 1200 0 1 {name=l190 sig_type=std_logic lab=VDDA}
T {output: drives reset fan-out} 1260 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1200 0 0 {name=MIN2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l191 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 1540 1200 0 0 {name=l192 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1580 1230 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1200 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {output} 1520 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1200 0 0 {name=MOP1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1230 0 1 {name=l195 sig_type=std_logic lab=os1}
C {lab_pin.sym} 1800 1200 0 0 {name=l196 sig_type=std_logic lab=lowo}
C {lab_pin.sym} 1840 1170 0 1 {name=l197 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1840 1200 0 1 {name=l198 sig_type=std_logic lab=VDDA}
T {logic} 1780 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MOP2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l199 sig_type=std_logic lab=ovpr}
C {lab_pin.sym} -20 1400 0 0 {name=l200 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 20 1370 0 1 {name=l201 sig_type=std_logic lab=os1}
C {lab_pin.sym} 20 1400 0 1 {name=l202 sig_type=std_logic lab=VDDA}
T {logic} -40 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1400 0 0 {name=MON1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l207 sig_type=std_logic lab=ovpr}
C {lab_pin.sym} 500 1400 0 0 {name=l208 sig_type=std_logic lab=lowo}
C {lab_pin.sym} 540 1430 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1400 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {logic} 480 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1400 0 0 {name=MON2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l211 sig_type=std_logic lab=ovpr}
C {lab_pin.sym} 760 1400 0 0 {name=l212 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 800 1430 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1400 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {logic} 740 1445 0 0 0.2 0.2 {}
T {over-voltage comparator, on only before release and fed from VDDA, so that it works before the bias has settled} -40 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1640 0 0 {name=MTS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l219 sig_type=std_logic lab=tsw}
C {lab_pin.sym} -20 1640 0 0 {name=l220 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 20 1610 0 1 {name=l221 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1640 0 1 {name=l222 sig_type=std_logic lab=VDDA}
T {off after release, 2 um for the 7 uA tail} -40 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 1640 0 0 {name=RT model=rhigh w=0.5u l=50u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1610 0 0 {name=l223 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 260 1670 0 1 {name=l224 sig_type=std_logic lab=cso}
T {tail, about 7 uA at the 2.6 V level} 220 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 1640 0 0 {name=RLO model=rhigh w=0.5u l=340u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1610 0 0 {name=l225 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 1670 0 1 {name=l226 sig_type=std_logic lab=lowo}
T {1 Mohm load, so lowo stays high with the tail off} 480 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1640 0 0 {name=MCO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1610 0 1 {name=l227 sig_type=std_logic lab=coo}
C {lab_pin.sym} 760 1640 0 0 {name=l228 sig_type=std_logic lab=rstd}
C {lab_pin.sym} 800 1670 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1640 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {holds MGO off after release and for 0.25 us after reset returns, while the mirror settles} 740 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1640 0 0 {name=MVP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1670 0 1 {name=l231 sig_type=std_logic lab=ovpb}
C {lab_pin.sym} 1020 1640 0 0 {name=l232 sig_type=std_logic lab=ovpr}
C {lab_pin.sym} 1060 1610 0 1 {name=l233 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 1640 0 1 {name=l234 sig_type=std_logic lab=VDDA}
T {buffer, minimum} 1000 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1640 0 0 {name=MVN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1610 0 1 {name=l235 sig_type=std_logic lab=ovpb}
C {lab_pin.sym} 1280 1640 0 0 {name=l236 sig_type=std_logic lab=ovpr}
C {lab_pin.sym} 1320 1670 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1640 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {half of MVP1} 1260 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1640 0 0 {name=MVP2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1670 0 1 {name=l239 sig_type=std_logic lab=OVP}
C {lab_pin.sym} 1540 1640 0 0 {name=l240 sig_type=std_logic lab=ovpb}
C {lab_pin.sym} 1580 1610 0 1 {name=l241 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 1640 0 1 {name=l242 sig_type=std_logic lab=VDDA}
T {drives about 0.3 pF in scm_pump and fw_driver} 1520 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1640 0 0 {name=MVN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1610 0 1 {name=l243 sig_type=std_logic lab=OVP}
C {lab_pin.sym} 1800 1640 0 0 {name=l244 sig_type=std_logic lab=ovpb}
C {lab_pin.sym} 1840 1670 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1640 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {half of MVP2} 1780 1685 0 0 0.2 0.2 {}
T {both dividers also split capacitively at their dc ratios, so their taps keep that ratio on a fast start} -40 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1840 0 0 {name=CHU model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1810 0 0 {name=l247 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 1870 0 1 {name=l248 sig_type=std_logic lab=half}
T {5 pF, so the pair gates cannot pull half up on a fast start} -40 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1840 0 0 {name=CHD model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1810 0 0 {name=l249 sig_type=std_logic lab=half}
C {lab_pin.sym} 260 1870 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {matched to CHU} 220 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1840 0 0 {name=COT model=cap_cmim w=18.2u l=18.2u m=3 spiceprefix=X}
C {lab_pin.sym} 520 1810 0 0 {name=l251 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 1870 0 1 {name=l252 sig_type=std_logic lab=tapo}
T {3 units of 0.5 pF, as RO1 against RO2} 480 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1840 0 0 {name=COB model=cap_cmim w=18.2u l=18.2u m=10 spiceprefix=X}
C {lab_pin.sym} 780 1810 0 0 {name=l253 sig_type=std_logic lab=tapo}
C {lab_pin.sym} 780 1870 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {10 units, against which the MAO gate is small} 740 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 1840 0 0 {name=RD1 model=rhigh w=0.5u l=340u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1810 0 0 {name=l255 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 1040 1870 0 1 {name=l256 sig_type=std_logic lab=rstd}
T {1 Mohm, with CD1 about 0.25 us} 1000 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1840 0 0 {name=CD1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1810 0 0 {name=l257 sig_type=std_logic lab=rstd}
C {lab_pin.sym} 1300 1870 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {0.2 pF} 1260 1885 0 0 0.2 0.2 {}
