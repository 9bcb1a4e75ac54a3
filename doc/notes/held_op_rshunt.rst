Held benches: no operating point at ss_hot
==========================================

Cause: the gain, noise and loop benches found no operating point at ss_hot (and
the loop benches at ss_cold held a false one, with the amplifier's loop gain at
-42 dB). The pseudo-resistors across Cfb conduct only femtoamperes near zero
bias, and Newton could not place the nodes they define: with a linear 1e11 Ohm
resistor in their place the same bench converged and read 59.85 dB. The
whole-channel transient at ss_cold ran five to six times slower than at tt for
the same number of time points, with the same nodes.

Fix: ``rshunt=1e12`` in the sign-off's simulator options and in the channel
deck, 1 TOhm from every node to ground (1 pA at 1 V, under the junction
leakage of these nodes at 125 C). The held benches now converge at all four
corners: gain 59.83 to 59.85 dB, pm_amp 90 deg, pm_cm1 91 to 103 deg, pm_cm2
81 to 90 deg (signoff sim, each bench). The first 0.15 ms of the ss_cold
transient took 51 s instead of 285 s. loop_rrl at ss_cold still finds no
crossing and stays pending.
