channel: tone gain against the held gain
========================================

The whole-channel tone gain and the held AC gain should agree, since both are
set by Cin/Cfb and the amplifier's loop gain. In the first landing they read
60.35 dB and 59.84 dB at tt. Part of that was the bench's own Hall reference:
the one-tick short at the 180-degree boundaries zeroed the plate current, so
``v(hall)`` read 684 uV against 706 uV and the tone gain 0.28 dB high
(``doc/notes/seq_bias_overlap_short.rst``).

With the bias passing through the state in between, the sign-off run of the
current design reads, at tt:

==========================  ============  ==============
figure                      stage1        value
==========================  ============  ==============
gain (AC, P1 held)          schematic     59.84 dB
tone_gain_db (channel)      schematic     60.06 dB
gain (AC, P1 held)          extracted     59.54 dB
tone_gain_db (channel)      extracted     59.97 dB
==========================  ============  ==============

The schematic figures come from hand runs at tt: ``gain`` before the layout was
merged, and ``channel`` with the new bias transitions before the ripple-loop
and layout changes were merged. The extracted ones come from
``signoff run signoff/lacspin.toml`` on the current design. In the extracted channel run the Hall
reference's 1 kHz component is 684.1 uV, which is 3.5 V/A times the mean plate
current of 195.6 uA, so the reference is not the cause this time.

The gap is 0.22 dB on the schematic and 0.43 dB on the extracted stage1, above
the 0.2 dB we want. Extraction lowers the held gain by 0.30 dB but the tone
gain by only 0.09 dB, so something in the layout acts on the held amplifier and
much less on the chopped one. A capacitance from an input gate to the Cfb plate
on the other side (g1 to k2, 1.15 fF in the extraction) would do that, because
the feedback chopper reverses it every other phase, but 1 fF is too small to
account for 0.2 dB against Cfb's 40 fF. The cause is not established; it stays
on the pending list.
