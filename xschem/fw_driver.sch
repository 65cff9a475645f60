v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -2000 0 0 {name=p1 lab=FW}
C {ipin.sym} -600 -1970 0 0 {name=p2 lab=OVP}
C {ipin.sym} -600 -1940 0 0 {name=p3 lab=TRN}
C {ipin.sym} -600 -1910 0 0 {name=p4 lab=TRP}
C {ipin.sym} -600 -1880 0 0 {name=p5 lab=ARM}
C {ipin.sym} -600 -1850 0 0 {name=p6 lab=GN}
C {ipin.sym} -600 -1820 0 0 {name=p7 lab=GP}
C {ipin.sym} -600 -1790 0 0 {name=p8 lab=GF}
C {iopin.sym} -600 -1760 0 0 {name=p9 lab=VDRV}
C {iopin.sym} -600 -1730 0 0 {name=p10 lab=VSS}
C {opin.sym} -600 -1700 0 0 {name=p11 lab=FDRVB}
C {opin.sym} -600 -1670 0 0 {name=p12 lab=FON}
C {ipin.sym} -600 -1640 0 0 {name=p13 lab=FULL1}
C {ipin.sym} -600 -1610 0 0 {name=p14 lab=FULL2}
C {ipin.sym} -600 -1580 0 0 {name=p15 lab=ONN}
C {ipin.sym} -600 -1550 0 0 {name=p16 lab=ONP}
C {ipin.sym} -600 -1520 0 0 {name=p17 lab=GSCM}
C {opin.sym} -600 -1490 0 0 {name=p18 lab=SUPB}
C {opin.sym} -600 -1460 0 0 {name=p19 lab=SDN}
C {opin.sym} -600 -1430 0 0 {name=p20 lab=CUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=VDRV}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=FW}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=REQUEST_MID}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=VDRV}
T {series stack, 4x the nor nmos} -40 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l25 lab=REQUEST_MID}
C {lab_pin.sym} 240 0 0 0 {name=l26 lab=OVP}
C {lab_pin.sym} 280 30 0 0 {name=l27 lab=REQUEST_MID2}
C {lab_pin.sym} 280 0 0 0 {name=l28 lab=VDRV}
T {as M1} 220 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M47 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l29 lab=REQUEST_MID2}
C {lab_pin.sym} 500 0 0 0 {name=l30 lab=CUTQ}
C {lab_pin.sym} 540 30 0 0 {name=l31 lab=REQUEST_MID4}
C {lab_pin.sym} 540 0 0 0 {name=l32 lab=VDRV}
T {as M1} 480 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=REQUEST_N}
C {lab_pin.sym} 760 0 0 0 {name=l34 lab=FW}
C {lab_pin.sym} 800 30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l36 lab=VSS}
T {light load, one inverter} 740 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l37 lab=REQUEST_N}
C {lab_pin.sym} 1020 0 0 0 {name=l38 lab=OVP}
C {lab_pin.sym} 1060 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l40 lab=VSS}
T {as M3} 1000 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M48 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l41 lab=REQUEST_N}
C {lab_pin.sym} 1280 0 0 0 {name=l42 lab=CUTQ}
C {lab_pin.sym} 1320 30 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l44 lab=VSS}
T {cut path, twice M3 for the stop path} 1260 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=M41 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l45 lab=REQUEST_MID4}
C {lab_pin.sym} 1540 0 0 0 {name=l46 lab=ARM}
C {lab_pin.sym} 1580 30 0 0 {name=l47 lab=REQUEST_N}
C {lab_pin.sym} 1580 0 0 0 {name=l48 lab=VDRV}
T {guard branch: request also while armed and AC is past a rail} 1520 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=M42 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l49 lab=REQUEST_MID4}
C {lab_pin.sym} 1800 0 0 0 {name=l50 lab=TRN}
C {lab_pin.sym} 1840 30 0 0 {name=l51 lab=REQUEST_MID3}
C {lab_pin.sym} 1840 0 0 0 {name=l52 lab=VDRV}
T {stacked pair, twice the width} 1780 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M43 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l53 lab=REQUEST_MID3}
C {lab_pin.sym} -20 200 0 0 {name=l54 lab=TRP}
C {lab_pin.sym} 20 230 0 0 {name=l55 lab=REQUEST_N}
C {lab_pin.sym} 20 200 0 0 {name=l56 lab=VDRV}
T {as M42} -40 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=M44 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l57 lab=REQUEST_N}
C {lab_pin.sym} 240 200 0 0 {name=l58 lab=ARM}
C {lab_pin.sym} 280 230 0 0 {name=l59 lab=GUARD_MID}
C {lab_pin.sym} 280 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=M45 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l61 lab=GUARD_MID}
C {lab_pin.sym} 500 200 0 0 {name=l62 lab=TRN}
C {lab_pin.sym} 540 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 540 200 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=M46 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l65 lab=GUARD_MID}
C {lab_pin.sym} 760 200 0 0 {name=l66 lab=TRP}
C {lab_pin.sym} 800 230 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 800 200 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=M5 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l69 lab=VDRV}
C {lab_pin.sym} 1020 200 0 0 {name=l70 lab=REQUEST_N}
C {lab_pin.sym} 1060 230 0 0 {name=l71 lab=REQUEST}
C {lab_pin.sym} 1060 200 0 0 {name=l72 lab=VDRV}
T {drives the nand4 and the scm pull-down chain} 1000 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l73 lab=REQUEST}
C {lab_pin.sym} 1280 200 0 0 {name=l74 lab=REQUEST_N}
C {lab_pin.sym} 1320 230 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1320 200 0 0 {name=l76 lab=VSS}
T {half of M5} 1260 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 200 0 0 {name=MC1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l77 lab=VDRV}
C {lab_pin.sym} 1540 200 0 0 {name=l78 lab=FULL1}
C {lab_pin.sym} 1580 230 0 0 {name=l79 lab=CUT_MID}
C {lab_pin.sym} 1580 200 0 0 {name=l80 lab=VDRV}
T {aoi22, minimum for one latch input} 1520 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 200 0 0 {name=MC2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l81 lab=VDRV}
C {lab_pin.sym} 1800 200 0 0 {name=l82 lab=ONN}
C {lab_pin.sym} 1840 230 0 0 {name=l83 lab=CUT_MID}
C {lab_pin.sym} 1840 200 0 0 {name=l84 lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MC3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l85 lab=CUT_MID}
C {lab_pin.sym} -20 400 0 0 {name=l86 lab=FULL2}
C {lab_pin.sym} 20 430 0 0 {name=l87 lab=CUTSET_B}
C {lab_pin.sym} 20 400 0 0 {name=l88 lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 400 0 0 {name=MC4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l89 lab=CUT_MID}
C {lab_pin.sym} 240 400 0 0 {name=l90 lab=ONP}
C {lab_pin.sym} 280 430 0 0 {name=l91 lab=CUTSET_B}
C {lab_pin.sym} 280 400 0 0 {name=l92 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=MC5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l93 lab=CUTSET_B}
C {lab_pin.sym} 500 400 0 0 {name=l94 lab=FULL1}
C {lab_pin.sym} 540 430 0 0 {name=l95 lab=CUT_S1}
C {lab_pin.sym} 540 400 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MC6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l97 lab=CUT_S1}
C {lab_pin.sym} 760 400 0 0 {name=l98 lab=ONN}
C {lab_pin.sym} 800 430 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MC7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l101 lab=CUTSET_B}
C {lab_pin.sym} 1020 400 0 0 {name=l102 lab=FULL2}
C {lab_pin.sym} 1060 430 0 0 {name=l103 lab=CUT_S2}
C {lab_pin.sym} 1060 400 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=MC8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l105 lab=CUT_S2}
C {lab_pin.sym} 1280 400 0 0 {name=l106 lab=ONP}
C {lab_pin.sym} 1320 430 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 400 0 0 {name=MC9 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l109 lab=VDRV}
C {lab_pin.sym} 1540 400 0 0 {name=l110 lab=CUTSET_B}
C {lab_pin.sym} 1580 430 0 0 {name=l111 lab=CUTQ}
C {lab_pin.sym} 1580 400 0 0 {name=l112 lab=VDRV}
T {set-dominant nand latch, drives M47, M48 and a level shifter} 1520 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 400 0 0 {name=MC10 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l113 lab=VDRV}
C {lab_pin.sym} 1800 400 0 0 {name=l114 lab=CUTQB}
C {lab_pin.sym} 1840 430 0 0 {name=l115 lab=CUTQ}
C {lab_pin.sym} 1840 400 0 0 {name=l116 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MC11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l117 lab=CUTQ}
C {lab_pin.sym} -20 600 0 0 {name=l118 lab=CUTSET_B}
C {lab_pin.sym} 20 630 0 0 {name=l119 lab=CUT_S3}
C {lab_pin.sym} 20 600 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=MC12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l121 lab=CUT_S3}
C {lab_pin.sym} 240 600 0 0 {name=l122 lab=CUTQB}
C {lab_pin.sym} 280 630 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 600 0 0 {name=MC13 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l125 lab=VDRV}
C {lab_pin.sym} 500 600 0 0 {name=l126 lab=FW_B}
C {lab_pin.sym} 540 630 0 0 {name=l127 lab=CUTQB}
C {lab_pin.sym} 540 600 0 0 {name=l128 lab=VDRV}
T {minimum} 480 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=MC14 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l129 lab=VDRV}
C {lab_pin.sym} 760 600 0 0 {name=l130 lab=CUTQ}
C {lab_pin.sym} 800 630 0 0 {name=l131 lab=CUTQB}
C {lab_pin.sym} 800 600 0 0 {name=l132 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=MC15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l133 lab=CUTQB}
C {lab_pin.sym} 1020 600 0 0 {name=l134 lab=FW_B}
C {lab_pin.sym} 1060 630 0 0 {name=l135 lab=CUT_S4}
C {lab_pin.sym} 1060 600 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=MC16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l137 lab=CUT_S4}
C {lab_pin.sym} 1280 600 0 0 {name=l138 lab=CUTQ}
C {lab_pin.sym} 1320 630 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1320 600 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 600 0 0 {name=MC17 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l141 lab=VDRV}
C {lab_pin.sym} 1540 600 0 0 {name=l142 lab=FW}
C {lab_pin.sym} 1580 630 0 0 {name=l143 lab=FW_B}
C {lab_pin.sym} 1580 600 0 0 {name=l144 lab=VDRV}
T {minimum} 1520 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 600 0 0 {name=MC18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l145 lab=FW_B}
C {lab_pin.sym} 1800 600 0 0 {name=l146 lab=FW}
C {lab_pin.sym} 1840 630 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1840 600 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MC19 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l149 lab=VDRV}
C {lab_pin.sym} -20 800 0 0 {name=l150 lab=CUTQ}
C {lab_pin.sym} 20 830 0 0 {name=l151 lab=CUT_B}
C {lab_pin.sym} 20 800 0 0 {name=l152 lab=VDRV}
T {buffer to the shift_down, minimum} -40 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MC20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l153 lab=CUT_B}
C {lab_pin.sym} 240 800 0 0 {name=l154 lab=CUTQ}
C {lab_pin.sym} 280 830 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=MC21 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l157 lab=VDRV}
C {lab_pin.sym} 500 800 0 0 {name=l158 lab=CUT_B}
C {lab_pin.sym} 540 830 0 0 {name=l159 lab=CUT}
C {lab_pin.sym} 540 800 0 0 {name=l160 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 800 0 0 {name=MC22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l161 lab=CUT}
C {lab_pin.sym} 760 800 0 0 {name=l162 lab=CUT_B}
C {lab_pin.sym} 800 830 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 800 800 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=M7 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l165 lab=VDRV}
C {lab_pin.sym} 1020 800 0 0 {name=l166 lab=GN}
C {lab_pin.sym} 1060 830 0 0 {name=l167 lab=GN_LOW}
C {lab_pin.sym} 1060 800 0 0 {name=l168 lab=VDRV}
T {weak, GN trips at 0.65 V} 1000 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l169 lab=GN_LOW}
C {lab_pin.sym} 1280 800 0 0 {name=l170 lab=GN}
C {lab_pin.sym} 1320 830 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 1320 800 0 0 {name=l172 lab=VSS}
T {strong side of the GN sense} 1260 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 800 0 0 {name=M9 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l173 lab=VDRV}
C {lab_pin.sym} 1540 800 0 0 {name=l174 lab=GN_LOW}
C {lab_pin.sym} 1580 830 0 0 {name=l175 lab=GN_HIGH}
C {lab_pin.sym} 1580 800 0 0 {name=l176 lab=VDRV}
T {minimum load on the weak M7} 1520 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 800 0 0 {name=M10 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l177 lab=GN_HIGH}
C {lab_pin.sym} 1800 800 0 0 {name=l178 lab=GN_LOW}
C {lab_pin.sym} 1840 830 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1840 800 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M11 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l181 lab=VDRV}
C {lab_pin.sym} -20 1000 0 0 {name=l182 lab=GN_HIGH}
C {lab_pin.sym} 20 1030 0 0 {name=l183 lab=GN_OK}
C {lab_pin.sym} 20 1000 0 0 {name=l184 lab=VDRV}
T {drives one nand4 input} -40 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1000 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l185 lab=GN_OK}
C {lab_pin.sym} 240 1000 0 0 {name=l186 lab=GN_HIGH}
C {lab_pin.sym} 280 1030 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 280 1000 0 0 {name=l188 lab=VSS}
T {half of M11} 220 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1000 0 0 {name=M13 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l189 lab=VDRV}
C {lab_pin.sym} 500 1000 0 0 {name=l190 lab=GP}
C {lab_pin.sym} 540 1030 0 0 {name=l191 lab=GP_LOW}
C {lab_pin.sym} 540 1000 0 0 {name=l192 lab=VDRV}
T {strong, GP trips at VDRV - 0.67 V} 480 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1000 0 0 {name=M14 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l193 lab=GP_LOW}
C {lab_pin.sym} 760 1000 0 0 {name=l194 lab=GP}
C {lab_pin.sym} 800 1030 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 800 1000 0 0 {name=l196 lab=VSS}
T {weak side of the GP sense} 740 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1000 0 0 {name=M15 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l197 lab=VDRV}
C {lab_pin.sym} 1020 1000 0 0 {name=l198 lab=GP_LOW}
C {lab_pin.sym} 1060 1030 0 0 {name=l199 lab=GP_HIGH}
C {lab_pin.sym} 1060 1000 0 0 {name=l200 lab=VDRV}
T {minimum load on the weak M14} 1000 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1000 0 0 {name=M16 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l201 lab=GP_HIGH}
C {lab_pin.sym} 1280 1000 0 0 {name=l202 lab=GP_LOW}
C {lab_pin.sym} 1320 1030 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 1320 1000 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1000 0 0 {name=M17 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l205 lab=VDRV}
C {lab_pin.sym} 1540 1000 0 0 {name=l206 lab=GP_HIGH}
C {lab_pin.sym} 1580 1030 0 0 {name=l207 lab=GP_LOW_B}
C {lab_pin.sym} 1580 1000 0 0 {name=l208 lab=VDRV}
T {minimum, restores polarity} 1520 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1000 0 0 {name=M18 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 970 0 0 {name=l209 lab=GP_LOW_B}
C {lab_pin.sym} 1800 1000 0 0 {name=l210 lab=GP_HIGH}
C {lab_pin.sym} 1840 1030 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1840 1000 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M19 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l213 lab=VDRV}
C {lab_pin.sym} -20 1200 0 0 {name=l214 lab=GP_LOW_B}
C {lab_pin.sym} 20 1230 0 0 {name=l215 lab=GP_OK}
C {lab_pin.sym} 20 1200 0 0 {name=l216 lab=VDRV}
T {drives one nand4 input} -40 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1200 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l217 lab=GP_OK}
C {lab_pin.sym} 240 1200 0 0 {name=l218 lab=GP_LOW_B}
C {lab_pin.sym} 280 1230 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l220 lab=VSS}
T {half of M19} 220 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1200 0 0 {name=M31 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l221 lab=VDRV}
C {lab_pin.sym} 500 1200 0 0 {name=l222 lab=GF}
C {lab_pin.sym} 540 1230 0 0 {name=l223 lab=GF_LOW}
C {lab_pin.sym} 540 1200 0 0 {name=l224 lab=VDRV}
T {weak, GF trips at 0.65 V} 480 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1200 0 0 {name=M32 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l225 lab=GF_LOW}
C {lab_pin.sym} 760 1200 0 0 {name=l226 lab=GF}
C {lab_pin.sym} 800 1230 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 800 1200 0 0 {name=l228 lab=VSS}
T {strong side of the GF sense, also enables the scm pull-up} 740 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1200 0 0 {name=M33 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l229 lab=VDRV}
C {lab_pin.sym} 1020 1200 0 0 {name=l230 lab=GF_LOW}
C {lab_pin.sym} 1060 1230 0 0 {name=l231 lab=FON}
C {lab_pin.sym} 1060 1200 0 0 {name=l232 lab=VDRV}
T {FON drives ad_n and ad_p} 1000 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1200 0 0 {name=M34 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l233 lab=FON}
C {lab_pin.sym} 1280 1200 0 0 {name=l234 lab=GF_LOW}
C {lab_pin.sym} 1320 1230 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 1320 1200 0 0 {name=l236 lab=VSS}
T {half of M33} 1260 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1200 0 0 {name=MS1 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l237 lab=VDRV}
C {lab_pin.sym} 1540 1200 0 0 {name=l238 lab=GSCM}
C {lab_pin.sym} 1580 1230 0 0 {name=l239 lab=SCM_LOW}
C {lab_pin.sym} 1580 1200 0 0 {name=l240 lab=VDRV}
T {weak, GSCM trips at 0.65 V, well below the 1.2 V source} 1520 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1200 0 0 {name=MS2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 0 {name=l241 lab=SCM_LOW}
C {lab_pin.sym} 1800 1200 0 0 {name=l242 lab=GSCM}
C {lab_pin.sym} 1840 1230 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 1840 1200 0 0 {name=l244 lab=VSS}
T {strong side of the GSCM sense} 1780 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MS3 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l245 lab=VDRV}
C {lab_pin.sym} -20 1400 0 0 {name=l246 lab=SCM_LOW}
C {lab_pin.sym} 20 1430 0 0 {name=l247 lab=SCM_HIGH}
C {lab_pin.sym} 20 1400 0 0 {name=l248 lab=VDRV}
T {minimum load on the weak MS1} -40 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1400 0 0 {name=MS4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l249 lab=SCM_HIGH}
C {lab_pin.sym} 240 1400 0 0 {name=l250 lab=SCM_LOW}
C {lab_pin.sym} 280 1430 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 280 1400 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1400 0 0 {name=MS5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l253 lab=VDRV}
C {lab_pin.sym} 500 1400 0 0 {name=l254 lab=SCM_HIGH}
C {lab_pin.sym} 540 1430 0 0 {name=l255 lab=SCM_OFF}
C {lab_pin.sym} 540 1400 0 0 {name=l256 lab=VDRV}
T {drives one nand4 input} 480 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1400 0 0 {name=MS6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l257 lab=SCM_OFF}
C {lab_pin.sym} 760 1400 0 0 {name=l258 lab=SCM_HIGH}
C {lab_pin.sym} 800 1430 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 800 1400 0 0 {name=l260 lab=VSS}
T {half of MS5} 740 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1400 0 0 {name=M21 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l261 lab=VDRV}
C {lab_pin.sym} 1020 1400 0 0 {name=l262 lab=REQUEST}
C {lab_pin.sym} 1060 1430 0 0 {name=l263 lab=ON_N}
C {lab_pin.sym} 1060 1400 0 0 {name=l264 lab=VDRV}
T {one pull-up on at a time} 1000 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1400 0 0 {name=M22 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l265 lab=VDRV}
C {lab_pin.sym} 1280 1400 0 0 {name=l266 lab=GN_OK}
C {lab_pin.sym} 1320 1430 0 0 {name=l267 lab=ON_N}
C {lab_pin.sym} 1320 1400 0 0 {name=l268 lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1400 0 0 {name=M23 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l269 lab=VDRV}
C {lab_pin.sym} 1540 1400 0 0 {name=l270 lab=GP_OK}
C {lab_pin.sym} 1580 1430 0 0 {name=l271 lab=ON_N}
C {lab_pin.sym} 1580 1400 0 0 {name=l272 lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1400 0 0 {name=M49 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 0 {name=l273 lab=VDRV}
C {lab_pin.sym} 1800 1400 0 0 {name=l274 lab=SCM_OFF}
C {lab_pin.sym} 1840 1430 0 0 {name=l275 lab=ON_N}
C {lab_pin.sym} 1840 1400 0 0 {name=l276 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=M24 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l277 lab=ON_N}
C {lab_pin.sym} -20 1600 0 0 {name=l278 lab=REQUEST}
C {lab_pin.sym} 20 1630 0 0 {name=l279 lab=STACK_A}
C {lab_pin.sym} 20 1600 0 0 {name=l280 lab=VSS}
T {stack of 4, 2.7x width} -40 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1600 0 0 {name=M25 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l281 lab=STACK_A}
C {lab_pin.sym} 240 1600 0 0 {name=l282 lab=GN_OK}
C {lab_pin.sym} 280 1630 0 0 {name=l283 lab=STACK_B}
C {lab_pin.sym} 280 1600 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1600 0 0 {name=M26 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l285 lab=STACK_B}
C {lab_pin.sym} 500 1600 0 0 {name=l286 lab=GP_OK}
C {lab_pin.sym} 540 1630 0 0 {name=l287 lab=STACK_C}
C {lab_pin.sym} 540 1600 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1600 0 0 {name=M50 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l289 lab=STACK_C}
C {lab_pin.sym} 760 1600 0 0 {name=l290 lab=SCM_OFF}
C {lab_pin.sym} 800 1630 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 800 1600 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1600 0 0 {name=M27 l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l293 lab=VDRV}
C {lab_pin.sym} 1020 1600 0 0 {name=l294 lab=ON_N}
C {lab_pin.sym} 1060 1630 0 0 {name=l295 lab=ON}
C {lab_pin.sym} 1060 1600 0 0 {name=l296 lab=VDRV}
T {taper x5 toward FDRVB} 1000 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1600 0 0 {name=M28 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 0 {name=l297 lab=ON}
C {lab_pin.sym} 1280 1600 0 0 {name=l298 lab=ON_N}
C {lab_pin.sym} 1320 1630 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 1320 1600 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1600 0 0 {name=M29 l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 0 {name=l301 lab=VDRV}
C {lab_pin.sym} 1540 1600 0 0 {name=l302 lab=ON}
C {lab_pin.sym} 1580 1630 0 0 {name=l303 lab=FDRVB}
C {lab_pin.sym} 1580 1600 0 0 {name=l304 lab=VDRV}
T {about 6 pF of S0X final stage} 1520 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1600 0 0 {name=M30 l=0.45u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 0 {name=l305 lab=FDRVB}
C {lab_pin.sym} 1800 1600 0 0 {name=l306 lab=ON}
C {lab_pin.sym} 1840 1630 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 1840 1600 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MU1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l309 lab=VDRV}
C {lab_pin.sym} -20 1800 0 0 {name=l310 lab=REQUEST_N}
C {lab_pin.sym} 20 1830 0 0 {name=l311 lab=SUP0}
C {lab_pin.sym} 20 1800 0 0 {name=l312 lab=VDRV}
T {nand3, minimum} -40 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1800 0 0 {name=MU2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l313 lab=VDRV}
C {lab_pin.sym} 240 1800 0 0 {name=l314 lab=GF_LOW}
C {lab_pin.sym} 280 1830 0 0 {name=l315 lab=SUP0}
C {lab_pin.sym} 280 1800 0 0 {name=l316 lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1800 0 0 {name=MU3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l317 lab=VDRV}
C {lab_pin.sym} 500 1800 0 0 {name=l318 lab=ARM}
C {lab_pin.sym} 540 1830 0 0 {name=l319 lab=SUP0}
C {lab_pin.sym} 540 1800 0 0 {name=l320 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1800 0 0 {name=MU4 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l321 lab=SUP0}
C {lab_pin.sym} 760 1800 0 0 {name=l322 lab=REQUEST_N}
C {lab_pin.sym} 800 1830 0 0 {name=l323 lab=SUP_S1}
C {lab_pin.sym} 800 1800 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1800 0 0 {name=MU5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l325 lab=SUP_S1}
C {lab_pin.sym} 1020 1800 0 0 {name=l326 lab=GF_LOW}
C {lab_pin.sym} 1060 1830 0 0 {name=l327 lab=SUP_S2}
C {lab_pin.sym} 1060 1800 0 0 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1800 0 0 {name=MU6 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l329 lab=SUP_S2}
C {lab_pin.sym} 1280 1800 0 0 {name=l330 lab=ARM}
C {lab_pin.sym} 1320 1830 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 1320 1800 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1800 0 0 {name=MU7 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=l333 lab=VDRV}
C {lab_pin.sym} 1540 1800 0 0 {name=l334 lab=SUP0}
C {lab_pin.sym} 1580 1830 0 0 {name=l335 lab=SUP1}
C {lab_pin.sym} 1580 1800 0 0 {name=l336 lab=VDRV}
T {taper x4} 1520 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1800 0 0 {name=MU8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1770 0 0 {name=l337 lab=SUP1}
C {lab_pin.sym} 1800 1800 0 0 {name=l338 lab=SUP0}
C {lab_pin.sym} 1840 1830 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 1840 1800 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MU9 l=0.4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l341 lab=VDRV}
C {lab_pin.sym} -20 2000 0 0 {name=l342 lab=SUP1}
C {lab_pin.sym} 20 2030 0 0 {name=l343 lab=SUPB}
C {lab_pin.sym} 20 2000 0 0 {name=l344 lab=VDRV}
T {about 1.5 pF of pull-up gate} -40 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2000 0 0 {name=MU10 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1970 0 0 {name=l345 lab=SUPB}
C {lab_pin.sym} 240 2000 0 0 {name=l346 lab=SUP1}
C {lab_pin.sym} 280 2030 0 0 {name=l347 lab=VSS}
C {lab_pin.sym} 280 2000 0 0 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2000 0 0 {name=MD1 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 0 {name=l349 lab=VDRV}
C {lab_pin.sym} 500 2000 0 0 {name=l350 lab=REQUEST}
C {lab_pin.sym} 540 2030 0 0 {name=l351 lab=SDN0}
C {lab_pin.sym} 540 2000 0 0 {name=l352 lab=VDRV}
T {taper x4} 480 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2000 0 0 {name=MD2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1970 0 0 {name=l353 lab=SDN0}
C {lab_pin.sym} 760 2000 0 0 {name=l354 lab=REQUEST}
C {lab_pin.sym} 800 2030 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 800 2000 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2000 0 0 {name=MD3 l=0.4u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 0 {name=l357 lab=VDRV}
C {lab_pin.sym} 1020 2000 0 0 {name=l358 lab=SDN0}
C {lab_pin.sym} 1060 2030 0 0 {name=l359 lab=SDN}
C {lab_pin.sym} 1060 2000 0 0 {name=l360 lab=VDRV}
T {about 3 pF of pull-down gate, sets the scm turn-off} 1000 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2000 0 0 {name=MD4 l=0.45u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 0 {name=l361 lab=SDN}
C {lab_pin.sym} 1280 2000 0 0 {name=l362 lab=SDN0}
C {lab_pin.sym} 1320 2030 0 0 {name=l363 lab=VSS}
C {lab_pin.sym} 1320 2000 0 0 {name=l364 lab=VSS}
