stop_path: VO1 ramps through FULL while MN carries 200 mA, until S0X takes the coil current
.include $ROOT/spice/hawdor.spice

* receive coil: 300 nH and 2 ohm with 200 mA at the operating point; its EMF holds the current
* in freewheel and then rises towards the 1.68 V peak of a k = 0.08 link for the VO1 half
lrx ac rx1 3e-07
rrx rx1 rx2 2.0
vemf rx3 rx2 pwl(0 0 5p 0.45 35n 0.45 40n 1.55)
vcoil rx3 vo1 0
ipreset_rx rx1 ac pwl(0 0.2 5p 0)
c2 ac ct_bench 1.8198e-09
vmeter_ct ct_bench ct 0

* outputs: VO2 held above its FULL level, VO1 held at 1.1 V for 60 ns and then charged by the coil
co1 vo1 0 1e-08
rl1 vo1 0 1000.0
vo2_source vo2_s 0 2.55
rvo2 vo2_s vo2 1
co2 vo2 0 1e-08
vmeter_o1 vo1 vo1_macro 0

* supplies; vdda and vdrv from the corner, vddl from the logic supply
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vddl vddl 0 {vdd_logic}

* reference, and a clock that takes the selector out of its reset state:
* three rising edges, then the falling edge at 35 ns starts the VO1 half
vref_source vref_s 0 1.2
rref vref_s vref 1k
vclk clk_s 0 pwl(0 0 5n 0 6n 1.2 10n 1.2 11n 0 15n 0 16n 1.2 20n 1.2 21n 0 25n 0 26n 1.2 35n 1.2 36n 0)
rclk clk_s clk 50

xdut ac ct vo1_macro vo2 vdda vdrv vddl 0 vref clk 0 vdda vdda vdda 0 vdda vdda vdda 0 vdda vdda vdda 0 vdda vdda vdda 0 0 0 0 0 0 0 0 0 0 hawdor

* VO1 held until 60 ns, when MN has taken the coil current
vpreset_vo1 pre1 0 1.1
vhold_vo1 hold_vo1 0 pwl(0 1 60n 1 60.01n 0)
spreset_vo1 pre1 vo1 hold_vo1 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=1m roff=1e13

.option abstol=1e-10 vntol=1e-5 chgtol=1e-15
.save v(ac) v(ct) v(vo1) v(vo2) v(xdut.full1) v(xdut.full2) v(xdut.fw) v(xdut.fw_h) v(xdut.en_n) v(xdut.gn) v(xdut.gf)
.save v(vdda) v(clk) v(xdut.gscm) v(xdut.rstn_h) v(xdut.fon) i(vcoil) i(vmeter_o1) i(vmeter_ct)

.control
set num_threads=1

* operating point as a power-up: every source ramps over 1 us and the circuit runs 4 us, so bias_por holds
* the selector in reset and releases it as in the macro. Newton, gmin and source stepping are skipped,
* because they lose this circuit at every corner.
optran 0 0 0 10n 4u 1u
tran 10p 90n 0 20p

* S0X current: into the macro at VO1, plus what SCM brings in from CT
let s0x = i(vmeter_o1) + i(vmeter_ct)
let share = s0x / i(vcoil)
let t_full = -1
let t_taken = -1
let coil_ma = 0
meas tran t_full when v(vo1)=1.205 rise=1 td=60n
meas tran coil_at_full find i(vcoil) at=$&t_full
meas tran t_taken when share=0.9 rise=1 td=$&t_full
meas tran start_ma find i(vcoil) at=59n
meas tran gn_at_full find v(xdut.gn) at=$&t_full

* stages of the path, each at half swing
let half = v(vdda) / 2
let t_comp = -1
let t_mn_off = -1
let t_s0x_on = -1
meas tran t_comp when v(xdut.full1)=half rise=1 td=$&t_full
meas tran t_mn_off when v(xdut.gn)=half fall=1 td=$&t_full
meas tran t_s0x_on when v(xdut.gf)=half rise=1 td=$&t_full
if t_full < 0 or t_taken < 0
  echo "error: the FULL crossing or the hand-over to S0X was not found"
else
  let stop = (t_taken - t_full) * 1e9
  let coil_ma = coil_at_full * 1e3
  let start_coil_ma = start_ma * 1e3
  echo "stop_ns = $&stop"
  echo "coil_at_full_ma = $&coil_ma"
  echo "coil_before_ramp_ma = $&start_coil_ma"
  echo "gn_at_full_v = $&gn_at_full"
  if t_comp > 0 and t_mn_off > 0 and t_s0x_on > 0
    let stage = (t_comp - t_full) * 1e9
    echo "full_ns = $&stage"
    let stage = (t_mn_off - t_full) * 1e9
    echo "mn_gate_off_ns = $&stage"
    let stage = (t_s0x_on - t_full) * 1e9
    echo "s0x_gate_on_ns = $&stage"
  end
end
.endc

.end
