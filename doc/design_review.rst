Design review
=============

The plan was reviewed before any design work, and the review's findings were
fixed in the plan. A second reading of the plan raised three more cases (S1 to
S3 below), and the first whole-channel runs found one more (T1). This table records each case, what was built for it, and the run
that covers it. "tt" runs are at the typical corner on schematics with wire
load estimates; nothing here is extracted yet. A case whose run is not built
yet says so and is listed in ``signoff/pending``.

Severity: high breaks a binding row; medium costs margin or hides a fault;
low is cosmetic or bench-only.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - O1
     - Choppers flipping while the input capacitors float lose 1.4 to 2.7 dB of tone.
     - high
     - Every chopper changes on the read-close edge; the feedback stays closed through blanking (``lacspin_seq``).
     - ``channel`` tone gain 60.31 to 60.36 dB at the four corners; plot ``doc/plots/blanking.png``
   * - O2
     - A slow closed loop gives held benches the wrong loop sign.
     - high
     - Closed-loop bandwidth 43 kHz at tt (``gain``); each path senses with its own carrier.
     - ``loop_rrl`` (both paths negative feedback, 88 deg at tt)
   * - O3
     - A plate coefficient on the arm's own voltage gives the remainder the pattern q.
     - high
     - The A-B arm depends on its mean potential (``benches/lib/plate.spice``).
     - ``benches/plate.sp`` with ``scripts/plate_phases.py``: c2 part -54.6 uV, c and q parts 0 (tests/test_plate.py)
   * - O4
     - Noise summed at the gate hides the noise gain and the sinks' 1/f.
     - medium
     - Pair gate 4.75 pF a side (under Cin/8); sinks and sources sized for 1/f.
     - ``noise`` device listing grouped by ``scripts/noise_groups.py``: 21.5 nV/rtHz at tt, pair 1/f 17 nV/rtHz; row pending
   * - L1
     - Held benches with the loop running turn it into a DC servo.
     - high
     - ``gain`` and ``noise`` hold ``rrl_en`` low (``benches/lib/held_p1.spice``).
     - ``gain``, ``noise``
   * - L2
     - The 0.7 V tone overloads a plain sense pair.
     - high
     - 1/190 attenuator before weak-inversion pairs, current division at the output.
     - ``sense_leaf``: 9.5 nS, 0.25 % error over +-1.8 V, gm under the tone 0.999 of gm at rest
   * - L3
     - Settle switches shorting Cfb closed an unstable unity-gain loop.
     - high
     - Settle ties inputs and both Cfb plates to vcm with the feedback chopper open; release in three ticks.
     - ``channel`` start-up; plot ``doc/plots/settle.png``
   * - L4
     - Loop unity gain an RC product falls at ss_cold.
     - medium
     - Sense gm from a weak-inversion pair, bias tracking the input pair's.
     - ``loop_rrl`` unity gain 603 Hz (ss_hot), 859 Hz (tt), 1229 Hz (ff_cold); ss_cold finds no crossing (pending)
   * - L5
     - A loop-off reference with the integrators merely reset still injects their offset.
     - medium
     - ``rrl_en`` low steers both feedback transconductors into ``dump`` (gm_leaf: 7 pA left).
     - ``gm_leaf`` (7 pA left with ``en`` low); ``channel`` loop-off runs
   * - B1
     - The loop's gain chain did not close with a 10 uA sense pair.
     - high
     - Sense 9.5 nS, feedback 2.2 uS, C_int 20 pF.
     - ``loop_rrl`` log: unity gain 838 Hz in each path at tt
   * - B2
     - The quadrature injection timed differently from the plate remainder.
     - medium
     - The c2 chopper changes on the read-close edge like every chopper.
     - ``channel`` suppression 57.3 to 58.1 dB at tt, ss_hot and ff_cold; ss_cold pending
   * - B3
     - No row loads the in-phase path without mismatch.
     - medium
     - ``suppression_mismatch`` and ``settling_mismatch`` run the bench on three seeds.
     - settling 9 to 12 periods; suppression 6.0 to 10.5 dB, pending
   * - B4
     - Settle mode formed an unchecked loop.
     - high
     - As L3.
     - As L3
   * - B5
     - The noise budget was set at 27 C.
     - medium
     - The noise row runs at every corner.
     - ``noise``: 21.5 (tt), 26.6 (ss_hot), 18.7 (ss_cold), 18.2 (ff_cold) nV/rtHz; row pending
   * - R1
     - Opening the feedback while blanked integrates branch mismatch on the Miller capacitor.
     - high
     - The loop stays closed through blanking with every chopper in its old phase.
     - plot ``doc/plots/blanking.png``; mismatch seed not run yet (pending)
   * - R2
     - Loop sized at the hot minimum of gm1.
     - medium
     - Sense pairs in weak inversion on the same kind of reference as the input pair.
     - ``loop_rrl`` at tt, ss_hot and ff_cold; sense gm 6.7 (ss_hot) to 12.4 nS (ff_cold) in ``sense_leaf``
   * - R3
     - A one-edge settle release charges Cfb to a railed output.
     - high
     - Ties open at tick 63, the feedback chopper closes at tick 0 in P4's state, choppers move at tick 1.
     - ``channel`` start-up; plot ``doc/plots/settle.png``
   * - R4
     - The release stores the Hall signal of that instant.
     - medium
     - The loop-on run releases at the tone's peak; the in-phase path cancels the sample.
     - ``channel`` settle_periods 14.0 (tt), 19.0 (ss_hot), 9.0 (ff_cold); the per-period ripple peaks at 0.66 V just after release at tt
   * - R5
     - The loop-off reference clips on mismatch seeds.
     - high
     - Output-side sources chopped by a second demodulator; the bench omits the suppression figure when the loop-off output clips.
     - loop-off peak 0.81 V at tt; mismatch seeds 0.91 to 1.06 V, none clipped (``channel`` logs); suppression_mismatch pending
   * - S1
     - A start-up sample dominates the loop-off ripple, so the ratio passes while the plate's ripple is barely reduced.
     - high
     - The figure is the lower of the magnitude ratio and each quadrature's own ratio (quadratures under 5 mV loop-off are left out); the loop-off run releases at a zero crossing of the tone.
     - ``tests/test_measure.py``; a loop-off run released at the tone's peak held 0.81 V of in-phase ripple at tt, one released at a zero crossing 90 mV (``channel`` log)
   * - S2
     - After a long time with ``rrl_en`` low the loop lacks range when enabled.
     - high
     - A rising ``rrl_en`` restarts the whole settle sequence; the pseudo-resistors now sit across Cfb, so the input nodes no longer charge towards minus the offset while the loop is off.
     - sequencer checked in a throwaway Icarus bench (the committed bench is pending); the preset-charge run is pending
   * - S3
     - The residual row varies only the offset the loop removes.
     - high
     - Not built: the residual bench will run a DC mismatch bench of ``rrl_sense`` with ``rrl_int`` and feed their error current to the model.
     - pending (residual bench and model)
   * - T1
     - Read switches opening on the bias make edge pass the plate's step to the input capacitors at the 90-degree rotations: 2.3 V jumps at the output, 0.53 V of quadrature ripple, loop-off output clipped.
     - high
     - Read switches open at tick 14, one tick before the make (``lacspin_seq``); note ``doc/notes/seq_read_open_hazard.rst``.
     - loop-off ``channel`` run at tt: no jump, 0.81 V peak, not clipped
   * - T2
     - At the 180-degree rotations (P1 to P2, P3 to P4) the make-before-break overlap closes a contact's source and ground switches together, shorting the plate source for one tick.
     - medium
     - None yet: the read switches are open during that tick and the channel's figures hold; the overlap rule needs a fix that keeps the source from saturating.
     - ``spin`` transient in the first-cut runs (source node at 13 mV during the tick); pending

