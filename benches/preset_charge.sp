preset_charge: whole channel from the charge of a long-disabled ripple loop, ripple loop enable @RRL_EN@
@HEADER@
.include "@ROOT@/benches/lib/plate.spice"
.param t_rst=20u
* The third clock edge after rst_n rises starts tick 1; settle ends 126 ticks later, on the
* tick-63 edge of the second spin period. The tone's phase there is @RELEASE_DEG@ degrees.
.param t_release=221.10u
.param tone_phase={@RELEASE_DEG@ - 360*1k*t_release}

* Both supplies are up from the start, so that the preset charge is held at t = 0: a vdda ramp
* from zero would forward-bias the pseudo-resistors' wells and drain the input nodes first.
vddd vddd_src 0 {vddd}
rvddd vddd_src vddd 1
cvddd vddd 0 1n
vdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
cvdda vdda 0 1n
iref vdda iref 10u

* 640 kHz clock with 20 ns edges, reset and loop enable, each through 100 Ohm
vclk_freq clk_freq 0 1
aclk clk_freq clk_src clock_source
.model clock_source square(cntl_array=[0 2] freq_array=[640k 640k] out_low=0 out_high={vddd}
+ duty_cycle=0.5 rise_time=20n fall_time=20n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+5n} {vddd})
rrst rst_src rst_n 100
ven en_src 0 {@RRL_EN@*vddd}
ren en_src rrl_en 100

* plate, contact currents sensed
xplate pa pb pc pd hall plate phase_deg={tone_phase}
vsa ca pa 0
vsb cb pb 0
vsc cc pc 0
vsd cd pd 0

* channel, outputs into 10 pF
xchan vdda 0 vddd iref clk rst_n rrl_en ca cb cc cd outp outn lacspin vvp="lacspin_seq_cosim.vvp"
cloadp outp 0 10p
cloadn outn 0 10p

* charge of a long-disabled loop at tt: the input nodes (the pair's gates), the feedback
* capacitors' output plates and the integrator outputs from the operating point of
* benches/preset/long_disabled.sp without rshunt, with 10 mV added across the input nodes
.ic v(xchan.xcore.xanalog.xstage1.g1)=1.2557 v(xchan.xcore.xanalog.xstage1.g2)=1.2457
.ic v(xchan.xcore.xanalog.xstage1.k1)=1.3174 v(xchan.xcore.xanalog.xstage1.k2)=1.3000
.ic v(xchan.xcore.vip)=1.2473 v(xchan.xcore.vin)=1.2473 v(xchan.xcore.vqp)=1.2473 v(xchan.xcore.vqn)=1.2473

.save v(outp) v(outn) v(hall) v(xchan.xcore.h_c) v(rst_n) i(vdda) i(vddd) i(vsa) i(vsb) i(vsc) i(vsd)
.save v(xchan.xcore.xanalog.xstage1.g1) v(xchan.xcore.xanalog.xstage1.g2) v(xchan.xcore.h_tie) v(xchan.xcore.h_en)
.save v(xchan.xcore.vip) v(xchan.xcore.vin) v(xchan.xcore.vqp) v(xchan.xcore.vqn)
* the channel bench's options and steps
.options method=gear reltol=3e-4 xtrtol=14 rshunt=1e12
.control
tran 50n @TSTOP@ 0 1u
let vout = v(outp) - v(outn)
let iplate = (abs(i(vsa)) + abs(i(vsb)) + abs(i(vsc)) + abs(i(vsd)))/2
set wr_singlescale
wrdata @OUT@ vout v(hall) v(xchan.xcore.h_c) v(rst_n) i(vdda) i(vddd) iplate
* input nodes, ties, enable and integrator outputs for the preset's log
let gate_diff = v(xchan.xcore.xanalog.xstage1.g1) - v(xchan.xcore.xanalog.xstage1.g2)
let gate_cm = (v(xchan.xcore.xanalog.xstage1.g1) + v(xchan.xcore.xanalog.xstage1.g2))/2
let int_i = v(xchan.xcore.vip) - v(xchan.xcore.vin)
let int_q = v(xchan.xcore.vqp) - v(xchan.xcore.vqn)
wrdata preset.dat gate_diff gate_cm v(xchan.xcore.h_tie) v(xchan.xcore.h_en) int_i int_q
.endc
.end
