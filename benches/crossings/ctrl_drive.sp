ctrl_drive: control drivers from vddd logic into the switches they drive, rise and fall delays
.param vdd=3.3 vddd=1.2
.csparam half_a={vdd/2}
.csparam half_d={vddd/2}
.include ../lib/plate.spice
.include ../../spice/lacspin_core.spice

* supplies, reference and the VCM line that the switches' channels sit at
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 1.3
iref ib_spin 0 10u

* all 15 controls rise at 2 us and fall at 6 us, 20 ns edges through 100 Ohm
vstep step 0 pulse(0 {vddd} 2u 20n 20n 4u 20u)
rb1 step b1 100
rb2 step b2 100
rb3 step b3 100
rb4 step b4 100
rr1 step r1 100
rr2 step r2 100
rr3 step r3 100
rr4 step r4 100
rc step c 100
rq step q 100
rc2 step c2 100
rfa step fa 100
rfb step fb 100
rtie step tie 100
ren step en 100

xctrl vdda 0 vddd b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en
+ h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 h_c h_cn h_q h_qn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_tie h_en h_enn lacspin_ctrl

* bias and read switches: the spin leaf on the plate
xplate pa pb pc pd hall plate noisy=0
xspin vdda 0 ib_spin pa pb pc pd inp inn h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 spin
cinp inp vcm 40p
cinn inn vcm 40p

* the other switches, as in stage1, rrl_sense and rrl_int (gates only matter)
xdc1 vcm h_c vcm 0 sg13_hv_nmos w=4u l=0.45u
xdc2 vcm h_c vcm 0 sg13_hv_nmos w=4u l=0.45u
xuc1 vcm h_c vcm vdda sg13_hv_pmos w=8u l=0.45u
xuc2 vcm h_c vcm vdda sg13_hv_pmos w=8u l=0.45u
xsc1 vcm h_c vcm 0 sg13_hv_nmos w=0.5u l=0.45u
xsc2 vcm h_c vcm 0 sg13_hv_nmos w=0.5u l=0.45u
xdcn1 vcm h_cn vcm 0 sg13_hv_nmos w=4u l=0.45u
xdcn2 vcm h_cn vcm 0 sg13_hv_nmos w=4u l=0.45u
xucn1 vcm h_cn vcm vdda sg13_hv_pmos w=8u l=0.45u
xucn2 vcm h_cn vcm vdda sg13_hv_pmos w=8u l=0.45u
xscn1 vcm h_cn vcm 0 sg13_hv_nmos w=0.5u l=0.45u
xscn2 vcm h_cn vcm 0 sg13_hv_nmos w=0.5u l=0.45u
xsq1 vcm h_q vcm 0 sg13_hv_nmos w=0.5u l=0.45u
xsq2 vcm h_q vcm 0 sg13_hv_nmos w=0.5u l=0.45u
xsqn1 vcm h_qn vcm 0 sg13_hv_nmos w=0.5u l=0.45u
xsqn2 vcm h_qn vcm 0 sg13_hv_nmos w=0.5u l=0.45u
xq1 vcm h_c2 vcm 0 sg13_hv_nmos w=2u l=0.45u
xq2 vcm h_c2 vcm 0 sg13_hv_nmos w=2u l=0.45u
xqn1 vcm h_c2n vcm 0 sg13_hv_nmos w=2u l=0.45u
xqn2 vcm h_c2n vcm 0 sg13_hv_nmos w=2u l=0.45u
xfa1 vcm h_fa vcm 0 sg13_hv_nmos w=0.6u l=0.45u
xfa2 vcm h_fa vcm 0 sg13_hv_nmos w=0.6u l=0.45u
xfan1 vcm h_fan vcm vdda sg13_hv_pmos w=1.2u l=0.45u
xfan2 vcm h_fan vcm vdda sg13_hv_pmos w=1.2u l=0.45u
xfb1 vcm h_fb vcm 0 sg13_hv_nmos w=0.6u l=0.45u
xfb2 vcm h_fb vcm 0 sg13_hv_nmos w=0.6u l=0.45u
xfbn1 vcm h_fbn vcm vdda sg13_hv_pmos w=1.2u l=0.45u
xfbn2 vcm h_fbn vcm vdda sg13_hv_pmos w=1.2u l=0.45u
xt1 vcm h_tie vcm 0 sg13_hv_nmos w=1u l=0.45u
xt2 vcm h_tie vcm 0 sg13_hv_nmos w=1u l=0.45u
xt3 vcm h_tie vcm 0 sg13_hv_nmos w=1u l=0.45u
xt4 vcm h_tie vcm 0 sg13_hv_nmos w=1u l=0.45u
* feedback transconductors' steering in stage1 and the integrators' resets on h_enn
xe1 vcm h_en vcm 0 sg13_hv_nmos w=2u l=0.5u
xe2 vcm h_en vcm 0 sg13_hv_nmos w=2u l=0.5u
xe3 vcm h_en vcm 0 sg13_hv_nmos w=2u l=0.5u
xe4 vcm h_en vcm 0 sg13_hv_nmos w=2u l=0.5u
xen1 vcm h_enn vcm 0 sg13_hv_nmos w=2u l=0.5u
xen2 vcm h_enn vcm 0 sg13_hv_nmos w=2u l=0.5u
xen3 vcm h_enn vcm 0 sg13_hv_nmos w=2u l=0.5u
xen4 vcm h_enn vcm 0 sg13_hv_nmos w=2u l=0.5u
xr1 vcm h_enn vcm 0 sg13_hv_nmos w=1u l=0.5u
xr2 vcm h_enn vcm 0 sg13_hv_nmos w=1u l=0.5u
xr3 vcm h_enn vcm 0 sg13_hv_nmos w=1u l=0.5u
xr4 vcm h_enn vcm 0 sg13_hv_nmos w=1u l=0.5u

.control
set noaskquit
tran 2n 10u
let worst_rise = 0
let worst_fall = 0
let high_min = 10
let low_max = -10

* direct outputs rise after the input's rise; complements, made at 3.3 V, fall
foreach group 1 2
 set names = ( b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en )
 set up = rise
 set down = fall
 set on = 5.5u
 set off = 9.5u
 if $group = 2
  set names = ( cn qn c2n fan fbn enn )
  set up = fall
  set down = rise
  set on = 9.5u
  set off = 5.5u
 end
 foreach n $names
  meas tran rise_$n trig v(step) val=$&half_d $up=1 targ v(h_$n) val=$&half_a rise=1
  meas tran fall_$n trig v(step) val=$&half_d $down=1 targ v(h_$n) val=$&half_a fall=1
  meas tran high_$n find v(h_$n) at=$on
  meas tran low_$n find v(h_$n) at=$off
  if rise_$n > worst_rise
    let worst_rise = rise_$n
    set slowest_rise = $n
  end
  if fall_$n > worst_fall
    let worst_fall = fall_$n
    set slowest_fall = $n
  end
  if high_$n < high_min
    let high_min = high_$n
  end
  if low_$n > low_max
    let low_max = low_$n
  end
 end
end

let rise_max_ns = worst_rise*1e9
let fall_max_ns = worst_fall*1e9
echo "slowest rise h_$slowest_rise, slowest fall h_$slowest_fall"
echo "rise_max_ns = $&rise_max_ns"
echo "fall_max_ns = $&fall_max_ns"
echo "high_min_v = $&high_min"
echo "low_max_v = $&low_max"
.endc
.end
