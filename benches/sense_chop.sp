sense_chop: error current after the sense chopper with the choppers running, charge injection included
.param vdd=3.3
.param ical=0
.include lib/corner_tt.spice
.include build/netlist/bias.spice
.include build/netlist/rrl_sense.spice
.include build/netlist/rrl_int.spice
.include build/netlist/inv_hv.spice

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

* carriers c and q at 10 kHz (q a quarter period ahead), 20 ns edges, complements from the kit inverter leaf
Vc c 0 pulse(0 {vdd} 0 20n 20n {50u-20n} 100u)
Vq q 0 pulse(0 {vdd} 75u 20n 20n {50u-20n} 100u)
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
* the outputs are read a microsecond before every c edge, where each carrier has spent equal time in each state;
* the drift over ten periods is the current that the choppers do not flip
tran 0.1u 1.2m 0 0.5u
let xi = v(vip)-v(vin)
let xq = v(vqp)-v(vqn)
meas tran xi_start find xi at=199u
meas tran xi_end find xi at=1199u
meas tran xq_start find xq at=199u
meas tran xq_end find xq at=1199u
let di = xi_end - xi_start
let dq = xq_end - xq_start
set di0 = "$&di"
set dq0 = "$&dq"
* half a period with c low, for the current ahead of the chopper
meas tran xi_half find xi at=149u
meas tran xq_half find xq at=124u
meas tran xq_half_end find xq at=174u
set hi0 = "$&xi_half"
set xs0 = "$&xi_start"
set hq0 = "$&xq_half"
set hq1 = "$&xq_half_end"

alterparam ical=10p
reset
tran 0.1u 1.2m 0 0.5u
let xi = v(vip)-v(vin)
let xq = v(vqp)-v(vqn)
meas tran xi_start_cal find xi at=199u
meas tran xi_end_cal find xi at=1199u
meas tran xq_start_cal find xq at=199u
meas tran xq_end_cal find xq at=1199u
let di_cal = xi_end_cal - xi_start_cal
let dq_cal = xq_end_cal - xq_start_cal

* drift per pA from the calibration run
let chop_error_i_pa = 10*($di0)/(di_cal - ($di0))
let chop_error_q_pa = 10*($dq0)/(dq_cal - ($dq0))
let pre_chop_i_pa = -10*(($xs0) - ($hi0))/(di_cal - ($di0))*20
let pre_chop_q_pa = -10*(($hq1) - ($hq0))/(dq_cal - ($dq0))*20
echo "pre_chop_i_pa = $&pre_chop_i_pa"
echo "pre_chop_q_pa = $&pre_chop_q_pa"
echo "chop_error_i_pa = $&chop_error_i_pa"
echo "chop_error_q_pa = $&chop_error_q_pa"
.endc
.end
