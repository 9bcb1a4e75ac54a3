spin leaf bench: bias switch overlaps and plate current over a spin period, sequencer in d_cosim
.param vdd=3.3 vddd=1.2
.include ../lib/plate.spice
.include ../../spice/lacspin_seq_cosim.spice
.include ../../spice/lacspin_core.spice
.param t_rst=20u

* supplies: vddd ramps first so that the level shifters' inputs are defined before vdda rises
vddd vddd_src 0 pwl(0 0 3u {vddd})
rvddd vddd_src vddd 1
cvddd vddd 0 1n
vdda vdda_src 0 pwl(0 0 5u 0 15u {vdd})
rvdda vdda_src vdda 1
cvdda vdda 0 1n
iref vdda iref 10u

* 640 kHz clock with 20 ns edges, reset and loop enable, each through 100 Ohm
vclk clk_src 0 pulse(0 {vddd} 1u 20n 20n 761.25n 1.5625u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+5n} {vddd})
rrst rst_src rst_n 100
ven en_src 0 {vddd}
ren en_src rrl_en 100

* sequencer and the channel's control drivers
xseq vddd 0 clk rst_n rrl_en b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en lacspin_seq_cosim vddd={vddd}
xctrl vdda 0 vddd b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en
+ hb1 hb2 hb3 hb4 hr1 hr2 hr3 hr4 hc hcn hq hqn hc2 hc2n hfa hfan hfb hfbn htie hen henn lacspin_ctrl

* bias reference; the other blocks' sinks held at a typical drain potential
xbias vdda 0 iref vcm ib_spin ib_s1 ib_s2 ib_sense ib_int_i ib_int_q ib_gm_i ib_gm_q bias
vs1 ib_s1 0 1.5
vs2 ib_s2 0 1.5
vsense ib_sense 0 1.5
vinti ib_int_i 0 1.5
vintq ib_int_q 0 1.5
vgmi ib_gm_i 0 1.5
vgmq ib_gm_q 0 1.5

* switch matrix and plate, contact currents sensed
xspin vdda 0 ib_spin ca cb cc cd inp inn hb1 hb2 hb3 hb4 hr1 hr2 hr3 hr4 spin
vsa ca pa 0
vsb cb pb 0
vsc cc pc 0
vsd cd pd 0
xplate pa pb pc pd hall plate

* input capacitors into the amplifier's virtual ground
cinp inp ginp 40p
cinn inn ginn 40p
vginp ginp 0 1.3
vginn ginn 0 1.3

.save v(clk) v(rst_n) v(vdda) v(hb1) v(hb2) v(hb3) v(hb4) v(xspin.src) i(vsa) i(vsb) i(vsc) i(vsd) v(pa) v(pb) v(pc) v(pd)
.options method=gear reltol=1e-4
.control
* The third clock edge after rst_n rises starts tick 1 at 24.44 us; 145 us holds one spin
* period from there and 12 ticks more.
tran 50n 145u 0 200n
set wr_singlescale
set wr_vecnames
wrdata spin.dat v(clk) v(rst_n) v(vdda) v(hb1) v(hb2) v(hb3) v(hb4) v(xspin.src) i(vsa) i(vsb) i(vsc) i(vsd) v(pa) v(pb) v(pc) v(pd)
.endc
.end
