plate-only bench: per-phase offsets and Hall signs of the plate model
.include lib/plate.spice
.param ibias=200u

* each phase twice: without the Hall effect, and at the tone's positive peak
* P1: bias A to C, read B - D
I1 0 a1 {ibias}
V1 c1 0 0
X1 a1 b1 c1 d1 h1 plate hall_gain=0
I1h 0 a1h {ibias}
V1h c1h 0 0
X1h a1h b1h c1h d1h h1h plate phase_deg=90

* P2: bias C to A, read D - B
I2 0 c2 {ibias}
V2 a2 0 0
X2 a2 b2 c2 d2 h2 plate hall_gain=0
I2h 0 c2h {ibias}
V2h a2h 0 0
X2h a2h b2h c2h d2h h2h plate phase_deg=90

* P3: bias B to D, read A - C
I3 0 b3 {ibias}
V3 d3 0 0
X3 a3 b3 c3 d3 h3 plate hall_gain=0
I3h 0 b3h {ibias}
V3h d3h 0 0
X3h a3h b3h c3h d3h h3h plate phase_deg=90

* P4: bias D to B, read C - A
I4 0 d4 {ibias}
V4 b4 0 0
X4 a4 b4 c4 d4 h4 plate hall_gain=0
I4h 0 d4h {ibias}
V4h b4h 0 0
X4h a4h b4h c4h d4h h4h plate phase_deg=90

.control
op
let offset_p1_uv = (v(b1) - v(d1))*1e6
let offset_p2_uv = (v(d2) - v(b2))*1e6
let offset_p3_uv = (v(a3) - v(c3))*1e6
let offset_p4_uv = (v(c4) - v(a4))*1e6
let hall_p1_uv = (v(b1h) - v(d1h))*1e6 - offset_p1_uv
let hall_p2_uv = (v(d2h) - v(b2h))*1e6 - offset_p2_uv
let hall_p3_uv = (v(a3h) - v(c3h))*1e6 - offset_p3_uv
let hall_p4_uv = (v(c4h) - v(a4h))*1e6 - offset_p4_uv
let hall_ref_uv = v(h1h)*1e6
let plate_drop_v = v(a1)
echo "offset_p1_uv = $&offset_p1_uv"
echo "offset_p2_uv = $&offset_p2_uv"
echo "offset_p3_uv = $&offset_p3_uv"
echo "offset_p4_uv = $&offset_p4_uv"
echo "hall_p1_uv = $&hall_p1_uv"
echo "hall_p2_uv = $&hall_p2_uv"
echo "hall_p3_uv = $&hall_p3_uv"
echo "hall_p4_uv = $&hall_p4_uv"
echo "hall_ref_uv = $&hall_ref_uv"
echo "plate_drop_v = $&plate_drop_v"
.endc
.end
