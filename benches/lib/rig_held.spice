* held-phase rig: supplies, plate, P1 controls through the channel's own drivers
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
xplate pa pb pc pd hall plate noisy=0
xhold vddd 0 b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en held_p1
xctrl vdda 0 vddd b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en
+ h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 h_c h_cn h_q h_qn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_tie h_en h_enn lacspin_ctrl
cloadp outp 0 10p
cloadn outn 0 10p
