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
0.3 uA tail) compares the common mode of the integrator's inputs with that of
its outputs, which the integrator's CMFB holds at vcm, and trims the sense
sinks ahead of the choppers by -50% to +50%, so the sinks' own mismatch is
chopped like the pair's. Half of each sink diode's current is fixed, half
comes from the amplifier. Because it compares input with output, the trim
rests while the reset switch joins them: a first version that compared the
inputs with vcm fought the CMFB over that node in reset.

The `sense_error` bench holds each path at the sense input that nulls the
integrator's input current, once with the chopper straight and once crossed,
and takes the part that does not flip as the error current. `sense_chop` runs
both choppers at 10 kHz and reads the drift of each integrator over ten
periods, so charge injection and the chopper's switched capacitance count too.
`make sense-error` runs both over 30 mismatch seeds at tt and ss_hot; the
figures are in the table below (schematic, 3 sigma of the worse path).

=========  =========  =========  ==========
bench      tt         ss_hot     budget
=========  =========  =========  ==========
DC         2.9 pA     3.4 pA     17 pA (12 pA at ss_hot's 6.7 nS)
chopped    5.2 pA     6.0 pA     as above
=========  =========  =========  ==========

The offset ahead of the chopper is about 0.9 nA rms and is chopped.

The trim crosses unity at 4.6 kHz (ss_hot) to 10.6 kHz (ff_cold) with 88
degrees or more, below the integrator's own CMFB at 0.5 to 0.9 MHz
(`loop_int_cm`, schematic). In reset its return ratio stays near -54 dB.
