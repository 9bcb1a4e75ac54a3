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
(``benches/preset/long_disabled.sp``, P1, ``rrl_en`` low) without the
simulator's rshunt. The preset uses that operating point at tt as it stood
before ``stage1`` took in the feedback transconductors (schematic): 1.2507 V
on both input nodes, 1.3174 V and 1.3000 V on the feedback capacitors'
output plates, 1.2473 V on every integrator output. On today's extracted
``stage1`` the same point has the input nodes at 1.53 V, and at 125 C they
go much further (``stage1_input_node_leakage.rst``). A nominal channel
leaves no difference across the input nodes, so the run adds 10 mV across
them, about seven times the 1.5 mV of offset and stored Hall sample that the
loop range is sized for.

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

Schematic netlists of every block (``scripts/channel.py`` includes
``build/netlist``, so ``stage1`` is its schematic here, not its extracted
layout) with junction areas and wire-load estimates, tt, one run each.
Settling counts from ``rst_n`` in the preset-charge run and from the
``rrl_en`` edge in the restart run.

============================== =================== ===================
figure                         ``preset-charge``   ``restart-enable``
============================== =================== ===================
input nodes, diff. at start    +10.000 mV          0.000 mV
when the ties open             +0.0018 mV          +0.0009 mV
when the loop is enabled       -0.30 mV            +0.17 mV
settling (limit 40 periods)    15.04 periods       15.24 periods
final ripple (per period)      1.37 mV             1.37 mV
tone gain                      60.013 dB           60.013 dB
CPU                            850 s               864 s
============================== =================== ===================

Of the 10 mV preset, 1.8 uV is left when the ties open, and the loop settles
in 15 periods, well inside the settling row's 40. The ripple peaks at 1.05 V
in the third period after ``rst_n`` (the Hall sample stored at the tone's
peak) and stays within 2 mV of its final 1.37 mV from the sixteenth period
on. The preset is cleared by the power-up ties, the same switches that the
``rrl_en`` restart closes for about the same time. The restart run shows
that path on its own: the ties open at 721.1 us, 500 us after the power-up
release as designed, the loop is enabled at 724.2 us, and the ripple settles
15.24 periods after the enable edge. The long-term state of the input nodes
at 125 C is not checked by either run.
