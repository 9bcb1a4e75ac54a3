lacspin_seq: source shorted at the 180-degree bias overlaps
==========================================================

Cause: the first cut made every boundary with one tick of overlap, the next
phase's bias on at slot 15 and the old one off at slot 0. That is right at the
90-degree boundaries (P2 to P3, P4 to P1), whose contact pairs are disjoint.
At P1 to P2 and P3 to P4 the new source contact is the old sink contact, so for
that tick both bias switches of two contacts were on. The 200 uA source then
ran straight into vss through contact A or C (B or D), its node fell to 13 mV in
the first whole-channel runs, and hardly any current went through the plate.
The read switches were open, so the channel's figures did not show it, but
the source saturated and kicked the plate when the tick ended.

Fix: at a 180-degree boundary the bias steps through the state two phases on
(P3's between P1 and P2, P1's between P3 and P4), making before breaking at
each step. The bias switches now load on the falling clock edge and everything
else on the rising edge, so each bias step lies half a tick (0.78 us) from the
nearest read edge. That is enough for the plate to settle after the last break,
and it halves the blanking at the 90-degree boundaries. The read switches close
at slot 1 at every boundary, as before, and open at slot 15 before a 90-degree
boundary and at slot 13 before a 180-degree one. The ``spin`` bench
(``benches/leaf/spin.sp`` with ``scripts/spin_check.py``) fails on any instant
where a contact has both bias switches on, on any instant where no bias switch
is on, on any half tick whose mean plate current leaves 200 uA +- 10%, and
when a contact still moves by more than 0.66 mV (0.1% of the plate's drop) in
the last 200 ns before a read-close edge.

With the first cut's timing the ``spin`` bench fails as it should (schematic,
tt): contacts A and C, then B and D, have both switches on for a whole tick,
the source node falls to 13.4 mV and the plate current to 0 uA. With the fix it
reads no overlap and no gap, the source node stays above 0.34 V, and the half
tick means of the plate current lie within 200.56 to 203.28 uA at tt, 199.10 to
201.77 at ss_cold and 201.81 to 204.60 at ff_cold. The contacts move by at
most 6.0 uV (tt), 11.4 uV (ss_hot) and 4.1 uV (ss_cold, ff_cold) in the last
200 ns before the read switches close, so half a tick is ample for the plate
(schematic, ``signoff sim signoff/lacspin.toml spin --samples 0``).

The short also bent the whole-channel tone gain. The bench's Hall reference
v(hall) follows the plate current, so it fell to zero for the two shorted ticks
of each period, and its 1 kHz amplitude read 684 uV instead of 706 uV. In two
``channel`` runs at tt on the same control drivers (schematic), the first cut's
timing and the fix give the same loop-off output tone, 694.5 mV, but
``tone_gain_db`` reads 60.35 dB with the first and 60.07 dB with the second.
The first cut's figure was 0.28 dB high. Suppression reads 58.4 and 55.6 dB,
since the loop-on ripple rises from 0.12 to 0.15 mV and the loop-off ripple
falls from 102 to 97 mV.

We considered steps half a tick apart at 180 degrees, which would need bias
switches on both clock edges. With one register on one edge for each output,
no assignment of edges lets all four steps alternate, so the steps stay one
tick apart.

The edges below are in ticks from the start of P1, where t.5 is the falling
edge in the middle of tick t. The pattern repeats every 64 ticks.

=======  ================  ================  ==================================
output   on at             off at            use
=======  ================  ================  ==================================
b1       45.5, 63.5        14.5, 48.5        P1's bias, and between P3 and P4
b2       15.5              32.5              P2's bias
b3       13.5, 31.5        16.5, 46.5        between P1 and P2, and P3's bias
b4       47.5              0.5               P4's bias
r1       1                 13                P1 read
r2       17                31                P2 read
r3       33                45                P3 read
r4       49                63                P4 read
c        1                 33                high in P1 and P2
q        49                17                high in P4 and P1
c2       1, 33             17, 49            high in P1 and P3
fa, fb   fa = c, fb = not c once the loop is closed, both low while settling
tie      high in reset and settle, low from tick 63 of the second period
en       changes at tick 1 (P1 read close)
=======  ================  ================  ==================================

The blanked fraction D of a 25 us phase is 2/16 (3.1 us) at the 90-degree
boundaries and 4/16 (6.25 us) at the 180-degree ones, against 3/16 at every
boundary before. The noise that the hold adds goes with the mean of D squared
over the four boundaries, which equals that of 3.16 ticks at every boundary, so
the plate's held term rises from about 19 to about 20 nV/rtHz at 25 C
(estimated from 2 kT/C T D^2, not simulated). The settle release keeps its
ticks: the ties open on the tick-63 edge, the feedback chopper closes at tick 0
in P4's state, and every chopper moves to P1 at tick 1.
