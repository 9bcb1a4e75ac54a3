* controls held in phase P1 with the ripple loop disabled, each through 100 Ohm
.subckt held_p1 vddd vss b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en
rb1 vddd b1 100
rb2 vss b2 100
rb3 vss b3 100
rb4 vss b4 100
rr1 vddd r1 100
rr2 vss r2 100
rr3 vss r3 100
rr4 vss r4 100
rc vddd c 100
rq vddd q 100
rc2 vddd c2 100
rfa vddd fa 100
rfb vss fb 100
rtie vss tie 100
ren vss en 100
.ends held_p1

* the same P1 hold with the feedback currents connected; each integrator's reset is the bench's own
.subckt held_p1_loop vddd vss b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en
xhold vddd vss b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en_held held_p1
ren vddd en 100
.ends held_p1_loop
