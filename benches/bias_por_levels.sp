bias_por reset and over-voltage levels on slow ramps of VO2 and VO1

* VO2 up through the over-voltage level with VO1 empty, VO1 up through its release level,
* VO2 down through the reset level and up through its release level, then VO1 down
vo2_source vo2_s 0 pwl(0 0 20u 2.3 100u 2.9 110u 2.4 180u 2.4 260u 1.6 350u 2.5 440u 2.5)
rvo2 vo2_s vo2 10
co2 vo2 0 10n
vo1_source vo1_s 0 pwl(0 0 110u 0 120u 0.9 160u 1.2 380u 1.2 440u 0.6)
rvo1 vo1_s vo1 10
co1 vo1 0 10n
vref_source vref_s 0 1.2
rref vref_s vref 1k

xdut vo2 0 vo1 vbn vbp rstn ovp vref bias_por

* bias fan-out and reset loads as in the macro
xn1 0 vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=6
xp1 0 vbp vo2 vo2 sg13_hv_pmos w=2u l=2u ng=1 m=6
cvbn vbn 0 50f
cvbp vbp 0 50f
crstn rstn 0 30f
covp ovp 0 20f

.control
set num_threads=1
save v(vo2) v(vo1) v(rstn) v(ovp)
tran 20n 440u
let half = v(vo2) / 2
meas tran t_ovp when v(ovp)=half rise=1
meas tran t_ovp_off when v(ovp)=half fall=1 td=1u
meas tran t_release1 when v(rstn)=half rise=1
meas tran t_reset2 when v(rstn)=half fall=1 td=1u
meas tran t_release2 when v(rstn)=half rise=2
meas tran t_reset1 when v(rstn)=half fall=2 td=1u
meas tran ovp_vo2_v find v(vo2) at=$&t_ovp
meas tran ovp_off_vo2_v find v(vo2) at=$&t_ovp_off
meas tran release_vo1_v find v(vo1) at=$&t_release1
meas tran reset_vo2_v find v(vo2) at=$&t_reset2
meas tran release_vo2_v find v(vo2) at=$&t_release2
meas tran reset_vo1_v find v(vo1) at=$&t_reset1
meas tran ovp_after_release max v(ovp) from=160u to=440u
let ovp_late = ovp_after_release
echo "ovp_vo2_v = $&ovp_vo2_v"
echo "ovp_off_vo2_v = $&ovp_off_vo2_v"
echo "release_vo1_v = $&release_vo1_v"
echo "release_vo2_v = $&release_vo2_v"
echo "reset_vo2_v = $&reset_vo2_v"
echo "reset_vo1_v = $&reset_vo1_v"
echo "ovp_after_release_v = $&ovp_late"
.endc

.end
