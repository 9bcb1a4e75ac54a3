stage1: input nodes held by leakage at 125 C
============================================

Cause: the input nodes (the input pair's gates, ``g1`` and ``g2`` in
``stage1``) have no DC path but the pseudo-resistors across each Cfb and the
junctions of the tie switches and of the pseudo-resistors. Near zero bias the
pseudo-resistors pass femtoamperes. Their two devices share an n-well at vdda
with the middle node (``r1``, ``r2``), so at 125 C the well's leakage lifts
that node towards vdda and both devices see no gate drive. The input nodes
then sit wherever the junctions put them, and the amplifier's DC loop through
the pseudo-resistors is open.

The held channel (P1, ``rrl_en`` low, the operating point of
``benches/preset/long_disabled.sp``, schematic) shows it. The runs with
rshunt are ``signoff sim benches/preset/preset.toml long_disabled --corner X
--samples 0``; the runs without it are the same decks with ``rshunt=1e12``
taken out, by hand, and with 0 V probes at ``g1``.

========== ======= ============ ================ =============== =========================
corner     rshunt  input nodes  middle node r1   output (diff.)  operating point
========== ======= ============ ================ =============== =========================
tt         1e12    9.6 mV                        0.0 mV          Newton
tt         none    1.14 V       1.35 V           0.0 mV          Newton
ss_cold    1e12    0.4 mV                        0.0 mV          Newton
ss_cold    none    1.16 V       1.18 V           0.0 mV          Newton
ss_hot     1e12    0.79 V                        -22.5 mV        Newton
ss_hot     none    2.95 V       2.95 V           0.0 mV          Newton, input pair off
ff_hot_low 1e12    0.56 V                        -2181 mV        transient, output at rail
ff_hot_low none    0.56 V       2.81 V           -2177 mV        transient, not settled
========== ======= ============ ================ =============== =========================

Without the shunt, ss_hot settles with the input nodes 50 mV under vdda and
the input pair cut off. At ff and 125 C (ff_hot_low at 3.0 V, and ff_wcs_hot
at 3.3 V) there is no operating point at all: the transient operating point
stops with the output at the rail and 0.13 nA still charging each input node.
There ``gain`` reads 58.46 dB (ff_hot_low) and ``loop_amp``, ``loop_cm1``
and ``loop_cm2`` fail (``doc/crossings.md``). With the shunt, 1 TOhm to
ground outweighs the pseudo-resistors at every corner, so the held benches at
the locked corners run with the pair's gates between 0 and 0.8 V instead of
near vcm.

In the running channel the settle ties put the input nodes at vcm, and a
run of a few milliseconds does not see the drift: a picoampere moves 40 pF by
25 mV a second. A channel that runs for seconds at 125 C drifts towards the
state in the table. No run here shows how fast.

Fix: not built. The pseudo-resistors need a DC current that beats the
junctions at 125 C, for example each device in its own well tied to its
source, so that the middle node faces no junction to vdda, or a larger
device. The held benches should then find the input nodes near vcm at every
corner and crossing with and without the shunt.
