two-pole loop broken as loop_cm1 breaks its own: a diode-like node a drives a large gate load b
* a: 10 uS with 0.5 pF (the driving side's own admittance)
* b: 1.5 pF only (the loaded side: gates), so the joined node's pole is at 10 uS over 2 pF, 796 kHz
* o: 1 MOhm with 10 pF, the dominant pole at 15.9 kHz; DC loop gain 100
ra a 0 100k
ca a 0 0.5p
cb b 0 1.5p
g2 o 0 b 0 1e-4
ro o 0 1Meg
co o 0 10p
g1 0 a o 0 1e-5
vinj b a dc 0 ac 1
iinj 0 b dc 0 ac 0
.control
set filetype=ascii
ac dec 20 1 1G
write loop_voltage.raw v(a) v(b)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1 1G
write loop_current.raw i(vinj)
.endc
.end
