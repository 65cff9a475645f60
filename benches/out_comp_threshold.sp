out_comp thresholds and stop-path delay, VO1 direct and VO2 through vo2_divider

vdda vdda 0 {vdd}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 1k
cref vref 0 1p

* bias stand-ins, on their own supply so that i(vdda) is the cell alone
vbias vbias 0 {vdd}
ibn vbias vbn 1u
xbn vbn vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1
ibp vbp 0 1u
xbp vbp vbp vbias vbias sg13_hv_pmos w=2u l=2u ng=1

* slow ramps through both levels, wide enough for untrimmed samples, back down, then 10 mV/ns at the
* comparator inputs
vo1src vo1src 0 pwl(0 1.185 0.2u 1.185 1.2u 1.240 2.2u 1.185 2.3u 1.195 2.4u 1.195 2.408u 1.275 2.5u 1.275)
ro1 vo1src vo1 1
vo2src vo2src 0 pwl(0 2.470 0.2u 2.470 1.2u 2.585 2.2u 2.470 2.3u 2.490 2.4u 2.490 {2.4u+8n/0.48} {2.490+0.08/0.48} 2.5u {2.490+0.08/0.48})
ro2 vo2src vo2 1

* untrimmed code
xfull1 vo1 vref vdda 0 vbn vbp 0 0 0 0 0 full1 out_comp
xdiv vo2 0 div vo2_divider
xfull2 div vref vdda 0 vbn vbp 0 0 0 0 0 full2 out_comp

* both comparators start below their levels; the hint keeps the cold corner's operating point
* off the bistable middle
.nodeset v(full1)=0 v(full2)=0

* stop-path inputs
cf1 full1 0 20f
cf2 full2 0 20f

.control
set num_threads=1
save v(vo1) v(vo2) v(full1) v(full2) v(vdda) i(vdda)
tran 0.05n 2.5u
let half = v(vdda)[0] / 2
let up1 = -1
let up2 = -1
let dn1 = -1
let dn2 = -1
let t1 = -1
let t2 = -1
let f1 = -1
let f2 = -1
meas tran up1 find v(vo1) when v(full1)=$&half rise=1
meas tran dn1 find v(vo1) when v(full1)=$&half fall=1
meas tran up2 find v(vo2) when v(full2)=$&half rise=1
meas tran dn2 find v(vo2) when v(full2)=$&half fall=1
meas tran t1 when v(vo1)=1.205 rise=2
meas tran f1 when v(full1)=$&half rise=2
meas tran t2 when v(vo2)=2.510 rise=2
meas tran f2 when v(full2)=$&half rise=2
* idle supply of both comparators, before the first ramp
meas tran idle avg i(vdda) from=0.1u to=0.2u
if up1 < 0 or up2 < 0 or dn1 < 0 or dn2 < 0 or t1 < 0 or t2 < 0 or f1 < t1 or f2 < t2
  echo "error: a comparator event was not found"
else
  let e1 = (up1 - 1.205) * 1e3
  let e2 = (up2 - 2.510) * 1e3
  let h1 = (up1 - dn1) * 1e3
  let h2 = (up2 - dn2) * 1e3
  let d1 = (f1 - t1) * 1e9
  let d2 = (f2 - t2) * 1e9
  let dmax = d1
  if d2 > d1
    let dmax = d2
  end
  let supply = -idle * 1e6
  echo "vo1_full_mv = $&e1"
  echo "vo2_full_mv = $&e2"
  echo "full_delay_ns = $&dmax"
  echo "vo1_delay_ns = $&d1"
  echo "vo2_delay_ns = $&d2"
  echo "vo1_hysteresis_mv = $&h1"
  echo "vo2_hysteresis_mv = $&h2"
  echo "out_comp_ua = $&supply"
end
.endc

.end
