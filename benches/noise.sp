noise: input-referred noise at 1 kHz, P1 held, ripple loop disabled, plate noiseless
.param vdd=3.3 vddd=1.2
.include lib/plate.spice
.include lib/held_p1.spice
.include ../spice/lacspin_core.spice

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u

* noiseless plate, Hall emf as a series source at contact B
xplate pa pbi pc pd hall plate noisy=0
vhb pb pbi dc 0 ac 1

* channel with held controls, outputs into 10 pF
xhold vddd 0 b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en held_p1
xdut vdda 0 vddd iref pa pb pc pd outp outn b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en lacspin_core
cloadp outp 0 10p
cloadn outn 0 10p

.control
noise v(outp,outn) vhb lin 1 1k 1k 1
setplot noise1
let vn_nv = inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"
print all > noise_devices.txt
.endc
.end
