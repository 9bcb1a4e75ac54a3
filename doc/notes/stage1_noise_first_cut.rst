stage1: 1/f noise of the first cut
==================================

Cause: the first cut had a 400 um2 pair a side, 260 um2 folding sinks with L
= 4 um and short output-side sources. With the choppers held, the noise bench
read 39.8 nV/rtHz at tt, almost all of it 1/f: sinks 26.9, pair 23.8 and
sources 15.8 nV/rtHz (scripts/noise_groups.py on the noise bench's device
listing).

Fix: pair 2000 um2 a side (4.75 pF of gate, just under Cin/8), sinks L = 16 um
at 0.45 V overdrive, sources W/L = 12/12 at 15 uA. The stage2 devices were
narrowed to 8/2 so that vg2, and with it the first stage's output common mode,
sits near 1.07 V and the sinks keep their headroom. The noise bench now reads
21.3 nV/rtHz at tt, still over the 20 nV/rtHz row and dominated by the pair's
1/f (17 nV/rtHz). The row stays pending.
