noise: held .noise sweep for the chopped input-referred noise estimate, P1 held, integrators in reset
.param vdd=3.3 vddd=1.2
.include lib/plate.spice
.include lib/held_p1.spice
.include ../spice/lacspin_core.spice

* spinning and blanking; the held sample grows with the blanked fraction squared, so the fraction
* here is the rms of 2 ticks at the 90-degree boundaries and 4 at the 180-degree ones, of 16
.csparam blanked_fraction = {sqrt((2*2 + 4*4)/2)/16}
.csparam phase_time = 25u
.csparam spin_frequency = 10k
.csparam signal_frequency = 1k
.csparam last_harmonic = 15
* the two 40 pF input capacitors in series, as a read-open edge samples them differentially
.csparam sample_capacitance = 20p

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u

* plate with its thermal noise, which the estimate logs and leaves out; Hall emf in series at contact B
xplate pa pbi pc pd hall plate noisy=1
* The plate's quadratic bridge term has a second root near -1 kV, where Newton landed once the
* netlist order changed; the nodeset starts it at the real one.
.nodeset v(pa)=0.7 v(pbi)=0.35 v(pc)=0 v(pd)=0.35
vhb pb pbi dc 0 ac 1

* P1 controls with the feedback transconductors connected
xhold vddd 0 b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en held_p1_loop
xctrl vdda 0 vddd b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en
+ h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 h_c h_cn h_q h_qn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_tie h_en h_enn lacspin_ctrl

* both integrators held in reset by the bench, so that no loop forms while their noise counts
vrst rst_src 0 {vddd}
rrst rst_src rst 100
xbufr l_rst rst vddd 0 sg13g2_buf_1
xlsr vddd vdda 0 l_rst h_rst sg13g2_LevelUp

* channel with every loop of lacspin_core closed, outputs into 10 pF
xdut vdda 0 iref pa pb pc pd outp outn outp outn cm1 cm1 cm2 cm2 vip vin vip vin vqp vqn vqp vqn
+ h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 h_c h_cn h_q h_qn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_tie h_rst h_rst h_en h_enn lacspin_analog
cloadp outp 0 10p
cloadn outn 0 10p

.control
* the parameters, then one sweep over every odd multiple of the signal frequency up to the last sideband
echo "temperature = $temp" > noise_parameters.txt
echo "blanked_fraction = $&blanked_fraction" >> noise_parameters.txt
echo "phase_time = $&phase_time" >> noise_parameters.txt
echo "spin_frequency = $&spin_frequency" >> noise_parameters.txt
echo "signal_frequency = $&signal_frequency" >> noise_parameters.txt
echo "last_harmonic = $&last_harmonic" >> noise_parameters.txt
echo "sample_capacitance = $&sample_capacitance" >> noise_parameters.txt
let top = last_harmonic*spin_frequency + signal_frequency
let points = (top - signal_frequency)/(2*signal_frequency) + 1
noise v(outp,outn) vhb lin $&points $&signal_frequency $&top 1
setplot noise1
set filetype=ascii
write noise_sweep.raw
.endc
.end
