ad_p_delay: MP active-diode decision and driver delay into the MP gate

* supplies
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vo2 vo2 0 {vdd}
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

* controls: EN high, BLK low, FULL and FAST low
ven ens 0 {vdd}
ren ens en 1k
vblk blks 0 0
rblk blks blk 1k
vfull fulls 0 0
rfull fulls full 1k
vfast fasts 0 0
rfast fasts fast 1k

* sense input through 10 ohm, given as AC above VO2
* 10 mV/ns through both thresholds after the taps have settled from the arming step
vin ins 0 dc 0 pwl(0 -1.0 20n -1.0 40n -0.06 300n -0.06 318n 0.12 420n 0.12 438n -0.06 500n -0.06)
eac acs vo2 ins 0 1
rac acs ac 10

* chain at code 7
xp ac vo2 0 vdda vdrv vlp vln vbn vbp en blk full fast 0 vdda vdda vdda 0 vdda vdda vdda drv on ad_p

* load: the final MP driver stage and MP of power_stage, copied here because power_stage is not drawn;
* MP's drain sits on VO2 as in ad_delay
xmpp gp drv vdrv vdrv sg13_hv_pmos w=600u l=0.45u ng=60 m=1
xmpn gp drv 0 0 sg13_hv_nmos w=300u l=0.45u ng=30 m=1
xmp vo2 gp vo2 vo2 sg13_hv_pmos w=5000u l=0.45u ng=500 m=1

.option method=gear reltol=1e-4
.save v(ac) v(vo2) v(gp) v(mid) v(xp.cmp) v(xp.x) v(ins)

.control
set num_threads=1
* a 1 Tohm shunt on every node, so the cold corner's operating points converge
option rshunt=1e12

* on threshold at dc with the chain disabled, so the on tap is selected
alter ven dc=0
dc vin 0.0 0.1 0.001
meas dc coarse when v(xp.cmp)=v(mid) cross=1
let start = coarse - 0.002
let stop = coarse + 0.002
dc vin $&start $&stop 0.0001
meas dc on_v when v(xp.cmp)=v(mid) cross=1
meas dc trip find v(xp.x) when v(xp.cmp)=v(mid) cross=1
set on = "$&on_v"
set trip = "$&trip"
let supply = 2 * v(mid)[0]
set supply = "$&supply"
alter ven dc=$supply

* off threshold: switched on, then 0.2 mV/ns back; the comparator trips where its
* diode node passes the level it had at the dc trip
alter @vin[pwl] = [ 0 -1.0 20n -1.0 40n 0.12 300n 0.12 330n 0.06 930n -0.06 ]
tran 2n 930n 0 4n
meas tran off_t when v(xp.x)=$trip fall=1 td=330n
meas tran off_v find v(ins) at=off_t
set off = "$&off_v"
echo "p_on_mv = $on"
echo "p_off_mv = $off"

* delays at 10 mV/ns, MP gate at half swing
alter @vin[pwl] = [ 0 -1.0 20n -1.0 40n -0.06 300n -0.06 318n 0.12 420n 0.12 438n -0.06 500n -0.06 ]
tran 0.05n 500n 0 1n
meas tran c1 when v(ins)=$on rise=1 td=250n
meas tran g1 when v(gp)=v(mid) fall=1 td=250n
meas tran c2 when v(ins)=$off fall=1 td=400n
meas tran g2 when v(gp)=v(mid) rise=1 td=400n
let on_ns = (g1 - c1) * 1e9
let off_ns = (g2 - c2) * 1e9
echo "p_on_ns = $&on_ns"
echo "p_off_ns = $&off_ns"
let worse = on_ns
if off_ns > on_ns
  let worse = off_ns
end
echo "p_delay_ns = $&worse"
.endc

.end
