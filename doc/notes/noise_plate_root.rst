Noise bench: the plate model's second root
==========================================

Cause: after the feedback transconductors were merged into ``stage1``, the
held noise bench read 59,189 nV/rtHz at tt instead of 10.6, with the same
devices and connections and only their order in the netlist changed. Its
operating point put plate contact A at -1219 V and both input nodes near
-185 V, so the read switches passed no signal and the input-referred noise
was the output noise over a gain of -5 dB. The plate model's bridge arm
carries a term quadratic in the contact voltages, which has a second root far
from the real one, and Newton found it once the matrix order changed. The gain
bench, whose plate is noiseless, kept the right root.

Fix: a ``.nodeset`` on the four plate nodes in ``benches/noise.sp`` starts
Newton at the real root. The bench then reads 10.6 nV/rtHz at tt again
(``signoff sim signoff/lacspin.toml noise --corner tt --samples 0``,
schematic), the same as before the merge. Once ``stage1`` was drawn, the gain
bench landed on the same root with the extracted netlist (-57.4 dB at tt) and
got the same nodeset; it reads 59.54 dB at tt on the extracted netlist. Other
held benches that use the plate model may need the same guard if their netlist
order changes, and a limit on the bridge term in the plate model would remove
the root for all of them.
