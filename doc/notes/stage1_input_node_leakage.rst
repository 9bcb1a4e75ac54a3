stage1: input nodes held by leakage
===================================

Cause: the input nodes (the input pair's gates, ``g1`` and ``g2`` in
``stage1``) have no DC path but the pseudo-resistors across each Cfb and the
junctions of the tie switches and of the pseudo-resistors. Near zero bias the
pseudo-resistors pass femtoamperes, so the amplifier's DC bias loop through
them closes only on currents of the size of the junctions' leakage, and at
125 C not at all. The two devices of each pseudo-resistor share an n-well at
vdda with their middle node (``r1``, ``r2``), whose well leakage pulls that
node towards vdda at 125 C.

The held channel (P1, ``rrl_en`` low, the operating point of
``benches/preset/long_disabled.sp``) shows it. ``stage1`` is the netlist
that signoff extracts from its layout (capacitance only), the other blocks
are schematics. The runs with rshunt are ``signoff sim
benches/preset/preset.toml long_disabled --corner X --samples 0``; the runs
without it are the decks that signoff wrote, run by hand with
``rshunt=1e12`` taken out.

========== ======= ============ ============= =============== ===========================
corner     rshunt  input nodes  middle node   output (diff.)  operating point
========== ======= ============ ============= =============== ===========================
tt         1e12    0.4 mV       0.24 V        -0.14 mV        Newton
tt         none    1.53 V       1.26 V        +1502 mV        Newton
ss_cold    1e12    0.01 mV      0.04 V        0.0 mV          Newton
ss_cold    none    1.43 V       1.00 V        +1273 mV        Newton
ss_hot     1e12    43 mV        1.31 V        0.0 mV          Newton
ss_hot     none    2.95 V       2.95 V        0.0 mV          Newton, input pair off
ff_hot_low 1e12    0.88 V       1.94 V        -2532 mV        transient, output at a rail
ff_hot_low none                                               none found
ff_wcs_hot 1e12    0.56 V       1.90 V        -2557 mV        transient, output at a rail
ff_wcs_hot none    0.56 V       1.98 V        -2561 mV        transient, output at a rail
========== ======= ============ ============= =============== ===========================

With the shunt, 1 TOhm to ground outweighs the pseudo-resistors at every
corner, so the held benches at the locked corners (``gain``, ``noise``, the
amplifier's loop benches) run with the pair's gates near ground instead of
near vcm. Without it Newton still converges at tt and ss_cold, but with the
output 1.3 to 1.5 V off, because nothing stronger than a junction holds the
input nodes; at ss_hot the input nodes settle 50 mV under vdda with the
input pair cut off. At ff and 125 C (ff_hot_low at 3.0 V, ff_wcs_hot at
3.3 V) there is no operating point with or without the shunt, and the
transient operating point leaves the output at a rail. There ``gain`` reads
52.47 and 57.64 dB, and ``loop_amp``, ``loop_cm1`` and ``loop_cm2`` find no
crossing (``doc/crossings.md``).

In the running channel the settle ties put the input nodes at vcm, and a run
of a few milliseconds does not see the drift: a picoampere moves 40 pF by
25 mV a second. A channel that runs for seconds, at 125 C above all, drifts
towards a state like the ones in the table. No run here shows how fast.

Fix: not built. The pseudo-resistors need a DC current that beats the
junctions at 125 C, for example each device in its own well tied to its
source, so that the middle node faces no junction to vdda, or a
pseudo-resistor biased a little on. The held benches should then find the
input nodes near vcm at every corner and crossing with and without the
shunt.
