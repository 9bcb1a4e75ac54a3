rrl range bench: in-phase path of the ripple loop from sense to feedback current, integrator swing and loop range
.param vdd=3.3
.include ../lib/corner_tt.spice
.include build/netlist/bias.spice
.include build/netlist/rrl_sense.spice
.include build/netlist/rrl_int.spice
.include build/netlist/stage1.spice

* supply and reference
Vdda vdda 0 {vdd}
Iref vdda iref 10u
xbias vdda 0 iref vcm ib_spin ib_s1 ib_s2 ib_sense ib_int_i ib_int_q ib_gm_i ib_gm_q bias
Vld ld 0 2.3
Rsp ld ib_spin 1k
Rs2 ld ib_s2 1k

* servo: the sense input that holds the integrator's differential output at vt
Vt vt 0 0
Bservo vd 0 v=0.3*(v(vip)-v(vin)-v(vt))
Bp sp 0 v=v(vcm)+v(vd)/2
Bn sn 0 v=v(vcm)-v(vd)/2
Rp sp inp 1k
Rn sn inn 1k

* choppers straight, the quadrature integrator in reset
Vhi hi 0 {vdd}
Vlo lo 0 0
Rc hi c 1k
Rcn lo cn 1k
Rq hi q 1k
Rqn lo qn 1k
Rri lo rsti 1k
Rrq hi rstq 1k

xsense vdda 0 ib_sense vip vin vqp vqn inp inn c cn q qn iip iin iqp iqn cmi cmi cmq cmq rrl_sense
xint_i vdda 0 ib_int_i vcm iip iin vip vin rsti vip vin icmi icmi rrl_int
xint_q vdda 0 ib_int_q vcm iqp iqn vqp vqn rstq vqp vqn icmq icmq rrl_int

* folded nodes held at their potential; the in-phase transconductor's outp feeds ifin
Vop op 0 0.45
Von on 0 0.45
Rop op outp 10
Ron on outn 10
* feedback transconductors inside stage1, the rest of stage1 held at its operating point
Vs1in s1in 0 1.3
Vvg2 vg2 0 1.06
Ren hi en 1k
Renn lo enn 1k
xs1 vdda 0 ib_s1 vcm s1in s1in s1in s1in o1p o1n vg2 outn outp vip vin vqp vqn ib_gm_i ib_gm_q
+ hi lo hi lo hi lo lo hi en enn hi cm1 cm1 stage1

.control
set noaskquit
dc Vt -3.2 3.2 0.02
let x = v(vip)-v(vin)
let g = deriv(x)/deriv(v(vd))
let gdb = db(abs(g))
meas dc g0db find gdb at=0
* the integrator's swing ends where the gain from sense input to integrator output falls to 60 dB,
* which leaves the held loop about 68 dB at DC
meas dc xpos when gdb=60 from=0 cross=1
meas dc xneg when gdb=60 to=0 cross=last
let idiff = (i(Vop) - i(Von))/2
meas dc ipos find idiff at=$&xpos
meas dc ineg find idiff at=$&xneg
meas dc ipos_x find x at=$&xpos
meas dc ineg_x find x at=$&xneg
let swing_v = min(abs(ipos_x), abs(ineg_x))
let range_ua = min(abs(ipos), abs(ineg))*1e6
echo "int_swing_v = $&swing_v"
echo "loop_range_ua = $&range_ua"
.endc
.end
