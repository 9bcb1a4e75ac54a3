bias leaf bench: VCM line at the corner, and over temperature and supply at the corner's process
.param vdd=3.3
.param vsup={vdd}
.include ../lib/corner_tt.spice
.include build/netlist/bias.spice

* supply and reference
Vdda vdda 0 {vsup}
Vss vss 0 0
Iref vdda iref 10u

* mirror outputs held where the leaves' reference diodes sit
Vld ld 0 2.3
Rsp ld ib_spin 1k
Rs1 ld ib_s1 1k
Rs2 ld ib_s2 1k
Rse ld ib_sense 1k
Rii ld ib_int_i 1k
Riq ld ib_int_q 1k
Rgi ld ib_gm_i 1k
Rgq ld ib_gm_q 1k

X1 vdda vss iref vcm ib_spin ib_s1 ib_s2 ib_sense ib_int_i ib_int_q ib_gm_i ib_gm_q bias

.control
set noaskquit
* at the corner's own supply and temperature
op
let vcm_v = v(vcm)
let vcm_ratio = v(vcm)/v(vdda)
let idd_ua = (-i(Vdda) - 10e-6)*1e6
echo "vcm_v = $&vcm_v"
echo "vcm_ratio = $&vcm_ratio"
echo "idd_vcm_ua = $&idd_ua"

* crossings: -40 to 125 C at 3.0, 3.3 and 3.6 V on this process
set lo = 10
set hi = 0
foreach s 3.0 3.3 3.6
  alterparam vsup = $s
  reset
  dc temp -40 125 5
  let vmin = vecmin(v(vcm))
  let vmax = vecmax(v(vcm))
  let vcold = v(vcm)[0]
  let vhot = v(vcm)[length(v(vcm))-1]
  echo "vcm at $s V: $&vcold V at -40 C, $&vhot V at 125 C"
  if $&vmin < $lo
    set lo = "$&vmin"
  end
  if $&vmax > $hi
    set hi = "$&vmax"
  end
end
echo "vcm_min_v = $lo"
echo "vcm_max_v = $hi"
.endc
.end
