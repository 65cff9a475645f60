start_switch: current through the start devices across SCM before and after reset release

.param vo1=1.0 rstn=0 amp=0

vo1 vo1 0 {vo1}
vo2 vo2 0 {vdd}
vrstn rstn 0 {rstn}
vct ct_s vo1 dc 0 sin(0 {amp} 6.78meg)
vmeter ct_s ct 0
vac ac vo1 0

* S0X, MN and MP held off, and SCM's gate below any CT of the sweep, so the start devices are the only
* path from CT to VO1
vgscm gscm 0 -1.2
xdut ac ct vo1 vo2 0 vo2 vo2 0 vo2 gn gp gf gscm rstn power_stage
.nodeset v(xdut.bf)=1 v(xdut.bs)=1

.control
set num_threads=1

* before release, at the release level of VO1 and early in the start
echo "vo1_v ct_minus_vo1_v start_path_ma"
foreach v 0.4 1.0
  alterparam vo1=$v
  alterparam rstn=0
  reset
  dc vct -1.7 1.7 0.02
  let ima = i(vmeter) * 1e3
  let dv = v(ct) - v(vo1)
  foreach d -1.6 -1.2 -0.8 0.8 1.2 1.6
    meas dc x find ima when dv=$d
    echo "$v $d $&x"
  end
end
alterparam vo1=1.0
reset
dc vct -1.7 1.7 0.02
let ima = i(vmeter) * 1e3
let dv = v(ct) - v(vo1)
meas dc reset_p12_ma find ima when dv=1.2
meas dc reset_m12_ma find ima when dv=-1.2
echo "reset_p12_ma = $&reset_p12_ma"
echo "reset_m12_ma = $&reset_m12_ma"

* at the carrier: the gates must follow CT through RST1 and RST2
alterparam amp=1.6
reset
tran 0.5n 1.5u
let ima = i(vmeter) * 1e3
meas tran carrier_max_ma max ima from=0.5u to=1.5u
meas tran carrier_min_ma min ima from=0.5u to=1.5u
echo "carrier_max_ma = $&carrier_max_ma"
echo "carrier_min_ma = $&carrier_min_ma"
alterparam amp=0

* after release: SCM holds CT within tens of mV of VO1; 1.2 V is a park
alterparam rstn=2.5
reset
dc vct -1.7 1.7 0.02
let iua = i(vmeter) * 1e6
let dv = v(ct) - v(vo1)
meas dc off_p005_ua find iua when dv=0.05
meas dc off_m005_ua find iua when dv=-0.05
meas dc off_p12_ua find iua when dv=1.2
meas dc off_m12_ua find iua when dv=-1.2
echo "off_p005_ua = $&off_p005_ua"
echo "off_m005_ua = $&off_m005_ua"
echo "off_p12_ua = $&off_p12_ua"
echo "off_m12_ua = $&off_m12_ua"
.endc

.end
