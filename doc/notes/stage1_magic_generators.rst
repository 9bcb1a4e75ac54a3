stage1 layout: the kit's Magic generators
=========================================

The transistors, MIM units and resistors of ``stage1`` are drawn by the kit's
Magic generators, and four of their habits failed DRC or LVS on the way.

Each was seen on ``signoff run signoff/stage1.toml --only drc,lvs`` and is
mended in ``layout/stage1.tcl``.

* With their default vias, the generators put metal2 on every drain and source
  strip and on the gate bar, 0.1 um apart (M2.b, M2.e). The script asks for no
  vias and puts its own via1 only where a strip meets its bus.
* A PMOS with gate contacts on one end only leaves pSD short of the gate at the
  other end (pSD.i, pSD.i1). Every device keeps contacts at both ends and takes
  its gate pad on top.
* ``getcell`` places a cell's lower left corner at the box, not its origin, so
  the first array was offset by half a unit. The script gives the child's and
  the parent's reference points.
* The schematic's degeneration resistor is l = 84 um with nine bends, which the
  kit reads as 850.6 um of rppd (430 kOhm). A straight 84 um one failed LVS.
  Each is now ten straight 85.06 um segments in series, which LVS merges. Magic
  writes no EXTBlock for them, so ``layout/extblock.py`` adds 111/0 over each
  rppd body after the GDS is written.
