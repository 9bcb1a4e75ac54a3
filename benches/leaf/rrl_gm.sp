rrl_gm leaf bench: DC transfer, full scale and dump steering
.param vdd=3.3
.param vd=0
.param enon=1
.include ../lib/corner_tt.spice
.include build/netlist/rrl_gm.spice
.options savecurrents=0

* supply and reference
Vdda vdda 0 {vdd}
Vss vss 0 0
Iib ib vss 5u

* differential input around vcm through 1 kOhm
Vcm cm 0 1.3
Evp sp cm vdp 0 0.5
Evn sn cm vdp 0 -0.5
Vdp vdp 0 {vd}
Rsp sp inp 1k
Rsn sn inn 1k

* outputs and dump held at the folded-node potential
Vop op 0 0.45
Von on 0 0.45
Vdump dmp 0 0.45
Rop op outp 10
Ron on outn 10
Rdump dmp dump 10

* enable through 1 kOhm
Ven ens 0 {vdd*enon}
Venn enns 0 {vdd*(1-enon)}
Ren ens en 1k
Renn enns enn 1k

X1 vdda vss ib inp inn outp outn dump en enn rrl_gm

.control
set noaskquit
dc Vdp -1 1 0.01
* current out of each output
let iop = i(Vop)
let ion = i(Von)
let idiff = (iop - ion)/2
let gmv = deriv(idiff)
meas dc gm0 find gmv at=0
meas dc ifs_pos find idiff at=1
meas dc ifs_neg find idiff at=-1
meas dc icm0 find iop at=0
let gm_us = gm0*1e6
let full_scale_ua = (ifs_pos - ifs_neg)/2*1e6
let ocm_ua = icm0*1e6
echo "gm_us = $&gm_us"
echo "full_scale_ua = $&full_scale_ua"
meas dc gmp find gmv at=1
meas dc gmn find gmv at=-1
let gm_ratio_edge = (gmp+gmn)/2/gm0
echo "gm_ratio_edge = $&gm_ratio_edge"
echo "out_bias_ua = $&ocm_ua"
* supply current at zero input
op
let idd_ua = -i(Vdda)*1e6
echo "idd_ua = $&idd_ua"
* disabled: both outputs into dump
alterparam enon=0
reset
dc Vdp -1 1 1
let doff = i(Vop) - i(Von)
let dmax = vecmax(abs(doff))*1e9
let ioff = vecmax(abs(i(Vop)))*1e9
echo "off_diff_na = $&dmax"
echo "off_out_na = $&ioff"
.endc
.end
