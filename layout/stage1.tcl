# stage1 layout: Cin/Cfb MIM array, input pair, then the rest of the first stage
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/stage1.tcl

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] { file delete $old }
drc off
snap internal

# helpers
proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc put {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# device cells, each drawn once by the kit's generator
proc cap_cell {name side} {
    load $name -silent
    box 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
    set half [expr {$side / 2.0}]
    r metal6 -$half -$half $half $half
    save $name
}

# Cin: 6 units a side, 66.6 um square at a 71 um pitch, rows interleaved ABABAB / BABABA
set pitch 71.0
set half 33.9
cap_cell cin_unit 66.6
cap_cell cfb_unit 5.15

load stage1 -silent

set xs {}
for {set col 0} {$col < 6} {incr col} { lappend xs [expr {($col - 2.5) * $pitch}] }
set rows [list [list 0.0 {1 2 1 2 1 2}] [list [expr {-$pitch}] {2 1 2 1 2 1}]]

# bottom plates: g1 and g2 straps on metal4 under each row, g1 joined on the left, g2 on the right
# top plates: inp and inn straps on TopMetal2 over each row, inp joined on the left, inn on the right
set left [expr {[lindex $xs 0] - $half - 16}]
set right [expr {[lindex $xs end] + $half + 16}]
foreach row $rows {
    lassign $row y sides
    foreach x $xs side $sides {
        put cin_unit $x $y
        if {$side == 1} {
            r via4 [expr {$x - 30}] [expr {$y + 14}] [expr {$x + 30}] [expr {$y + 20}]
            r via6 [expr {$x - 30}] [expr {$y + 4}] [expr {$x + 30}] [expr {$y + 12}]
        } else {
            r via4 [expr {$x - 30}] [expr {$y - 20}] [expr {$x + 30}] [expr {$y - 14}]
            r via6 [expr {$x - 30}] [expr {$y - 12}] [expr {$x + 30}] [expr {$y - 4}]
        }
    }
    r metal4 [expr {$left - 10}] [expr {$y + 13}] [expr {$right - 12}] [expr {$y + 21}]
    r metal4 [expr {$left + 12}] [expr {$y - 21}] [expr {$right + 10}] [expr {$y - 13}]
    r metal7 [expr {$left - 10}] [expr {$y + 3}] [expr {$right - 12}] [expr {$y + 13}]
    r metal7 [expr {$left + 12}] [expr {$y - 13}] [expr {$right + 10}] [expr {$y - 3}]
}
set top [expr {$half + 10}]
set bottom [expr {-$pitch - $half - 10}]
r metal4 [expr {$left - 10}] $bottom $left $top
r metal4 $right $bottom [expr {$right + 10}] $top
r metal7 [expr {$left - 30}] [expr {-$pitch - 13}] [expr {$left - 10}] 13
r metal7 [expr {$right + 10}] [expr {-$pitch - 13}] [expr {$right + 30}] 13

# input pair: four 50-finger units in one well, MP1A MP2A MP2B MP1B (ABBA about the centre line),
# tap rows above and below; drains on even strips, sources (ts) on odd ones
proc mos_cell {name kind w l nf} {
    load $name -silent
    box 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] \
        [list w $w l $l nf $nf guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]]
    save $name
}

proc tap_row {diff contact x1 x2 y} {
    r $diff $x1 $y $x2 [expr {$y + 1.0}]
    r $contact [expr {$x1 + 0.2}] [expr {$y + 0.3}] [expr {$x2 - 0.2}] [expr {$y + 0.7}]
    r metal1 $x1 [expr {$y + 0.2}] $x2 [expr {$y + 0.8}]
}

set pw 10.0
set pl 2.0
set pnf 50
set ppitch [expr {$pl + 0.38}]
mos_cell pair_unit sg13_hv_pmos $pw $pl $pnf
load stage1
set unit [expr {$pnf * $ppitch + 3.0}]
set ypair [expr {$bottom - 40}]
set hw [expr {$pw / 2.0}]
set pair_x [list [expr {-1.5 * $unit}] [expr {-0.5 * $unit}] [expr {0.5 * $unit}] [expr {1.5 * $unit}]]
set pair_gate {g1 g2 g2 g1}
set pair_drain {ifip ifin ifin ifip}
set ytrack(g1) [expr {$ypair + 10.4}]
set ytrack(g2) [expr {$ypair + 12.4}]
set ytrack(ifip) [expr {$ypair - 11.4}]
set ytrack(ifin) [expr {$ypair - 13.4}]
set pl_left [expr {[lindex $pair_x 0] - $unit / 2.0}]
set pl_right [expr {[lindex $pair_x end] + $unit / 2.0}]
foreach x $pair_x gate $pair_gate drain $pair_drain {
    put pair_unit $x $ypair
    set x1 [expr {$x - $pnf / 2.0 * $ppitch}]
    set x2 [expr {$x + $pnf / 2.0 * $ppitch}]
    for {set i 0} {$i <= $pnf} {incr i} {
        set sx [expr {$x1 + $i * $ppitch}]
        if {$i % 2 == 0} {
            r via1 [expr {$sx - 0.13}] [expr {$ypair - $hw + 0.4}] [expr {$sx + 0.13}] [expr {$ypair - $hw + 1.2}]
        } else {
            r via1 [expr {$sx - 0.13}] [expr {$ypair + $hw - 1.2}] [expr {$sx + 0.13}] [expr {$ypair + $hw - 0.4}]
        }
    }
    # drain bus and its drop to the folded-node track
    r metal2 [expr {$x1 - 0.2}] [expr {$ypair - $hw + 0.3}] [expr {$x2 + 0.2}] [expr {$ypair - $hw + 1.3}]
    r via2 [expr {$x - 0.3}] [expr {$ypair - $hw + 0.5}] [expr {$x + 0.3}] [expr {$ypair - $hw + 1.1}]
    r metal3 [expr {$x - 0.4}] [expr {$ytrack($drain) - 0.2}] [expr {$x + 0.4}] [expr {$ypair - $hw + 1.3}]
    r via3 [expr {$x - 0.3}] [expr {$ytrack($drain) + 0.2}] [expr {$x + 0.3}] [expr {$ytrack($drain) + 0.8}]
    # gate pad on the top gate bar, up to the gate track
    set gx [expr {$x1 + 0.5 * $ppitch}]
    r metal1 [expr {$gx - 0.3}] [expr {$ypair + $hw + 0.14}] [expr {$gx + 0.3}] [expr {$ypair + $hw + 0.95}]
    r via1 [expr {$gx - 0.2}] [expr {$ypair + $hw + 0.5}] [expr {$gx + 0.2}] [expr {$ypair + $hw + 0.9}]
    r metal2 [expr {$gx - 0.3}] [expr {$ypair + $hw + 0.4}] [expr {$gx + 0.3}] [expr {$ypair + $hw + 1.0}]
    r via2 [expr {$gx - 0.2}] [expr {$ypair + $hw + 0.5}] [expr {$gx + 0.2}] [expr {$ypair + $hw + 0.9}]
    r metal3 [expr {$gx - 0.4}] [expr {$ypair + $hw + 0.4}] [expr {$gx + 0.4}] [expr {$ytrack($gate) + 1.2}]
    r via3 [expr {$gx - 0.3}] [expr {$ytrack($gate) + 0.2}] [expr {$gx + 0.3}] [expr {$ytrack($gate) + 0.8}]
}
# common source across the row, one well with tap rows
r metal2 $pl_left [expr {$ypair + $hw - 1.3}] $pl_right [expr {$ypair + $hw - 0.3}]
r nwell [expr {$pl_left - 1.0}] [expr {$ypair - $hw - 4.0}] [expr {$pl_right + 1.0}] [expr {$ypair + $hw + 4.0}]
tap_row hvnsd hvnsc $pl_left $pl_right [expr {$ypair + $hw + 2.0}]
tap_row hvnsd hvnsc $pl_left $pl_right [expr {$ypair - $hw - 3.0}]
foreach net {g1 g2 ifip ifin} {
    r metal4 $pl_left $ytrack($net) $pl_right [expr {$ytrack($net) + 1.0}]
}

save stage1
gds write stage1.gds
quit -noprompt
