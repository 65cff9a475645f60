v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -2000 0 0 {name=p1 lab=AC}
C {iopin.sym} -600 -1970 0 0 {name=p2 lab=CT}
C {iopin.sym} -600 -1940 0 0 {name=p3 lab=VO1}
C {iopin.sym} -600 -1910 0 0 {name=p4 lab=VO2}
C {iopin.sym} -600 -1880 0 0 {name=p5 lab=VSS}
C {iopin.sym} -600 -1850 0 0 {name=p6 lab=VDRV}
C {ipin.sym} -600 -1820 0 0 {name=p7 lab=NDRVB}
C {ipin.sym} -600 -1790 0 0 {name=p8 lab=PDRV}
C {ipin.sym} -600 -1760 0 0 {name=p9 lab=FDRVB}
C {opin.sym} -600 -1730 0 0 {name=p10 lab=GN}
C {opin.sym} -600 -1700 0 0 {name=p11 lab=GP}
C {opin.sym} -600 -1670 0 0 {name=p12 lab=GF}
C {iopin.sym} -600 -1640 0 0 {name=p13 lab=GSCM}
C {ipin.sym} -600 -1610 0 0 {name=p14 lab=SUPB}
C {ipin.sym} -600 -1580 0 0 {name=p15 lab=SDN}
C {ipin.sym} -600 -1550 0 0 {name=p16 lab=RSTN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l=0.45u w=2400u ng=240 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=AC}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=GN}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=VSS}
T {mn: 0.7 ohm at 2.375 V drive, ss cold} -40 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MP l=0.45u w=5000u ng=500 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l21 lab=VO2}
C {lab_pin.sym} 240 0 0 0 {name=l22 lab=GP}
C {lab_pin.sym} 280 30 0 0 {name=l23 lab=AC}
C {lab_pin.sym} 280 0 0 0 {name=l24 lab=VO2}
T {mp: 1 ohm, source and body on vo2} 220 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MS0X l=0.45u w=16000u ng=800 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l25 lab=AC}
C {lab_pin.sym} 500 0 0 0 {name=l26 lab=GF}
C {lab_pin.sym} 540 30 0 0 {name=l27 lab=VO1}
C {lab_pin.sym} 540 0 0 0 {name=l28 lab=BF}
T {s0x: about 0.4 ohm at 1.3 V overdrive, isolbox nmos with its body switched to the lower terminal} 480 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MSCM l=0.45u w=20000u ng=1000 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l29 lab=CT}
C {lab_pin.sym} 760 0 0 0 {name=l30 lab=GSCM}
C {lab_pin.sym} 800 30 0 0 {name=l31 lab=VO1}
C {lab_pin.sym} 800 0 0 0 {name=l32 lab=BS}
T {scm: c2 return, 0.2 ohm, isolbox nmos; opened before every park so that c2 keeps its charge} 740 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MBF1 l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l33 lab=BF}
C {lab_pin.sym} 1020 0 0 0 {name=l34 lab=VO1}
C {lab_pin.sym} 1060 30 0 0 {name=l35 lab=AC}
C {lab_pin.sym} 1060 0 0 0 {name=l36 lab=BF}
T {carries 13 mA into 13 pF at 1 V/ns, so the body follows AC edges} 1000 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MBF2 l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l37 lab=BF}
C {lab_pin.sym} 1280 0 0 0 {name=l38 lab=AC}
C {lab_pin.sym} 1320 30 0 0 {name=l39 lab=VO1}
C {lab_pin.sym} 1320 0 0 0 {name=l40 lab=BF}
T {as MBF1} 1260 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MBS1 l=0.45u w=500u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l41 lab=BS}
C {lab_pin.sym} 1540 0 0 0 {name=l42 lab=VO1}
C {lab_pin.sym} 1580 30 0 0 {name=l43 lab=CT}
C {lab_pin.sym} 1580 0 0 0 {name=l44 lab=BS}
T {as MBF1 for the 17 pF of SCM} 1520 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=MBS2 l=0.45u w=500u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l45 lab=BS}
C {lab_pin.sym} 1800 0 0 0 {name=l46 lab=CT}
C {lab_pin.sym} 1840 30 0 0 {name=l47 lab=VO1}
C {lab_pin.sym} 1840 0 0 0 {name=l48 lab=BS}
T {as MBS1} 1780 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RBF w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l49 lab=BF}
C {lab_pin.sym} 0 230 0 0 {name=l50 lab=VO1}
T {bleeds: hold the body near vo1 while both body switches are off} -40 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 200 0 0 {name=RBS w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 0 {name=l51 lab=BS}
C {lab_pin.sym} 260 230 0 0 {name=l52 lab=VO1}
C {capa.sym} 520 200 0 0 {name=CBF value=13p m=1}
C {lab_pin.sym} 520 170 0 0 {name=l53 lab=VO2}
C {lab_pin.sym} 520 230 0 0 {name=l54 lab=BF}
T {s0x p-well to deep n-well; the kit's isolbox model stalls the transient, so a linear capacitor stands in. With the deep n-well on vo2 the junction never conducts, and a kit diode here stalled the operating point, so none is drawn} 480 145 0 0 0.2 0.2 {}
C {capa.sym} 780 200 0 0 {name=CBS value=17p m=1}
C {lab_pin.sym} 780 170 0 0 {name=l55 lab=VO2}
C {lab_pin.sym} 780 230 0 0 {name=l56 lab=BS}
T {scm p-well to deep n-well, as CBF} 740 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=MST1 l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l57 lab=ST1}
C {lab_pin.sym} 1020 200 0 0 {name=l58 lab=ST1}
C {lab_pin.sym} 1060 230 0 0 {name=l59 lab=VO1}
C {lab_pin.sym} 1060 200 0 0 {name=l60 lab=VO1}
T {start devices: diode-connected, return the tank current before vdrv rises, 100 mA at about 0.8 V} 1000 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MSW1 l=0.45u w=800u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l61 lab=CT}
C {lab_pin.sym} 1280 200 0 0 {name=l62 lab=RSTN}
C {lab_pin.sym} 1320 230 0 0 {name=l63 lab=ST1}
C {lab_pin.sym} 1320 200 0 0 {name=l64 lab=VO2}
T {on while reset holds rstn low and ct is above 0.6 V; off after release so a parked c2 keeps its charge; well on vo2, the highest rail} 1260 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 200 0 0 {name=MST2 l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l65 lab=ST2}
C {lab_pin.sym} 1540 200 0 0 {name=l66 lab=ST2}
C {lab_pin.sym} 1580 230 0 0 {name=l67 lab=CT}
C {lab_pin.sym} 1580 200 0 0 {name=l68 lab=CT}
T {as MST1, the other way} 1520 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 200 0 0 {name=MSW2 l=0.45u w=800u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l69 lab=VO1}
C {lab_pin.sym} 1800 200 0 0 {name=l70 lab=RSTN}
C {lab_pin.sym} 1840 230 0 0 {name=l71 lab=ST2}
C {lab_pin.sym} 1840 200 0 0 {name=l72 lab=VO2}
T {as MSW1, conducts once vo1 is above 0.6 V} 1780 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MNP l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l73 lab=VDRV}
C {lab_pin.sym} -20 400 0 0 {name=l74 lab=NDRVB}
C {lab_pin.sym} 20 430 0 0 {name=l75 lab=GN}
C {lab_pin.sym} 20 400 0 0 {name=l76 lab=VDRV}
T {final stages on vdrv, about 1/8 of the switch} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=MNN l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l77 lab=GN}
C {lab_pin.sym} 240 400 0 0 {name=l78 lab=NDRVB}
C {lab_pin.sym} 280 430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 400 0 0 {name=MPP l=0.45u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l81 lab=VDRV}
C {lab_pin.sym} 500 400 0 0 {name=l82 lab=PDRV}
C {lab_pin.sym} 540 430 0 0 {name=l83 lab=GP}
C {lab_pin.sym} 540 400 0 0 {name=l84 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MPN l=0.45u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l85 lab=GP}
C {lab_pin.sym} 760 400 0 0 {name=l86 lab=PDRV}
C {lab_pin.sym} 800 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MFP l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l89 lab=VDRV}
C {lab_pin.sym} 1020 400 0 0 {name=l90 lab=FDRVB}
C {lab_pin.sym} 1060 430 0 0 {name=l91 lab=GF}
C {lab_pin.sym} 1060 400 0 0 {name=l92 lab=VDRV}
T {s0x takes the coil current about 1 ns after fdrvb falls; scm is open by then, so no c2 discharge} 1000 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=MFN l=0.45u w=600u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l93 lab=GF}
C {lab_pin.sym} 1280 400 0 0 {name=l94 lab=FDRVB}
C {lab_pin.sym} 1320 430 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 400 0 0 {name=MSCMP l=0.45u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l97 lab=VDRV}
C {lab_pin.sym} 1540 400 0 0 {name=l98 lab=SUPB}
C {lab_pin.sym} 1580 430 0 0 {name=l99 lab=GSCM}
C {lab_pin.sym} 1580 400 0 0 {name=l100 lab=VDRV}
T {scm on in about 2 ns after s0x is sensed off} 1520 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 400 0 0 {name=MSCMN l=0.45u w=800u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l101 lab=GSCM}
C {lab_pin.sym} 1800 400 0 0 {name=l102 lab=SDN}
C {lab_pin.sym} 1840 430 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1840 400 0 0 {name=l104 lab=VSS}
T {scm sensed off within about 1 ns of the request} 1780 345 0 0 0.2 0.2 {}
