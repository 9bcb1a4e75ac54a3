Blocks and ports
================

Every leaf runs on ``vdda`` (3.3 V, 3.0 to 3.6 V) and ``vss``. Each leaf takes its
reference current at pin ``ib``: the ``bias`` block sinks that current out of the
pin, and the leaf takes it into a diode-connected PMOS to ``vdda`` and mirrors it
from there. ``vcm`` is the 1.3 V common-mode line from ``bias``.

Switch controls are 3.3 V levels from the kit's ``sg13g2_LevelUp`` (high = 3.3 V).
A control named ``xn`` is the complement of ``x``, from its own level shifter.

Carriers and phases
-------------------

==========  ======  ======  ======  ======
signal      P1      P2      P3      P4
==========  ======  ======  ======  ======
c           1       1       0       0
q           1       0       0       1
c2          1       0       1       0
==========  ======  ======  ======  ======

A chopper passes straight when its control is 1 and crossed when it is 0.

Leaf ports
----------

``bias``: vdda vss iref vcm ib_spin ib_s1 ib_s2 ib_sense ib_int_i ib_int_q ib_gm_i ib_gm_q

==========  =========================================================
port        use
==========  =========================================================
iref        10 uA from the bench into the pin
vcm         1.3 V line (drives gates and the settle ties only)
ib_spin     sinks 10 uA from ``spin``
ib_s1       sinks 10 uA from ``stage1``
ib_s2       sinks 10 uA from ``stage2``
ib_sense    sinks 5 uA from ``rrl_sense``
ib_int_*    sink 5 uA from each ``rrl_int``
ib_gm_*     sink 5 uA from each ``rrl_gm``
==========  =========================================================

``spin``: vdda vss ib plate_a plate_b plate_c plate_d inp inn b1 b2 b3 b4 r1 r2 r3 r4

========  ====================================================================
port      use
========  ====================================================================
plate_*   plate contacts A to D
inp, inn  plate side of the input capacitors (read +, read -)
b1..b4    bias switches of phases P1..P4 (source to the ``in`` contact, ``out`` contact to vss)
r1..r4    read switches of phases P1..P4
========  ====================================================================

``stage1``: vdda vss ib vcm inp inn outp outn o1p o1n vg2 ifip ifin gip gin gqp gqn
ib_gm_i ib_gm_q c cn c2 c2n fa fan fb fbn en enn tie cmo cmi

========  ====================================================================
port      use
========  ====================================================================
inp, inn  plate side of Cin (40 pF each)
outp/n    amplifier outputs (outp, outn), into the feedback chopper and Cfb (40 fF)
o1p, o1n  first-stage outputs to ``stage2``
vg2       gate bias that ``stage2`` needs (the first stage's CMFB target)
ifip/n    the folded nodes, brought out for probes and the noise grouping only
gip/gin   in-phase feedback transconductor's input
gqp/gqn   quadrature feedback transconductor's input, its current through c2
ib_gm_*   each feedback transconductor's reference current (5 uA sunk by ``bias``)
c, cn     demodulators at the folded nodes and at the output-side sources
c2, c2n   quadrature injection chopper
fa, fan   feedback chopper straight (NMOS gate fa, PMOS gate fan)
fb, fbn   feedback chopper crossed; all open while settling
en, enn   feedback currents into the folded nodes, or into the inner dump sink
tie       settle ties of the input nodes and both Cfb plates to vcm
cmo, cmi  CMFB output and the output-side sources' gates; joined one level up
========  ====================================================================

``stage2``: vdda vss ib vcm inp inn outp outn vg2 cm cmin

``cm`` is the output common mode from the sense resistors and ``cmin`` the CMFB
pair's input; ``lacspin_core`` joins them, and ``loop_cm2`` breaks the loop there.

``rrl_sense``: vdda vss ib vcm inp inn c cn q qn iip iin iqp iqn

========  ====================================================================
port      use
========  ====================================================================
inp, inn  amplifier outputs (VCM +- 0.9 V each)
iip/iin   in-phase current, chopped by c, into ``rrl_int`` (in-phase)
iqp/iqn   quadrature current, chopped by q, into ``rrl_int`` (quadrature)
========  ====================================================================

``rrl_int``: vdda vss ib vcm inp inn outp outn rst

Sign conventions
----------------

* ``rrl_sense``: current flows into ``iip`` (out of the sense block) when
  v(inp) > v(inn) and c = 1.
* ``rrl_int``: a current into ``inp`` drives ``outp`` down (inverting Miller integrator).
* ``stage1``: the in-phase feedback transconductor drives current into ``ifin``
  when v(gip) > v(gin), and the quadrature one into ``ifin`` when v(gqp) > v(gqn)
  and c2 = 1.

Joins above the leaves
----------------------

``lacspin_analog`` brings out the feedback input (fbp, fbn), both CMFB joins
(cm1o/cm1i, cm2o/cm2i) and the feedback transconductors' inputs (gip/gin,
gqp/gqn) beside the integrator outputs (vip/vin, vqp/vqn), and the quadrature
integrator's reset apart from the in-phase one. ``lacspin_core`` closes every
join; the loop benches break one at a time.
