v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AC}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 40 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -400 60 0 0 {name=p4 lab=VDRV}
C {ipin.sym} -400 80 0 0 {name=p5 lab=VLP}
C {ipin.sym} -400 100 0 0 {name=p6 lab=VLN}
C {ipin.sym} -400 120 0 0 {name=p7 lab=VBN}
C {ipin.sym} -400 140 0 0 {name=p8 lab=VBP}
C {ipin.sym} -400 160 0 0 {name=p9 lab=EN}
C {ipin.sym} -400 180 0 0 {name=p10 lab=BLK}
C {ipin.sym} -400 200 0 0 {name=p11 lab=FULL}
C {ipin.sym} -400 220 0 0 {name=p12 lab=FAST}
C {ipin.sym} -400 240 0 0 {name=p13 lab=TON3}
C {ipin.sym} -400 260 0 0 {name=p14 lab=TON2}
C {ipin.sym} -400 280 0 0 {name=p15 lab=TON1}
C {ipin.sym} -400 300 0 0 {name=p16 lab=TON0}
C {ipin.sym} -400 320 0 0 {name=p17 lab=TOFF3}
C {ipin.sym} -400 340 0 0 {name=p18 lab=TOFF2}
C {ipin.sym} -400 360 0 0 {name=p19 lab=TOFF1}
C {ipin.sym} -400 380 0 0 {name=p20 lab=TOFF0}
C {opin.sym} -400 400 0 0 {name=p21 lab=DRVB}
C {opin.sym} -400 420 0 0 {name=p22 lab=ON}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB2
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=g2}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VLP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {one vlp unit, m2 at il} -20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M2
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=m2d}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=t2}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {one m1 finger at il} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MC2
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=g2}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=g2}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=m2d}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {one mc1 finger, sets the vds of m2 as mc1 sets that of m1} 500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MF
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=g2}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=f}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {follower for 8 uA of strings, keeps them off m2} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CG2
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1040 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {dominant pole of the m2 loop} 1020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=R2
w=1e-6
l=28.305e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 sig_type=std_logic lab=f}
C {lab_pin.sym} 1300 30 0 0 {name=l20 sig_type=std_logic lab=t2}
T {reference string, sets the zero of every threshold} 1280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MK2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -30 0 0 {name=l21 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1540 0 0 0 {name=l22 sig_type=std_logic lab=VLN}
C {lab_pin.sym} 1580 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {one vln unit, il through the reference string} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 0 0 0 {name=CT2
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1820 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {holds the m2 gate} 1800 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 160 0 0 {name=RONF
w=1e-6
l=23.125e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 130 0 0 {name=l27 sig_type=std_logic lab=f}
C {lab_pin.sym} 0 190 0 0 {name=l28 sig_type=std_logic lab=on_r0}
T {on string offset, -4 mV at code 15} -20 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 160 0 0 {name=RON3
w=1e-6
l=17.320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 130 0 0 {name=l29 sig_type=std_logic lab=on_r0}
C {lab_pin.sym} 260 190 0 0 {name=l30 sig_type=std_logic lab=on_r1}
T {trim bit 3, 36 mV at the input} 240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 160 0 0 {name=MSON3
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 130 0 0 {name=l31 sig_type=std_logic lab=on_r0}
C {lab_pin.sym} 500 160 0 0 {name=l32 sig_type=std_logic lab=TON3}
C {lab_pin.sym} 540 190 0 0 {name=l33 sig_type=std_logic lab=on_r1}
C {lab_pin.sym} 540 160 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {shorts its segment, 10u keeps ron near 0.2k} 500 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 160 0 0 {name=RON2
w=1e-6
l=8.605e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 130 0 0 {name=l35 sig_type=std_logic lab=on_r1}
C {lab_pin.sym} 780 190 0 0 {name=l36 sig_type=std_logic lab=on_r2}
T {trim bit 2, 18 mV at the input} 760 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 160 0 0 {name=MSON2
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 130 0 0 {name=l37 sig_type=std_logic lab=on_r1}
C {lab_pin.sym} 1020 160 0 0 {name=l38 sig_type=std_logic lab=TON2}
C {lab_pin.sym} 1060 190 0 0 {name=l39 sig_type=std_logic lab=on_r2}
C {lab_pin.sym} 1060 160 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {shorts its segment, 10u keeps ron near 0.2k} 1020 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 160 0 0 {name=RON1
w=1e-6
l=4.250e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 130 0 0 {name=l41 sig_type=std_logic lab=on_r2}
C {lab_pin.sym} 1300 190 0 0 {name=l42 sig_type=std_logic lab=on_r3}
T {trim bit 1, 9 mV at the input} 1280 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 160 0 0 {name=MSON1
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 130 0 0 {name=l43 sig_type=std_logic lab=on_r2}
C {lab_pin.sym} 1540 160 0 0 {name=l44 sig_type=std_logic lab=TON1}
C {lab_pin.sym} 1580 190 0 0 {name=l45 sig_type=std_logic lab=on_r3}
C {lab_pin.sym} 1580 160 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {shorts its segment, 10u keeps ron near 0.2k} 1540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1820 160 0 0 {name=RON0
w=1e-6
l=2.070e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 130 0 0 {name=l47 sig_type=std_logic lab=on_r3}
C {lab_pin.sym} 1820 190 0 0 {name=l48 sig_type=std_logic lab=ton}
T {trim bit 0, 4.5 mV at the input} 1800 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 160 0 0 {name=MSON0
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 130 0 0 {name=l49 sig_type=std_logic lab=on_r3}
C {lab_pin.sym} 2060 160 0 0 {name=l50 sig_type=std_logic lab=TON0}
C {lab_pin.sym} 2100 190 0 0 {name=l51 sig_type=std_logic lab=ton}
C {lab_pin.sym} 2100 160 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {shorts its segment, 10u keeps ron near 0.2k} 2060 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 160 0 0 {name=MKON
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2360 130 0 0 {name=l53 sig_type=std_logic lab=ton}
C {lab_pin.sym} 2320 160 0 0 {name=l54 sig_type=std_logic lab=VLN}
C {lab_pin.sym} 2360 190 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 160 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {one vln unit, il through the on string} 2320 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 160 0 0 {name=CON
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2600 130 0 0 {name=l57 sig_type=std_logic lab=ton}
C {lab_pin.sym} 2600 190 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {holds the on tap while m1 kicks it} 2580 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 320 0 0 {name=ROFFF
w=1e-6
l=8.110e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 290 0 0 {name=l59 sig_type=std_logic lab=f}
C {lab_pin.sym} 0 350 0 0 {name=l60 sig_type=std_logic lab=off_r0}
T {off string offset, +31 mV at code 15} -20 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 320 0 0 {name=ROFF3
w=1e-6
l=17.320e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 290 0 0 {name=l61 sig_type=std_logic lab=off_r0}
C {lab_pin.sym} 260 350 0 0 {name=l62 sig_type=std_logic lab=off_r1}
T {trim bit 3, 36 mV at the input} 240 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 320 0 0 {name=MSOFF3
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 290 0 0 {name=l63 sig_type=std_logic lab=off_r0}
C {lab_pin.sym} 500 320 0 0 {name=l64 sig_type=std_logic lab=TOFF3}
C {lab_pin.sym} 540 350 0 0 {name=l65 sig_type=std_logic lab=off_r1}
C {lab_pin.sym} 540 320 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {shorts its segment, 10u keeps ron near 0.2k} 500 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 320 0 0 {name=ROFF2
w=1e-6
l=8.605e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 290 0 0 {name=l67 sig_type=std_logic lab=off_r1}
C {lab_pin.sym} 780 350 0 0 {name=l68 sig_type=std_logic lab=off_r2}
T {trim bit 2, 18 mV at the input} 760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 320 0 0 {name=MSOFF2
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 290 0 0 {name=l69 sig_type=std_logic lab=off_r1}
C {lab_pin.sym} 1020 320 0 0 {name=l70 sig_type=std_logic lab=TOFF2}
C {lab_pin.sym} 1060 350 0 0 {name=l71 sig_type=std_logic lab=off_r2}
C {lab_pin.sym} 1060 320 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {shorts its segment, 10u keeps ron near 0.2k} 1020 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 320 0 0 {name=ROFF1
w=1e-6
l=4.250e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 290 0 0 {name=l73 sig_type=std_logic lab=off_r2}
C {lab_pin.sym} 1300 350 0 0 {name=l74 sig_type=std_logic lab=off_r3}
T {trim bit 1, 9 mV at the input} 1280 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 320 0 0 {name=MSOFF1
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 290 0 0 {name=l75 sig_type=std_logic lab=off_r2}
C {lab_pin.sym} 1540 320 0 0 {name=l76 sig_type=std_logic lab=TOFF1}
C {lab_pin.sym} 1580 350 0 0 {name=l77 sig_type=std_logic lab=off_r3}
C {lab_pin.sym} 1580 320 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {shorts its segment, 10u keeps ron near 0.2k} 1540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1820 320 0 0 {name=ROFF0
w=1e-6
l=2.070e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 290 0 0 {name=l79 sig_type=std_logic lab=off_r3}
C {lab_pin.sym} 1820 350 0 0 {name=l80 sig_type=std_logic lab=toff}
T {trim bit 0, 4.5 mV at the input} 1800 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 320 0 0 {name=MSOFF0
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 290 0 0 {name=l81 sig_type=std_logic lab=off_r3}
C {lab_pin.sym} 2060 320 0 0 {name=l82 sig_type=std_logic lab=TOFF0}
C {lab_pin.sym} 2100 350 0 0 {name=l83 sig_type=std_logic lab=toff}
C {lab_pin.sym} 2100 320 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {shorts its segment, 10u keeps ron near 0.2k} 2060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 320 0 0 {name=MKOFF
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2360 290 0 0 {name=l85 sig_type=std_logic lab=toff}
C {lab_pin.sym} 2320 320 0 0 {name=l86 sig_type=std_logic lab=VLN}
C {lab_pin.sym} 2360 350 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 320 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {one vln unit, il through the off string} 2320 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 320 0 0 {name=COFF
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2600 290 0 0 {name=l89 sig_type=std_logic lab=toff}
C {lab_pin.sym} 2600 350 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {holds the off tap while m1 kicks it} 2580 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 480 0 0 {name=RSTOP
w=1e-6
l=53.615e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 450 0 0 {name=l91 sig_type=std_logic lab=f}
C {lab_pin.sym} 0 510 0 0 {name=l92 sig_type=std_logic lab=tstop}
T {fixed stop tap, -63 mV} -20 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 480 0 0 {name=MKSTOP
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 450 0 0 {name=l93 sig_type=std_logic lab=tstop}
C {lab_pin.sym} 240 480 0 0 {name=l94 sig_type=std_logic lab=VLN}
C {lab_pin.sym} 280 510 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 480 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {one vln unit, il through the stop string} 240 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=CSTOP
model=cap_cmim
w=12e-6
l=12e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 520 450 0 0 {name=l97 sig_type=std_logic lab=tstop}
C {lab_pin.sym} 520 510 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {holds the stop tap while m1 kicks it} 500 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 480 0 0 {name=MTON
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 450 0 0 {name=l99 sig_type=std_logic lab=ton}
C {lab_pin.sym} 760 480 0 0 {name=l100 sig_type=std_logic lab=onb}
C {lab_pin.sym} 800 510 0 0 {name=l101 sig_type=std_logic lab=g1}
C {lab_pin.sym} 800 480 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {tap select, carries no dc current} 760 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 480 0 0 {name=MTOFF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 450 0 0 {name=l103 sig_type=std_logic lab=toff}
C {lab_pin.sym} 1020 480 0 0 {name=l104 sig_type=std_logic lab=seloff}
C {lab_pin.sym} 1060 510 0 0 {name=l105 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1060 480 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {tap select, carries no dc current} 1020 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 480 0 0 {name=MTSTOP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 450 0 0 {name=l107 sig_type=std_logic lab=tstop}
C {lab_pin.sym} 1280 480 0 0 {name=l108 sig_type=std_logic lab=selstop}
C {lab_pin.sym} 1320 510 0 0 {name=l109 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1320 480 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {tap select, carries no dc current} 1280 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M1
l=0.5u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 610 0 0 {name=l111 sig_type=std_logic lab=m1d}
C {lab_pin.sym} -20 640 0 0 {name=l112 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 670 0 0 {name=l113 sig_type=std_logic lab=AC}
C {lab_pin.sym} 20 640 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {4 fingers of m2, short so it kicks its tap little} -20 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 640 0 0 {name=MC1
l=0.5u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 610 0 0 {name=l115 sig_type=std_logic lab=w}
C {lab_pin.sym} 240 640 0 0 {name=l116 sig_type=std_logic lab=g2}
C {lab_pin.sym} 280 670 0 0 {name=l117 sig_type=std_logic lab=m1d}
C {lab_pin.sym} 280 640 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {cascode, holds m1 at the vds of m2 over supply and temperature} 240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 640 0 0 {name=MLS
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 670 0 0 {name=l119 sig_type=std_logic lab=w}
C {lab_pin.sym} 500 640 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 610 0 0 {name=l121 sig_type=std_logic lab=x}
C {lab_pin.sym} 540 640 0 0 {name=l122 sig_type=std_logic lab=x}
T {follower limit, caps the branch at a few times the trip current with x near its trip level, own well so no body effect} 500 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 640 0 0 {name=MD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 670 0 0 {name=l123 sig_type=std_logic lab=x}
C {lab_pin.sym} 760 640 0 0 {name=l124 sig_type=std_logic lab=x}
C {lab_pin.sym} 800 610 0 0 {name=l125 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 640 0 0 {name=l126 sig_type=std_logic lab=VDDA}
T {diode load, minimum l keeps x small} 760 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 640 0 0 {name=M3
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 670 0 0 {name=l127 sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 640 0 0 {name=l128 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 610 0 0 {name=l129 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1060 640 0 0 {name=l130 sig_type=std_logic lab=VDDA}
T {4x md, gain into y} 1020 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 640 0 0 {name=MY
l=0.8u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 610 0 0 {name=l131 sig_type=std_logic lab=y}
C {lab_pin.sym} 1280 640 0 0 {name=l132 sig_type=std_logic lab=VLN}
C {lab_pin.sym} 1320 670 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 640 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {trip current at y, l of 0.8u holds its ratio to the vln unit over temperature, uncascoded so y stays small} 1280 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 640 0 0 {name=MA
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 610 0 0 {name=l135 sig_type=std_logic lab=armraw}
C {lab_pin.sym} 1540 640 0 0 {name=l136 sig_type=std_logic lab=AC}
C {lab_pin.sym} 1580 670 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 640 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {wide so it trips near 0.45 V of ac} 1540 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 640 0 0 {name=MAL
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 670 0 0 {name=l139 sig_type=std_logic lab=armraw}
C {lab_pin.sym} 1800 640 0 0 {name=l140 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1840 610 0 0 {name=l141 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1840 640 0 0 {name=l142 sig_type=std_logic lab=VDDA}
T {one vbp unit, 1 uA} 1800 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MIYp
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 830 0 0 {name=l143 sig_type=std_logic lab=yb}
C {lab_pin.sym} -20 800 0 0 {name=l144 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 770 0 0 {name=l145 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 20 800 0 0 {name=l146 sig_type=std_logic lab=VDRV}
T {small, threshold near mid so both edges of y trip it alike} -20 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MIYn
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 770 0 0 {name=l147 sig_type=std_logic lab=yb}
C {lab_pin.sym} 240 800 0 0 {name=l148 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 830 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {small, threshold near mid so both edges of y trip it alike} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=MICp
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 830 0 0 {name=l151 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 500 800 0 0 {name=l152 sig_type=std_logic lab=yb}
C {lab_pin.sym} 540 770 0 0 {name=l153 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 540 800 0 0 {name=l154 sig_type=std_logic lab=VDRV}
T {drives the latch nand} 500 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 800 0 0 {name=MICn
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 770 0 0 {name=l155 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 760 800 0 0 {name=l156 sig_type=std_logic lab=yb}
C {lab_pin.sym} 800 830 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 800 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {drives the latch nand} 760 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MIAp
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 990 0 0 {name=l159 sig_type=std_logic lab=armdet}
C {lab_pin.sym} -20 960 0 0 {name=l160 sig_type=std_logic lab=armraw}
C {lab_pin.sym} 20 930 0 0 {name=l161 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 20 960 0 0 {name=l162 sig_type=std_logic lab=VDRV}
T {arm detector buffer, minimum} -20 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 960 0 0 {name=MIAn
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 930 0 0 {name=l163 sig_type=std_logic lab=armdet}
C {lab_pin.sym} 240 960 0 0 {name=l164 sig_type=std_logic lab=armraw}
C {lab_pin.sym} 280 990 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 960 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {arm detector buffer, minimum} 240 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 960 0 0 {name=MNAp0
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 990 0 0 {name=l167 sig_type=std_logic lab=armed}
C {lab_pin.sym} 500 960 0 0 {name=l168 sig_type=std_logic lab=ON}
C {lab_pin.sym} 540 930 0 0 {name=l169 sig_type=std_logic lab=mna_s0}
C {lab_pin.sym} 540 960 0 0 {name=l170 sig_type=std_logic lab=VDRV}
T {arming latch, minimum} 500 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 960 0 0 {name=MNAp1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 990 0 0 {name=l171 sig_type=std_logic lab=mna_s0}
C {lab_pin.sym} 760 960 0 0 {name=l172 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 800 930 0 0 {name=l173 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 800 960 0 0 {name=l174 sig_type=std_logic lab=VDRV}
T {arming latch, minimum} 760 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 960 0 0 {name=MNAn0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 930 0 0 {name=l175 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1020 960 0 0 {name=l176 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1060 990 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 960 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {arming latch, minimum} 1020 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 960 0 0 {name=MNAn1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 930 0 0 {name=l179 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1280 960 0 0 {name=l180 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 1320 990 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 960 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {arming latch, minimum} 1280 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 960 0 0 {name=MNBp0
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 990 0 0 {name=l183 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 1540 960 0 0 {name=l184 sig_type=std_logic lab=armdet}
C {lab_pin.sym} 1580 930 0 0 {name=l185 sig_type=std_logic lab=mnb_s0}
C {lab_pin.sym} 1580 960 0 0 {name=l186 sig_type=std_logic lab=VDRV}
T {arming latch, minimum} 1540 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 960 0 0 {name=MNBp1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 990 0 0 {name=l187 sig_type=std_logic lab=mnb_s0}
C {lab_pin.sym} 1800 960 0 0 {name=l188 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1840 930 0 0 {name=l189 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1840 960 0 0 {name=l190 sig_type=std_logic lab=VDRV}
T {arming latch, minimum} 1800 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 960 0 0 {name=MNBn0
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 930 0 0 {name=l191 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 2060 960 0 0 {name=l192 sig_type=std_logic lab=armdet}
C {lab_pin.sym} 2100 990 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 960 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {arming latch, minimum} 2060 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 960 0 0 {name=MNBn1
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2360 930 0 0 {name=l195 sig_type=std_logic lab=armedb}
C {lab_pin.sym} 2320 960 0 0 {name=l196 sig_type=std_logic lab=armed}
C {lab_pin.sym} 2360 990 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 960 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {arming latch, minimum} 2320 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 960 0 0 {name=MIKp
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 990 0 0 {name=l199 sig_type=std_logic lab=blkb}
C {lab_pin.sym} 2580 960 0 0 {name=l200 sig_type=std_logic lab=BLK}
C {lab_pin.sym} 2620 930 0 0 {name=l201 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2620 960 0 0 {name=l202 sig_type=std_logic lab=VDRV}
T {blk buffer, minimum} 2580 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 960 0 0 {name=MIKn
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2880 930 0 0 {name=l203 sig_type=std_logic lab=blkb}
C {lab_pin.sym} 2840 960 0 0 {name=l204 sig_type=std_logic lab=BLK}
C {lab_pin.sym} 2880 990 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 960 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {blk buffer, minimum} 2840 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=MP1p0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1150 0 0 {name=l207 sig_type=std_logic lab=permb}
C {lab_pin.sym} -20 1120 0 0 {name=l208 sig_type=std_logic lab=armed}
C {lab_pin.sym} 20 1090 0 0 {name=l209 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 20 1120 0 0 {name=l210 sig_type=std_logic lab=VDRV}
T {permission gate, minimum} -20 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1120 0 0 {name=MP1p1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1150 0 0 {name=l211 sig_type=std_logic lab=permb}
C {lab_pin.sym} 240 1120 0 0 {name=l212 sig_type=std_logic lab=blkb}
C {lab_pin.sym} 280 1090 0 0 {name=l213 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 280 1120 0 0 {name=l214 sig_type=std_logic lab=VDRV}
T {permission gate, minimum} 240 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1120 0 0 {name=MP1n0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1090 0 0 {name=l215 sig_type=std_logic lab=permb}
C {lab_pin.sym} 500 1120 0 0 {name=l216 sig_type=std_logic lab=armed}
C {lab_pin.sym} 540 1150 0 0 {name=l217 sig_type=std_logic lab=mp1_s0}
C {lab_pin.sym} 540 1120 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {permission gate, minimum} 500 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1120 0 0 {name=MP1n1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1090 0 0 {name=l219 sig_type=std_logic lab=mp1_s0}
C {lab_pin.sym} 760 1120 0 0 {name=l220 sig_type=std_logic lab=blkb}
C {lab_pin.sym} 800 1150 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1120 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {permission gate, minimum} 760 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1120 0 0 {name=MQ1p0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1150 0 0 {name=l223 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1020 1120 0 0 {name=l224 sig_type=std_logic lab=permb}
C {lab_pin.sym} 1060 1090 0 0 {name=l225 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1060 1120 0 0 {name=l226 sig_type=std_logic lab=VDRV}
T {hold gate, minimum} 1020 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1120 0 0 {name=MQ1p1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1150 0 0 {name=l227 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1280 1120 0 0 {name=l228 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1320 1090 0 0 {name=l229 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1320 1120 0 0 {name=l230 sig_type=std_logic lab=VDRV}
T {hold gate, minimum} 1280 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1120 0 0 {name=MQ1n0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1090 0 0 {name=l231 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1540 1120 0 0 {name=l232 sig_type=std_logic lab=permb}
C {lab_pin.sym} 1580 1150 0 0 {name=l233 sig_type=std_logic lab=mq1_s0}
C {lab_pin.sym} 1580 1120 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {hold gate, minimum} 1540 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1120 0 0 {name=MQ1n1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1090 0 0 {name=l235 sig_type=std_logic lab=mq1_s0}
C {lab_pin.sym} 1800 1120 0 0 {name=l236 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1840 1150 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1120 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {hold gate, minimum} 1800 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1120 0 0 {name=MK1p0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 1150 0 0 {name=l239 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2060 1120 0 0 {name=l240 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2100 1090 0 0 {name=l241 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2100 1120 0 0 {name=l242 sig_type=std_logic lab=VDRV}
T {enable gate, minimum} 2060 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1120 0 0 {name=MK1p1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2360 1150 0 0 {name=l243 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2320 1120 0 0 {name=l244 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2360 1090 0 0 {name=l245 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2360 1120 0 0 {name=l246 sig_type=std_logic lab=VDRV}
T {enable gate, minimum} 2320 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1120 0 0 {name=MK1n0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 1090 0 0 {name=l247 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2580 1120 0 0 {name=l248 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2620 1150 0 0 {name=l249 sig_type=std_logic lab=mk1_s0}
C {lab_pin.sym} 2620 1120 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {enable gate, minimum} 2580 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 1120 0 0 {name=MK1n1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2880 1090 0 0 {name=l251 sig_type=std_logic lab=mk1_s0}
C {lab_pin.sym} 2840 1120 0 0 {name=l252 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2880 1150 0 0 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 1120 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {enable gate, minimum} 2840 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=MIEp
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1310 0 0 {name=l255 sig_type=std_logic lab=enh}
C {lab_pin.sym} -20 1280 0 0 {name=l256 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1250 0 0 {name=l257 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 20 1280 0 0 {name=l258 sig_type=std_logic lab=VDRV}
T {drives the latch nand} -20 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1280 0 0 {name=MIEn
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1250 0 0 {name=l259 sig_type=std_logic lab=enh}
C {lab_pin.sym} 240 1280 0 0 {name=l260 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 1310 0 0 {name=l261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1280 0 0 {name=l262 sig_type=std_logic lab=VSS}
T {drives the latch nand} 240 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1280 0 0 {name=MF1p0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1310 0 0 {name=l263 sig_type=std_logic lab=fastoffb}
C {lab_pin.sym} 500 1280 0 0 {name=l264 sig_type=std_logic lab=FULL}
C {lab_pin.sym} 540 1250 0 0 {name=l265 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 540 1280 0 0 {name=l266 sig_type=std_logic lab=VDRV}
T {fast stop gate, 2x for speed} 500 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1280 0 0 {name=MF1p1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1310 0 0 {name=l267 sig_type=std_logic lab=fastoffb}
C {lab_pin.sym} 760 1280 0 0 {name=l268 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 800 1250 0 0 {name=l269 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 800 1280 0 0 {name=l270 sig_type=std_logic lab=VDRV}
T {fast stop gate, 2x for speed} 760 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1280 0 0 {name=MF1n0
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1250 0 0 {name=l271 sig_type=std_logic lab=fastoffb}
C {lab_pin.sym} 1020 1280 0 0 {name=l272 sig_type=std_logic lab=FULL}
C {lab_pin.sym} 1060 1310 0 0 {name=l273 sig_type=std_logic lab=mf1_s0}
C {lab_pin.sym} 1060 1280 0 0 {name=l274 sig_type=std_logic lab=VSS}
T {fast stop gate, 2x for speed} 1020 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1280 0 0 {name=MF1n1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1250 0 0 {name=l275 sig_type=std_logic lab=mf1_s0}
C {lab_pin.sym} 1280 1280 0 0 {name=l276 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1320 1310 0 0 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1280 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {fast stop gate, 2x for speed} 1280 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1280 0 0 {name=MONp0
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1310 0 0 {name=l279 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1540 1280 0 0 {name=l280 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1580 1250 0 0 {name=l281 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1580 1280 0 0 {name=l282 sig_type=std_logic lab=VDRV}
T {latch nand, 3x unit for the stop path} 1540 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1280 0 0 {name=MONp1
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1310 0 0 {name=l283 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1800 1280 0 0 {name=l284 sig_type=std_logic lab=fastoffb}
C {lab_pin.sym} 1840 1250 0 0 {name=l285 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1840 1280 0 0 {name=l286 sig_type=std_logic lab=VDRV}
T {latch nand, 3x unit for the stop path} 1800 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1280 0 0 {name=MONp2
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 1310 0 0 {name=l287 sig_type=std_logic lab=onb}
C {lab_pin.sym} 2060 1280 0 0 {name=l288 sig_type=std_logic lab=enh}
C {lab_pin.sym} 2100 1250 0 0 {name=l289 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2100 1280 0 0 {name=l290 sig_type=std_logic lab=VDRV}
T {latch nand, 3x unit for the stop path} 2060 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1280 0 0 {name=MONn0
l=0.45u
w=9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2360 1250 0 0 {name=l291 sig_type=std_logic lab=onb}
C {lab_pin.sym} 2320 1280 0 0 {name=l292 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2360 1310 0 0 {name=l293 sig_type=std_logic lab=mon_s0}
C {lab_pin.sym} 2360 1280 0 0 {name=l294 sig_type=std_logic lab=VSS}
T {latch nand, 3x unit for the stop path} 2320 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1280 0 0 {name=MONn1
l=0.45u
w=9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 1250 0 0 {name=l295 sig_type=std_logic lab=mon_s0}
C {lab_pin.sym} 2580 1280 0 0 {name=l296 sig_type=std_logic lab=fastoffb}
C {lab_pin.sym} 2620 1310 0 0 {name=l297 sig_type=std_logic lab=mon_s1}
C {lab_pin.sym} 2620 1280 0 0 {name=l298 sig_type=std_logic lab=VSS}
T {latch nand, 3x unit for the stop path} 2580 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 1280 0 0 {name=MONn2
l=0.45u
w=9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2880 1250 0 0 {name=l299 sig_type=std_logic lab=mon_s1}
C {lab_pin.sym} 2840 1280 0 0 {name=l300 sig_type=std_logic lab=enh}
C {lab_pin.sym} 2880 1310 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 1280 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {latch nand, 3x unit for the stop path} 2840 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MIOp
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1470 0 0 {name=l303 sig_type=std_logic lab=ON}
C {lab_pin.sym} -20 1440 0 0 {name=l304 sig_type=std_logic lab=onb}
C {lab_pin.sym} 20 1410 0 0 {name=l305 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 20 1440 0 0 {name=l306 sig_type=std_logic lab=VDRV}
T {state, drives logic and ON} -20 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1440 0 0 {name=MIOn
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1410 0 0 {name=l307 sig_type=std_logic lab=ON}
C {lab_pin.sym} 240 1440 0 0 {name=l308 sig_type=std_logic lab=onb}
C {lab_pin.sym} 280 1470 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1440 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {state, drives logic and ON} 240 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1440 0 0 {name=MIFp
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1470 0 0 {name=l311 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 500 1440 0 0 {name=l312 sig_type=std_logic lab=FULL}
C {lab_pin.sym} 540 1410 0 0 {name=l313 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 540 1440 0 0 {name=l314 sig_type=std_logic lab=VDRV}
T {full buffer, minimum} 500 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1440 0 0 {name=MIFn
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1410 0 0 {name=l315 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 760 1440 0 0 {name=l316 sig_type=std_logic lab=FULL}
C {lab_pin.sym} 800 1470 0 0 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1440 0 0 {name=l318 sig_type=std_logic lab=VSS}
T {full buffer, minimum} 760 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1440 0 0 {name=MSFp0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1470 0 0 {name=lt501 sig_type=std_logic lab=seloffb}
C {lab_pin.sym} 1020 1440 0 0 {name=lt502 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1060 1410 0 0 {name=lt503 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1060 1440 0 0 {name=lt504 sig_type=std_logic lab=VDRV}
T {tap select as nand and inverter, so no pmos stack node floats below ground} 1020 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1440 0 0 {name=MSFp1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1470 0 0 {name=lt505 sig_type=std_logic lab=seloffb}
C {lab_pin.sym} 1280 1440 0 0 {name=lt506 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 1320 1410 0 0 {name=lt507 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1320 1440 0 0 {name=lt508 sig_type=std_logic lab=VDRV}
T {tap select nand} 1280 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1440 0 0 {name=MSFn0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1470 0 0 {name=lt509 sig_type=std_logic lab=msf_s0}
C {lab_pin.sym} 1540 1440 0 0 {name=lt510 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1580 1410 0 0 {name=lt511 sig_type=std_logic lab=seloffb}
C {lab_pin.sym} 1580 1440 0 0 {name=lt512 sig_type=std_logic lab=VSS}
T {tap select nand} 1540 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1440 0 0 {name=MSFn1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1470 0 0 {name=lt513 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 1440 0 0 {name=lt514 sig_type=std_logic lab=fullb}
C {lab_pin.sym} 1840 1410 0 0 {name=lt515 sig_type=std_logic lab=msf_s0}
C {lab_pin.sym} 1840 1440 0 0 {name=lt516 sig_type=std_logic lab=VSS}
T {tap select nand} 1800 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1440 0 0 {name=MSFip
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 1470 0 0 {name=lt517 sig_type=std_logic lab=seloff}
C {lab_pin.sym} 2060 1440 0 0 {name=lt518 sig_type=std_logic lab=seloffb}
C {lab_pin.sym} 2100 1410 0 0 {name=lt519 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2100 1440 0 0 {name=lt520 sig_type=std_logic lab=VDRV}
T {tap select inverter} 2060 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1440 0 0 {name=MSFin
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2360 1470 0 0 {name=lt521 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1440 0 0 {name=lt522 sig_type=std_logic lab=seloffb}
C {lab_pin.sym} 2360 1410 0 0 {name=lt523 sig_type=std_logic lab=seloff}
C {lab_pin.sym} 2360 1440 0 0 {name=lt524 sig_type=std_logic lab=VSS}
T {tap select inverter} 2320 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1440 0 0 {name=MSSp0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 1470 0 0 {name=lt525 sig_type=std_logic lab=selstopb}
C {lab_pin.sym} 2580 1440 0 0 {name=lt526 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2620 1410 0 0 {name=lt527 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2620 1440 0 0 {name=lt528 sig_type=std_logic lab=VDRV}
T {tap select nand, minimum} 2580 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 1440 0 0 {name=MSSp1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2880 1470 0 0 {name=lt529 sig_type=std_logic lab=selstopb}
C {lab_pin.sym} 2840 1440 0 0 {name=lt530 sig_type=std_logic lab=FULL}
C {lab_pin.sym} 2880 1410 0 0 {name=lt531 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 2880 1440 0 0 {name=lt532 sig_type=std_logic lab=VDRV}
T {tap select nand} 2840 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1440 0 0 {name=MSSn0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3140 1470 0 0 {name=lt533 sig_type=std_logic lab=mss_s0}
C {lab_pin.sym} 3100 1440 0 0 {name=lt534 sig_type=std_logic lab=ON}
C {lab_pin.sym} 3140 1410 0 0 {name=lt535 sig_type=std_logic lab=selstopb}
C {lab_pin.sym} 3140 1440 0 0 {name=lt536 sig_type=std_logic lab=VSS}
T {tap select nand} 3100 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 1440 0 0 {name=MSSn1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3400 1470 0 0 {name=lt537 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3360 1440 0 0 {name=lt538 sig_type=std_logic lab=FULL}
C {lab_pin.sym} 3400 1410 0 0 {name=lt539 sig_type=std_logic lab=mss_s0}
C {lab_pin.sym} 3400 1440 0 0 {name=lt540 sig_type=std_logic lab=VSS}
T {tap select nand} 3360 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 1440 0 0 {name=MSSip
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3660 1470 0 0 {name=lt541 sig_type=std_logic lab=selstop}
C {lab_pin.sym} 3620 1440 0 0 {name=lt542 sig_type=std_logic lab=selstopb}
C {lab_pin.sym} 3660 1410 0 0 {name=lt543 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 3660 1440 0 0 {name=lt544 sig_type=std_logic lab=VDRV}
T {tap select inverter} 3620 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 1440 0 0 {name=MSSin
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3920 1470 0 0 {name=lt545 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3880 1440 0 0 {name=lt546 sig_type=std_logic lab=selstopb}
C {lab_pin.sym} 3920 1410 0 0 {name=lt547 sig_type=std_logic lab=selstop}
C {lab_pin.sym} 3920 1440 0 0 {name=lt548 sig_type=std_logic lab=VSS}
T {tap select inverter} 3880 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MD1p
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1630 0 0 {name=l351 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 1600 0 0 {name=l352 sig_type=std_logic lab=onb}
C {lab_pin.sym} 20 1570 0 0 {name=l353 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 20 1600 0 0 {name=l354 sig_type=std_logic lab=VDRV}
T {taper 4 into 600u of final inverter} -20 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1600 0 0 {name=MD1n
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1570 0 0 {name=l355 sig_type=std_logic lab=d1}
C {lab_pin.sym} 240 1600 0 0 {name=l356 sig_type=std_logic lab=onb}
C {lab_pin.sym} 280 1630 0 0 {name=l357 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1600 0 0 {name=l358 sig_type=std_logic lab=VSS}
T {taper 4 into 600u of final inverter} 240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1600 0 0 {name=MD2p
l=0.45u
w=14u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1630 0 0 {name=l359 sig_type=std_logic lab=d2}
C {lab_pin.sym} 500 1600 0 0 {name=l360 sig_type=std_logic lab=d1}
C {lab_pin.sym} 540 1570 0 0 {name=l361 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 540 1600 0 0 {name=l362 sig_type=std_logic lab=VDRV}
T {taper 4} 500 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1600 0 0 {name=MD2n
l=0.45u
w=7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1570 0 0 {name=l363 sig_type=std_logic lab=d2}
C {lab_pin.sym} 760 1600 0 0 {name=l364 sig_type=std_logic lab=d1}
C {lab_pin.sym} 800 1630 0 0 {name=l365 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1600 0 0 {name=l366 sig_type=std_logic lab=VSS}
T {taper 4} 760 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1600 0 0 {name=MD3p
l=0.45u
w=50u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1630 0 0 {name=l367 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1020 1600 0 0 {name=l368 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1060 1570 0 0 {name=l369 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1060 1600 0 0 {name=l370 sig_type=std_logic lab=VDRV}
T {taper 4} 1020 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1600 0 0 {name=MD3n
l=0.45u
w=25u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1570 0 0 {name=l371 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1280 1600 0 0 {name=l372 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1320 1630 0 0 {name=l373 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1600 0 0 {name=l374 sig_type=std_logic lab=VSS}
T {taper 4} 1280 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1600 0 0 {name=MD4p
l=0.45u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 1630 0 0 {name=l375 sig_type=std_logic lab=DRVB}
C {lab_pin.sym} 1540 1600 0 0 {name=l376 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1580 1570 0 0 {name=l377 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1580 1600 0 0 {name=l378 sig_type=std_logic lab=VDRV}
T {taper 3 into the final inverter} 1540 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1600 0 0 {name=MD4n
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1570 0 0 {name=l379 sig_type=std_logic lab=DRVB}
C {lab_pin.sym} 1800 1600 0 0 {name=l380 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1840 1630 0 0 {name=l381 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1600 0 0 {name=l382 sig_type=std_logic lab=VSS}
T {taper 3 into the final inverter} 1800 1640 0 0 0.2 0.2 {}
