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

* selector flip-flops with their outputs in the reset state, at the logic supply and forced only during the
* operating point. The clock is low, so the master of ready_q1 already holds its tied-high input.
.ic v(xdut.xselector.xfw_q_rise_reg.net5)=0 v(xdut.xselector.xfw_q_rise_reg.net4)=0 v(xdut.xselector.xfw_q_rise_reg.net2)={vdd_logic} v(xdut.xselector.xfw_q_rise_reg.net6)={vdd_logic}
.ic v(xdut.xselector.xfw_q_fall_reg.net5)=0 v(xdut.xselector.xfw_q_fall_reg.net4)=0 v(xdut.xselector.xfw_q_fall_reg.net2)={vdd_logic} v(xdut.xselector.xfw_q_fall_reg.net6)={vdd_logic}
.ic v(xdut.xselector.xready_q1_reg.net5)=0 v(xdut.xselector.xready_q1_reg.net4)={vdd_logic} v(xdut.xselector.xready_q1_reg.net2)={vdd_logic} v(xdut.xselector.xready_q1_reg.net6)=0
.ic v(xdut.xselector.xready_q2_reg.net5)=0 v(xdut.xselector.xready_q2_reg.net4)=0 v(xdut.xselector.xready_q2_reg.net2)={vdd_logic} v(xdut.xselector.xready_q2_reg.net6)={vdd_logic}
.ic v(xdut.xselector.xready_q3_reg.net5)=0 v(xdut.xselector.xready_q3_reg.net4)=0 v(xdut.xselector.xready_q3_reg.net2)={vdd_logic} v(xdut.xselector.xready_q3_reg.net6)={vdd_logic}
.nodeset v(xdut.xpower.bf)=1.100 v(xdut.xpower.bs)=1.100
.nodeset v(xdut.full1)=0 v(xdut.full2)={vdd}

* bias_por and ladder_bias near their running state, since gmin and source stepping otherwise lose the
* operating point at slow_cold in the start-up of the beta multiplier and the ladder loop
.nodeset v(xdut.vbn)=0.77 v(xdut.vbp)=1.6 v(xdut.xbias.kick)=0 v(xdut.xbias.biasb)=0
.nodeset v(xdut.xbias.ready)={vdd} v(xdut.xbias.readyb)=0 v(xdut.rstn_h)={vdd}

* the level shifters' reset feet, without which the transient operating point turns NaN at tt
.nodeset v(xdut.xup_fw.foot)=0 v(xdut.xup_fast.foot)=0 v(xdut.xup_en_n.foot)=0 v(xdut.xup_en_p.foot)=0
.nodeset v(xdut.vlp)=1.45 v(xdut.vln)=0.88 v(xdut.xladder.vr)=1.2 v(xdut.xladder.fb)=1.2

* a 10 pS shunt on every node, a hundredth of the sign-off's rshunt, lets gmin stepping take its last step.
* At tt gmin stepping still fails, and the transient operating point of ngspice, which only starts from the
* .ic values, reaches the same state.
.option abstol=1e-10 vntol=1e-5 chgtol=1e-15 gshunt=1e-11
.save v(ac) v(ct) v(vo1) v(vo2) v(xdut.full1) v(xdut.full2) v(xdut.fw) v(xdut.fw_h) v(xdut.en_n) v(xdut.gn) v(xdut.gf)
.save v(vdda) v(clk) v(xdut.gscm) v(xdut.rstn_h) v(xdut.fon) i(vcoil) i(vmeter_o1) i(vmeter_ct)

.control
set num_threads=1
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
