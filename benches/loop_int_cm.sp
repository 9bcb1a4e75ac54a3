loop_int_cm: common-mode feedback loop of rrl_int, Tian probe at the CMFB gate leads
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

* Tian probe in series with each CMFB gate lead (the lead is opened below):
* voltage in series, current into the CMFB gate side, common mode
Vcp x1.cmgp outp dc 0 ac {vi}
Vcn x1.cmgn outn dc 0 ac {vi}
Icp 0 x1.cmgp dc 0 ac {ii}
Icn 0 x1.cmgn dc 0 ac {ii}


.control
set noaskquit
alter n.x1.xrcmp.nr1 m=1e-9
alter n.x1.xrcmn.nr1 m=1e-9
ac dec 20 0.1 1g
let v1 = (v(x1.cmgp) + v(x1.cmgn))/2
let i1 = (i(Vcp) + i(Vcn))/2
alterparam vi=0
alterparam ii=1
reset
alter n.x1.xrcmp.nr1 m=1e-9
alter n.x1.xrcmn.nr1 m=1e-9
ac dec 20 0.1 1g
let v2 = (v(x1.cmgp) + v(x1.cmgn))/2
let i2 = (i(Vcp) + i(Vcn))/2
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
