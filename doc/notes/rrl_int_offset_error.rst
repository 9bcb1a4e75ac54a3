rrl_int: its offset over the sense output was the chopped error current
=======================================================================

Cause: with the choppers running (`sense_chop`, 10 tt seeds, schematic) the
error current after the sense chopper spread 3.8 pA (1 sigma) in the in-phase
path, 11.5 pA at 3 sigma, and 13 pA at ss_hot, where the budget is 1.8 mV times
6.7 nS, 12 pA. The error did not move when the chopper switches were halved,
so charge injection was not its source. It grew by a factor of 1.37 at a 20 kHz
chopping rate and followed the DC figure seed by seed: the integrator's input
offset drives a current through the sense output's conductance and through
the chopper's internal nodes, which the chopper swaps between the two inputs
like a switched capacitor. The integrator's folding sinks (16 um2) were the
larger part of that offset.

Fix: the integrator's pair is 80 um2 a device and its sinks 36 um2, which
brought the chopped spread to 2.4 pA at tt. Sinks of 64 um2 did better for the
offset but cost 0.4 V of swing at ss_hot and left the CMFB 50 degrees at
ff_cold through their gate capacitance. The CMFB's resistors are doubled to
4 MOhm, which moves its crossing from 1.4 MHz to about 0.7 MHz, keeps
`loop_int_cm` above 73 degrees and doubles its linear range.
