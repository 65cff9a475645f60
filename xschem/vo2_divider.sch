v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=VO2}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {opin.sym} -200 80 0 0 {name=p3 lab=DIV}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RT model=rhigh w=2u l=750u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VO2}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=DIV}
T {upper: 13 parts of 25, w=2u for matching} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 0 0 0 {name=RB model=rhigh w=2u l=693.7u body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 260 30 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {lower: about 12 parts, ratio 0.48, 2.5 uA; the extra 1.7 um centres the VO2 level on the VO1 one} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CT model=cap_cmim w=36u l=38u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=VO2}
C {lab_pin.sym} 520 30 0 1 {name=l6 sig_type=std_logic lab=DIV}
T {speed-up: ac ratio matched to the incremental dc ratio of 0.47 (rhigh voltage coefficient)} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CB model=cap_cmim w=36u l=37u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l7 sig_type=std_logic lab=DIV}
C {lab_pin.sym} 780 30 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {sized together with the 0.3 pF comparator gate, so a fast ramp at DIV has the dc ratio} 740 45 0 0 0.2 0.2 {}
