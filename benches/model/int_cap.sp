int_cap: integrator capacitance from the drift that a calibration current gives, choppers held
.param vdd=3.3
.param ical=0
.include ../lib/corner_tt.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/rrl_sense.spice
.include ../../build/netlist/rrl_int.spice
.include ../../build/netlist/inv_hv.spice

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

* sense input at vcm through the output stage's impedance
Rp vcm inp 1k
Rn vcm inn 1k

* carriers held high, complements from the kit inverter leaf
Vc c 0 {vdd}
Vq q 0 {vdd}
xinvc vdda 0 c cn inv_hv
xinvq vdda 0 q qn inv_hv

* both integrators in reset for the first 20 us
Vrst rsts 0 pwl(0 {vdd} 20u {vdd} 20.02u 0)
Rri rsts rsti 1k
Rrq rsts rstq 1k

* calibration current into each positive input, zero but in one run
Icali iin iip {ical}
Icalq iqn iqp {ical}

xsense vdda 0 ib_sense vip vin vqp vqn inp inn c cn q qn iip iin iqp iqn cmi cmi cmq cmq rrl_sense
xint_i vdda 0 ib_int_i vcm iip iin vip vin rsti vip vin icmi icmi rrl_int
xint_q vdda 0 ib_int_q vcm iqp iqn vqp vqn rstq vqp vqn icmq icmq rrl_int

* gate loads of the feedback transconductors
Clip vip 0 0.2p
Clin vin 0 0.2p
Clqp vqp 0 0.2p
Clqn vqn 0 0.2p

.save v(vip) v(vin) v(vqp) v(vqn)

.control
set noaskquit
* the drift over 200 us with and without 10 pA into the in-phase integrator's positive input
tran 1u 240u 0 2u
let xi = v(vip)-v(vin)
meas tran xi_start find xi at=40u
meas tran xi_end find xi at=240u
let d0 = xi_end - xi_start
set d0 = "$&d0"
alterparam ical=10p
reset
tran 1u 240u 0 2u
let xi = v(vip)-v(vin)
meas tran xi_start_cal find xi at=40u
meas tran xi_end_cal find xi at=240u
* each side's capacitance: 10 pA for 200 us moves the differential output by 2 I t / C
let c_int_pf = 2*10e-12*200e-6/abs(xi_end_cal - xi_start_cal - ($d0))*1e12
echo "c_int_pf = $&c_int_pf"
.endc
.end
