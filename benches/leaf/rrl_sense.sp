rrl_sense leaf bench: transfer over +-1.8 V and ripple gm under the 1 kHz tone
.param vdd=3.3
.param vd=0
.param tone=0
.include ../lib/corner_tt.spice
.include build/netlist/rrl_sense.spice

* supply and reference
Vdda vdda 0 {vdd}
Vss vss 0 0
Iib ib vss 5u

* differential input: DC part vd, 0.7 V 1 kHz tone and 20 mV 10 kHz ripple when tone=1
Vcm cm 0 1.3
Vdp vdp 0 {vd}
Vtn vtn 0 sin(0 {0.7*tone} 1k)
Vrp vrp 0 sin(0 {0.02*tone} 10k)
Bsp sp 0 v=v(cm)+0.5*(v(vdp)+v(vtn)+v(vrp))
Bsn sn 0 v=v(cm)-0.5*(v(vdp)+v(vtn)+v(vrp))
Rsp sp inp 1k
Rsn sn inn 1k

* choppers held straight, 3.3 V levels through 1 kOhm
Vc cs 0 {vdd}
Vcn cns 0 0
Rc cs c 1k
Rcn cns cn 1k
Rq cs q 1k
Rqn cns qn 1k

* outputs held at the integrator input potential
Vip ip 0 1.3
Vin in 0 1.3
Vqp qp 0 1.3
Vqn qn_ 0 1.3
Riop ip iip 10
Rion in iin 10
Rqop qp iqp 10
Rqon qn_ iqn 10

X1 vdda vss ib ip in qp qn_ inp inn c cn q qn iip iin iqp iqn cmi cmi cmq cmq rrl_sense

.control
set noaskquit
* DC transfer over +-1.8 V differential
dc Vdp -1.8 1.8 0.01
let idi = (i(Vip) - i(Vin))/2
let idq = (i(Vqp) - i(Vqn))/2
let icm = (i(Vip) + i(Vin))/2
let gmi = deriv(idi)
let gmq = deriv(idq)
meas dc gm0 find gmi at=0
meas dc gmq0 find gmq at=0
meas dc gmp find gmi at=1.8
meas dc gmn find gmi at=-1.8
meas dc gmtp find gmi at=0.7
meas dc gmtn find gmi at=-0.7
meas dc icm0 find icm at=0
meas dc i0 find idi at=0
let lerr = abs(idi - i0 - gm0*v(vdp))
let lin_err_pct = vecmax(lerr)/(gm0*1.8)*100
let gm_ratio_edge = (gmp+gmn)/2/gm0
let gm_ratio_tone = (gmtp+gmtn)/2/gm0
let gm_dc_ns = gm0*1e9
let gm_q_ns = gmq0*1e9
let out_cm_na = icm0*1e9
echo "gm_dc_ns = $&gm_dc_ns"
echo "gm_q_ns = $&gm_q_ns"
echo "lin_err_pct = $&lin_err_pct"
echo "gm_ratio_edge = $&gm_ratio_edge"
echo "gm_ratio_tone = $&gm_ratio_tone"
echo "out_cm_na = $&out_cm_na"
op
let idd_ua = -i(Vdda)*1e6
echo "idd_ua = $&idd_ua"
* ripple gm while the tone is present: 10 kHz component over one tone period
alterparam tone=1
reset
tran 0.2u 1.1m 0 0.2u
let ipd = (i(Vip) - i(Vin))/2
let ps = ipd*sin(2*pi*1e4*time)
let pc = ipd*cos(2*pi*1e4*time)
meas tran a_sin integ ps from=0.1m to=1.1m
meas tran a_cos integ pc from=0.1m to=1.1m
let amp = 2*sqrt(a_sin^2 + a_cos^2)/1m
let gm_eff_ns = amp/0.02*1e9
echo "gm_eff_ns = $&gm_eff_ns"
.endc
.end
