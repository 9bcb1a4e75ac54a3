loop_cm2: common-mode loop of the output stage, P1 held, broken at the CMFB pair input
.param vdd=3.3 vddd=1.2
.include lib/plate.spice
.include lib/held_p1.spice
.include ../spice/lacspin_core.spice
.include lib/rig_held.spice

* break between the output sense network and the CMFB pair
lbreak cm2o cm2i 1e9
cdrive cm2i drive 1
vdrive drive 0 dc 0 ac 1
xdut vdda 0 iref pa pb pc pd outp outn outp outn cm1 cm1 cm2o cm2i vip vin vip vin vqp vqn vqp vqn
+ h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 h_c h_cn h_q h_qn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_tie h_enn h_enn h_en h_enn lacspin_analog

.control
ac dec 20 1 1G
let t = -v(cm2o)/v(cm2i)
.endc
.include lib/loop_pm.spice
.end
