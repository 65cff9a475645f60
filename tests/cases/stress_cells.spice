.subckt inv a y vdd
xm1 y a 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
.ends inv
.subckt pinv a y vdd
xm1 vdd a y y sg13_hv_pmos w=2u
+ l=0.45u ng=1
.ends pinv
.subckt top out vdd in
xa mid out vdd inv
xb mid out vdd pinv
xc g out vdd other
.ends top
.subckt other g y vdd
xm1 y g 0 0 sg13_lv_nmos w=1u l=0.13u
xm2 y g vdd vdd sg13_hv_pmos w=1u l=0.45u
.ends other
