v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -370 0 0 {name=p2 lab=OUT}
C {ipin.sym} -200 -250 0 0 {name=p46 lab=RSTN}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=M1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -370 0 1 {name=p6 sig_type=std_logic lab=IN_N}
C {lab_pin.sym} 80 -400 0 0 {name=p7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 -430 0 1 {name=p8 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 120 -400 0 1 {name=p9 sig_type=std_logic lab=VDDL}
T {input inverter on VDDL} 60 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -400 0 0 {name=M2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -430 0 1 {name=p10 sig_type=std_logic lab=IN_N}
C {lab_pin.sym} 340 -400 0 0 {name=p11 sig_type=std_logic lab=IN}
C {lab_pin.sym} 380 -370 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -400 0 1 {name=p13 sig_type=std_logic lab=VSS}
T {drives M4 only} 320 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -400 0 0 {name=M3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -430 0 1 {name=p14 sig_type=std_logic lab=A}
C {lab_pin.sym} 600 -400 0 0 {name=p15 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 -370 0 1 {name=p16 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 640 -400 0 1 {name=p17 sig_type=std_logic lab=VSS}
T {pulls A against a limited M5, twice M4 for the foot in series} 580 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -400 0 0 {name=M4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -430 0 1 {name=p18 sig_type=std_logic lab=B}
C {lab_pin.sym} 860 -400 0 0 {name=p19 sig_type=std_logic lab=IN_N}
C {lab_pin.sym} 900 -370 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -400 0 1 {name=p21 sig_type=std_logic lab=VSS}
T {matches M3 with its foot} 840 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=M5
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -170 0 1 {name=p22 sig_type=std_logic lab=A}
C {lab_pin.sym} 80 -200 0 0 {name=p23 sig_type=std_logic lab=B}
C {lab_pin.sym} 120 -230 0 1 {name=p24 sig_type=std_logic lab=LIMIT_A}
C {lab_pin.sym} 120 -200 0 1 {name=p25 sig_type=std_logic lab=VDDA}
T {cross-coupled load} 60 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -200 0 0 {name=M6
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -170 0 1 {name=p26 sig_type=std_logic lab=B}
C {lab_pin.sym} 340 -200 0 0 {name=p27 sig_type=std_logic lab=A}
C {lab_pin.sym} 380 -230 0 1 {name=p28 sig_type=std_logic lab=LIMIT_B}
C {lab_pin.sym} 380 -200 0 1 {name=p29 sig_type=std_logic lab=VDDA}
T {matches M5} 320 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -200 0 0 {name=M9
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -170 0 1 {name=p30 sig_type=std_logic lab=LIMIT_A}
C {lab_pin.sym} 600 -200 0 0 {name=p31 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 -230 0 1 {name=p32 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 -200 0 1 {name=p33 sig_type=std_logic lab=VDDA}
T {gate at 1.2 V limits M5 while M3 fights it} 580 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -200 0 0 {name=M10
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 -170 0 1 {name=p34 sig_type=std_logic lab=LIMIT_B}
C {lab_pin.sym} 860 -200 0 0 {name=p35 sig_type=std_logic lab=IN_N}
C {lab_pin.sym} 900 -230 0 1 {name=p36 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 900 -200 0 1 {name=p37 sig_type=std_logic lab=VDDA}
T {matches M9} 840 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=M7
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 30 0 1 {name=p38 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 0 0 0 {name=p39 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -30 0 1 {name=p40 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 0 0 1 {name=p41 sig_type=std_logic lab=VDDA}
T {output inverter on VDDA} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=M8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -30 0 1 {name=p42 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 340 0 0 0 {name=p43 sig_type=std_logic lab=A}
C {lab_pin.sym} 380 30 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=p45 sig_type=std_logic lab=VSS}
T {half of M7} 320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=M11
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -30 0 1 {name=p47 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 600 0 0 0 {name=p48 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 640 30 0 1 {name=p49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=p50 sig_type=std_logic lab=VSS}
T {reset foot, as M3} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=M12
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 30 0 1 {name=p51 sig_type=std_logic lab=A}
C {lab_pin.sym} 860 0 0 0 {name=p52 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 900 -30 0 1 {name=p53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 900 0 0 1 {name=p54 sig_type=std_logic lab=VDDA}
T {holds A high, OUT low, in reset} 840 45 0 0 0.2 0.2 {}
