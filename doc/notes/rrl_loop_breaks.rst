rrl_int: loop benches lost their operating point
================================================

Cause: `loop_int` and `loop_int_cm` fed the integrator 15 nA from ideal
sources and broke its loops by altering a capacitor's series lead and a
resistor inside the leaf. With the integrator's own input hold removed, only
gates and junctions loaded those sources, so the operating point left the
supply, and a netlist with renamed devices would have had nothing to alter.

Fix: each loop's join is a pair of ports that the level above joins, C_int's
plates (cip, cin) beside the outputs, the CMFB (cmo, cmi) and the sense trims
(cmio, cmii, cmqo, cmqi). The benches drive the integrator through `rrl_sense`,
load it with `rrl_gm`, bias all three from `bias`, and hold the differential
operating point with a servo at the sense input that opens above a microhertz.
Each loop is broken at its join with a Tian probe. At the four corners
(schematic) `loop_int` reads 81.2 to 83.2 degrees at 4.7 to 8.1 MHz, and
`loop_int_cm` 73.8 to 81.8 degrees, the lowest of the CMFB and the sense trim,
each running and in reset.
