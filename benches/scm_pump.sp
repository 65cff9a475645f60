scm_pump: SCM gate against tank swing amplitude during reset, and the pump after release

.param amp=1 vo1=0 vdrv=0 rstn=0

vo1 vo1 0 {vo1}
vdrv vdrv 0 {vdrv}
vrstn rstn 0 {rstn}
vtank tank vo1 sin(0 {amp} 6.78meg)
vmeter tank ac 0
xdut ac rstn vdrv 0 gate scm_pump

* scm as the load: 20000 um, source and body on vo1
xscm vo1 gate vo1 vo1 sg13_hv_nmos w=20000u l=0.45u ng=1000 m=1
cstrap gate 0 0.5p

.control
set num_threads=1
set filetype=binary
save v(ac) v(vo1) v(gate) v(vdrv) v(rstn) v(xdut.fly1) v(xdut.hold1) v(xdut.fly2) v(xdut.clamp) v(xdut.rstg)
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

* released: gate on vdrv, pump stopped; loss over ten cycles
alterparam rstn=2.5
alterparam vdrv=2.5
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
