bias: VCM line followed one resistor's spread
=============================================

Cause: the first cut mirrored the 10 uA reference into a 130 kOhm rhigh
resistor, so the VCM line carried that resistor's process spread and its
large negative temperature coefficient. The held loop bench read 1.376 V at
tt, 1.353 V at ss_hot, 1.205 V at ff_cold and 1.976 V at ss_cold. At ss_cold
on 3.0 V the output common mode followed it to 1.99 V and both integrators
sat 0.17 V from the rail, so the quadrature path had no gain.

Fix: the line is now 0.394 of the analog supply, set by two rhigh arms of the
same width and bends (RT 292 um, RB 190 um, 2.5 uA) and buffered by a PMOS
follower on a 2.5 uA tail with the 5 pF line capacitor as its dominant pole.
Only the ratio of like resistors and the supply set it, and the line takes
5.1 uA in place of 20 uA.

The `bias_leaf` bench (schematic) reads 1.300 V at tt, 1.182 V at ss_hot and
ss_cold (3.0 V) and 1.419 V at ff_cold (3.6 V). From -40 to 125 C on each
process it moves by under 1 mV, so the crossings (slow and cold, fast and hot
at 3.0 V) read 1.182 V. The spread left is the supply's, +-0.118 V over 3.0 to
3.6 V, a little over the plan's +-0.1 V.

In `loop_rrl` at ss_cold on 3.0 V (schematic) the output common mode is now
1.156 V, the sense outputs and integrator inputs 1.12 V and the integrator
outputs 1.11 to 1.13 V, and each path crosses unity at 793 Hz with 88.7
degrees. The `range_leaf` bench there gives the integrator 1.67 V of
differential swing before its gain falls to 60 dB, where the feedback
transconductor delivers 3.3 uA.
