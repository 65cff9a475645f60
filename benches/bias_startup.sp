bias_por start-up on a 5 us ramp, a 100 ns ramp and a 5 us ramp with 6.78 MHz ripple

.subckt fanout supply vbn vbp nsense psense
* bias fan-out as in the macro; one nmos and one pmos unit carry the sensed currents
xn1 nsense vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=1
xn2 supply vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=5
xp1 psense vbp supply supply sg13_hv_pmos w=2u l=2u ng=1 m=1
xp2 0 vbp supply supply sg13_hv_pmos w=2u l=2u ng=1 m=5
cvbn vbn 0 50f
cvbp vbp supply 50f
.ends

* supplies: the ripple copy rides 50 mV peak at the carrier on its ramp
vslow vdda1 0 pwl(0 0 5u {vdd} 20u {vdd})
vfast vdda2 0 pwl(0 0 100n {vdd} 20u {vdd})
vramp ramp3 0 pwl(0 0 5u {vdd} 20u {vdd})
vripple vdda3 ramp3 sin(0 0.05 6.78meg)
vo1_slow vo1_1 0 pwl(0 0 5u {vdd_logic} 20u {vdd_logic})
vo1_fast vo1_2 0 pwl(0 0 100n {vdd_logic} 20u {vdd_logic})
vref_source vref_s 0 1.2
rref vref_s vref 1k

xslow vdda1 0 vo1_1 vbn1 vbp1 rstn1 ovp1 vref bias_por
xfast vdda2 0 vo1_2 vbn2 vbp2 rstn2 ovp2 vref bias_por
xripple vdda3 0 vo1_1 vbn3 vbp3 rstn3 ovp3 vref bias_por

* loads on supplies that follow each copy's own, so that each source's current is the cell alone
eload1 vload1 0 vdda1 0 1
eload2 vload2 0 vdda2 0 1
eload3 vload3 0 vdda3 0 1
xload1 vload1 vbn1 vbp1 nd1 pd1 fanout
xload2 vload2 vbn2 vbp2 nd2 pd2 fanout
xload3 vload3 vbn3 vbp3 nd3 pd3 fanout
vnsense1 vload1 nd1 0
vnsense2 vload2 nd2 0
vnsense3 vload3 nd3 0
vpsense1 pd1 0 0
vpsense2 pd2 0 0
vpsense3 pd3 0 0
crstn1 rstn1 0 30f
crstn2 rstn2 0 30f
crstn3 rstn3 0 30f
covp1 ovp1 0 20f
covp2 ovp2 0 20f
covp3 ovp3 0 20f

.control
set num_threads=1
save all i(vslow) i(vnsense1) i(vpsense1) i(vnsense2) i(vpsense2) i(vnsense3) i(vpsense3)
tran 2n 20u
let last = length(time) - 1
let vsupply = v(vdda1)[last]

* final unit currents, averaged over 2 us so that the ripple copy reads its mean
foreach copy 1 2 3
  meas tran nfinal$copy avg i(vnsense$copy) from=18u to=20u
  meas tran pfinal$copy avg i(vpsense$copy) from=18u to=20u
end
meas tran t90_1 when v(vdda1)=$&vsupply*0.9 rise=1
meas tran t90_2 when v(vdda2)=$&vsupply*0.9 rise=1
meas tran t90_3 when v(ramp3)=$&vsupply*0.9 rise=1

* start: from the supply passing 90 % until both unit currents stay within 5 % of their final values;
* a current already inside the band at that instant, and never out of it after, reads 0
let failed = 0
foreach copy 1 2 3
  let nerror = abs(i(vnsense$copy) / nfinal$copy - 1)
  let perror = abs(i(vpsense$copy) / pfinal$copy - 1)
  let error = (nerror gt perror) * nerror + (nerror le perror) * perror
  let settle = -1
  meas tran settle when error=0.05 cross=last
  if settle < 0
    echo "error: the bias current of copy $copy never enters its band"
    let failed = 1
  end
  let t90 = t90_$copy
  meas tran error90 find error at=$&t90
  meas tran after90 max error from=$&t90 to=20u
  let entry = (settle - t90) * 1e6
  let start = entry
  if entry < 0
    let start = 0
    if after90 > 0.05
      echo "error: copy $copy leaves its band after the supply passed 90 %"
      let failed = 1
    end
  end
  let start$copy = start
  let entry$copy = entry
end

* excursion of every node of the cell past its rails, the highest of VDDA, VO1 and VREF and VSS
foreach copy 1 2
  set cell = xslow.
  if $copy = 2
    set cell = xfast.
  end
  let top = v(vdda$copy)
  let top = (v(vo1_$copy) gt top) * v(vo1_$copy) + (v(vo1_$copy) le top) * top
  let top = (v(vref) gt top) * v(vref) + (v(vref) le top) * top
  let worst = -10
  foreach node vbn$copy vbp$copy rstn$copy ovp$copy
    let above = vecmax(v($node) - top)
    let below = vecmax(-v($node))
    let worst = (above gt worst) * above + (above le worst) * worst
    let worst = (below gt worst) * below + (below le worst) * worst
  end
  foreach node kick deg half tapr bot2 tapo tap1 bot1 csr cdr cor lowr cso cdo coo lowo cs1 cd1 co1 low1 biasb rs1 rs2 ready readyb os1 ovpr ovpb tsw
    let above = vecmax(v($cell$node) - top)
    let below = vecmax(-v($cell$node))
    let worst = (above gt worst) * above + (above le worst) * worst
    let worst = (below gt worst) * below + (below le worst) * worst
  end
  let excursion$copy = worst
end

meas tran release when v(rstn1)=$&vsupply*0.5 rise=1
meas tran release_fast when v(rstn2)=$&vsupply*0.5 rise=1
meas tran ovp_peak max v(ovp1) from=0 to=20u
meas tran ovp_peak_fast max v(ovp2) from=0 to=20u
meas tran supply_current avg i(vslow) from=15u to=20u
let supply = -supply_current * 1e6

if failed = 0
  echo "start_us = $&start1"
  echo "start_fast_us = $&start2"
  echo "start_ripple_us = $&start3"
  echo "entry_us = $&entry1"
  echo "entry_fast_us = $&entry2"
  echo "entry_ripple_us = $&entry3"
end
let unit = nfinal1 * 1e6
echo "unit_nmos_ua = $&unit"
let unit = pfinal1 * 1e6
echo "unit_pmos_ua = $&unit"
let unit = nfinal2 * 1e6
echo "unit_nmos_fast_ua = $&unit"
let unit = nfinal3 * 1e6
echo "unit_nmos_ripple_ua = $&unit"
echo "excursion_v = $&excursion1"
echo "excursion_fast_v = $&excursion2"
let rel = release * 1e6
echo "reset_release_us = $&rel"
let rel = release_fast * 1e6
echo "reset_release_fast_us = $&rel"
echo "ovp_peak_v = $&ovp_peak"
echo "ovp_peak_fast_v = $&ovp_peak_fast"
echo "bias_por_ua = $&supply"
.endc

.end
