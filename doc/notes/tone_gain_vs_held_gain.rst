channel: tone gain against the held gain
========================================

The whole-channel tone gain and the held AC gain should agree, since both are
set by Cin/Cfb and the amplifier's loop gain. In the first landing they read
60.35 dB and 59.84 dB at tt, 0.51 dB apart.

Cause: the one-tick short at the 180-degree boundaries zeroed the plate
current, and with it the bench's Hall reference ``v(hall)``, for a tick twice
a period. The reference then read 684 uV against 706 uV while the output tone
was unchanged, so the tone gain read 0.28 dB high
(``doc/notes/seq_bias_overlap_short.rst``).

Fix: the bias passes through the state in between (F1). In the sign-off run in
a clean clone (``.ci/run``, stage1 extracted) the tone gain reads 59.70 dB and
the held gain 59.54 dB at tt, 0.16 dB apart, inside the 0.2 dB we want. The
Hall reference's 1 kHz component there is 3.5 V/A times the mean plate
current.

A trap on the way: a hand sign-off run from a tree whose compiled sequencer
was older than its RTL read 59.97 dB, because ``signoff run`` does not rebuild
the vvp. Run ``make all`` before any channel run.
