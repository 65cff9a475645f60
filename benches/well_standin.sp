well_standin: switched bodies of S0X and SCM against 1 V/ns edges on AC and CT, with the isolbox stand-in

.param edge=1.9n

vo1 vo1 0 1.2
vo2 vo2 0 {vdd}
vrstn rstn 0 {vdd}
* AC and CT from VO1 down past VSS, up past VO2 and back, each edge at 1 V/ns
vac ac 0 pwl(0 1.2 20n 1.2 {20n + edge} -0.7 60n -0.7 {60n + 3.9n} 3.2 100n 3.2 {100n + 2n} 1.2 140n 1.2)
vct ct 0 pwl(0 1.2 20n 1.2 {20n + edge} -0.7 60n -0.7 {60n + 3.9n} 3.2 100n 3.2 {100n + 2n} 1.2 140n 1.2)

* S0X, SCM, MN and MP held off, start devices released
xdut ac ct vo1 vo2 0 vo2 vo2 0 vo2 gn gp gf 0 rstn power_stage
.nodeset v(xdut.bf)=1.2 v(xdut.bs)=1.2

.control
set num_threads=1
tran 0.05n 140n
* a body above its drain or source by more than a junction drop turns on the vertical npn
let bf_ac = v(xdut.bf) - v(ac)
let bs_ct = v(xdut.bs) - v(ct)
let bf_vo1 = v(xdut.bf) - v(vo1)
let bs_vo1 = v(xdut.bs) - v(vo1)
meas tran bf_over_ac_v max bf_ac from=0 to=140n
meas tran bs_over_ct_v max bs_ct from=0 to=140n
meas tran bf_over_vo1_v max bf_vo1 from=0 to=140n
meas tran bs_over_vo1_v max bs_vo1 from=0 to=140n
meas tran t_bf when v(xdut.bf)=-0.6 fall=1
meas tran t_bs when v(xdut.bs)=-0.6 fall=1
let forward = bf_ac gt 0.6
meas tran forward_s integ forward from=0 to=140n
let bf_forward_ns = forward_s * 1e9
let bf_follow_ns = (t_bf - 20n - 1.8n) * 1e9
let bs_follow_ns = (t_bs - 20n - 1.8n) * 1e9
echo "bf_over_ac_v = $&bf_over_ac_v"
echo "bs_over_ct_v = $&bs_over_ct_v"
echo "bf_over_vo1_v = $&bf_over_vo1_v"
echo "bs_over_vo1_v = $&bs_over_vo1_v"
echo "bf_forward_ns = $&bf_forward_ns"
echo "bf_follow_ns = $&bf_follow_ns"
echo "bs_follow_ns = $&bs_follow_ns"
.endc

.end
