guard trip levels and delay for AC swinging past VSS and VO2

vdda vdda 0 {vdd}

* bias stand-ins, on their own supply so that i(vdda) is the cell alone
vbias vbias 0 {vdd}
ibn vbias vbn 1u
xbn vbn vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1
ibp vbp 0 1u
xbp vbp vbp vbias vbias sg13_hv_pmos w=2u l=2u ng=1

* slow sweeps for the trip levels, then 50 mV/ns excursions to 0.65 V past each rail
vacsrc acsrc 0 pwl(0 0 1u -0.65 2u 0 2.5u {vdd} 3.5u {vdd+0.65} 4.5u {vdd} 5u 0 5.5u 0 {5.5u+13n} -0.65 6u -0.65 6.5u 0 7u {vdd} 7.5u {vdd} {7.5u+13n} {vdd+0.65} 8u {vdd+0.65})
rac acsrc ac 5
cac ac 0 50f

xdut ac vdda 0 vdda vbn vbp trn trp guard

* fault-path logic inputs
ctrn trn 0 20f
ctrp trp 0 20f

.control
set num_threads=1
save v(ac) v(vdda) v(trn) v(trp) i(vdda)
tran 0.05n 8u
let half = v(vdda)[0] / 2
let upper = v(vdda)[0] + 0.4
let ntrip = 1
let ptrip = -1
let tn0 = -1
let tn1 = -1
let tp0 = -1
let tp1 = -1
meas tran ntrip find v(ac) when v(trn)=$&half rise=1
meas tran ptrip find v(ac) when v(trp)=$&half rise=1
meas tran tn0 when v(ac)=-0.4 fall=2
meas tran tn1 when v(trn)=$&half rise=2
meas tran tp0 when v(ac)=$&upper rise=2
meas tran tp1 when v(trp)=$&half rise=2
* idle supply of both detectors, AC inside the rails
meas tran idle avg i(vdda) from=2.1u to=2.4u
meas tran trn_idle max v(trn) from=2.1u to=5u
meas tran trp_idle max v(trp) from=0u to=2.4u
if ntrip > 0 or ptrip < 0 or tn0 < 0 or tn1 < tn0 or tp0 < 0 or tp1 < tp0
  echo "error: a guard event was not found"
else
  let dn = (tn1 - tn0) * 1e9
  let dp = (tp1 - tp0) * 1e9
  let worst = dn
  if dp > dn
    let worst = dp
  end
  let lower_mv = -ntrip * 1e3
  let upper_mv = (ptrip - v(vdda)[0]) * 1e3
  let supply = -idle * 1e6
  echo "guard_delay_ns = $&worst"
  echo "trn_delay_ns = $&dn"
  echo "trp_delay_ns = $&dp"
  echo "trn_trip_mv = $&lower_mv"
  echo "trp_trip_mv = $&upper_mv"
  echo "trn_quiet_v = $&trn_idle"
  echo "trp_quiet_v = $&trp_idle"
  echo "guard_ua = $&supply"
end
.endc

.end
