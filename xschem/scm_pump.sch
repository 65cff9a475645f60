v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -2000 0 0 {name=p1 lab=AC}
C {ipin.sym} -600 -1970 0 0 {name=p2 lab=RSTN}
C {iopin.sym} -600 -1940 0 0 {name=p3 lab=VDRV}
C {iopin.sym} -600 -1910 0 0 {name=p4 lab=VSS}
C {opin.sym} -600 -1880 0 0 {name=p5 lab=GATE}
C {ipin.sym} -600 -1850 0 0 {name=p6 lab=OVP}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP1 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l7 lab=AC}
C {lab_pin.sym} 0 30 0 0 {name=l8 lab=FLY1}
T {two-stage pump from ac, referred to vss; 8 pF stages charge the 43 pF scm gate in a few microseconds} -40 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CP2 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l9 lab=FLY1}
C {lab_pin.sym} 260 30 0 0 {name=l10 lab=FLY2}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CH1 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l11 lab=HOLD1}
C {lab_pin.sym} 520 30 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MD1 l=0.45u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=FLY1}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=FLY1}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=FLY1}
T {md1 four times wider: it also returns the clamp current at every negative peak; wells on the cathodes} 740 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MD2 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=FLY1}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=HOLD1}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=HOLD1}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=HOLD1}
T {diodes with the well on the cathode, so the forward-biased well lowers the threshold at small swing} 1000 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MD3 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=HOLD1}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=FLY2}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=FLY2}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=FLY2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MD4 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=FLY2}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=GATE}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=GATE}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=GATE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=MC1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=FLY1}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=CLAMP}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=CLAMP}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=CLAMP}
T {clamp: keeps FLY1 within about 1.5 V above vss, so the gate stays below 3 V at the largest start-up swing} 1780 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MC2 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=CLAMP}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=MOFF l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l37 lab=FLY1}
C {lab_pin.sym} 240 200 0 0 {name=l38 lab=RSTN}
C {lab_pin.sym} 280 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=VSS}
T {stops the pump at reset release; it then carries the ac current of CP1, and 80 um keeps that loss near 5 uW at the largest swing} 220 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MOVP l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l41 lab=FLY1}
C {lab_pin.sym} 500 200 0 0 {name=l42 lab=OVP}
C {lab_pin.sym} 540 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=VSS}
T {stops the pump on an over-voltage request, so the scm pull-down can open scm before s0x closes} 480 145 0 0 0.2 0.2 {}
