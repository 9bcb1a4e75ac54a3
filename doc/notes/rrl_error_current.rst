Ripple loop: current after the sense chopper set the residual
=============================================================

Cause: the integrator held its own input common mode with a source and a sink
on each input. Those legs sat after the sense chopper, so their mismatch was a
DC current that the loop could not tell from ripple. On three tt mismatch
seeds it was 0.2 to 0.3 nA, and over a 9.5 nS sense transconductor the loop
settled with 19 to 58 mV of ripple at the output.

Fix: the integrator has no hold of its own. Its inputs see only the sense
choppers, the gates of its input pair, the gates of the sense block's
common-mode amplifier and its reset switch. That amplifier (one for each path,
0.3 uA tail) compares the gates of the two integrator inputs with vcm and trims
the sense sinks ahead of the choppers by -50% to +50%, so the sinks' own
mismatch is chopped like the pair's. Half of each sink diode's current is
fixed, half comes from the amplifier.

The `sense_error` bench holds each path at the sense input that nulls the
integrator's input current, once with the chopper straight and once crossed,
and takes the part that does not flip as the error current. Over 30 mismatch
seeds (`make sense-error`, schematic) the worse path spreads 4.9 pA at tt and
5.7 pA at ss_hot (3 sigma), against 17 pA, that is 0.5 and 0.85 mV at the
output. The offset ahead of the chopper is about 0.9 nA rms and is chopped.
Chopper charge injection is not in this DC figure.

The common-mode trim crosses unity at 5.1 kHz (ss_hot), 8.8 kHz (tt) and
13.9 kHz (ff_cold) with 113 degrees or more, below the integrator's own CMFB
at 1.2 to 1.7 MHz (`loop_int_cm`, schematic). At ss_cold its return ratio
flattens within 2.5 dB of unity from 10 to 100 kHz with less than 45 degrees of
lag, so the crossing (50 kHz) moves easily but the margin stays near 160
degrees. In reset both loops regulate the same node. The CMFB then wins, and
the trim's return ratio stays below 0 dB at every frequency.
