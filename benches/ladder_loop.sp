ladder_bias loop gain at the amplifier input probe resistor

.param idc=1u ipair=0 iinject=0

vdda vdda 0 {vdd}
vload vload 0 {vdd}
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 1k
cref vref 0 1p

* bias stand-ins
ibn vload vbn 1u
xbn vbn vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1
ibp vbp 0 1u
xbp vbp vbp vload vload sg13_hv_pmos w=2u l=2u ng=1

xdut vdda 0 vref vbn vbp vlp vln ladder_bias

* ladder sources and sinks elsewhere in the macro
xpl vlpd vlp vload vload sg13_hv_pmos w=4u l=4u ng=1 m=8
rpl vlpd 0 50k
xnl vlnd vln 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=8
rnl vload vlnd 50k

* injection around the probe resistor (xdut.VR to xdut.fb)
* A current pair across a resistor equals a voltage source in series with it,
* so the voltage injection is ipair times the probe resistance, measured at dc first.
iprobe xdut.vr xdut.fb dc {idc} ac {ipair}
iinj 0 xdut.vr dc 0 ac {iinject}

.control
set num_threads=1
op
let rprobe = (v(xdut.fb) - v(xdut.vr)) / 1e-6
set rp = "$&rprobe"
let rk = rprobe / 1e3
echo "probe_kohm = $&rk"

alterparam idc=0
alterparam ipair=1
reset

* supply with the loop closed, averaged over the second microsecond
tran 10n 2u
meas tran ladder_current avg i(vdda) from=1u to=2u
let ladder_ua = ladder_current * -1e6
set supply = "$&ladder_ua"
ac dec 40 10 1g
let vy = v(xdut.vr)
let tv = -vy / (vy + $rp)
set vplot = $curplot

alterparam ipair=0
alterparam iinject=1
reset
ac dec 40 10 1g
let ix = (v(xdut.vr) - v(xdut.fb)) / $rp
let iy = 1 - ix
let ti = -iy / ix

let tv2 = {$vplot}.tv
let loop = (tv2 * ti - 1) / (tv2 + ti + 2)
let loopdb = db(loop)
let loopdeg = 180 / pi * cph(loop)
let crossover = -1
let phase = 0
meas ac crossover when loopdb=0 fall=1
meas ac phase find loopdeg when loopdb=0 fall=1
meas ac dcgain find loopdb at=10
if crossover < 0
  echo "error: loop gain never crosses 0 dB"
else
  let pm = 180 + phase
  echo "phase_margin_deg = $&pm"
  let ugf = crossover / 1e6
  echo "unity_gain_mhz = $&ugf"
  echo "loop_gain_db = $&dcgain"
  echo "ladder_bias_ua = $supply"
end
.endc

.end
