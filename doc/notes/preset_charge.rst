Ripple loop enabled after a long time disabled
==============================================

A rising ``rrl_en`` restarts the settle sequence: the ties put the input
nodes (the input pair's gates, ``g1`` and ``g2`` in ``stage1``) and both
plates of each Cfb on the VCM line for about two spin periods while both
integrators stay in reset, the three-tick release follows, and the loop is
enabled on the next P1 read-close edge. Whatever charge a long-disabled loop
left behind is therefore cleared before the loop starts, as at power-up. The
preset-charge run checks this on the whole channel.

State of a long-disabled loop
-----------------------------

With the loop disabled, the integrators are held in reset, so each output
sits on its own input and C_int holds no charge. The input nodes have no DC
path but the pseudo-resistors across Cfb and the junctions around them, so
their potential after a long time is the held channel's operating point
(``benches/preset/long_disabled.sp``, P1, ``rrl_en`` low). At tt without
rshunt it is 1.2507 V on both input nodes, 1.3174 V and 1.3000 V on the
feedback capacitors' output plates and 1.2473 V on every integrator output
(schematic, run by hand on the deck that ``signoff sim
benches/preset/preset.toml long_disabled --corner tt --samples 0`` writes,
with ``rshunt=1e12`` taken out). A nominal channel leaves no difference
across the input nodes, so the run adds 10 mV across them, about seven times
the 1.5 mV of offset and stored Hall sample that the loop range is sized for.
At 125 C the same operating point is far from vcm
(``stage1_input_node_leakage.rst``).

The run
-------

``make preset-charge`` runs ``benches/preset_charge.sp`` through
``scripts/channel.py --mode preset`` at tt: the channel bench's loop-on run
with both supplies up from the start (a vdda ramp from zero would
forward-bias the pseudo-resistors' wells and drain the preset first),
``.ic`` on ``g1``, ``g2``, ``k1``, ``k2`` and the four integrator outputs,
``rrl_en`` high, reset released at 20 us and settle released at the tone's
peak. Settling is counted from ``rst_n`` with ``settle_record`` of
``scripts/measure.py``, as in the channel bench.

``make restart-enable`` runs the other path, ``benches/restart_enable.sp``
through ``scripts/channel.py --mode restart``: a loop-off start, ``rrl_en``
rising at 500 us, the sequencer's restart, and settling counted from the
enable edge, with the restart's release at the tone's peak. It carries no
preset, since the power-up ties clear any charge before the enable. Its
supplies are also up from the start: with the channel bench's options
(reltol 3e-4, xtrtol 14) the supply ramp of this deck stopped with
'timestep too small' at node vddd near 7 us.

Results
-------

Schematic with junction areas and wire-load estimates, tt, one run each.

============================== =================== ===================
figure                         ``preset-charge``   ``restart-enable``
============================== =================== ===================
input nodes, diff. at start    +10.000 mV          RESTART_START
when the ties open             +0.0018 mV          RESTART_RELEASE
when the loop is enabled       -0.30 mV            RESTART_ENABLE
settling (limit 40 periods)    15.04 periods       RESTART_SETTLE
final ripple (per period)      1.37 mV             RESTART_FINAL
tone gain                      60.013 dB           RESTART_TONE
CPU                            850 s               RESTART_CPU
============================== =================== ===================

The preset is gone within a microsecond of the ties closing, and the loop
settles well inside the settling row's 40 periods. The run clears the preset
with the power-up ties, the same switches and about the same time that the
``rrl_en`` restart uses; the restart run shows that path on its own.
