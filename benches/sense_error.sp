sense_error: DC error current after the sense chopper, rrl_sense into both rrl_int, biased from bias
.param vdd=3.3
.param si=1 sq=0 cst=1 ical=0
.include lib/corner_tt.spice
.include build/netlist/bias.spice
.include build/netlist/rrl_sense.spice
.include build/netlist/rrl_int.spice

* supply and reference
Vdda vdda 0 {vdd}
Iref vdda iref 10u
xbias vdda 0 iref vcm ib_spin ib_s1 ib_s2 ib_sense ib_int_i ib_int_q ib_gm_i ib_gm_q bias
Vld ld 0 2.3
Rsp ld ib_spin 1k
Rs1 ld ib_s1 1k
Rs2 ld ib_s2 1k
Rgi ld ib_gm_i 1k
Rgq ld ib_gm_q 1k

* servo: the sense input that nulls the measured integrator's input current,
* as the running ripple loop does; its sign follows the chopper state
Bservo vd 0 v={0.3*(2*cst-1)}*({si}*(v(vip)-v(vin)) + {sq}*(v(vqp)-v(vqn)))
Bp sp 0 v=v(vcm)+v(vd)/2
Bn sn 0 v=v(vcm)-v(vd)/2
Rp sp inp 1k
Rn sn inn 1k

* chopper states at 3.3 V levels through 1 kOhm
Vc cs 0 {vdd*cst}
Vcn cns 0 {vdd*(1-cst)}
Rc cs c 1k
Rcn cns cn 1k
Rq cs q 1k
Rqn cns qn 1k

* the path not measured is held in reset
Vri ris 0 {vdd*(1-si)}
Vrq rqs 0 {vdd*(1-sq)}
Rri ris rsti 1k
Rrq rqs rstq 1k

* calibration current into the measured path's positive input, zero but in one run
Icali iin iip {ical*si}
Icalq iqn iqp {ical*sq}

xsense vdda 0 ib_sense vip vin vqp vqn inp inn c cn q qn iip iin iqp iqn cmi cmi cmq cmq rrl_sense
xint_i vdda 0 ib_int_i vcm iip iin vip vin rsti vip vin icmi icmi rrl_int
xint_q vdda 0 ib_int_q vcm iqp iqn vqp vqn rstq vqp vqn icmq icmq rrl_int

* gate loads of the feedback transconductors
Clip vip 0 0.2p
Clin vin 0 0.2p
Clqp vqp 0 0.2p
Clqn vqn 0 0.2p

.control
set noaskquit

* in-phase path: chopper straight, crossed, then straight with 20 pA of calibration
op
let tmp = v(vd)
set vi1 = "$&tmp"
alterparam cst=0
reset
op
let tmp = v(vd)
set vi0 = "$&tmp"
alterparam cst=1
alterparam ical=20p
reset
op
let tmp = v(vd)
set vic = "$&tmp"

* quadrature path, in-phase integrator in reset
alterparam si=0
alterparam sq=1
alterparam ical=0
reset
op
let tmp = v(vd)
set vq1 = "$&tmp"
alterparam cst=0
reset
op
let tmp = v(vd)
set vq0 = "$&tmp"
alterparam cst=1
alterparam ical=20p
reset
op
let tmp = v(vd)
set vqc = "$&tmp"

* gm from the calibration step; the error current is the part that the chopper does not flip
let gm_i = -20e-12/(($vic) - ($vi1))
let gm_q = -20e-12/(($vqc) - ($vq1))
let err_i_pa = gm_i*(($vi0) - ($vi1))/2*1e12
let err_q_pa = gm_q*(($vq0) - ($vq1))/2*1e12
let pre_i_pa = -gm_i*(($vi0) + ($vi1))/2*1e12
let pre_q_pa = -gm_q*(($vq0) + ($vq1))/2*1e12
let gm_i_ns = gm_i*1e9
let gm_q_ns = gm_q*1e9
let out_err_i_mv = (($vi0) - ($vi1))/2*1e3
let out_err_q_mv = (($vq0) - ($vq1))/2*1e3
echo "gm_i_ns = $&gm_i_ns"
echo "gm_q_ns = $&gm_q_ns"
echo "pre_chopper_i_pa = $&pre_i_pa"
echo "pre_chopper_q_pa = $&pre_q_pa"
echo "out_error_i_mv = $&out_err_i_mv"
echo "out_error_q_mv = $&out_err_q_mv"
echo "error_i_pa = $&err_i_pa"
echo "error_q_pa = $&err_q_pa"
.endc
.end
