switch figures: on resistance and gate charge of MN, MP, S0X and SCM as sized in power_stage
* run by hand with the kit's typical model libraries added as in the Makefile's typical-% rule

* on resistance at 100 mA, gates at the drive they get in operation
vdrv vdrv 0 2.5
vo1 vo1 0 1.2
vo2 vo2 0 2.5
xmn dn vdrv 0 0 sg13_hv_nmos w=2400u l=0.45u ng=240
imn 0 dn 0.1
xmp dp 0 vo2 vo2 sg13_hv_pmos w=5000u l=0.45u ng=500
imp dp vo2 0.1
xs0x ds vdrv vo1 vo1 sg13_hv_nmos w=16000u l=0.45u ng=800
is0x vo1 ds -0.1
xscm dc vdrv vo1 vo1 sg13_hv_nmos w=20000u l=0.45u ng=1000
iscm vo1 dc -0.1

* gate charge: each gate driven from 0 to 2.5 V in 1 ns, drain and source where they sit when it switches
vgn gn 0 pwl(0 0 1n 0 2n 2.5)
xqn vo1q gn 0 0 sg13_hv_nmos w=2400u l=0.45u ng=240
vgp gp 0 pwl(0 2.5 1n 2.5 2n 0)
xqp vo1q gp vo2 vo2 sg13_hv_pmos w=5000u l=0.45u ng=500
vgf gf 0 pwl(0 0 1n 0 2n 2.5)
xqf vo1q gf vo1 vo1 sg13_hv_nmos w=16000u l=0.45u ng=800
vgs gs 0 pwl(0 0 1n 0 2n 2.5)
xqs vo1q gs vo1 vo1 sg13_hv_nmos w=20000u l=0.45u ng=1000
vnode vo1q 0 1.2

.control
op
let r_mn = v(dn) / 0.1
let r_mp = (v(vo2) - v(dp)) / 0.1
let r_s0x = (v(ds) - v(vo1)) / 0.1
let r_scm = (v(dc) - v(vo1)) / 0.1
echo "mn_ron_ohm = $&r_mn"
echo "mp_ron_ohm = $&r_mp"
echo "s0x_ron_ohm = $&r_s0x"
echo "scm_ron_ohm = $&r_scm"
tran 10p 20n
meas tran q_mn integ i(vgn) from=0 to=20n
meas tran q_mp integ i(vgp) from=0 to=20n
meas tran q_s0x integ i(vgf) from=0 to=20n
meas tran q_scm integ i(vgs) from=0 to=20n
let qn = -q_mn * 1e12
let qp = q_mp * 1e12
let qf = -q_s0x * 1e12
let qs = -q_scm * 1e12
echo "mn_gate_pc = $&qn"
echo "mp_gate_pc = $&qp"
echo "s0x_gate_pc = $&qf"
echo "scm_gate_pc = $&qs"
.endc
.end
