stage1_offset: chopped offset of the first stage as the feedback current that cancels it, DC
.param vdd=3.3
.param cst=1
.param vg=0
.include ../lib/corner_tt.spice
.include build/netlist/bias.spice
.include build/netlist/stage1.spice
.include build/netlist/stage2.spice

* supply and reference, unused mirrors into a load
Vdda vdda 0 {vdd}
Iref vdda iref 10u
xbias vdda 0 iref vcm ib_spin ib_s1 ib_s2 ib_sense ib_int_i ib_int_q ib_gm_i ib_gm_q bias
Vld ld 0 2.3
Rsp ld ib_spin 1k
Rse ld ib_sense 1k
Rii ld ib_int_i 1k
Riq ld ib_int_q 1k

* plate side of Cin at the read contacts' level; the ties hold the input nodes at vcm
Vpl pl 0 0.33
Rpp pl inp 1k
Rpn pl inn 1k

* The first stage's outputs are shorted through an ammeter, so its CMFB keeps the common mode
* while the differential current shows the offset that reaches stage2's input.
Vshort o1p o1n 0

* in-phase transconductor's input about vcm, quadrature one at rest, each through 1 kOhm
Bgp gps 0 v=v(vcm)+{vg}/2
Bgn gns 0 v=v(vcm)-{vg}/2
Rgp gps gip 1k
Rgn gns gin 1k
Rqp vcm gqp 1k
Rqn vcm gqn 1k

* controls at 3.3 V through 1 kOhm: c as cst, c2 high, feedback chopper open, ties closed, loop enabled
Vc cs 0 {vdd*cst}
Vcn cns 0 {vdd*(1-cst)}
Vhi hi 0 {vdd}
Vlo lo 0 0
Rc cs c 1k
Rcn cns cn 1k
Rc2 hi c2 1k
Rc2n lo c2n 1k
Rfa lo fa 1k
Rfan hi fan 1k
Rfb lo fb 1k
Rfbn hi fbn 1k
Ren hi en 1k
Renn lo enn 1k
Rtie hi tie 1k

xstage1 vdda 0 ib_s1 vcm inp inn outp outn o1p o1n vg2 ifip ifin gip gin gqp gqn ib_gm_i ib_gm_q
+ c cn c2 c2n fa fan fb fbn en enn tie cm1 cm1 stage1
xstage2 vdda 0 ib_s2 vcm o1p o1n outp outn vg2 cm2 cm2 stage2
Clp outp 0 10p
Cln outn 0 10p

.control
set noaskquit

* demodulator straight, crossed, then straight with 10 mV on the in-phase transconductor
op
let tmp = i(Vshort)
set i1 = "$&tmp"
alterparam cst=0
reset
op
let tmp = i(Vshort)
set i0 = "$&tmp"
alterparam cst=1
alterparam vg=10m
reset
op
let tmp = i(Vshort)
set ig = "$&tmp"

* the part that the demodulator flips, and the transconductor's input that cancels it
let transfer = (($ig) - ($i1))/10m
let chopped_na = (($i1) - ($i0))/2*1e9
let null_mv = -(($i1) - ($i0))/2/transfer*1e3
let transfer_us = transfer*1e6
echo "chopped_current_na = $&chopped_na"
echo "feedback_transfer_us = $&transfer_us"
echo "null_input_mv = $&null_mv"
.endc
.end
