v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -370 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=M1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -370 0 1 {name=p5 sig_type=std_logic lab=IN_N}
C {lab_pin.sym} 80 -400 0 0 {name=p6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 -430 0 1 {name=p7 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 120 -400 0 1 {name=p8 sig_type=std_logic lab=VDDL}
T {hv gate takes the 2.5 V input} 60 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -400 0 0 {name=M2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -430 0 1 {name=p9 sig_type=std_logic lab=IN_N}
C {lab_pin.sym} 340 -400 0 0 {name=p10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 380 -370 0 1 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -400 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {half of M1} 320 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -400 0 0 {name=M3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -370 0 1 {name=p13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 -400 0 0 {name=p14 sig_type=std_logic lab=IN_N}
C {lab_pin.sym} 640 -430 0 1 {name=p15 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 640 -400 0 1 {name=p16 sig_type=std_logic lab=VDDL}
T {drives stdcell inputs} 580 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -400 0 0 {name=M4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -430 0 1 {name=p17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 860 -400 0 0 {name=p18 sig_type=std_logic lab=IN_N}
C {lab_pin.sym} 900 -370 0 1 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -400 0 1 {name=p20 sig_type=std_logic lab=VSS}
T {half of M3} 840 -355 0 0 0.2 0.2 {}
