v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-stage pump from ac, referred to vss; 8 pF stages charge the 43 pF scm gate in a few microseconds} -120 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=CP1 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=AC}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=FLY1}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CP2 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 0 {name=l3 lab=FLY1}
C {lab_pin.sym} 200 -70 0 0 {name=l4 lab=FLY2}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=CH1 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l5 lab=HOLD1}
C {lab_pin.sym} 400 -70 0 0 {name=l6 lab=VSS}
T {diodes with the well on the cathode, so the forward-biased well lowers the threshold at small swing} 580 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=MD1 l=0.45u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 680 -100 0 0 {name=l8 lab=FLY1}
C {lab_pin.sym} 720 -70 0 0 {name=l9 lab=FLY1}
C {lab_pin.sym} 720 -100 0 0 {name=l10 lab=FLY1}
T {md1 four times wider: it also returns the clamp current at every negative peak} 580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MD2 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l11 lab=FLY1}
C {lab_pin.sym} 880 -100 0 0 {name=l12 lab=HOLD1}
C {lab_pin.sym} 920 -70 0 0 {name=l13 lab=HOLD1}
C {lab_pin.sym} 920 -100 0 0 {name=l14 lab=HOLD1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -100 0 0 {name=MD3 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l15 lab=HOLD1}
C {lab_pin.sym} 1080 -100 0 0 {name=l16 lab=FLY2}
C {lab_pin.sym} 1120 -70 0 0 {name=l17 lab=FLY2}
C {lab_pin.sym} 1120 -100 0 0 {name=l18 lab=FLY2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=MD4 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l19 lab=FLY2}
C {lab_pin.sym} 1280 -100 0 0 {name=l20 lab=GATE}
C {lab_pin.sym} 1320 -70 0 0 {name=l21 lab=GATE}
C {lab_pin.sym} 1320 -100 0 0 {name=l22 lab=GATE}
T {clamp: keeps FLY1 within about 1.5 V above vss, so the gate stays below 3 V at the largest start-up swing} -120 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MC1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l23 lab=FLY1}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=CLAMP}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=CLAMP}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=CLAMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MC2 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l27 lab=CLAMP}
C {lab_pin.sym} 180 200 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 220 230 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l30 lab=VSS}
T {stops the pump at reset release; it then carries the ac current of CP1, and 80 um keeps that loss near 5 uW at the largest swing} 580 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MOFF l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l31 lab=FLY1}
C {lab_pin.sym} 680 200 0 0 {name=l32 lab=RSTN}
C {lab_pin.sym} 720 230 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 720 200 0 0 {name=l34 lab=VSS}
T {joins the gate to vdrv after release; before it, its well diode keeps the gate within a diode of vdrv unless MHB is open} -120 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MH l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=JOIN}
C {lab_pin.sym} -20 500 0 0 {name=l36 lab=RSTG}
C {lab_pin.sym} 20 530 0 0 {name=l37 lab=GATE}
C {lab_pin.sym} 20 500 0 0 {name=l38 lab=GATE}
T {inverter supplied from the gate, so MH stays off while the pump is above vdrv or pulled low} 580 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 500 0 0 {name=MIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l39 lab=GATE}
C {lab_pin.sym} 680 500 0 0 {name=l40 lab=RSTN}
C {lab_pin.sym} 720 530 0 0 {name=l41 lab=RSTG}
C {lab_pin.sym} 720 500 0 0 {name=l42 lab=GATE}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l43 lab=RSTG}
C {lab_pin.sym} 880 500 0 0 {name=l44 lab=RSTN}
C {lab_pin.sym} 920 530 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 920 500 0 0 {name=l46 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=AC}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=RSTN}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VDRV}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VSS}
C {opin.sym} -400 -280 0 0 {name=p5 lab=GATE}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=OVP}
T {stops the pump on an over-voltage request, as MOFF} -120 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MOVP l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l47 lab=FLY1}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=OVP}
C {lab_pin.sym} 20 830 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l50 lab=VSS}
T {takes the 43 pF scm gate below the 0.65 V sense level of fw_driver in about 4 ns} 580 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 800 0 0 {name=MGD l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l51 lab=GATE}
C {lab_pin.sym} 680 800 0 0 {name=l52 lab=OVP}
C {lab_pin.sym} 720 830 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 720 800 0 0 {name=l54 lab=VSS}
T {opens the path from vdrv through MH while MGD holds the gate low. Twice MH, so the join after release stays stiff} -120 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MHB l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l55 lab=VDRV}
C {lab_pin.sym} -20 1100 0 0 {name=l56 lab=OVP}
C {lab_pin.sym} 20 1130 0 0 {name=l57 lab=JOIN}
C {lab_pin.sym} 20 1100 0 0 {name=l58 lab=VDRV}
