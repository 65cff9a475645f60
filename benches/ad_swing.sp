ad_swing: active-diode thresholds while AC swings like the tank

* supplies
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vo2 vo2 0 {vdd}
vo1 vo1 0 {vdd_logic}
rmid1 vdda mid 100k
rmid2 mid 0 100k

* ladder current stand-in: VREF across an rhigh reference, copied into the unit gates
vref vrefs 0 1.2
rref vrefs vref 1k
xrref vref iref 0 rhigh w=1e-6 l=405.77e-6 m=1 b=0
viref iref 0 0
flp vlp 0 viref 1
xlp vlp vlp vdda vdda sg13_hv_pmos w=4u l=4u ng=1 m=1
fln vdda vln viref 1
xln vln vln 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* comparator bias stand-ins
ibp vbp 0 1u
xbp vbp vbp vdda vdda sg13_hv_pmos w=2u l=2u ng=1 m=1
ibn vdda vbn 1u
xbn vbn vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=1

* controls: enabled, free to turn on, no stop
ven ens 0 {vdd}
ren ens en 1k
vblk blks 0 0
rblk blks blk 1k
vfull fulls 0 0
rfull fulls full 1k
vfast fasts 0 0
rfast fasts fast 1k

* the tank: a 6.78 MHz sine about VO1 behind 10 ohm, clamped by MN and MP, so AC
* swings about 1.3 V each way; the positive half comes first, and the gate drops
* whole halves (it switches at zero crossings of the sine)
vgate gate 0 pwl(0 1 1 1)
bin acs 0 v = v(vo1) + 1.4 * sin(2 * 3.14159265 * 6.78e6 * time) * v(gate)
rac acs ac 10

* both chains on the one AC node, codes at 7
xn ac 0 vdda vdrv vlp vln vbn vbp en blk full fast 0 vdda vdda vdda 0 vdda vdda vdda drvb onn ad_n
xp ac vo2 0 vdda vdrv vlp vln vbn vbp en blk full fast 0 vdda vdda vdda 0 vdda vdda vdda drv onp ad_p

* one power stage clamps AC, S0X held off
xs ac vo1 vo1 vo2 0 vdrv drvb drv vdrv gn gp gf vdrv vdrv power_stage

.option method=gear reltol=1e-4
.save v(ac) v(vo1) v(vo2) v(mid) v(xn.cmp) v(xp.cmp)

.control
set num_threads=1
* a 1 Tohm shunt on every node, so the cold corner's operating points converge
option rshunt=1e12

* swinging: p conducts in the first half, n in the second, p again in the third;
* the n event follows a full positive swing and the second p event a full negative one
tran 0.05n 230n 0 1n
let p_ac = v(ac) - v(vo2)
meas tran sn_on_t when v(xn.cmp)=v(mid) rise=1
meas tran sn_off_t when v(xn.cmp)=v(mid) fall=1
meas tran sp_on_t when v(xp.cmp)=v(mid) rise=2
meas tran sp_off_t when v(xp.cmp)=v(mid) fall=2
meas tran sn_on_v find v(ac) at=sn_on_t
meas tran sn_off_v find v(ac) at=sn_off_t
meas tran sp_on_v find p_ac at=sp_on_t
meas tran sp_off_v find p_ac at=sp_off_t
set sn_on = "$&sn_on_v"
set sn_off = "$&sn_off_v"
set sp_on = "$&sp_on_v"
set sp_off = "$&sp_off_v"

* quiet for n: the positive half left out, so n sees the same negative half after AC
* has rested at VO1
* half a period is 73.75 ns
alter @vgate[pwl] = [ 0 0 73.25n 0 74.25n 1 ]
tran 0.05n 150n 0 1n
meas tran qn_on_t when v(xn.cmp)=v(mid) rise=1
meas tran qn_off_t when v(xn.cmp)=v(mid) fall=1
meas tran qn_on_v find v(ac) at=qn_on_t
meas tran qn_off_v find v(ac) at=qn_off_t
set qn_on = "$&qn_on_v"
set qn_off = "$&qn_off_v"

* quiet for p: the negative half left out, so p conducts in the first half as before
* and sees the same second positive half after AC has rested at VO1
alter @vgate[pwl] = [ 0 1 73.25n 1 74.25n 0 147n 0 148n 1 ]
tran 0.05n 230n 0 1n
let p_ac = v(ac) - v(vo2)
meas tran qp_on_t when v(xp.cmp)=v(mid) rise=2
meas tran qp_off_t when v(xp.cmp)=v(mid) fall=2
meas tran qp_on_v find p_ac at=qp_on_t
meas tran qp_off_v find p_ac at=qp_off_t
set qp_on = "$&qp_on_v"
set qp_off = "$&qp_off_v"

* decision levels with the swing less those without it, in mV at the input
let n_on_err = ($sn_on - $qn_on) * 1000
let n_off_err = ($sn_off - $qn_off) * 1000
let p_on_err = ($sp_on - $qp_on) * 1000
let p_off_err = ($sp_off - $qp_off) * 1000
echo "n_swing_on_mv = $&n_on_err"
echo "n_swing_off_mv = $&n_off_err"
echo "p_swing_on_mv = $&p_on_err"
echo "p_swing_off_mv = $&p_off_err"
.endc

.end
