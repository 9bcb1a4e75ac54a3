gain: plate to output at 1 kHz, P1 held, ripple loop disabled
.param vdd=3.3 vddd=1.2
.include lib/plate.spice
.include lib/held_p1.spice
.include ../spice/lacspin_core.spice

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 10u

* plate, Hall emf as a series source at the read contacts
xplate pa pbi pc pdi hall plate noisy=0
* The plate's quadratic bridge term has a second root near -1 kV, where Newton lands for some
* netlist orders; the nodeset starts it at the real one.
.nodeset v(pa)=0.7 v(pbi)=0.35 v(pc)=0 v(pdi)=0.35
vhb pb pbi dc 0 ac 0.5
vhd pd pdi dc 0 ac -0.5

* channel with held controls, outputs into 10 pF
xhold vddd 0 b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en held_p1
xdut vdda 0 vddd iref pa pb pc pd outp outn b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en lacspin_core
cloadp outp 0 10p
cloadn outn 0 10p

.control
ac dec 20 10 10Meg
let gain = db(v(outp)-v(outn))
meas ac gain_db find gain at=1k
meas ac bw_hz when gain=57 fall=last
.endc
.end
