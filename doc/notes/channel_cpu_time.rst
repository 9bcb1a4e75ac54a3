channel: CPU time of the whole-channel transient
================================================

Cause: ngspice lowers trtol to 1 for every run that holds XSPICE devices, so
the analog part's truncation error check runs seven times tighter than usual.
With the sequencer in d_cosim, 0.1 ms cost 42 s at tt; a phase boundary costs
about 120 time steps and a quiet tick about 24.

Fix: `.options xtrtol=7` restores the usual tolerance for the analog part
(32 s for the same 0.1 ms, with the same waveforms to the eye), and the clock
has 20 ns edges. reltol stays at 1e-4: at 1e-3 the supply ramp stopped with
'timestep too small'. With ``rshunt=1e12`` as well (``held_op_rshunt.rst``)
the loop-on run of 5.5 ms took 1579 s of CPU at tt and the loop-off run 418 s
in the whole sign-off, above the plan's 12 minutes a corner.
