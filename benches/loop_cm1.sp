loop_cm1: common-mode loop of the first stage, P1 held, double injection at the CMFB diode's join to the output sources
.param vdd=3.3 vddd=1.2
.include lib/plate.spice
.include lib/held_p1.spice
.include ../spice/lacspin_core.spice
.include lib/rig_held.spice

* The loop breaks where lacspin_core joins cm1o (the CMFB diode) to cm1i (the source gates). The
* gates of MS1 and MS2 are most of that node's capacitance, so a break that drives cm1i from an ideal
* source loses the pole they make with the diode. Both sides stay loaded: a series source measures
* the voltage ratio, then a current into cm1i with that source as the ammeter measures the current
* ratio, and scripts/loop_gain.py combines the two (Middlebrook's double injection).
vinj cm1i cm1o dc 0 ac 1
iinj 0 cm1i dc 0 ac 0
xdut vdda 0 iref pa pb pc pd outp outn outp outn cm1o cm1i cm2 cm2 vip vin vip vin vqp vqn vqp vqn
+ h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 h_c h_cn h_q h_qn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_tie h_enn h_enn h_en h_enn lacspin_analog

.control
set filetype=ascii
ac dec 20 1 1G
write loop_voltage.raw v(cm1o) v(cm1i)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1 1G
write loop_current.raw i(vinj)
.endc
.end
