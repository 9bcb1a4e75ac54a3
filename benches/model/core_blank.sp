core_blank: short loop-off transient of the whole channel without the Hall tone, for the blanking step
.param vdd=3.3 vddd=1.2
.include ../lib/plate.spice
.include ../../spice/lacspin.spice
.param t_rst=20u

* supplies, clock and reset as in the channel bench
vddd vddd_src 0 pwl(0 0 3u {vddd})
rvddd vddd_src vddd 1
cvddd vddd 0 1n
vdda vdda_src 0 pwl(0 0 5u 0 15u {vdd})
rvdda vdda_src vdda 1
cvdda vdda 0 1n
iref vdda iref 10u
vclk_freq clk_freq 0 1
aclk clk_freq clk_src clock_source
.model clock_source square(cntl_array=[0 2] freq_array=[640k 640k] out_low=0 out_high={vddd}
+ duty_cycle=0.5 rise_time=20n fall_time=20n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+5n} {vddd})
rrst rst_src rst_n 100
ven en_src 0 0
ren en_src rrl_en 100

* plate without the Hall effect
xplate pa pb pc pd hall plate hall_gain=0

xchan vdda 0 vddd iref clk rst_n rrl_en pa pb pc pd outp outn lacspin vvp="lacspin_seq_cosim.vvp"
cloadp outp 0 10p
cloadn outn 0 10p

.save v(outp) v(outn) v(xchan.xcore.h_c)
.options method=gear reltol=3e-4 xtrtol=14 rshunt=1e12
.control
tran 50n 450u 0 1u
let vout = v(outp) - v(outn)
set wr_singlescale
wrdata core_blank.dat vout v(xchan.xcore.h_c)
echo "core_blank_done = 1"
.endc
.end
