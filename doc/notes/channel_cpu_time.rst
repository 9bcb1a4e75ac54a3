channel: CPU time of the whole-channel transient
================================================

The first cut took 1604 s of CPU for the loop-on run (5.5 ms) and 423 s for the
loop-off run (1.5 ms) at tt on one core of this machine, about 2030 s a corner,
with a PULSE clock, reltol 1e-4, a trtol of 7 for the XSPICE run and a largest
step of 200 ns. The runs below are hand runs at tt, one core each, with other
runs beside them; the figures are schematic.

Where the steps go
------------------

We saved every node over 0.45 ms of the first cut and counted the time points
of each clock tick from 0.35 to 0.45 ms: 48 a tick on average.

* A quiet tick took 28 points. The circuit holds no step there: 22 of them are
  restarts after the four corners of the PULSE clock. ngspice cuts the step to
  1.6 to 2 ns after each corner and doubles it back to the 200 ns limit.
* The 16 ticks of a spin period that carry a control edge took 100 to 130
  points each, two thirds of the run. About 65 of them fall at 7 to 50 ps over
  1.5 ns while the latches of the kit's level shifters (``lvld``, ``lvld_n``)
  switch, whichever controls move on that edge.

Attempts
--------

==========================================================  ==========  ==========  ======
bench                                                        loop on     loop off    ratio
==========================================================  ==========  ==========  ======
first cut (PULSE clock, 5.5 and 1.5 ms)                      1604 s      423 s       1
1: square clock, complements at 3.3 V, 5.03 and 1.3 ms       1002 s      254 s       0.62
2: as 1 with reltol 3e-4, trtol 14, largest step 1 us        698 s       192 s       0.44
3: as 2 with reltol 1e-3                                     stopped at 8.7 us ('timestep too small' at vddd)
==========================================================  ==========  ==========  ======

The bench keeps attempt 2. The third of the first cut's CPU (about 680 s) is
not reached; the level shifters' latches set the rest.

* The clock is XSPICE's ``square`` source, whose corners are temporary
  breakpoints, so ngspice lands a step on each corner without the restart. A
  quiet tick then takes 14 points (0.45 ms in 103 s against 136 s). The edges
  stay 20 ns long and are hit exactly, so the largest step no longer sets the
  clock's timing.
* A clock made in the event domain (``d_source`` or ``d_osc`` straight into the
  sequencer) was dropped: ``d_cosim`` cannot back up, and when ngspice cut a
  step back behind a clock edge the sequencer stayed ahead ('XSPICE time is
  behind vtime') and the run ended early without an error.
* The loop-on run ends ten periods after the latest settling that it can judge,
  40.04 periods after ``rst_n`` rises; a later settling prints no figure. The
  loop-off run needs the amplifier settled after the release at 221 us and its
  ten measured periods.

What the faster bench moves
---------------------------

Over the same windows (4.03 to 5.03 ms loop on, 0.3 to 1.3 ms loop off) the
first-cut bench gave 60.322 dB of tone gain and 54.73 dB of suppression on the
first-cut circuit, and bench 1 gave 60.328 dB and 54.82 dB on the same circuit.
On the circuit with the complements, bench 2 against bench 1 moved the tone by
0.0001 dB and the suppression by 0.30 dB (55.17 against 54.87 dB).

The shorter record moves the window, and that moves the suppression figure more
than the bench does. In the first-cut run itself the loop-on ripple is 0.170 mV
over 4.03 to 5.03 ms and 0.124 mV over 4.5 to 5.5 ms, so the same run reads
54.7 or 58.1 dB. At about -75 dB of the tone this residual wanders by a few dB
from window to window; it lies 25 dB inside the suppression row.

In the sign-off run in a clean clone (``.ci/run``) of the design with the new
bias transitions and the extracted stage1, the channel took 863 s loop on and
207 s loop off at tt, 0.53 of the first cut; the README lists every corner and
seed. The extracted stage1 is simulated with each transistor's parallel
fingers merged (``layout/merge_fingers.py``): with Magic's 313 fingers as
separate devices the loop-on run had reached 4.5 ms after 21 minutes of CPU.
