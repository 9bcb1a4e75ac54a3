rrl_int: input hold range limited by its reference-side device
==============================================================

Cause: the hold amplifier steers its tail between the two input-sense devices
and a device at vcm that is 1/40 of their width, so that only 1/41 of the tail
reaches the sinks at balance. With that device 0.4 um wide it entered strong
inversion as the sink current rose, and the input common mode moved 0.48 V to
absorb 1 uA.

Fix: all three devices ten times wider (80, 80 and 4 um), so they stay in weak
inversion up to the 2.4 uA tail; the input common mode now moves 0.23 V at
+1 uA a side (build/rrl/tr_cm.sp).
