ovp_interlock: over-voltage freewheel before reset release on the supply ramp of the k = 0.08 cold start

.param release=0

* VO2 as in the k = 0.08 cold start up to 1.8 us, then on through the level, held and let down again
vo2_source vo2_s 0 pwl(0 0 0.2u 0.007 0.4u 0.13 0.6u 0.332 0.8u 0.585 1.0u 0.938 1.1u 1.072 1.15u 1.363 1.3u 1.604
+ 1.4u 1.812 1.5u 1.993 1.6u 2.304 1.7u 2.524 1.8u 2.745 1.9u 2.9 3u 2.9 4u 2.4 5u 2.4)
rvo2 vo2_s vo2 0.01
* VO1 held below its release level, or rising through it as in the cold start
vo1_held vo1_h 0 pwl(0 0 0.4u 0.064 0.7u 0.219 1.0u 0.432 1.15u 0.726 1.3u 0.823 1.45u 0.9 5u 0.9)
vo1_rise vo1_r 0 pwl(0 0 0.4u 0.064 0.7u 0.219 1.0u 0.432 1.15u 0.726 1.3u 0.823 1.45u 0.95 1.6u 1.092 1.75u 1.239
+ 5u 1.22)
bvo1 vo1_s 0 v = {release} > 0.5 ? v(vo1_r) : v(vo1_h)
rvo1 vo1_s vo1 0.01
vref_source vref_s 0 1.2
rref vref_s vref 1k

* coil current into AC; C2 from AC to CT as in the link
icoil vo1 ac sin(0 0.2 6.78meg)
c2 ac ct 1.8198n

xbias vo2 0 vo1 vbn vbp rstn ovp vref bias_por
xpump ac rstn vo2 0 gscm ovp scm_pump
xfw 0 ovp 0 0 rstn gn gp gf vo2 0 fdrvb fon gscm fw_driver
xpower ac ct vo1 vo2 0 vo2 vo2 0 fdrvb gn gp gf gscm rstn power_stage

* bias fan-out and gate straps as in the macro
xn1 0 vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=6
xp1 0 vbp vo2 vo2 sg13_hv_pmos w=2u l=2u ng=1 m=6
cvbn vbn 0 50f
cvbp vbp 0 50f
cgscm gscm 0 0.5p
cgf gf 0 0.5p
covp ovp 0 20f
.nodeset v(xpower.bf)=0 v(xpower.bs)=0

.control
set num_threads=1
set filetype=binary
* every node, for the stress figure of tools/stress.py
save all

* reset held: the request must stop the pump, open SCM and only then close S0X
tran 0.5n 5u
meas tran t_ovp when v(ovp)=1.2 rise=1
meas tran ovp_vo2_v find v(vo2) at=$&t_ovp
meas tran t_scm_off when v(gscm)=0.65 fall=1 td=$&t_ovp
meas tran t_s0x_on when v(gf)=1.2 rise=1 td=$&t_ovp
let scm_off_ns = (t_scm_off - t_ovp) * 1e9
let s0x_on_ns = (t_s0x_on - t_ovp) * 1e9
* both gates above VO1 at once would mean S0X and SCM on together
let lower = (v(gf) + v(gscm) - abs(v(gf) - v(gscm))) / 2 - v(vo1)
let t_end_entry = t_s0x_on + 20n
meas tran overlap_v max lower from=$&t_ovp to=$&t_end_entry
meas tran ac_peak_v max v(ac) from=0 to=$&t_s0x_on
* CT follows AC while SCM is open and S0X not yet closed; the start devices hold it
let scm_span = v(ct) - v(gscm)
meas tran ct_peak_v max v(ct) from=$&t_ovp to=$&t_end_entry
meas tran scm_gate_drain_v max scm_span from=$&t_ovp to=$&t_end_entry
meas tran ac_held_v max v(ac) from=$&t_end_entry to=2.9u
meas tran t_ovp_off when v(ovp)=1.2 fall=1
meas tran ovp_off_vo2_v find v(vo2) at=$&t_ovp_off
meas tran t_s0x_off when v(gf)=0.65 fall=1 td=$&t_ovp_off
meas tran t_scm_on when v(gscm)=1.8 rise=1 td=$&t_ovp_off
let s0x_off_ns = (t_s0x_off - t_ovp_off) * 1e9
let scm_on_ns = (t_scm_on - t_ovp_off) * 1e9
echo "ovp_vo2_v = $&ovp_vo2_v"
echo "scm_off_ns = $&scm_off_ns"
echo "s0x_on_ns = $&s0x_on_ns"
echo "overlap_v = $&overlap_v"
echo "ac_peak_v = $&ac_peak_v"
echo "ct_peak_v = $&ct_peak_v"
echo "scm_gate_drain_v = $&scm_gate_drain_v"
echo "ac_held_v = $&ac_held_v"
echo "ovp_off_vo2_v = $&ovp_off_vo2_v"
echo "s0x_off_ns = $&s0x_off_ns"
echo "scm_on_ns = $&scm_on_ns"
write run.raw

* VO1 through its release level: reset is let go first and the request stays low
alterparam release=1
reset
tran 0.5n 3u
meas tran t_release when v(rstn)=1.2 rise=1
meas tran release_vo2_v find v(vo2) at=$&t_release
meas tran ovp_released_v max v(ovp) from=0 to=3u
echo "release_vo2_v = $&release_vo2_v"
echo "ovp_released_v = $&ovp_released_v"
.endc

.end
