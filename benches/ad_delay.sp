ad_delay: active-diode decision and driver delay into the power-switch gates

* supplies
vdda vdda 0 {vdd}
vddan vddan 0 {vdd}
vddap vddap 0 {vdd}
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

* controls: EN high, BLK low; FULL and FAST rise late for the fast stop
ven ens 0 {vdd}
ren ens en 1k
vblk blks 0 0
rblk blks blk 1k
vfull fulls 0 pwl(0 0 650n 0 651n {vdd})
rfull fulls full 1k
vfast fasts 0 pwl(0 0 700n 0 701n {vdd})
rfast fasts fast 1k

* sense inputs through 10 ohm; ad_p sees the mirror of ad_n's input about VO2
* 10 mV/ns through both thresholds after the taps have settled from the arming step,
* then armed again, switched on and stopped by FULL and FAST
vin acns 0 dc 0 pwl(0 1.0 20n 1.0 40n 0.06 300n 0.06 318n -0.12 420n -0.12 438n 0.06 500n 0.06
+ 520n 1.0 560n 1.0 580n -0.12 760n -0.12)
racn acns acn 10
eacp acps vo2 acns 0 -1
racp acps acp 10

* chains, codes at 7
xn acn 0 vddan vdrv vlp vln vbn vbp en blk full fast 0 vdda vdda vdda 0 vdda vdda vdda drvb onn ad_n
xp acp vo2 0 vddap vdrv vlp vln vbn vbp en blk full fast 0 vdda vdda vdda 0 vdda vdda vdda drv onp ad_p

* loads: each chain drives its own power stage, the other switches held off
xsn 0 vo1 vo1 vo2 0 vdrv drvb 0 vdrv gn gpx gfx vdrv vdrv power_stage
xsp vo2 vo1 vo1 vo2 0 vdrv vdrv drv vdrv gnx gp gfy vdrv vdrv power_stage

.option method=gear reltol=1e-4
* tolerances of the whole-circuit decks, without which the transient stopped on vlp at fast_cold_high
.option abstol=1e-10 vntol=1e-5 chgtol=1e-15
.save v(acn) v(acp) v(vo2) v(gn) v(gp) v(mid) v(onn) v(onp) v(fast) v(xn.cmp) v(xp.cmp) v(xn.x) v(xp.x)
.save i(vddan) i(vddap)

.control
set num_threads=1
* a 1 Tohm shunt on every node, so the cold corner's operating points converge
option rshunt=1e12

* on thresholds at dc, chains disabled so the on taps are selected
alter ven dc=0
dc vin 0.0 -0.1 -0.001
meas dc n_on_c when v(xn.cmp)=v(mid) cross=1
meas dc p_on_c when v(xp.cmp)=v(mid) cross=1
set p_coarse = "$&p_on_c"
let start = n_on_c + 0.002
let stop = n_on_c - 0.002
dc vin $&start $&stop -0.0001
meas dc n_on_v when v(xn.cmp)=v(mid) cross=1
meas dc n_trip find v(xn.x) when v(xn.cmp)=v(mid) cross=1
set n_on = "$&n_on_v"
set n_trip = "$&n_trip"
let start = $p_coarse - 0.002
let stop = $p_coarse + 0.002
dc vin $&start $&stop 0.0001
meas dc p_on_v when v(xp.cmp)=v(mid) cross=1
meas dc p_trip find v(xp.x) when v(xp.cmp)=v(mid) cross=1
let p_on_v = -p_on_v
set p_on = "$&p_on_v"
set p_trip = "$&p_trip"
let supply = 2 * v(mid)[0]
set supply = "$&supply"
alter ven dc=$supply

* off thresholds: switched on, then 0.2 mV/ns back; each comparator trips where its
* diode node passes the level it had at the dc trip
alter @vin[pwl] = [ 0 1.0 20n 1.0 40n -0.12 300n -0.12 330n -0.06 930n 0.06 ]
option reltol=1e-4
tran 2n 930n 0 4n
let p_in = v(acp) - v(vo2)
meas tran n_off_t when v(xn.x)=$n_trip rise=1 td=330n
meas tran p_off_t when v(xp.x)=$p_trip fall=1 td=330n
meas tran n_off_v find v(acn) at=n_off_t
meas tran p_off_v find p_in at=p_off_t
set n_off = "$&n_off_v"
set p_off = "$&p_off_v"
echo "n_on_mv = $n_on"
echo "n_off_mv = $n_off"
echo "p_on_mv = $p_on"
echo "p_off_mv = $p_off"

* delays at 10 mV/ns, gates at half swing
alter @vin[pwl] = [ 0 1.0 20n 1.0 40n 0.06 300n 0.06 318n -0.12 420n -0.12 438n 0.06 500n 0.06 520n 1.0 560n 1.0 580n -0.12 760n -0.12 ]
option reltol=1e-4
tran 0.05n 760n 0 1n
let p_in = v(acp) - v(vo2)
meas tran n_c1 when v(acn)=$n_on fall=1 td=250n
meas tran n_g1 when v(gn)=v(mid) rise=1 td=250n
meas tran n_c2 when v(acn)=$n_off rise=1 td=400n
meas tran n_g2 when v(gn)=v(mid) fall=1 td=400n
meas tran p_c1 when p_in=$p_on rise=1 td=250n
meas tran p_g1 when v(gp)=v(mid) fall=1 td=250n
meas tran p_c2 when p_in=$p_off fall=1 td=400n
meas tran p_g2 when v(gp)=v(mid) rise=1 td=400n
meas tran f_t when v(fast)=v(mid) rise=1
meas tran n_g3 when v(gn)=v(mid) fall=1 td=700n
meas tran p_g3 when v(gp)=v(mid) rise=1 td=700n
let n_on_ns = (n_g1 - n_c1) * 1e9
let n_off_ns = (n_g2 - n_c2) * 1e9
let p_on_ns = (p_g1 - p_c1) * 1e9
let p_off_ns = (p_g2 - p_c2) * 1e9
let n_fast_ns = (n_g3 - f_t) * 1e9
let p_fast_ns = (p_g3 - f_t) * 1e9
echo "n_on_ns = $&n_on_ns"
echo "n_off_ns = $&n_off_ns"
echo "p_on_ns = $&p_on_ns"
echo "p_off_ns = $&p_off_ns"
echo "n_fast_stop_ns = $&n_fast_ns"
echo "p_fast_stop_ns = $&p_fast_ns"
let n_delay = n_on_ns
if n_off_ns > n_on_ns
  let n_delay = n_off_ns
end
let p_delay = p_on_ns
if p_off_ns > p_on_ns
  let p_delay = p_off_ns
end
echo "n_delay_ns = $&n_delay"
echo "p_delay_ns = $&p_delay"

* idle supply of each chain, armed, input steady 60 mV past its rail
meas tran n_idle avg i(vddan) from=200n to=300n
meas tran p_idle avg i(vddap) from=200n to=300n
let n_ua = -n_idle * 1e6
let p_ua = -p_idle * 1e6
echo "ad_n_ua = $&n_ua"
echo "ad_p_ua = $&p_ua"
.endc

.end
