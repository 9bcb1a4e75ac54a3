lacspin_seq: read switches opened on the bias make edge
=======================================================

Cause: the first cut opened the read switches and made the next phase's bias
on the same clock edge (tick 15 of a phase). At the P2 to P3 and P4 to P1
boundaries the new bias contacts are the old read contacts, so the source and
ground reached the input capacitors through read switches that were still
turning off. The loop-off run at tt jumped by 2.3 V at those two boundaries
and recovered over about ten ticks, which read as 0.53 V of quadrature ripple
and clipped the output (build/chtest2, measured with scripts/measure.py).

Fix: the read switches open one tick earlier, at tick 14, so the blanked
interval is ticks 14, 15 and 0: read open, bias make, bias break, and the read
switches close with the carriers at tick 1. The plate still has a whole tick to
settle after the break.
