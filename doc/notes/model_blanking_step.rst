model: suppression against the transistors
==========================================

The model's suppression has to agree with the transistors' within 2 dB at each
corner. Its first cut had only the offsets the plan names (the first stage's
chopped offset from a DC bench, the plate's remainder, the error current after
the sense chopper) and one closed-loop pole. At tt it read 72.0 dB against the
transistors' 47.37 dB (hand runs: the model on block decks through the tt
header with the extracted ``stage1``, against ``signoff sim ... channel --corner
tt``).

Cause: with the loop on, what the transistors leave at 10 kHz is not an offset
error but the shape of the ripple. Comparing 64-tick means of one period,
loop on, showed the output stepping by about 1.7 mV while the read switches are
open, with c's sign. The loop cancels only the square-wave part of that step,
and the rest has a 10 kHz component of about 0.19 mV. Three effects make the
step:

* The bias turning under the open read switches couples a step of about +2 uV
  onto the held input (fit at tt: +2.29 uV at the 180-degree and +1.91 uV at
  the 90-degree boundaries). In a short loop-off run with the schematic
  ``stage1`` the step was below 0.5 uV, so it comes from the extracted first
  stage's input nodes. A spin-matrix bench with the input capacitors' far
  plates on ideal sources gave -1.9 uV, the wrong sign, so the step is taken
  from the whole channel.
* While Cin floats the feedback factor rises and the amplifier settles about
  seven times faster (``loop_blank``: 306 kHz against 46.5 kHz), so the step
  reaches the output within one tick, not three.
* The extracted first stage has a chopped offset of about -22 uV that the DC
  offset bench does not see (it reads under 0.1 nV at nominal), because it
  comes from the choppers' charge with the clock running.

Fix: the model holds the read value plus a step per boundary type while no read
switch is on, and uses the blanked pole then (``loop_blank``, the amplifier's
loop with every read switch open). The channel bench folds its loop-off run
into 64 tick means over the ten measured periods, runs the model loop-off with
the DC bench's offset and no step, and takes the extra first-stage offset from
the settled read levels and each step from the change while blanked, both in
the read polarity (``model_params.fit_core``). A first version fitted a
separate 450 us loop-off run without the tone and gave the same values within
0.5 uV, at 90 s more CPU a corner. With the fit, the model reads 46.49 dB at tt
(-102.2 and -44.0 mV loop off, -0.208 mV quadrature loop on) against the
transistors' 47.37 dB (-102.5, -44.8 and -0.192 mV), 0.88 dB apart. The loop-on
figure is the model's own: nothing is fitted to the loop-on run.

The ``residual`` bench keeps to the DC mismatch benches, so the step and the
dynamic offset are zero there. At tt they leave about 0.2 uV at the plate, a
two-hundredth of the residual limit.
