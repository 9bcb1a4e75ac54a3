* controls held in phase P1 with the ripple loop disabled, each through 100 Ohm
.subckt held_p1 vddd vss b1 b2 b3 b4 r1 r2 r3 r4 c cn q qn c2 c2n fa fan fb fbn tie irst en enn
rb1 vddd b1 100
rb2 vss b2 100
rb3 vss b3 100
rb4 vss b4 100
rr1 vddd r1 100
rr2 vss r2 100
rr3 vss r3 100
rr4 vss r4 100
rc vddd c 100
rcn vss cn 100
rq vddd q 100
rqn vss qn 100
rc2 vddd c2 100
rc2n vss c2n 100
rfa vddd fa 100
rfan vss fan 100
rfb vss fb 100
rfbn vddd fbn 100
rtie vss tie 100
rirst vddd irst 100
ren vss en 100
renn vddd enn 100
.ends held_p1

* the same P1 hold with the ripple loop running: integrators released, feedback currents connected
.subckt held_p1_loop vddd vss b1 b2 b3 b4 r1 r2 r3 r4 c cn q qn c2 c2n fa fan fb fbn tie irst en enn
xhold vddd vss b1 b2 b3 b4 r1 r2 r3 r4 c cn q qn c2 c2n fa fan fb fbn tie irst_held en_held enn_held held_p1
rirst vss irst 100
ren vddd en 100
renn vss enn 100
.ends held_p1_loop
