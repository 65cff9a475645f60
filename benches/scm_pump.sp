scm_pump: SCM gate against tank swing amplitude during reset, and the pump after release

.param amp=1 vo1=0 vdrv=0 rstn=0 ovp_on=0 released=0 supply={vdd}

vo1 vo1 0 {vo1}
vdrv vdrv 0 {released > 0.5 ? supply : vdrv}
vrstn rstn 0 {released > 0.5 ? supply : rstn}
vovp ovp 0 pwl(0 0 5u 0 5.001u {2.6 * ovp_on} 7u {2.6 * ovp_on} 7.001u 0)
vtank tank vo1 sin(0 {amp} 6.78meg)
vmeter tank ac 0
xdut ac rstn vdrv 0 gate ovp scm_pump

* scm as the load: 20000 um, source and body on vo1
xscm vo1 gate vo1 vo1 sg13_hv_nmos w=20000u l=0.45u ng=1000 m=1
cstrap gate 0 0.5p

.control
set num_threads=1
set filetype=binary
save v(ac) v(vo1) v(gate) v(vdrv) v(rstn) v(ovp) v(xdut.fly1) v(xdut.hold1) v(xdut.fly2) v(xdut.clamp) v(xdut.rstg)
save v(xdut.join)
save i(vmeter) i(vdrv)

* empty outputs: gate above vo1 after 2 and 5 us against the tank amplitude
echo "amplitude_v gate_2us_v gate_5us_v"
foreach a 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.5 2.0
  alterparam amp=$a
  reset
  tran 1n 5u
  meas tran g2 find v(gate) at=2u
  meas tran g5 find v(gate) at=5u
  echo "$a $&g2 $&g5"
end

* largest swing before release, vo2 at the over-voltage level; stress.raw is for tools/stress.py
alterparam amp=1.95
alterparam vo1=1.2
alterparam vdrv=2.6
reset
tran 1n 10u
meas tran gate_max_v max v(gate) from=0 to=10u
write stress.raw

* over-voltage request from 5 to 7 us at the same swing: the gate must fall below the 0.65 V sense level
* of fw_driver and stay there, and come back above VO1 + 0.6 V once the request ends
alterparam ovp_on=1
reset
tran 1n 9u
meas tran t_gate_off when v(gate)=0.65 fall=1 td=5u
meas tran ovp_gate_max_v max v(gate) from=5.2u to=7u
meas tran t_gate_back when v(gate)=1.8 rise=1 td=7u
meas tran ovp_drive avg i(vdrv) from=5.5u to=7u
let gate_off_ns = (t_gate_off - 5u) * 1e9
let gate_back_ns = (t_gate_back - 7u) * 1e9
let ovp_vdrv_ua = -ovp_drive * 1e6
echo "ovp_gate_off_ns = $&gate_off_ns"
echo "ovp_gate_max_v = $&ovp_gate_max_v"
echo "ovp_gate_back_ns = $&gate_back_ns"
echo "ovp_vdrv_ua = $&ovp_vdrv_ua"
alterparam ovp_on=0

* released: gate on vdrv, pump stopped; loss over ten cycles
alterparam released=1
reset
tran 1n 3u
let window = 10 / 6.78e6
let t1 = 3e-6 - window
meas tran gate_low_v min v(gate) from=$&t1 to=3u
meas tran gate_high_v max v(gate) from=$&t1 to=3u
let pin = (v(ac) - v(vo1)) * i(vmeter)
meas tran tank_loss avg pin from=$&t1 to=3u
meas tran vdrv_current avg i(vdrv) from=$&t1 to=3u
let loss_uw = tank_loss * 1e6
let drv_ua = -vdrv_current * 1e6
echo "released_loss_uw = $&loss_uw"
echo "released_vdrv_ua = $&drv_ua"
echo "scm_pump_ua = $&drv_ua"
.endc

.end
