stage1: a current-limited DC path across Cfb, tried and not landed
=================================================================

The input nodes still rest on the simulator's rshunt in the held benches
(``stage1_input_node_leakage.rst``). We drew and ran one DC path across each
Cfb that holds the gates at vcm in every held bench without rshunt, but it
breaks the running channel, so the design here is unchanged and
``input_node_dc`` stays in ``signoff/pending``. This note keeps what was
built and measured so that the next attempt starts from it.

What was built
--------------

Each side had a series pair of long devices between the input node (``g1``)
and the feedback side of Cfb (``k1``): a PMOS (W 0.5 um, L 20 um) on the input
node with its gate at ``gp`` and its well tied to vcm, and an NMOS of the same
size on the feedback side with its gate at ``gn``. ``gp`` and ``gn`` came from
diode-connected replicas (W 40 um, L 1 um) with their sources at vcm, each fed
about 200 pA by a two-step division of the stage's 10 uA bias line. In DC the
pair saturates at the replica current over 1600, whichever way the drop falls,
and the input node faces its own well at no bias, so no reverse-biased well
leaks onto it.

Junction leakage at 125 C, read from the kit's models in a hand run: the settle
tie's n+ drain 0.04 pA, the p+ diffusion of a W 0.5 um PMOS in a vdda well
2 pA (reverse-biased by 1.8 V), a 3 um by 6 um n-well to the substrate 77 pA.
The p+ diffusion in the vdda well is what pulls today's gates towards vdda at
ss_hot without rshunt.

What it gave (``signoff sim``, ``stage1`` extracted, no rshunt)
---------------------------------------------------------------

- Held operating point: gates 0.16, 6.3, 0.04 and 0.05 mV from the output
  common mode at tt, ss_hot, ss_cold and ff_cold, 0.22 to 0.38 mV on the three
  tt mismatch seeds; 3.8 and 3.9 mV at ff and 125 C (3.0 and 3.3 V) on the
  schematic.
- Held gain 59.54 to 59.59 dB with Cfb unchanged, 59.99 to 60.09 dB with Cfb
  drawn 5.0 um square; the low-frequency corner 7.6 to 10.4 Hz.
- The two halves and the bias chain alone (hand run, ideal sources): 0.08 to
  0.16 pA at 27 C and -40 C, 0.19 to 0.53 pA at 125 C for a drop of 0.9 V
  either way, 3 to 8 pS at zero drop.
- Noise at 1 kHz unchanged within 0.1 nV/rtHz (10.86 nV/rtHz at tt).
- pm_amp, pm_cm1, pm_cm2, pm_int and pm_int_cm met at the four corners.

Newton needed ``gmin=1e-15 abstol=1e-14 itl1=400 pivtol=1e-19`` and
``.nodeset`` lines for the input and middle nodes. The sparse solver's default
pivot tolerance (1e-13) dropped the middle nodes' pivots, and the default gmin
(1e-12 S) outweighed the path itself. With the defaults the solver fell back
to a transient operating point and stopped with the gates near 0.5 V and the
output at a rail.

Why it was not landed
---------------------

- The running channel at tt: the loop-off ripple grew from 159 mV to 1681 mV
  over the ten measured periods and clipped, and the loop-on ripple settled at
  779 mV. The same run with the path's NMOS gates tied to vss read a flat 97 mV,
  while rshunt or a tighter abstol changed nothing, so the path itself does it.
  Cause, as we read it: ``k1`` swings with the chopped output, and in the half
  period when it sits below vcm the NMOS on the feedback side is fully on with
  some 46 fF of channel under its 10 um2 gate. When ``k1`` rises again that
  channel charge and the middle node's own charge leave through the PMOS into
  the input node, and nothing returns it on the falling edge. That rectifies
  some tens of femtocoulombs a period, about 60 pA into the input nodes, which
  grows with the output swing.
- ``gn`` charges at 200 pA and reaches its value only about 1 ms after the
  supply ramp, past the settle release.
- ``loop_rrl`` found no operating point at tt, and the model's blanked deck has
  no DC state at all with the read switches open (its read outputs float by
  design while blanked).
- A held transient of 600 s at 125 C from gates 0.3 V off did not finish in
  30 minutes of CPU.

Next attempt
------------

A path element on the feedback side must never turn fully on as ``k1`` swings
by the output, or its charge must be returned on both edges: for example a
gate that follows ``k1`` rather than vcm, a path taken from the unchopped
output through its own chopper, or devices of minimum area on that side with
the limiting device alone of long length. ``gn`` and ``gp`` need a start-up
that settles them within the settle time.
