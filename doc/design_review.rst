Design review
=============

The plan was reviewed before any design work, and the review's findings were
fixed in the plan. A second reading of the plan raised three more cases (S1 to
S3 below), the first whole-channel runs found two more (T1, T2), the review of
the first landing found nine (F1 to F9), drawing and closing the corners
found five (P1, X1, X2, C1, C2), and the sequencer's checks and the model found
Q1, Q2 and M1 to M3, the review of the second landing found G1 and G2, and the review of the third found H1 and H2. This table records each case, what was built for
it, and the run that covers it. Unless a row says otherwise, figures come from
the sign-off run of the current design (``signoff run signoff/lacspin.toml`` through ``.ci/run`` in a clean clone),
with ``stage1`` extracted from its layout and the other blocks schematics with
wire-load estimates. A case whose run is not built yet says so and is listed
in ``signoff/pending``.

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
     - ``channel`` tone gain 59.64 to 59.74 dB at the four corners; plot ``doc/plots/blanking.png``
   * - O2
     - A slow closed loop gives held benches the wrong loop sign.
     - high
     - Closed-loop bandwidth 43 kHz at tt (``gain``); each path senses with its own carrier.
     - ``loop_rrl`` (both paths negative feedback, 88.5 to 88.8 deg at the four corners)
   * - O3
     - A plate coefficient on the arm's own voltage gives the remainder the pattern q.
     - high
     - The A-B arm depends on its mean potential (``benches/lib/plate.spice``).
     - ``benches/plate.sp`` with ``scripts/plate_phases.py``: c2 part -54.6 uV, c and q parts 0 (tests/test_plate.py)
   * - O4
     - Noise summed at the gate hides the noise gain and the sinks' 1/f.
     - medium
     - Pair gate 4.75 pF a side (under Cin/8); sinks and sources sized for 1/f.
     - ``noise`` log: the pair is 7.4 of the 10.6 nV/rtHz chopped estimate at tt (hand run, schematic)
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
     - ``loop_rrl`` unity gain 602 Hz (ss_hot), 793 Hz (ss_cold), 859 Hz (tt), 1228 Hz (ff_cold), hand runs on the schematic; ``settling`` 9.0 to 19.0 periods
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
     - ``channel`` suppression 45.1 to 51.4 dB at the four corners
   * - B3
     - No row loads the in-phase path without mismatch.
     - medium
     - ``suppression_mismatch`` and ``settling_mismatch`` run the bench on three seeds.
     - ``suppression_mismatch`` 36.7 to 46.0 dB, ``settling_mismatch`` 14.0 to 16.0 periods
   * - B4
     - Settle mode formed an unchecked loop.
     - high
     - As L3.
     - As L3
   * - B5
     - The noise budget was set at 27 C.
     - medium
     - The noise row runs at every corner.
     - ``noise``: 10.8 (tt), 14.3 (ss_hot), 9.0 (ss_cold), 8.8 (ff_cold) nV/rtHz
   * - R1
     - Opening the feedback while blanked integrates branch mismatch on the Miller capacitor.
     - high
     - The loop stays closed through blanking with every chopper in its old phase.
     - plot ``doc/plots/blanking.png``; the three mismatch seeds of ``channel`` (tone and suppression met)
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
     - ``channel`` settle_periods 15.0 (tt), 19.0 (ss_hot), 16.0 (ss_cold), 9.0 (ff_cold)
   * - R5
     - The loop-off reference clips on mismatch seeds.
     - high
     - Output-side sources chopped by a second demodulator; the bench omits the suppression figure when the loop-off output clips.
     - loop-off peak 0.81 V at tt in the first landing; ``suppression_mismatch`` met on three seeds, none clipped
   * - S1
     - A start-up sample dominates the loop-off ripple, so the ratio passes while the plate's ripple is barely reduced.
     - high
     - The figure is the lower of the magnitude ratio and each quadrature's own ratio (quadratures under 5 mV loop-off are left out); the loop-off run releases at a zero crossing of the tone.
     - ``tests/test_measure.py``; a loop-off run released at the tone's peak held 0.81 V of in-phase ripple at tt, one released at a zero crossing 90 mV (``channel`` log)
   * - S2
     - After a long time with ``rrl_en`` low the loop lacks range when enabled.
     - high
     - A rising ``rrl_en`` restarts the whole settle sequence; the pseudo-resistors now sit across Cfb, so the input nodes no longer charge towards minus the offset while the loop is off.
     - ``make preset-charge``: from a 10 mV preset the ties leave 1.8 uV and the ripple settles in 15.04 periods at tt; ``make restart-enable``: 15.24 periods after the ``rrl_en`` edge (hand runs, schematic; ``doc/notes/preset_charge.rst``); ``seq_bench``: restart, release and disable at the P1 read-close edge, 0 failures
   * - S3
     - The residual row varies only the offset the loop removes.
     - high
     - Half built: ``sense_error`` and ``sense_chop`` give the error current after the sense chopper over 30 seeds (see F2); the model is not built.
     - pending (residual bench and model)
   * - T1
     - Read switches opening on the bias make edge pass the plate's step to the input capacitors at the 90-degree rotations: 2.3 V jumps at the output, 0.53 V of quadrature ripple, loop-off output clipped.
     - high
     - Read switches open before the first bias change, now half a tick before it (slot 15 at 90 degrees, 13 at 180); note ``doc/notes/seq_read_open_hazard.rst``.
     - ``channel`` loop-off runs at the four corners, none clipped
   * - T2
     - At the 180-degree rotations (P1 to P2, P3 to P4) the make-before-break overlap closes a contact's source and ground switches together, shorting the plate source for one tick.
     - medium
     - As F1.
     - As F1.
   * - F1
     - At the 180-degree rotations the make-before-break overlap shorted the plate source for a tick (13 mV) and dropped the bench's Hall reference, so the tone gain read 0.28 dB high.
     - high
     - The bias steps through the state in between (P3's between P1 and P2, P1's between P3 and P4), one tick a step, making before breaking, on the falling clock edge; read switches close at slot 1 at every boundary.
     - ``spin`` bench at the four corners (hand runs, schematic): no overlap or gap, plate current 199.1 to 204.6 uA; the first cut's timing fails it (4 overlap ticks, 0 uA); tone gain 59.70 dB against the held 59.54 dB at tt; note ``doc/notes/seq_bias_overlap_short.rst``
   * - F2
     - DC current after the sense chopper (the integrator's input hold, 0.2 to 0.3 nA) set the loop's residual: 6 to 10.5 dB on the mismatch seeds.
     - high
     - The integrator's input hold is gone; each path's trim amplifier compares its integrator's input and output common mode through gates and trims the sense sinks ahead of the choppers; larger integrator pair and sinks.
     - ``make sense-error`` (hand run, schematic): 2.9 and 3.4 pA DC, 5.2 and 6.0 pA with the choppers running, 3 sigma over 30 seeds at tt and ss_hot, against 17 pA; ``suppression_mismatch`` 36.7 to 46.0 dB
   * - F3
     - The loop equation reads four times low, so a larger sense gm would overshoot the loop's band.
     - medium
     - Loop sized from ``loop_rrl``: 9.5 nS, 2.2 uS and 20 pF kept, as they meet the band at every corner.
     - ``loop_rrl`` 602 to 1228 Hz, 88.5 deg or more; ``range_leaf`` 2.8 to 3.5 uA of range over the integrators' swing (hand runs, schematic)
   * - F4
     - The held noise figure counted the 1/f that spinning removes (21.5 nV/rtHz at tt).
     - high
     - ``noise`` folds the groups ahead of the demodulators from k x 10 kHz +- 1 kHz (k odd to 15, the rest as white) and takes the others at 1 kHz (``scripts/noise_estimate.py``); groups go by ports and nets.
     - ``noise`` 8.8 to 14.3 nV/rtHz at the four corners; ``tests/test_noise_estimate.py``, ``tests/test_noise_groups.py``
   * - F5
     - Each read-open edge holds the plate's and read switches' kT/C for the blanked time.
     - medium
     - Blanking is 2 ticks at 90-degree boundaries and 4 at 180-degree ones (bias steps on the falling edge); the read switches' share of 2 kT/C T D^2 is in ``vn_nv`` with D the rms blanked fraction, the plate's share in the log.
     - ``noise`` log; note ``doc/notes/noise_chopped_estimate.rst``
   * - F6
     - Without the integrator's input hold its benches lost their operating point, and the new common-mode loop had no bench.
     - high
     - ``loop_int`` and ``loop_int_cm`` drive the integrator through ``rrl_sense``, load it with stage1's feedback transconductors and bias it from ``bias``; loops break at leaf ports (C_int and CMFB joins), the trim loop with the integrators running and in reset.
     - ``pm_int`` 80.9 to 83.0 deg, ``pm_int_cm`` 75.1 to 82.6 deg at the four corners
   * - F7
     - The channel bench was too slow to sign off reliably (26 plus 7 minutes of CPU at tt).
     - high
     - Square clock whose corners are temporary breakpoints, complements made at 3.3 V, loop-on run ending ten periods after the latest judgeable settling, reltol 3e-4 and a 1 us largest step.
     - channel CPU per corner in the README: 863 plus 207 s at tt, 0.53 of the first cut; the third is not reached (pending); note ``doc/notes/channel_cpu_time.rst``
   * - F8
     - Extraction renames devices that scripts pick by name.
     - high
     - Noise groups, the planted fault and the loop breaks go by ports and nets; ``gm_i_crossed`` crosses gip/gin at stage1's ports.
     - ``noise`` on the extracted stage1; ``gm_i_crossed`` caught at the four corners; ``tests/test_noise_groups.py`` with a renamed stage1
   * - F9
     - The quadrature path did not cancel at ss_cold because VCM rested on one rhigh resistor (1.98 V).
     - high
     - VCM is 0.394 of vdda from two like rhigh resistors with a PMOS follower: 1.18 to 1.42 V over every corner and supply.
     - ``bias_leaf`` (hand runs); ``suppression`` 51.4 dB and ``settling`` 16.0 periods at ss_cold; ``pm_rrl`` 88.8 deg there; note ``doc/notes/bias_vcm_corner.rst``
   * - P1
     - After a netlist reorder Newton found a second operating point of the plate model, near -500 V, where the A-B arm's resistance vanishes (gain read -36.9 dB).
     - medium
     - The arm's mean potential is clamped to -1 to 2 V in the bench model (``benches/lib/plate.spice``); ``gain`` and ``noise`` also give a ``.nodeset``.
     - ``gain`` and ``noise`` at the four corners
   * - X1
     - In the first layout the gate nodes ran beside the Cfb plates (13.6 fF against Cfb's 40 fF); gain 57.2 dB on the extracted netlist.
     - high
     - Gate nets take the tracks nearest each row, with supplies and bias nets between them and the signal nets; g1 to k1 is 2.3 fF.
     - ``gain`` on the extracted stage1: 59.49 to 59.59 dB; note ``doc/notes/stage1_gate_coupling.rst``
   * - X2
     - A layout slip, two units of the input pair with their drains crossed.
     - medium
     - Planted layout fault ``tests/faults/stage1_pair_crossed.patch``.
     - ``signoff run signoff/stage1.toml``: LVS catches it
   * - C1
     - At ff and 125 C the held amplifier has no operating point, because its input nodes rest on leakage; gain 52.5 and 57.6 dB at the two hot fast crossings.
     - high
     - None yet (pending ``input_node_dc``; on cf01e2c the crossings find an operating point on rshunt and meet their rows); one possible fix gives each pseudo-resistor device its own well tied to its source.
     - ``make crossings`` (``doc/crossings.md``), ``benches/preset/long_disabled.sp`` operating points
   * - C2
     - rshunt sets the held benches' input nodes near ground at the locked corners (0.4 mV at tt) instead of near vcm.
     - medium
     - None yet (pending ``input_node_dc``).
     - ``benches/preset/long_disabled.sp`` with and without rshunt
   * - Q1
     - A read or bias edge one slot off, or a carrier decoded from the wrong counter bit, passes the channel benches unseen.
     - medium
     - Self-checking bench around a reference model built from the edge table, apart from the RTL; planted fault ``seq_read_open_late``.
     - ``seq_bench``: 0 failures over 26 periods with three resets, the settle release and ``rrl_en`` both ways (98 with the fault); ``seq_reset``: no unknown output in eight reset cases
   * - Q2
     - Synthesis splits or drops the ``en`` register, or leaves the half-period path to the falling-edge bias flops untimed.
     - medium
     - The flow script fails unless ``en`` is one flip-flop and exactly four flops load on the falling edge; timing read one corner at a time with a 5% derate.
     - ``seq_flow``: no route violation, hold slack 0.294 ns (slow) and 0.124 ns (fast)
   * - M1
     - The model with only DC offsets predicts 72.0 dB of suppression at tt against the transistors' 47.37 dB.
     - high
     - The model holds a blanking step and settles on a faster pole while Cin floats; the first stage's offset and the steps are fitted to the corner's loop-off run, the pole comes from ``loop_blank``.
     - ``channel``'s ``model_error_db`` (0.85 dB at tt in a hand run); note ``doc/notes/model_blanking_step.rst``
   * - M2
     - The sense sinks wired after the in-phase chopper, so the common-mode trim's mismatch reaches the integrator unchopped.
     - medium
     - Planted circuit fault ``tests/faults/sense_trim_after_chopper.patch``, aimed at the ``residual`` bench.
     - ``residual`` (30 seeds at tt and the four corners)
   * - M3
     - Under a sample's mismatch the held gain and loop decks rail or find no operating point (77 and 8 of 100 tt samples), so the residual ripple cannot be measured.
     - high
     - The held decks of a mismatch sample run on the corner's nominal models; the offset and error-current decks keep the sample's mismatch (pending ``model_held_nominal``).
     - ``residual`` at tt: 30 of 30 samples, 0.028 to 0.328 uV (run on 342168f); ``make residual-seeds`` over 100 samples (``doc/model_records.md``)
   * - G1
     - The input nodes have no DC path of their own: the held benches run the pair with its gates at 1 to 13 mV on rshunt, and without it at 2.95 V at ss_hot or with no operating point at ff and 125 C.
     - high
     - None landed. A current-limited path across each Cfb (PMOS in a vcm well on the input node, NMOS on the feedback side, gates from replicas at vcm) held the gates within 6.3 mV at the four corners without rshunt, but rectified the chopped output into the input nodes and the channel's ripple ran away (pending ``input_node_dc``).
     - ``input_op``, ``gain`` and ``channel`` at tt on the tried path, hand runs (``doc/notes/stage1_dc_path_attempt.rst``)
   * - G2
     - The extracted wiring across Cfb (2.26 fF beside 40 fF) puts the held gain at 59.49 to 59.59 dB, 0.41 dB inside the limit.
     - medium
     - None landed; Cfb is to be set from the extracted gain together with G1's path (5.0 um square gave 59.99 to 60.09 dB with the tried path).
     - ``gain`` at the four corners (pending ``gain_extracted_centre``)
   * - H1
     - First-stage CM loop at 41 to 50 deg; its deck's ideal drive hid MPD's pole.
     - high
     - Double-injection deck; MPD at the sources' W/L and current.
     - ``loop_cm1``: 62.6 to 73.4 deg
   * - H2
     - At 125 C the input pair is off at the channel's own operating point.
     - high
     - None yet; datasheet and README say so (``input_node_dc``).
     - ``gain`` at ss_hot (59.57 dB only with rshunt)
