Noise: chopped estimate from the held sweep
===========================================

Cause: with the choppers held in P1, ``.noise`` read 21.5 nV/rtHz at 1 kHz at
tt and 26.6 at ss_hot, over the specification's 20. Most of it was 1/f of the
input pair (17 nV/rtHz at tt) and of the folding sinks. Both sit ahead of the
demodulator, so in the running channel their 1/f is carried to 10 kHz and
only their noise near the odd harmonics of 10 kHz comes down to 1 kHz. The
held figure also left out the kT/C sample that each read-open edge stores on
Cin and holds through the blanking.

Fix: the ``noise`` bench now makes the chopped estimate that the row asks for.
One held sweep (P1, the feedback transconductors connected, both integrators
in reset by the bench so that no loop forms) runs from 1 kHz to 151 kHz at
every odd kHz and writes every device's noise. ``scripts/noise_estimate.py``
refers each device group to the input and then treats it by where it sits.

* Groups ahead of the demodulators (read switches, plate bias, Cin, Cfb,
  pseudo-resistors, settle switches, feedback chopper, input pair, tail,
  folding sinks, output-side sources and their chopper, the c2 chopper, both
  feedback transconductors and integrators) are folded. Each takes its
  density at k x 10 kHz +- 1 kHz for odd k up to 15, with the weight
  4/(pi k)^2 on each side. The 2.5% of weight beyond the 15th harmonic is
  taken as white at the 15th harmonic's sidebands, so a white spectrum comes
  out unchanged.
* Groups after them (cascodes, demodulator switches, stage1 bias and CMFB,
  stage2, the sense transconductor, the control drivers) count at 1 kHz as
  they are. The sense transconductor is chopped at its own output and again
  by the demodulator, so it arrives at baseband.
* The blanking sample adds 2 kT/C T D^2 at low frequency, with C the two
  input capacitors in series (20 pF), T the 25 us phase and D the blanked
  fraction (3/16 today: the read switches are on for slots 1 to 13 of 16).
  The read switches' part is their share of the source resistance, taken
  from their held density against the plate's, and is added to ``vn_nv``.
  The plate's part goes to the log only.
* The plate is noisy in the sweep, so its held density and its blanking part
  are logged, and neither is in ``vn_nv``. The plain held figure without the
  plate, plus the switches' blanking part, is logged as an upper bound.

Devices are grouped by the leaf that holds them and the ports their terminals
touch. Inside ``stage1`` three more nets are found from ports (the pair's
gates and common source, and the far side of Cfb behind the feedback
chopper), so no device or inner net name is used and the rules hold on an
extracted ``stage1``. A device that no rule puts ahead of the demodulators
counts as it is. The script fails, printing no figure, when a swept frequency,
a parameter, a required group or any kit device's noise is missing, when a
density is negative or not a number, when the device noises do not add up to
the total, or when an rppd or rhigh resistor reads no noise. No switch read
negative or nan noise at any corner, and the poly resistors make noise (the
on read switches read 1.26 nV/rtHz each at tt, 4kT times about 97 Ohm).

Results
-------

Schematic simulations, ``signoff sim signoff/lacspin.toml noise --corner X
--samples 0``, densities in nV/rtHz at 1 kHz referred to the plate.

.. list-table::
   :header-rows: 1

   * - corner
     - ``vn_nv``
     - held, upper bound
     - blanking, read switches
     - blanking, plate
     - plate, held
     - CPU
   * - tt
     - 10.60
     - 22.89
     - 4.47
     - 18.49
     - 7.39
     - 7.4 s
   * - ss_hot
     - 13.94
     - 28.61
     - 6.52
     - 20.99
     - 8.54
     - 6.8 s
   * - ss_cold
     - 8.76
     - 19.06
     - 3.73
     - 16.40
     - 6.53
     - 7.9 s
   * - ff_cold
     - 8.61
     - 19.33
     - 3.33
     - 16.49
     - 6.53
     - 7.5 s

The largest shares of ``vn_nv`` squared at tt are the input pair (7.39 chopped
from 17.11 held, 49%), the folding sinks (4.66 from 10.59, 19%) and the read
switches' blanking part (18%); at ss_hot the same three take 45%, 19% and 22%.
The 12 nV/rtHz stretch is missed at ss_hot only. There the pair's white floor
alone is 8.2 nV/rtHz, so halving the blanking (read edges on the clock's
falling edge) would bring the figure to about 12.7, and the rest needs more
gm1 in the pair.

At ss_cold the VCM line sits at 1.98 V, both integrators hold their outputs
at 2.79 V and both feedback transconductors are cut off (their source node at
the 3.0 V rail), so their noise, 1.85 and 0.68 nV/rtHz at ff_cold, is missing
from the ss_cold figure. With it the figure would be about 9.0. This is the
VCM fault of the review's F9 and is to be rerun once VCM holds 1.3 V.

The blanking term keeps C at 20 pF at every corner, so the capacitor corners
do not move it. The estimate still rests on a held circuit: folding takes
each group's held input-referred density at the sidebands, which is exact for
a linear chopper and leaves out the switching transients of the real one.
