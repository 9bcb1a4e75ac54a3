loop_amp: differential loop of the capacitively coupled amplifier, P1 held, broken at the feedback chopper's input
.param vdd=3.3 vddd=1.2
.include lib/plate.spice
.include lib/held_p1.spice
.include ../spice/lacspin_core.spice
.include lib/rig_held.spice

* break between the output and the feedback chopper: closed at DC, driven at AC
lbreakp outp fbp 1e9
lbreakn outn fbn 1e9
cdrivep fbp drivep 1
cdriven fbn driven 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac -0.5
xdut vdda 0 iref pa pb pc pd outp outn fbp fbn cm1 cm1 cm2 cm2 vip vin vip vin vqp vqn vqp vqn
+ h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 h_c h_cn h_q h_qn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_tie h_enn h_enn h_en h_enn lacspin_analog

.control
ac dec 20 1 100Meg
let t = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
.endc
.include lib/loop_pm.spice
.end
