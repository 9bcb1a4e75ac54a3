loop_blank: the amplifier's differential loop with every read switch open, as while blanked
.param vdd=3.3 vddd=1.2
.include ../lib/plate.spice
.include ../lib/held_p1.spice
.include ../../spice/lacspin_core.spice

* P1 held with its read switches open
.subckt held_blank vddd vss b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en
xhold vddd vss b1 b2 b3 b4 r1_held r2 r3 r4 c q c2 fa fb tie en held_p1
rr1 vss r1 100
.ends held_blank

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
xplate pa pb pc pd hall plate noisy=0
xhold vddd 0 b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en held_blank
xctrl vdda 0 vddd b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en
+ h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 h_c h_cn h_q h_qn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_tie h_en h_enn lacspin_ctrl
cloadp outp 0 10p
cloadn outn 0 10p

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
let tm = db(t)
meas ac blank_unity_hz when tm=0 cross=last
.endc
.end
