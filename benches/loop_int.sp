loop_int: differential loop of the rrl_int Miller integrator, Tian probe at C_int
.param vdd=3.3
.param vi=1 ii=0
.include lib/corner_tt.spice
.include build/netlist/rrl_int.spice

* supply, reference, vcm
Vdda vdda 0 {vdd}
Vss vss 0 0
Iib ib vss 5u
Vvcm vcm 0 1.3
Vrst rsts 0 0
Rrst rsts rst 1k

* sense-like inputs: high-impedance current sources with 15 nA common mode
Iip 0 inp 15n
Iin 0 inn 15n
Cip inp 0 0.1p
Cin inn 0 0.1p

* rrl_gm gate load
CLp outp 0 0.2p
CLn outn 0 0.2p

X1 vdda vss ib vcm inp inn outp outn rst rrl_int

* Tian probe in series with each C_int (its 55 mOhm lead opened below):
* voltage in series, current into the integrator input side, differential
Vtp inp x1.xccip.1 dc 0 ac {vi}
Vtn inn x1.xccin.1 dc 0 ac {-vi}
Itp 0 inp dc 0 ac {ii}
Itn 0 inn dc 0 ac {-ii}

.control
set noaskquit
alter r.x1.xccip.r1 1e12
alter r.x1.xccin.r1 1e12
ac dec 20 0.1 1g
let v1 = (v(inp) - v(inn))/2
let i1 = (i(Vtp) - i(Vtn))/2
alterparam vi=0
alterparam ii=1
reset
alter r.x1.xccip.r1 1e12
alter r.x1.xccin.r1 1e12
ac dec 20 0.1 1g
let v2 = (v(inp) - v(inn))/2
let i2 = (i(Vtp) - i(Vtn))/2
let t = -1/(1-1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
meas ac t0 find tdb at=0.1
let pm_deg = 180 + phu
echo "loop_dc_db = $&t0"
echo "unity_hz = $&fu"
echo "pm_deg = $&pm_deg"
.endc
.end
