stage1: no operating point with the pseudo-resistors to vcm
===========================================================

Cause: with the pseudo-resistors from each input node to vcm, the only DC path
at the input nodes is a pair of back-to-back diode-connected PMOS near zero
bias. Around them the amplifier has an open DC loop with a gain near 1e6, and
ngspice found no operating point (gmin and source stepping failed, and the
transient operating point left the input nodes near the plate's 0.33 V). The
AC benches then held a false bias point. Wells at the input nodes made it
worse; wells at vdda alone helped only for one device order.

Fix: the pseudo-resistors sit across each Cfb, so they close a unity-gain DC
bias loop through the feedback chopper, and the input nodes settle at the
output common mode (vcm) through the loop. Their wells are at vdda. The gain,
noise and loop benches now converge at tt (signoff sim, gain and noise). The
same loop slowly servos the first stage's offset ripple, with a time constant
of seconds, so it does not change a millisecond transient. The small
capacitance of the pseudo-resistor adds to Cfb; the gain bench reads 59.85 dB.
