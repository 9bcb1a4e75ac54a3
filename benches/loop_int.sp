loop_int: differential Miller loop of rrl_int, driven by rrl_sense, loaded by the feedback transconductors in stage1, biased from bias; Tian probe at the C_int join
.param vdd=3.3
.param vi=1 ii=0
.include lib/corner_tt.spice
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

* DC servo in place of the ripple loop: it holds the integrator's output balanced and is open
* above a microhertz
Bservo vds 0 v=0.3*(v(vip)-v(vin))
Rservo vds vd 1e9
Cservo vd 0 1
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
xint_i vdda 0 ib_int_i vcm iip iin vip vin rsti cip cin icmi icmi rrl_int
xint_q vdda 0 ib_int_q vcm iqp iqn vqp vqn rstq vqp vqn icmq icmq rrl_int

* folded nodes held at their potential
Vop op 0 0.45
Rfp op foldp 10
Rfn op foldn 10
* feedback transconductors inside stage1, the rest of stage1 held at its operating point
Vs1in s1in 0 1.3
Vvg2 vg2 0 1.06
Ren hi en 1k
Renn lo enn 1k
xs1 vdda 0 ib_s1 vcm s1in s1in s1in s1in o1p o1n vg2 foldp foldn vip vin vqp vqn ib_gm_i ib_gm_q
+ hi lo hi lo hi lo lo hi en enn hi cm1 cm1 stage1

* Tian probe at the join of each integrator output and its C_int plate:
* voltage in series, current into the C_int side, differential
Vtp cip vip dc 0 ac {vi}
Vtn cin vin dc 0 ac {-vi}
Itp 0 cip dc 0 ac {ii}
Itn 0 cin dc 0 ac {-ii}

.control
set noaskquit
ac dec 20 0.1 1g
let v1 = (v(cip) - v(cin))/2
let i1 = (i(Vtp) - i(Vtn))/2
alterparam vi=0
alterparam ii=1
reset
ac dec 20 0.1 1g
let v2 = (v(cip) - v(cin))/2
let i2 = (i(Vtp) - i(Vtn))/2
let t = -1/(1-1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=last
meas ac phu find tph when tdb=0 fall=last
meas ac t0 find tdb at=0.1
let pm_deg = 180 + phu
echo "loop_dc_db = $&t0"
echo "unity_hz = $&fu"
echo "pm_deg = $&pm_deg"
.endc
.end
