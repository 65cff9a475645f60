level shifters, delay from 1.2 V logic to 2.5 V logic and back

vdda vdda 0 {vdd}
vddl vddl 0 {vdd_logic}
vddl_up vddl_up 0 {vdd_logic}
vload vload 0 {vdd}

* up: a 1.2 V logic source with 1 kohm and 1 ns edges
vup up_source 0 pulse(0 {vdd_logic} 20n 1n 1n 99n 200n)
rup up_source up_in 1k
xup up_in up_out vdda vddl_up vdda 0 shift_up

* next stage: a logic input inside an analog block
xupload_p up_load up_out vload vload sg13_hv_pmos w=2u l=0.4u ng=1
xupload_n up_load up_out 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
cup up_out 0 10f

* held in reset, on supplies of their own: the same input, and a high input on a starved logic
* supply while vdda ramps up
vdda_held vdda_held 0 {vdd}
vddl_held vddl_held 0 {vdd_logic}
xheld up_in held_out 0 vddl_held vdda_held 0 shift_up
xheldload_p held_load held_out vload vload sg13_hv_pmos w=2u l=0.4u ng=1
xheldload_n held_load held_out 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
cheld held_out 0 10f
vddl_low vddl_low 0 0.3
vdda_ramp vdda_ramp 0 pwl(0 0 200n {vdd})
xramp vddl_low ramp_out 0 vddl_low vdda_ramp 0 shift_up
cramp ramp_out 0 20f

* down: a 2.5 V logic source with 1 kohm and 1 ns edges
vdown down_source 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)
rdown down_source down_in 1k
xdown down_in down_out vddl 0 shift_down

* next stage: about four stdcell inputs with their wiring
cdown down_out 0 10f

.control
set num_threads=1
save v(vdda) v(vddl) v(up_in) v(up_out) v(down_in) v(down_out) v(held_out) v(ramp_out) v(vdda_ramp)
save i(vdda) i(vddl_up) i(vddl)
tran 10p 400n
let high = v(vdda)[length(v(vdda)) - 1] / 2
let low = v(vddl)[length(v(vddl)) - 1] / 2
let up_rise = -1
let up_fall = -1
let down_rise = -1
let down_fall = -1
meas tran up_rise trig v(up_in) val=$&low rise=2 targ v(up_out) val=$&high rise=2
meas tran up_fall trig v(up_in) val=$&low fall=2 targ v(up_out) val=$&high fall=2
meas tran down_rise trig v(down_in) val=$&high rise=2 targ v(down_out) val=$&low rise=2
meas tran down_fall trig v(down_in) val=$&high fall=2 targ v(down_out) val=$&low fall=2
if up_rise <= 0 or up_fall <= 0 or down_rise <= 0 or down_fall <= 0
  echo "error: a shifter edge was not found"
else
  let up_delay = 1e9 * max(up_rise, up_fall)
  let down_delay = 1e9 * max(down_rise, down_fall)
  echo "up_delay_ns = $&up_delay"
  echo "down_delay_ns = $&down_delay"
end

* held shifters: highest output over the whole run
meas tran held_max max v(held_out) from=0 to=400n
meas tran ramp_max max v(ramp_out) from=0 to=400n
let reset_out = max(held_max, ramp_max)
echo "up_reset_v = $&reset_out"

* supply over the second period, both edges included
meas tran up_high avg i(vdda) from=200n to=400n
meas tran up_low avg i(vddl_up) from=200n to=400n
meas tran down_low avg i(vddl) from=200n to=400n
let up_ua = -(up_high + up_low) * 1e6
let down_ua = -down_low * 1e6
echo "shift_up_ua = $&up_ua"
echo "shift_down_ua = $&down_ua"
quit
.endc

.end
