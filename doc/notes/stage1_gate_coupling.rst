stage1 layout: gate nodes coupled to the feedback nodes
=======================================================

Cause: the first layout that passed DRC and LVS with its rows mirrored about
the centre line gave 57.23 dB of gain at tt on the extracted netlist, against
59.84 dB on the schematic, and a bandwidth of 14 kHz. The extraction put
13.6 fF between g1 and k1, and as much between g2 and k2. Cfb is 40 fF, so
these wires made it a third larger. The two nets had neighbouring metal4
tracks in the channel above the PMOS row, where the two halves of the
pseudo-resistor sit side by side, and ran 300 um in parallel to their spines.
An earlier row order had put other nets between them and read 59.43 dB.

Fix: the layout script now gives the gate nodes the tracks nearest each row and
the first spines, 8 um from the next spine, and puts the supplies, bias nets
and controls between them and the signal nets. The straps under the Cin units
were narrowed from 8 to 2 um. g1 to k1 is now 2.3 fF and g1 to g2 226 fF
(550 fF before), and the gain reads 59.54 dB at tt on the extracted netlist
(``signoff sim signoff/lacspin.toml gain --corner tt --samples 0``).
