loop_rrl: ripple reduction loop, P1 held, one path broken at a time with the other's integrator in reset
.param vdd=3.3 vddd=1.2
.include lib/plate.spice
.include lib/held_p1.spice
.include ../spice/lacspin_core.spice

* supplies, plate, held controls with the loop running
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u
xplate pa pb pc pd hall plate noisy=0
xhold vddd 0 b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en held_p1_loop
xctrl vdda 0 vddd b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en
+ h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 h_c h_cn h_q h_qn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_tie h_en h_enn lacspin_ctrl
cloadp outp 0 10p
cloadn outn 0 10p

* integrator resets, one each, through the kit's buffer and level shifter
vrsti rsti_src 0 0
rrsti rsti_src rst_i 100
xbufi l_rst_i rst_i vddd 0 sg13g2_buf_1
xlsi vddd vdda 0 l_rst_i h_irst sg13g2_LevelUp
vrstq rstq_src 0 {vddd}
rrstq rstq_src rst_q 100
xbufq l_rst_q rst_q vddd 0 sg13g2_buf_1
xlsq vddd vdda 0 l_rst_q h_rst_q sg13g2_LevelUp

* breaks at both feedback transconductors' inputs: closed at DC, driven at AC
lbreakip vip gip 1e9
lbreakin vin gin 1e9
cdriveip gip dip 1
cdrivein gin din 1
vdriveip dip 0 dc 0 ac 0.5
vdrivein din 0 dc 0 ac -0.5
lbreakqp vqp gqp 1e9
lbreakqn vqn gqn 1e9
cdriveqp gqp dqp 1
cdriveqn gqn dqn 1
vdriveqp dqp 0 dc 0 ac 0
vdriveqn dqn 0 dc 0 ac 0

xdut vdda 0 iref pa pb pc pd outp outn outp outn cm1 cm1 cm2 cm2 vip vin gip gin vqp vqn gqp gqn
+ h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 h_c h_cn h_q h_qn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_tie h_irst h_rst_q h_en h_enn lacspin_analog

.control
* in-phase path, quadrature integrator in reset
ac dec 20 1 10Meg
let t = -(v(vip)-v(vin))/(v(gip)-v(gin))
let tm = db(t)
let tp = 180/pi*cph(t)
meas ac unity_i_hz when tm=0 cross=last
meas ac phase_i find tp at=unity_i_hz
meas ac low_i find tp at=20
* a return ratio that leads at unity gain feeds back positively: its margin is negative
let pm_i = 180 + phase_i - 360*(phase_i gt 0)
let sign_i = cos((low_i + 90)*pi/180)
set pmi = "$&pm_i"
set sgi = "$&sign_i"
set ui = "$&unity_i_hz"

* quadrature path, in-phase integrator in reset
alter vrsti dc=1.2
alter vrstq dc=0
alter vdriveip ac=0
alter vdrivein ac=0
alter vdriveqp ac=0.5
alter vdriveqn ac=-0.5
ac dec 20 1 10Meg
let t = -(v(vqp)-v(vqn))/(v(gqp)-v(gqn))
let tm = db(t)
let tp = 180/pi*cph(t)
meas ac unity_q_hz when tm=0 cross=last
meas ac phase_q find tp at=unity_q_hz
meas ac low_q find tp at=20
let pm_q = 180 + phase_q - 360*(phase_q gt 0)
let sign_q = cos((low_q + 90)*pi/180)
set pmq = "$&pm_q"
set sgq = "$&sign_q"
set uq = "$&unity_q_hz"

echo "pm_in_phase_deg = $pmi"
echo "pm_quadrature_deg = $pmq"
echo "unity_in_phase_hz = $ui"
echo "unity_quadrature_hz = $uq"
echo "feedback_sign_in_phase = $sgi"
echo "feedback_sign_quadrature = $sgq"
* the lower margin is the figure; a path whose low-frequency return ratio is not near -90 degrees
* feeds back positively and is named in the log
if $sgi < 0.5
  echo "in-phase path: positive feedback"
end
if $sgq < 0.5
  echo "quadrature path: positive feedback"
end
if $pmi < $pmq
  echo "pm_deg = $pmi"
else
  echo "pm_deg = $pmq"
end
.endc
.end
