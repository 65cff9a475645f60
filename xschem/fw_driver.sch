v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=FW}
C {ipin.sym} -200 -370 0 0 {name=p2 lab=OVP}
C {ipin.sym} -300 -370 0 0 {name=p90 lab=TRN}
C {ipin.sym} -300 -340 0 0 {name=p91 lab=TRP}
C {ipin.sym} -300 -310 0 0 {name=p92 lab=ARM}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=GN}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=GP}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=GF}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=VDRV}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=VSS}
C {opin.sym} -200 -190 0 0 {name=p8 lab=FDRVB}
C {opin.sym} -200 -160 0 0 {name=p9 lab=FON}
C {ipin.sym} -200 -130 0 0 {name=p200 lab=GSCM}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=M1
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -370 0 1 {name=p10 sig_type=std_logic lab=REQUEST_MID}
C {lab_pin.sym} 80 -400 0 0 {name=p11 sig_type=std_logic lab=FW}
C {lab_pin.sym} 120 -430 0 1 {name=p12 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 120 -400 0 1 {name=p13 sig_type=std_logic lab=VDRV}
T {series pair, 4x the nor2 nmos} 60 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -400 0 0 {name=M2
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -370 0 1 {name=p14 sig_type=std_logic lab=REQUEST_MID2}
C {lab_pin.sym} 340 -400 0 0 {name=p15 sig_type=std_logic lab=OVP_GO}
C {lab_pin.sym} 380 -430 0 1 {name=p16 sig_type=std_logic lab=REQUEST_MID}
C {lab_pin.sym} 380 -400 0 1 {name=p17 sig_type=std_logic lab=VDRV}
T {as M1} 320 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -400 0 0 {name=M3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -430 0 1 {name=p18 sig_type=std_logic lab=REQUEST_N}
C {lab_pin.sym} 600 -400 0 0 {name=p19 sig_type=std_logic lab=FW}
C {lab_pin.sym} 640 -370 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -400 0 1 {name=p21 sig_type=std_logic lab=VSS}
T {light load, one inverter} 580 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -400 0 0 {name=M4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -430 0 1 {name=p22 sig_type=std_logic lab=REQUEST_N}
C {lab_pin.sym} 860 -400 0 0 {name=p23 sig_type=std_logic lab=OVP_GO}
C {lab_pin.sym} 900 -370 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -400 0 1 {name=p25 sig_type=std_logic lab=VSS}
T {as M3} 840 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -400 0 0 {name=M5
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -370 0 1 {name=p26 sig_type=std_logic lab=REQUEST}
C {lab_pin.sym} 1120 -400 0 0 {name=p27 sig_type=std_logic lab=REQUEST_N}
C {lab_pin.sym} 1160 -430 0 1 {name=p28 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1160 -400 0 1 {name=p29 sig_type=std_logic lab=VDRV}
T {drives one nand3 input} 1100 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -400 0 0 {name=M6
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -430 0 1 {name=p30 sig_type=std_logic lab=REQUEST}
C {lab_pin.sym} 1380 -400 0 0 {name=p31 sig_type=std_logic lab=REQUEST_N}
C {lab_pin.sym} 1420 -370 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -400 0 1 {name=p33 sig_type=std_logic lab=VSS}
T {half of M5} 1360 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -200 0 0 {name=M7
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -170 0 1 {name=p34 sig_type=std_logic lab=GN_LOW}
C {lab_pin.sym} 80 -200 0 0 {name=p35 sig_type=std_logic lab=GN}
C {lab_pin.sym} 120 -230 0 1 {name=p36 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 120 -200 0 1 {name=p37 sig_type=std_logic lab=VDRV}
T {weak, GN trips at 0.65 V} 60 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -200 0 0 {name=M8
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -230 0 1 {name=p38 sig_type=std_logic lab=GN_LOW}
C {lab_pin.sym} 340 -200 0 0 {name=p39 sig_type=std_logic lab=GN}
C {lab_pin.sym} 380 -170 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -200 0 1 {name=p41 sig_type=std_logic lab=VSS}
T {strong side of the GN sense} 320 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -200 0 0 {name=M9
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -170 0 1 {name=p42 sig_type=std_logic lab=GN_HIGH}
C {lab_pin.sym} 600 -200 0 0 {name=p43 sig_type=std_logic lab=GN_LOW}
C {lab_pin.sym} 640 -230 0 1 {name=p44 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 640 -200 0 1 {name=p45 sig_type=std_logic lab=VDRV}
T {minimum load on the weak M7} 580 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -200 0 0 {name=M10
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -230 0 1 {name=p46 sig_type=std_logic lab=GN_HIGH}
C {lab_pin.sym} 860 -200 0 0 {name=p47 sig_type=std_logic lab=GN_LOW}
C {lab_pin.sym} 900 -170 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -200 0 1 {name=p49 sig_type=std_logic lab=VSS}
T {minimum load on the weak M7} 840 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -200 0 0 {name=M11
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -170 0 1 {name=p50 sig_type=std_logic lab=GN_OK}
C {lab_pin.sym} 1120 -200 0 0 {name=p51 sig_type=std_logic lab=GN_HIGH}
C {lab_pin.sym} 1160 -230 0 1 {name=p52 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1160 -200 0 1 {name=p53 sig_type=std_logic lab=VDRV}
T {drives one nand3 input} 1100 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -200 0 0 {name=M12
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -230 0 1 {name=p54 sig_type=std_logic lab=GN_OK}
C {lab_pin.sym} 1380 -200 0 0 {name=p55 sig_type=std_logic lab=GN_HIGH}
C {lab_pin.sym} 1420 -170 0 1 {name=p56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -200 0 1 {name=p57 sig_type=std_logic lab=VSS}
T {half of M11} 1360 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=M13
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 30 0 1 {name=p58 sig_type=std_logic lab=GP_LOW}
C {lab_pin.sym} 80 0 0 0 {name=p59 sig_type=std_logic lab=GP}
C {lab_pin.sym} 120 -30 0 1 {name=p60 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 120 0 0 1 {name=p61 sig_type=std_logic lab=VDRV}
T {strong, GP trips at VDRV - 0.67 V} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=M14
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -30 0 1 {name=p62 sig_type=std_logic lab=GP_LOW}
C {lab_pin.sym} 340 0 0 0 {name=p63 sig_type=std_logic lab=GP}
C {lab_pin.sym} 380 30 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=p65 sig_type=std_logic lab=VSS}
T {weak side of the GP sense} 320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=M15
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 30 0 1 {name=p66 sig_type=std_logic lab=GP_HIGH}
C {lab_pin.sym} 600 0 0 0 {name=p67 sig_type=std_logic lab=GP_LOW}
C {lab_pin.sym} 640 -30 0 1 {name=p68 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 640 0 0 1 {name=p69 sig_type=std_logic lab=VDRV}
T {minimum load on the weak M14} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 0 0 0 {name=M16
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -30 0 1 {name=p70 sig_type=std_logic lab=GP_HIGH}
C {lab_pin.sym} 860 0 0 0 {name=p71 sig_type=std_logic lab=GP_LOW}
C {lab_pin.sym} 900 30 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 0 0 1 {name=p73 sig_type=std_logic lab=VSS}
T {minimum load on the weak M14} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=M17
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 30 0 1 {name=p74 sig_type=std_logic lab=GP_LOW_B}
C {lab_pin.sym} 1120 0 0 0 {name=p75 sig_type=std_logic lab=GP_HIGH}
C {lab_pin.sym} 1160 -30 0 1 {name=p76 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1160 0 0 1 {name=p77 sig_type=std_logic lab=VDRV}
T {minimum, restores polarity} 1100 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M18
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=p78 sig_type=std_logic lab=GP_LOW_B}
C {lab_pin.sym} 1380 0 0 0 {name=p79 sig_type=std_logic lab=GP_HIGH}
C {lab_pin.sym} 1420 30 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=p81 sig_type=std_logic lab=VSS}
T {minimum, restores polarity} 1360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=M19
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 230 0 1 {name=p82 sig_type=std_logic lab=GP_OK}
C {lab_pin.sym} 80 200 0 0 {name=p83 sig_type=std_logic lab=GP_LOW_B}
C {lab_pin.sym} 120 170 0 1 {name=p84 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 120 200 0 1 {name=p85 sig_type=std_logic lab=VDRV}
T {drives one nand3 input} 60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 200 0 0 {name=M20
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 170 0 1 {name=p86 sig_type=std_logic lab=GP_OK}
C {lab_pin.sym} 340 200 0 0 {name=p87 sig_type=std_logic lab=GP_LOW_B}
C {lab_pin.sym} 380 230 0 1 {name=p88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 200 0 1 {name=p89 sig_type=std_logic lab=VSS}
T {half of M19} 320 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 200 0 0 {name=M21
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 230 0 1 {name=p90 sig_type=std_logic lab=ON_N}
C {lab_pin.sym} 600 200 0 0 {name=p91 sig_type=std_logic lab=REQUEST}
C {lab_pin.sym} 640 170 0 1 {name=p92 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 640 200 0 1 {name=p93 sig_type=std_logic lab=VDRV}
T {one pull-up on at a time} 580 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 200 0 0 {name=M22
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 230 0 1 {name=p94 sig_type=std_logic lab=ON_N}
C {lab_pin.sym} 860 200 0 0 {name=p95 sig_type=std_logic lab=GN_OK}
C {lab_pin.sym} 900 170 0 1 {name=p96 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 900 200 0 1 {name=p97 sig_type=std_logic lab=VDRV}
T {one pull-up on at a time} 840 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 200 0 0 {name=M23
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 230 0 1 {name=p98 sig_type=std_logic lab=ON_N}
C {lab_pin.sym} 1120 200 0 0 {name=p99 sig_type=std_logic lab=GP_OK}
C {lab_pin.sym} 1160 170 0 1 {name=p100 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1160 200 0 1 {name=p101 sig_type=std_logic lab=VDRV}
T {one pull-up on at a time} 1100 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=M24
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 1 {name=p102 sig_type=std_logic lab=ON_N}
C {lab_pin.sym} 1380 200 0 0 {name=p103 sig_type=std_logic lab=REQUEST}
C {lab_pin.sym} 1420 230 0 1 {name=p104 sig_type=std_logic lab=STACK_A}
C {lab_pin.sym} 1420 200 0 1 {name=p105 sig_type=std_logic lab=VSS}
T {stack of 3, 2x width} 1360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=M25
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 370 0 1 {name=p106 sig_type=std_logic lab=STACK_A}
C {lab_pin.sym} 80 400 0 0 {name=p107 sig_type=std_logic lab=GN_OK}
C {lab_pin.sym} 120 430 0 1 {name=p108 sig_type=std_logic lab=STACK_B}
C {lab_pin.sym} 120 400 0 1 {name=p109 sig_type=std_logic lab=VSS}
T {as M24} 60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 400 0 0 {name=M26
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 370 0 1 {name=p110 sig_type=std_logic lab=STACK_B}
C {lab_pin.sym} 340 400 0 0 {name=p111 sig_type=std_logic lab=GP_OK}
C {lab_pin.sym} 380 430 0 1 {name=p112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 400 0 1 {name=p113 sig_type=std_logic lab=VSS}
T {as M24} 320 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 400 0 0 {name=M27
l=0.4u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 430 0 1 {name=p114 sig_type=std_logic lab=ON}
C {lab_pin.sym} 600 400 0 0 {name=p115 sig_type=std_logic lab=ON_N}
C {lab_pin.sym} 640 370 0 1 {name=p116 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 640 400 0 1 {name=p117 sig_type=std_logic lab=VDRV}
T {taper x5 toward FDRVB} 580 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 400 0 0 {name=M28
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 370 0 1 {name=p118 sig_type=std_logic lab=ON}
C {lab_pin.sym} 860 400 0 0 {name=p119 sig_type=std_logic lab=ON_N}
C {lab_pin.sym} 900 430 0 1 {name=p120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 400 0 1 {name=p121 sig_type=std_logic lab=VSS}
T {taper x5 from the nand3} 840 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 400 0 0 {name=M29
l=0.4u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 430 0 1 {name=p122 sig_type=std_logic lab=FDRVB}
C {lab_pin.sym} 1120 400 0 0 {name=p123 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1160 370 0 1 {name=p124 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 1160 400 0 1 {name=p125 sig_type=std_logic lab=VDRV}
T {about 4 pF of S0X inverter gate} 1100 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=M30
l=0.45u
w=40u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 370 0 1 {name=p126 sig_type=std_logic lab=FDRVB}
C {lab_pin.sym} 1380 400 0 0 {name=p127 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1420 430 0 1 {name=p128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=p129 sig_type=std_logic lab=VSS}
T {FW to GF 1.7 ns with 40 pF} 1360 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 600 0 0 {name=M31
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 630 0 1 {name=p130 sig_type=std_logic lab=GF_LOW}
C {lab_pin.sym} 80 600 0 0 {name=p131 sig_type=std_logic lab=GF}
C {lab_pin.sym} 120 570 0 1 {name=p132 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 120 600 0 1 {name=p133 sig_type=std_logic lab=VDRV}
T {weak, GF trips at 0.65 V} 60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 600 0 0 {name=M32
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 570 0 1 {name=p134 sig_type=std_logic lab=GF_LOW}
C {lab_pin.sym} 340 600 0 0 {name=p135 sig_type=std_logic lab=GF}
C {lab_pin.sym} 380 630 0 1 {name=p136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 600 0 1 {name=p137 sig_type=std_logic lab=VSS}
T {strong side of the GF sense} 320 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 600 0 0 {name=M33
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 630 0 1 {name=p138 sig_type=std_logic lab=FON}
C {lab_pin.sym} 600 600 0 0 {name=p139 sig_type=std_logic lab=GF_LOW}
C {lab_pin.sym} 640 570 0 1 {name=p140 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 640 600 0 1 {name=p141 sig_type=std_logic lab=VDRV}
T {FON drives ad_n and ad_p} 580 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 600 0 0 {name=M34
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 570 0 1 {name=p142 sig_type=std_logic lab=FON}
C {lab_pin.sym} 860 600 0 0 {name=p143 sig_type=std_logic lab=GF_LOW}
C {lab_pin.sym} 900 630 0 1 {name=p144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 600 0 1 {name=p145 sig_type=std_logic lab=VSS}
T {half of M33} 840 645 0 0 0.2 0.2 {}
T {guard branch: request also while armed and AC is past a rail} 600 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -480 0 0 {name=M41
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -450 0 1 {name=p93 sig_type=std_logic lab=REQUEST_N}
C {lab_pin.sym} 580 -480 0 0 {name=p94 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 620 -510 0 1 {name=p95 sig_type=std_logic lab=REQUEST_MID2}
C {lab_pin.sym} 620 -480 0 1 {name=p96 sig_type=std_logic lab=VDRV}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -480 0 0 {name=M42
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -450 0 1 {name=p97 sig_type=std_logic lab=REQUEST_MID3}
C {lab_pin.sym} 780 -480 0 0 {name=p98 sig_type=std_logic lab=TRN}
C {lab_pin.sym} 820 -510 0 1 {name=p99 sig_type=std_logic lab=REQUEST_MID2}
C {lab_pin.sym} 820 -480 0 1 {name=p100 sig_type=std_logic lab=VDRV}
T {stacked pair, twice the width} 760 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -480 0 0 {name=M43
l=0.4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -450 0 1 {name=p101 sig_type=std_logic lab=REQUEST_N}
C {lab_pin.sym} 980 -480 0 0 {name=p102 sig_type=std_logic lab=TRP}
C {lab_pin.sym} 1020 -510 0 1 {name=p103 sig_type=std_logic lab=REQUEST_MID3}
C {lab_pin.sym} 1020 -480 0 1 {name=p104 sig_type=std_logic lab=VDRV}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -640 0 0 {name=M44
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -670 0 1 {name=p105 sig_type=std_logic lab=REQUEST_N}
C {lab_pin.sym} 580 -640 0 0 {name=p106 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 620 -610 0 1 {name=p107 sig_type=std_logic lab=GUARD_MID}
C {lab_pin.sym} 620 -640 0 1 {name=p108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -640 0 0 {name=M45
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -670 0 1 {name=p109 sig_type=std_logic lab=GUARD_MID}
C {lab_pin.sym} 780 -640 0 0 {name=p110 sig_type=std_logic lab=TRN}
C {lab_pin.sym} 820 -610 0 1 {name=p111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -640 0 1 {name=p112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -640 0 0 {name=M46
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -670 0 1 {name=p113 sig_type=std_logic lab=GUARD_MID}
C {lab_pin.sym} 980 -640 0 0 {name=p114 sig_type=std_logic lab=TRP}
C {lab_pin.sym} 1020 -610 0 1 {name=p115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -640 0 1 {name=p116 sig_type=std_logic lab=VSS}
T {an over-voltage request waits for scm to be sensed off. After release OVP is low and this branch is idle} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 800 0 0 {name=MS1
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 830 0 1 {name=p201 sig_type=std_logic lab=SCM_LOW}
C {lab_pin.sym} 80 800 0 0 {name=p202 sig_type=std_logic lab=GSCM}
C {lab_pin.sym} 120 770 0 1 {name=p203 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 120 800 0 1 {name=p204 sig_type=std_logic lab=VDRV}
T {weak, GSCM trips at 0.65 V} 60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 800 0 0 {name=MS2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 770 0 1 {name=p205 sig_type=std_logic lab=SCM_LOW}
C {lab_pin.sym} 340 800 0 0 {name=p206 sig_type=std_logic lab=GSCM}
C {lab_pin.sym} 380 830 0 1 {name=p207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 800 0 1 {name=p208 sig_type=std_logic lab=VSS}
T {strong side of the GSCM sense} 320 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 800 0 0 {name=MS3
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 830 0 1 {name=p209 sig_type=std_logic lab=OVP_HOLD}
C {lab_pin.sym} 600 800 0 0 {name=p210 sig_type=std_logic lab=OVP}
C {lab_pin.sym} 640 770 0 1 {name=p211 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 640 800 0 1 {name=p212 sig_type=std_logic lab=VDRV}
T {nand2, minimum} 580 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 800 0 0 {name=MS4
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 830 0 1 {name=p213 sig_type=std_logic lab=OVP_HOLD}
C {lab_pin.sym} 860 800 0 0 {name=p214 sig_type=std_logic lab=SCM_LOW}
C {lab_pin.sym} 900 770 0 1 {name=p215 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 900 800 0 1 {name=p216 sig_type=std_logic lab=VDRV}
T {nand2, minimum} 840 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 800 0 0 {name=MS5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 770 0 1 {name=p217 sig_type=std_logic lab=OVP_HOLD}
C {lab_pin.sym} 1120 800 0 0 {name=p218 sig_type=std_logic lab=OVP}
C {lab_pin.sym} 1160 830 0 1 {name=p219 sig_type=std_logic lab=OVP_MID}
C {lab_pin.sym} 1160 800 0 1 {name=p220 sig_type=std_logic lab=VSS}
T {nand2, minimum} 1100 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=MS6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 770 0 1 {name=p221 sig_type=std_logic lab=OVP_MID}
C {lab_pin.sym} 1380 800 0 0 {name=p222 sig_type=std_logic lab=SCM_LOW}
C {lab_pin.sym} 1420 830 0 1 {name=p223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 800 0 1 {name=p224 sig_type=std_logic lab=VSS}
T {nand2, minimum} 1360 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1000 0 0 {name=MS7
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1030 0 1 {name=p225 sig_type=std_logic lab=OVP_GO}
C {lab_pin.sym} 80 1000 0 0 {name=p226 sig_type=std_logic lab=OVP_HOLD}
C {lab_pin.sym} 120 970 0 1 {name=p227 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 120 1000 0 1 {name=p228 sig_type=std_logic lab=VDRV}
T {drives M2 and M4} 60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1000 0 0 {name=MS8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 970 0 1 {name=p229 sig_type=std_logic lab=OVP_GO}
C {lab_pin.sym} 340 1000 0 0 {name=p230 sig_type=std_logic lab=OVP_HOLD}
C {lab_pin.sym} 380 1030 0 1 {name=p231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1000 0 1 {name=p232 sig_type=std_logic lab=VSS}
T {half of MS7} 320 1045 0 0 0.2 0.2 {}
