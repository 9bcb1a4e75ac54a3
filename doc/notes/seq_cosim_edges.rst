Clock edges skipped under d_cosim
=================================

With the sequencer in d_cosim, ngspice sometimes steps straight across the 5 ns
clock ramp. The pulse source's breakpoint at the end of the ramp is lost once
XSPICE digital outputs start to switch, and the same happens with a plain
``d_dff`` behind an ``adc_bridge``, so it is not the Icarus shim. The
``adc_bridge`` only sees the clock at accepted time points, so the whole
sequencer then switches late by up to one time step. Every output moves on the
same detected edge, so the phases keep their order and overlap, and only the
absolute timing shifts.

The second trap is that ngspice limits the step to the print step of ``tran``.
A 2 ns print step cost 86 s of CPU for 60 us. With ``tran 100n 1m`` one
millisecond of the sequencer, its 22 buffers and level shifters, the ``spin``
leaf and the plate model takes 120 to 140 s on one core, and almost all of it
goes into the 22 buffer and ``sg13g2_LevelUp`` pairs.

The channel bench uses a 50 ns print step and a 200 ns largest step. In the
first runs, with a 100 ns print step, about 8% of the clock edges in 1 ms had no time
point inside the ramp, and the level-shifter outputs then came 1.9 to 6.1 ns
after the clock's midpoint instead of 1.9 to 2.1 ns. With a 500 ns print step
the same run was barely faster and some edges were more than 20 ns late.
