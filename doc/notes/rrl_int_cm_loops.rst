rrl_int: output CMFB and input hold coupled through C_int
=========================================================

Cause: with the CMFB loop broken, the input hold loop alone drives only the
input nodes' 0.3 pF and runs near 1 MHz, so it clamps the input common mode and
the output sees C_int to a held node. The CMFB loop gain then sat at -1 to
-2 dB from 30 kHz to 300 kHz: a margin figure that a small gain change moves
by tens of degrees.

Fix: 5 pF cap_cmim from each input to vss (feedback factor 0.8, harmless for
the integrator) and large hold sinks, so the hold loop stays slow (8.5 kHz,
102 degrees, measured with a split copy of the netlist, build/rrl/hold/). The
CMFB loop now crosses once at 71 kHz with 93 degrees (loop_int_cm).
