stage1 feedback transconductors: DC transfer, full scale and dump steering, folded nodes held
.param vdd=3.3
.param vd=0
.param enon=1
.include ../lib/corner_tt.spice
.include build/netlist/stage1.spice
.options savecurrents=0

* supply and references
Vdda vdda 0 {vdd}
Vss vss 0 0
Iib ib vss 10u
Iibi ib_gm_i vss 5u
Iibq ib_gm_q vss 5u
Vvcm vcm 0 1.3
Vvg2 vg2 0 1.06

* input network tied to vcm, amplifier outputs at vcm
Vinp inp 0 1.3
Vinn inn 0 1.3
Voutp outp 0 1.3
Voutn outn 0 1.3

* in-phase transconductor's input around vcm through 1 kOhm, quadrature one at rest
Vcm cm 0 1.3
Evp sp cm vdp 0 0.5
Evn sn cm vdp 0 -0.5
Vdp vdp 0 {vd}
Rsp sp gip 1k
Rsn sn gin 1k
Vgqp gqp 0 1.3
Vgqn gqn 0 1.3

* folded nodes held at their operating point; both carry the pair and the sinks too
Vfp fp 0 0.45
Vfn fn 0 0.45
Rfp fp ifip 10
Rfn fn ifin 10

* controls: P1 straight, ties closed, feedback enabled through 1 kOhm
Vhi hi 0 {vdd}
Vlo lo 0 0
Ven ens 0 {vdd*enon}
Venn enns 0 {vdd*(1-enon)}
Ren ens en 1k
Renn enns enn 1k

X1 vdda vss ib vcm inp inn outp outn o1p o1n vg2 ifip ifin gip gin gqp gqn ib_gm_i ib_gm_q
+ hi lo hi lo hi lo lo hi en enn hi cmj cmj stage1

.control
set noaskquit
dc Vdp -1 1 0.01
* the in-phase transconductor's outp feeds ifin; the rest of the folded-node current is constant
let idiff = (i(Vfn) - i(Vfp))/2
let gmv = deriv(idiff)
meas dc gm0 find gmv at=0
meas dc ifs_pos find idiff at=1
meas dc ifs_neg find idiff at=-1
let gm_us = gm0*1e6
let full_scale_ua = (ifs_pos - ifs_neg)/2*1e6
echo "gm_us = $&gm_us"
echo "full_scale_ua = $&full_scale_ua"
meas dc gmp find gmv at=1
meas dc gmn find gmv at=-1
let gm_ratio_edge = (gmp+gmn)/2/gm0
echo "gm_ratio_edge = $&gm_ratio_edge"
* disabled: both outputs into dump, so the folded nodes see no change over the sweep
alterparam enon=0
reset
dc Vdp -1 1 1
let doff = i(Vfn) - i(Vfp)
let dmax = vecmax(abs(doff - doff[1]))*1e9
echo "off_diff_na = $&dmax"
.endc
.end
