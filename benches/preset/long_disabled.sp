long_disabled: operating point of the channel with the ripple loop disabled, P1 held
.param vdd=3.3 vddd=1.2
.include ../lib/plate.spice
.include ../lib/held_p1.spice
.include ../../spice/lacspin_core.spice

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u

* plate, channel with held controls, outputs into 10 pF
xplate pa pb pc pd hall plate noisy=0
xhold vddd 0 b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en held_p1
xdut vdda 0 vddd iref pa pb pc pd outp outn b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en lacspin_core
cloadp outp 0 10p
cloadn outn 0 10p

.control
op
* input nodes, feedback capacitors' output plates and integrator outputs
let gate_p_v = v(xdut.xanalog.xstage1.g1)
let gate_n_v = v(xdut.xanalog.xstage1.g2)
let gate_diff_mv = (v(xdut.xanalog.xstage1.g1) - v(xdut.xanalog.xstage1.g2))*1e3
let plate_p_v = v(xdut.xanalog.xstage1.k1)
let plate_n_v = v(xdut.xanalog.xstage1.k2)
let vcm_v = v(xdut.xanalog.vcm)
let int_ip_v = v(xdut.vip)
let int_in_v = v(xdut.vin)
let int_qp_v = v(xdut.vqp)
let int_qn_v = v(xdut.vqn)
let out_diff_mv = (v(outp) - v(outn))*1e3
echo "gate_p_v = $&gate_p_v"
echo "gate_n_v = $&gate_n_v"
echo "gate_diff_mv = $&gate_diff_mv"
echo "plate_p_v = $&plate_p_v"
echo "plate_n_v = $&plate_n_v"
echo "vcm_v = $&vcm_v"
echo "int_ip_v = $&int_ip_v"
echo "int_in_v = $&int_in_v"
echo "int_qp_v = $&int_qp_v"
echo "int_qn_v = $&int_qn_v"
echo "out_diff_mv = $&out_diff_mv"
.endc
.end
