bias_por start-up from a slow supply ramp

vdda vdda 0 pwl(0 0 5u {vdd} 20u {vdd})
vo1 vo1 0 pwl(0 0 5u {vdd_logic} 20u {vdd_logic})
xdut vdda 0 vo1 vbn vbp rstn ovp bias_por

* bias fan-out as in the macro, on a supply that follows vdda so that i(vdda) is the cell alone
eload vload 0 vdda 0 1
xn1 nd1 vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1
vnsense vload nd1 0
xn2 vload vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1
xn3 vload vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1
xn4 vload vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1
xn5 vload vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1
xn6 vload vbn 0 0 sg13_hv_nmos w=1u l=2u ng=1
xp1 pd1 vbp vload vload sg13_hv_pmos w=2u l=2u ng=1
vpsense pd1 0 0
xp2 0 vbp vload vload sg13_hv_pmos w=2u l=2u ng=1
xp3 0 vbp vload vload sg13_hv_pmos w=2u l=2u ng=1
xp4 0 vbp vload vload sg13_hv_pmos w=2u l=2u ng=1
xp5 0 vbp vload vload sg13_hv_pmos w=2u l=2u ng=1
xp6 0 vbp vload vload sg13_hv_pmos w=2u l=2u ng=1
cvbn vbn 0 50f
cvbp vbp vload 50f

* reset fan-out
crstn rstn 0 30f
covp ovp 0 20f

.control
set num_threads=1
save v(vdda) v(rstn) v(ovp) i(vnsense) i(vpsense) i(vdda)
tran 2n 20u
let vsupply = v(vdda)[length(v(vdda)) - 1]
let nfinal = i(vnsense)[length(v(vdda)) - 1]
let pfinal = i(vpsense)[length(v(vdda)) - 1]
let nerror = abs(i(vnsense) / nfinal - 1)
let perror = abs(i(vpsense) / pfinal - 1)
let t90 = -1
let nsettle = -1
let psettle = -1
let release = -1
meas tran t90 when v(vdda)=$&vsupply*0.9 rise=1
meas tran nsettle when nerror=0.05 cross=last
meas tran psettle when perror=0.05 cross=last
meas tran release when v(rstn)=$&vsupply*0.5 rise=1
meas tran ovp_peak max v(ovp) from=0 to=20u
meas tran supply_current avg i(vdda) from=15u to=20u
let supply = -supply_current * 1e6
if t90 < 0 or nsettle < 0 or psettle < 0 or release < 0
  echo "error: start-up event not found"
else
  let settle = nsettle
  if psettle > nsettle
    let settle = psettle
  end
  let start = (settle - t90) * 1e6
  if start < 0
    let start = 0
  end
  echo "start_us = $&start"
  let rel = release * 1e6
  echo "reset_release_us = $&rel"
  echo "ovp_peak_v = $&ovp_peak"
  let unit_n = nfinal * 1e6
  let unit_p = pfinal * 1e6
  echo "unit_nmos_ua = $&unit_n"
  echo "unit_pmos_ua = $&unit_p"
  echo "supply_ua = $&supply"
end
.endc

.end
