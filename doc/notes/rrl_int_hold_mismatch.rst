rrl_int: input hold legs set an unchopped offset current
========================================================

Cause: the devices that hold the integrator's input common mode sit after the
sense chopper, so any difference between the two legs is a differential input
current that the ripple loop cannot tell from ripple. The first cut fed each
input 0.12 uA from a short PMOS source and sank it with 8 um2 NMOS sinks in
moderate inversion: about 7 nA at one sigma, against the 0.5 nA budget
(1.4 nA is 40 uV at the plate).

Fix: the legs carry only about 55 nA (40 nA from the source plus the sense
block's own 15 nA) and are long strong-inversion devices: PMOS sources W 0.8
L 100, NMOS sinks W 2 L 100. Twelve tt mismatch samples of the inputs give
0.15 nA rms differential (build/rrl/mc_hold.sp). The price is a one-sided
range: the hold sources at most 40 nA a side.
