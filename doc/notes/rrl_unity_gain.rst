Ripple loop: unity gain at tt four times the plan's
===================================================

Cause: the loop was sized at gm1 = 1.37 mS, the highest of the plan's corners,
but this first stage has 0.83 mS a side at tt, and the held chain of sense,
integrator and feedback transconductor gives 2 gm_s gm_fb/(s C_int). loop_rrl
read a unity gain of 3.8 kHz in each path, which widens the notch towards the
1 kHz tone.

Fix: sense tails halved and the attenuator taken to 1/190 (gm_s about 9.5 nS
per output, sense_leaf), feedback degeneration raised to 430 kOhm (2.2 uS,
+-2.1 uA at +-1 V, gm_leaf). loop_rrl now reads 838 Hz with 88 degrees in
each path at tt. The range at +-1 V is smaller than the plan's +-3 uA; the
integrator swings about +-2 V, which restores most of it.
