v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mn: 0.7 ohm at 2.375 V drive, ss cold} -120 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN l=0.45u w=2400u ng=240 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=AC}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=GN}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
T {mp: 1 ohm, source and body on vo2} 280 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MP l=0.45u w=5000u ng=500 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l5 lab=VO2}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=GP}
C {lab_pin.sym} 420 -70 0 0 {name=l7 lab=AC}
C {lab_pin.sym} 420 -100 0 0 {name=l8 lab=VO2}
T {s0x: about 0.4 ohm at 1.3 V overdrive, isolbox nmos with its body switched to the lower terminal} 680 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MS0X l=0.45u w=16000u ng=800 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l9 lab=AC}
C {lab_pin.sym} 780 -100 0 0 {name=l10 lab=GF}
C {lab_pin.sym} 820 -70 0 0 {name=l11 lab=VO1}
C {lab_pin.sym} 820 -100 0 0 {name=l12 lab=BF}
T {body switches of 400 um (S0X) and 500 um (SCM) keep each body within 0.7 V of a 1 V/ns edge on AC or CT} 680 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 40 0 0 {name=MBF1 l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 10 0 0 {name=l13 lab=BF}
C {lab_pin.sym} 780 40 0 0 {name=l14 lab=VO1}
C {lab_pin.sym} 820 70 0 0 {name=l15 lab=AC}
C {lab_pin.sym} 820 40 0 0 {name=l16 lab=BF}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 40 0 0 {name=MBF2 l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 0 {name=l17 lab=BF}
C {lab_pin.sym} 980 40 0 0 {name=l18 lab=AC}
C {lab_pin.sym} 1020 70 0 0 {name=l19 lab=VO1}
C {lab_pin.sym} 1020 40 0 0 {name=l20 lab=BF}
T {scm: c2 return, 0.2 ohm, isolbox nmos; its gate is VDRV after reset release and the scm_pump output before it} 1380 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=MSCM l=0.45u w=20000u ng=1000 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l24 lab=CT}
C {lab_pin.sym} 1480 -100 0 0 {name=l25 lab=GSCM}
C {lab_pin.sym} 1520 -70 0 0 {name=l26 lab=VO1}
C {lab_pin.sym} 1520 -100 0 0 {name=l27 lab=BS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 40 0 0 {name=MBS1 l=0.45u w=500u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 0 {name=l28 lab=BS}
C {lab_pin.sym} 1480 40 0 0 {name=l29 lab=VO1}
C {lab_pin.sym} 1520 70 0 0 {name=l30 lab=CT}
C {lab_pin.sym} 1520 40 0 0 {name=l31 lab=BS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 40 0 0 {name=MBS2 l=0.45u w=500u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 10 0 0 {name=l32 lab=BS}
C {lab_pin.sym} 1680 40 0 0 {name=l33 lab=CT}
C {lab_pin.sym} 1720 70 0 0 {name=l34 lab=VO1}
C {lab_pin.sym} 1720 40 0 0 {name=l35 lab=BS}
T {start devices, diode-connected through RST1 and RST2 until release. 2400 um carries 0.3 A at 1.7 V, so they also hold CT while an over-voltage request has SCM open} 2080 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -100 0 0 {name=MST1 l=0.45u w=2400u ng=240 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 0 {name=l39 lab=CT}
C {lab_pin.sym} 2180 -100 0 0 {name=l40 lab=STG1}
C {lab_pin.sym} 2220 -70 0 0 {name=l41 lab=VO1}
C {lab_pin.sym} 2220 -100 0 0 {name=l42 lab=VO1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -100 0 0 {name=MST2 l=0.45u w=2400u ng=240 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l71 lab=VO1}
C {lab_pin.sym} 2380 -100 0 0 {name=l72 lab=STG2}
C {lab_pin.sym} 2420 -70 0 0 {name=l73 lab=CT}
C {lab_pin.sym} 2420 -100 0 0 {name=l74 lab=CT}
T {bleeds: hold the floating body near vo1 while both body switches are off} 680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=RBF w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l67 lab=BF}
C {lab_pin.sym} 800 230 0 0 {name=l68 lab=VO1}
C {sg13g2_pr/rhigh.sym} 1500 200 0 0 {name=RBS w=0.5e-6 l=68e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l69 lab=BS}
C {lab_pin.sym} 1500 230 0 0 {name=l70 lab=VO1}
T {final stages on vdrv, about 1/8 of the switch; the s0x pull-up is weak on purpose, so that a fast stop discharges c2 over a few ns instead of in a 3 A spike} -120 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MNP l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l43 lab=VDRV}
C {lab_pin.sym} -20 300 0 0 {name=l44 lab=NDRVB}
C {lab_pin.sym} 20 330 0 0 {name=l45 lab=GN}
C {lab_pin.sym} 20 300 0 0 {name=l46 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MNN l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l47 lab=GN}
C {lab_pin.sym} -20 420 0 0 {name=l48 lab=NDRVB}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 20 420 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPP l=0.45u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l51 lab=VDRV}
C {lab_pin.sym} 380 300 0 0 {name=l52 lab=PDRV}
C {lab_pin.sym} 420 330 0 0 {name=l53 lab=GP}
C {lab_pin.sym} 420 300 0 0 {name=l54 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 420 0 0 {name=MPN l=0.45u w=300u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l55 lab=GP}
C {lab_pin.sym} 380 420 0 0 {name=l56 lab=PDRV}
C {lab_pin.sym} 420 450 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 420 420 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MFP l=0.45u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l59 lab=VDRV}
C {lab_pin.sym} 780 300 0 0 {name=l60 lab=FDRVB}
C {lab_pin.sym} 820 330 0 0 {name=l61 lab=GF}
C {lab_pin.sym} 820 300 0 0 {name=l62 lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 420 0 0 {name=MFN l=0.45u w=600u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 0 {name=l63 lab=GF}
C {lab_pin.sym} 780 420 0 0 {name=l64 lab=FDRVB}
C {lab_pin.sym} 820 450 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 820 420 0 0 {name=l66 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=AC}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=CT}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VO1}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VO2}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VSS}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VDRV}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=NDRVB}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=PDRV}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=FDRVB}
C {opin.sym} -300 -130 0 0 {name=p10 lab=GN}
C {opin.sym} -300 -100 0 0 {name=p11 lab=GP}
C {opin.sym} -300 -70 0 0 {name=p12 lab=GF}
C {ipin.sym} -400 -130 0 0 {name=p13 lab=GSCM}
C {ipin.sym} -400 -100 0 0 {name=p14 lab=RSTN}
T {2 kohm, so the 5 pF gate follows CT within 10 ns} 2080 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 600 0 0 {name=RST1 w=2e-6 l=2.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 570 0 0 {name=l75 lab=CT}
C {lab_pin.sym} 2200 630 0 0 {name=l76 lab=STG1}
T {after release ties the gate to BS, the lower of CT and VO1. Small, because CT below VSS turns it on before release} 2380 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 600 0 0 {name=MSO1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 0 {name=l77 lab=STG1}
C {lab_pin.sym} 2480 600 0 0 {name=l78 lab=RSTN}
C {lab_pin.sym} 2520 630 0 0 {name=l79 lab=BS}
C {lab_pin.sym} 2520 600 0 0 {name=l80 lab=BS}
T {as RST1} 2680 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 600 0 0 {name=RST2 w=2e-6 l=2.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l81 lab=VO1}
C {lab_pin.sym} 2800 630 0 0 {name=l82 lab=STG2}
T {as MSO1} 2980 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 600 0 0 {name=MSO2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 570 0 0 {name=l83 lab=STG2}
C {lab_pin.sym} 3080 600 0 0 {name=l84 lab=RSTN}
C {lab_pin.sym} 3120 630 0 0 {name=l85 lab=BS}
C {lab_pin.sym} 3120 600 0 0 {name=l86 lab=BS}
T {isolbox stand-in: the kit's isolbox model stalls the transient, so a linear capacitor stands in for each p-well to deep n-well junction. Both deep n-wells are tied to VO2, the highest rail, so the junctions stay reverse-biased, and their diodes are left out because as plain diodes they stalled the operating point at the slow corners.} 680 500 0 0 0.2 0.2 {}
T {s0x p-well to deep n-well} 680 600 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 700 0 0 {name=CBF m=1 value=13p}
C {lab_pin.sym} 800 670 0 0 {name=l87 lab=VO2}
C {lab_pin.sym} 800 730 0 0 {name=l88 lab=BF}
T {scm p-well to deep n-well} 1280 600 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 700 0 0 {name=CBS m=1 value=17p}
C {lab_pin.sym} 1400 670 0 0 {name=l91 lab=VO2}
C {lab_pin.sym} 1400 730 0 0 {name=l92 lab=BS}
T {ties the MST1 gate to CT in about 1 ns before release once CT is above about 1 V, because CT moves within ns after SCM opens} 3280 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 600 0 0 {name=MSP1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 570 0 0 {name=l95 lab=CT}
C {lab_pin.sym} 3380 600 0 0 {name=l96 lab=RSTN}
C {lab_pin.sym} 3420 630 0 0 {name=l97 lab=STG1}
C {lab_pin.sym} 3420 600 0 0 {name=l98 lab=VO2}
