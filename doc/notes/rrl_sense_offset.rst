rrl_sense: offset current before the chopper
============================================

Cause: the sense offset is chopped, but the integrator still turns it into a
triangle at 10 kHz that the feedback transconductor injects. The first cut had
8 um2 NMOS sinks in moderate inversion and 80 um2 pairs: 5 nA rms offset
current over twelve tt mismatch samples, equal to 0.17 V at the amplifier
output, and a 25 mV peak-to-peak triangle on the integrator.

Fix: sinks W 2 L 40 in strong inversion and pairs W 40 L 8: 1.3 nA rms
(build/rrl/mc_sense.sp), the same gm and current.
