# stage1 layout: Cin/Cfb MIM array, then rows of transistors, each net on its own track and spine
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/stage1.tcl

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] { file delete $old }
drc off
snap internal

# Wiring plan. A device's drain strips join on a metal2 bus that leaves to the left, its source
# strips on one that leaves to the right, and its gate bar takes a pad on top. Each of these ends
# in a metal3 riser: drains go down into the channel under the row, sources and gates up into the
# channel above it. A channel holds one metal4 track per net, and each track runs right to the
# net's metal5 spine beside the block, so risers cross other tracks only on another layer.

proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc put {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc label_port {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# one cell per device size, drawn by the kit's generator
proc mos_cell {kind w l nf} {
    set wf [expr {$w / double($nf)}]
    set name [string map {. p} "${kind}_${w}_${l}_${nf}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box 0 0 0 0
        sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] \
            [list w $wf l $l nf $nf guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]]
        save $name
        load stage1
    }
    return $name
}

proc cap_cell {name side} {
    load $name -silent
    box 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
    set half [expr {$side / 2.0}]
    r metal6 -$half -$half $half $half
    save $name
}

# risers: net, x, y where it starts, direction
set risers {}
proc riser {net x y dir} {
    global risers
    lappend risers [list $net $x $y $dir]
}

# a transistor centred at x, y; returns its width
proc mos {kind w l nf x y d g s} {
    set cell [mos_cell $kind $w $l $nf]
    put $cell $x $y
    set wf [expr {$w / double($nf)}]
    set hw [expr {$wf / 2.0}]
    set pitch [expr {$l + 0.38}]
    set x1 [expr {$x - $nf / 2.0 * $pitch}]
    set x2 [expr {$x + $nf / 2.0 * $pitch}]
    set xd [expr {$x1 - 1.2}]
    set xs [expr {$x2 + 1.2}]
    if {$nf == 1} {
        r via1 [expr {$x1 - 0.13}] [expr {$y - 0.13}] [expr {$x1 + 0.13}] [expr {$y + 0.13}]
        r via1 [expr {$x2 - 0.13}] [expr {$y - 0.13}] [expr {$x2 + 0.13}] [expr {$y + 0.13}]
        r metal2 [expr {$xd - 0.3}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$y + 0.2}]
        r metal2 [expr {$x2 - 0.2}] [expr {$y - 0.2}] [expr {$xs + 0.3}] [expr {$y + 0.2}]
        set yd $y
        set ys $y
    } else {
        set yd [expr {$y - $hw + 0.7}]
        set ys [expr {$y + $hw - 0.7}]
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$x1 + $i * $pitch}]
            set sy [expr {$i % 2 == 0 ? $yd : $ys}]
            r via1 [expr {$sx - 0.13}] [expr {$sy - 0.3}] [expr {$sx + 0.13}] [expr {$sy + 0.3}]
        }
        r metal2 [expr {$xd - 0.3}] [expr {$yd - 0.4}] [expr {$x2 + 0.2}] [expr {$yd + 0.4}]
        r metal2 [expr {$x1 - 0.2}] [expr {$ys - 0.4}] [expr {$xs + 0.3}] [expr {$ys + 0.4}]
    }
    r via2 [expr {$xd - 0.2}] [expr {$yd - 0.2}] [expr {$xd + 0.2}] [expr {$yd + 0.2}]
    r via2 [expr {$xs - 0.2}] [expr {$ys - 0.2}] [expr {$xs + 0.2}] [expr {$ys + 0.2}]
    riser $d $xd $yd down
    riser $s $xs $ys up

    # gate pad over the finger next to the centre
    set k [expr {$nf / 2}]
    set gx [expr {$x1 + ($k + 0.5) * $pitch}]
    set gy [expr {$y + $hw + 0.14}]
    r metal1 [expr {$gx - 0.3}] $gy [expr {$gx + 0.3}] [expr {$gy + 0.85}]
    r via1 [expr {$gx - 0.2}] [expr {$gy + 0.4}] [expr {$gx + 0.2}] [expr {$gy + 0.8}]
    r metal2 [expr {$gx - 0.3}] [expr {$gy + 0.3}] [expr {$gx + 0.3}] [expr {$gy + 0.9}]
    r via2 [expr {$gx - 0.2}] [expr {$gy + 0.4}] [expr {$gx + 0.2}] [expr {$gy + 0.8}]
    riser $g $gx [expr {$gy + 0.6}] up
    return [expr {$xs - $xd + 0.6}]
}

# a row of transistors from x0, centred on y; devices are {kind w l nf d g s}
proc row {devices x0 y gap} {
    set x $x0
    set tall 0
    foreach dev $devices {
        lassign $dev kind w l nf d g s
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf / 2.0 * $pitch + 1.5}]
        set x [expr {$x + $half}]
        mos $kind $w $l $nf $x $y $d $g $s
        set x [expr {$x + $half + $gap}]
        set tall [expr {max($tall, $w / double($nf) / 2.0)}]
    }
    return [list $x0 [expr {$x - $gap}] $tall]
}

proc tap_strip {diff contact x1 x2 y net dir} {
    r $diff $x1 $y $x2 [expr {$y + 1.0}]
    r $contact [expr {$x1 + 0.3}] [expr {$y + 0.3}] [expr {$x2 - 0.3}] [expr {$y + 0.7}]
    r metal1 [expr {$x1 + 0.1}] [expr {$y + 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.8}]
    set vx [expr {$x2 + 1.0}]
    r metal1 [expr {$x2 - 0.2}] [expr {$y + 0.2}] [expr {$vx + 0.3}] [expr {$y + 0.8}]
    r via1 [expr {$vx - 0.2}] [expr {$y + 0.3}] [expr {$vx + 0.2}] [expr {$y + 0.7}]
    r metal2 [expr {$vx - 0.3}] [expr {$y + 0.2}] [expr {$vx + 0.3}] [expr {$y + 0.8}]
    r via2 [expr {$vx - 0.2}] [expr {$y + 0.3}] [expr {$vx + 0.2}] [expr {$y + 0.7}]
    riser $net $vx [expr {$y + 0.5}] $dir
}

# Cfb is 40 fF, so a few fF from a gate node to k1, k2 or the outputs cost a tenth of a dB of gain.
# The gate nodes take the tracks nearest the row and the first spines, the quiet nets (supplies,
# bias and controls) come next, and the signal nets last.
set gates {g1 g2}
set quiet {vdda vss ib vbn vcn vcp vcm ts cmi cmo vg2 ib_gm_i ib_gm_q r1 r2
           tie fa fan fb fbn c cn c2 c2n en enn}
proc rank {net} {
    global gates quiet
    if {[lsearch $gates $net] >= 0} { return 0 }
    if {[lsearch $quiet $net] >= 0} { return 1 }
    return 2
}
proc by_rank {nets} {
    set ordered {}
    foreach want {0 1 2} {
        foreach net $nets { if {[rank $net] == $want} { lappend ordered $net } }
    }
    return $ordered
}

# channels: the risers of one direction from one row, each net on a metal4 track
set tracks {}
proc channel {ybase dir} {
    global risers tracks
    set nets {}
    foreach rs $risers {
        lassign $rs net x y d
        if {$d eq $dir && [lsearch $nets $net] < 0} { lappend nets $net }
    }
    set nets [by_rank $nets]
    set step [expr {$dir eq "up" ? 2.0 : -2.0}]
    set j 0
    foreach net $nets {
        set ty [expr {$ybase + $j * $step}]
        set xmin 1e9
        foreach rs $risers {
            lassign $rs n x y d
            if {$n ne $net || $d ne $dir} continue
            set xmin [expr {min($xmin, $x)}]
            if {$dir eq "up"} {
                r metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$ty + 0.8}]
            } else {
                r metal3 [expr {$x - 0.3}] [expr {$ty - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            }
            r via3 [expr {$x - 0.2}] [expr {$ty + 0.05}] [expr {$x + 0.2}] [expr {$ty + 0.45}]
        }
        lappend tracks [list $net $xmin $ty]
        incr j
    }
    set keep {}
    foreach rs $risers { if {[lindex $rs 3] ne $dir} { lappend keep $rs } }
    set risers $keep
    return [expr {$ybase + $j * $step}]
}

# spines: one metal5 line per net right of everything, each track runs to it
set spine_ext {}
proc spines {x0} {
    global tracks spine_x spine_ext spine_top
    set nets {}
    foreach t $tracks {
        set net [lindex $t 0]
        if {[lsearch $nets $net] < 0} { lappend nets $net }
    }
    set x $x0
    foreach net [by_rank $nets] {
        set spine_x($net) $x
        set x [expr {$x + ([rank $net] == 0 ? 8.0 : 3.0)}]
    }
    foreach t $tracks {
        lassign $t net xmin ty
        set sx $spine_x($net)
        r metal4 [expr {$xmin - 0.3}] $ty [expr {$sx + 0.5}] [expr {$ty + 0.5}]
        r via4 [expr {$sx - 0.4}] [expr {$ty + 0.05}] [expr {$sx + 0.4}] [expr {$ty + 0.45}]
        lappend ys($net) $ty
    }
    foreach e $spine_ext {
        lassign $e net y
        lappend ys($net) $y
    }
    foreach net [array names spine_x] {
        set lo [tcl::mathfunc::min {*}$ys($net)]
        set hi [tcl::mathfunc::max {*}$ys($net)]
        set sx $spine_x($net)
        r metal5 [expr {$sx - 0.5}] [expr {$lo - 0.5}] [expr {$sx + 0.5}] [expr {$hi + 1.0}]
        set spine_top($net) [expr {$hi + 1.0}]
    }
}

# Cin: 6 units a side, 66.6 um square at a 71 um pitch, rows interleaved ABABAB / BABABA.
# Bottom plates meet g1 and g2 straps on metal4 under each row, top plates inp and inn straps on
# TopMetal2 over it; inp joins on the left, inn on the right.
cap_cell cin_unit 66.6
cap_cell cfb_unit 5.15
load stage1 -silent
set pitch 71.0
set half 33.9
set xs {}
for {set col 0} {$col < 6} {incr col} { lappend xs [expr {($col - 2.5) * $pitch}] }
set left [expr {[lindex $xs 0] - $half - 16}]
set right [expr {[lindex $xs end] + $half + 16}]
set rows [list [list 0.0 {1 2 1 2 1 2}] [list [expr {-$pitch}] {2 1 2 1 2 1}]]
foreach cinrow $rows {
    lassign $cinrow y sides
    foreach x $xs side $sides {
        put cin_unit $x $y
        set sign [expr {$side == 1 ? 1 : -1}]
        r via4 [expr {$x - 30}] [expr {$y + $sign * 16.6 - 0.6}] [expr {$x + 30}] [expr {$y + $sign * 16.6 + 0.6}]
        r via6 [expr {$x - 30}] [expr {$y + $sign * 4}] [expr {$x + 30}] [expr {$y + $sign * 12}]
    }
    lappend tracks [list g1 [expr {$left + 10}] [expr {$y + 16.35}]]
    lappend tracks [list g2 [expr {$left + 10}] [expr {$y - 16.85}]]
    r metal4 [expr {$left + 10}] [expr {$y + 15.6}] [expr {$right - 12}] [expr {$y + 17.6}]
    r metal4 [expr {$left + 10}] [expr {$y - 17.6}] [expr {$right - 12}] [expr {$y - 15.6}]
    r metal7 [expr {$left - 10}] [expr {$y + 3}] [expr {$right - 12}] [expr {$y + 13}]
    r metal7 [expr {$left + 12}] [expr {$y - 13}] [expr {$right + 10}] [expr {$y - 3}]
}
r metal7 [expr {$left - 30}] [expr {-$pitch - 13}] [expr {$left - 10}] 13
r metal7 [expr {$right + 10}] [expr {-$pitch - 13}] [expr {$right + 30}] 13
label_port inp metal7 [expr {$left - 30}] -20 [expr {$left - 10}] 0
label_port inn metal7 [expr {$right + 10}] -20 [expr {$right + 30}] 0

# Cfb: one unit a side at the strap ends, bottom plate on its g strap, top plate to k1 or k2
set xcfb [expr {$right + 45}]
foreach {y net} [list 17.0 k1 [expr {-$pitch - 17.0}] k2] {
    put cfb_unit $xcfb $y
    r via4 [expr {$xcfb - 2.0}] [expr {$y - 2.0}] [expr {$xcfb + 2.0}] [expr {$y + 2.0}]
    r metal4 [expr {$right - 12}] [expr {$y - 3.0}] [expr {$xcfb + 3.0}] [expr {$y + 3.0}]
    lappend cfb_top [list $net $xcfb $y]
}

# a row under the channel that ends at ytop: up-channel, devices, taps, down-channel
proc up_nets {devices tapnets} {
    set nets $tapnets
    foreach dev $devices {
        foreach net [lrange $dev 5 6] { if {[lsearch $nets $net] < 0} { lappend nets $net } }
    }
    return [llength $nets]
}

proc place_row {devices x0 ytop gap well tapnet} {
    set tall 0
    foreach dev $devices { set tall [expr {max($tall, [lindex $dev 1] / double([lindex $dev 3]) / 2.0)}] }
    set tall [expr {max($tall, 0.5)}]
    set n [up_nets $devices [list $tapnet]]
    set y [expr {$ytop - 2.0 * $n - 6.0 - $tall}]
    lassign [row $devices $x0 $y 3.0] x1 x2 tall
    set tall [expr {max($tall, 0.5)}]
    if {$well} {
        r nwell [expr {$x1 - 2.0}] [expr {$y - $tall - 4.5}] [expr {$x2 + 2.0}] [expr {$y + $tall + 4.5}]
        set diff hvnsd
        set cont hvnsc
    } else {
        set diff hvpsd
        set cont hvpsc
    }
    tap_strip $diff $cont $x1 $x2 [expr {$y + $tall + 2.0}] $tapnet up
    tap_strip $diff $cont $x1 $x2 [expr {$y - $tall - 3.0}] $tapnet down
    channel [expr {$y + $tall + 6.0}] up
    return [channel [expr {$y - $tall - 6.0}] down]
}

proc row_width {devices gap} {
    set width 0.0
    foreach dev $devices {
        set pitch [expr {[lindex $dev 2] + 0.38}]
        set width [expr {$width + [lindex $dev 3] * $pitch + 3.0 + $gap}]
    }
    return $width
}

# a row whose first devices sit left of the centre line and whose core is mirrored about it
proc centred_row {ends core_left core_right tail ytop well tapnet} {
    set x0 [expr {-[row_width [concat $ends $core_left] 3.0]}]
    return [place_row [concat $ends $core_left $core_right $tail] $x0 $ytop 3.0 $well $tapnet]
}

# input pair: MP1A MP2A MP2B MP1B (ABBA about the centre line) in one well, shorted dummies at
# both ends
set dummy {sg13_hv_pmos 20 2 2 vdda vdda vdda}
set ynext [centred_row [list $dummy] {
    {sg13_hv_pmos 500 2 50 ifip g1 ts}
    {sg13_hv_pmos 500 2 50 ifin g2 ts}
} {
    {sg13_hv_pmos 500 2 50 ifin g2 ts}
    {sg13_hv_pmos 500 2 50 ifip g1 ts}
} [list $dummy] -135.0 1 vdda]

# PMOS with the well at vdda. Mirrored about the centre line: output-side sources, cascodes and
# chopper, pseudo-resistors and the feedback chopper's PMOS halves. Tail, bias and transconductor
# references on the left, CMFB on the right.
set ynext [centred_row {
    {sg13_hv_pmos 20 2 1 ib ib vdda}
    {sg13_hv_pmos 200 2 10 ts ib vdda}
    {sg13_hv_pmos 20 2 1 vbn ib vdda}
    {sg13_hv_pmos 10 2 1 vcn ib vdda}
    {sg13_hv_pmos 1.5 4 1 vcp vcp vdda}
    {sg13_hv_pmos 4 4 1 ib_gm_i ib_gm_i vdda}
    {sg13_hv_pmos 4 4 1 ib_gm_q ib_gm_q vdda}
    {sg13_hv_pmos 2.8 4 1 sai ib_gm_i vdda}
    {sg13_hv_pmos 2.8 4 1 saq ib_gm_q vdda}
} {
    {sg13_hv_pmos 12 12 1 u1 cmi vdda}
    {sg13_hv_pmos 20 1 2 o1n vcp wn}
    {sg13_hv_pmos 8 0.45 1 u1 cn wn}
    {sg13_hv_pmos 8 0.45 1 u1 c wp}
    {sg13_hv_pmos 0.5 4 1 r1 r1 g1}
    {sg13_hv_pmos 0.5 4 1 r1 r1 k1}
    {sg13_hv_pmos 1.2 0.45 1 outn fan k1}
    {sg13_hv_pmos 1.2 0.45 1 outp fbn k1}
} {
    {sg13_hv_pmos 1.2 0.45 1 outn fbn k2}
    {sg13_hv_pmos 1.2 0.45 1 outp fan k2}
    {sg13_hv_pmos 0.5 4 1 r2 r2 k2}
    {sg13_hv_pmos 0.5 4 1 r2 r2 g2}
    {sg13_hv_pmos 8 0.45 1 u2 c wn}
    {sg13_hv_pmos 8 0.45 1 u2 cn wp}
    {sg13_hv_pmos 20 1 2 o1p vcp wp}
    {sg13_hv_pmos 12 12 1 u2 cmi vdda}
} {
    {sg13_hv_pmos 2.8 4 1 sbq ib_gm_q vdda}
    {sg13_hv_pmos 2.8 4 1 sbi ib_gm_i vdda}
    {sg13_hv_pmos 10 2 1 ca ib vdda}
    {sg13_hv_pmos 10 1 1 cx o1p ca}
    {sg13_hv_pmos 10 1 1 cy vg2 ca}
    {sg13_hv_pmos 10 1 1 cy vg2 cb}
    {sg13_hv_pmos 10 1 1 cx o1n cb}
    {sg13_hv_pmos 10 2 1 cb ib vdda}
    {sg13_hv_pmos 4 4 1 cmo cmo vdda}
} $ynext 1 vdda]

# NMOS on the substrate at vss. Mirrored about the centre line: folding sinks, cascodes, the
# transconductors' switches, settle ties, c2 chopper, demodulator and the feedback chopper's NMOS
# halves. Bias and dump sink on the left, CMFB loads on the right.
set ynext [centred_row {
    {sg13_hv_nmos 12.6 16 1 vbn vbn vss}
    {sg13_hv_nmos 0.75 4 1 vcn vcn vss}
    {sg13_hv_nmos 5 4 1 vcp vbn vss}
    {sg13_hv_nmos 20 1 2 dump dump vss}
} {
    {sg13_hv_nmos 82 16 6 ifip vbn vss}
    {sg13_hv_nmos 10 1 2 o1n vcn hn}
    {sg13_hv_nmos 2 0.5 1 ifin en dai}
    {sg13_hv_nmos 2 0.5 1 dump enn dai}
    {sg13_hv_nmos 2 0.5 1 ifqn en daq}
    {sg13_hv_nmos 2 0.5 1 dump enn daq}
    {sg13_hv_nmos 1 0.45 1 g1 tie vcm}
    {sg13_hv_nmos 1 0.45 1 k1 tie vcm}
    {sg13_hv_nmos 2 0.45 1 ifqn c2n ifip}
    {sg13_hv_nmos 2 0.45 1 ifqp c2 ifip}
    {sg13_hv_nmos 4 0.45 1 ifip c hn}
    {sg13_hv_nmos 4 0.45 1 ifin cn hn}
    {sg13_hv_nmos 0.6 0.45 1 outn fa k1}
    {sg13_hv_nmos 0.6 0.45 1 outp fb k1}
} {
    {sg13_hv_nmos 0.6 0.45 1 outn fb k2}
    {sg13_hv_nmos 0.6 0.45 1 outp fa k2}
    {sg13_hv_nmos 4 0.45 1 ifip cn hp}
    {sg13_hv_nmos 4 0.45 1 ifin c hp}
    {sg13_hv_nmos 2 0.45 1 ifqn c2 ifin}
    {sg13_hv_nmos 2 0.45 1 ifqp c2n ifin}
    {sg13_hv_nmos 1 0.45 1 k2 tie vcm}
    {sg13_hv_nmos 1 0.45 1 g2 tie vcm}
    {sg13_hv_nmos 2 0.5 1 dump enn dbq}
    {sg13_hv_nmos 2 0.5 1 ifqp en dbq}
    {sg13_hv_nmos 2 0.5 1 dump enn dbi}
    {sg13_hv_nmos 2 0.5 1 ifip en dbi}
    {sg13_hv_nmos 10 1 2 o1p vcn hp}
    {sg13_hv_nmos 82 16 6 ifin vbn vss}
} {
    {sg13_hv_nmos 2 2 1 cx cx vss}
    {sg13_hv_nmos 2 2 1 cy cy vss}
    {sg13_hv_nmos 6 2 1 cmo cx vss}
} $ynext 0 vss]

# transconductor pairs, each in its own well tied to its source
set gm {
    {sg13_hv_pmos 40 1 4 dai gin sai}
    {sg13_hv_pmos 40 1 4 daq gqn saq}
    {sg13_hv_pmos 40 1 4 dbq gqp sbq}
    {sg13_hv_pmos 40 1 4 dbi gip sbi}
}
set tall 5.0
set y [expr {$ynext - 2.0 * [up_nets $gm {}] - 6.0 - $tall}]
set x [expr {-2.0 * (4 * 1.38 + 3.0 + 10.0) + 5.0}]
foreach dev $gm {
    lassign [row [list $dev] $x $y 3.0] x1 x2
    r nwell [expr {$x1 - 2.0}] [expr {$y - $tall - 2.0}] [expr {$x2 + 2.0}] [expr {$y + $tall + 4.5}]
    tap_strip hvnsd hvnsc $x1 $x2 [expr {$y + $tall + 2.0}] [lindex $dev 6] up
    set x [expr {$x2 + 10.0}]
}
channel [expr {$y + $tall + 6.0}] up
set ynext [channel [expr {$y - $tall - 6.0}] down]

# degeneration resistors: ten straight rppd segments in series each, 850.6 um in all as the
# schematic's nine bends give, joined on metal2 at alternate ends, both ends at the top
set rlen 85.06
set rseg 10
load rdeg_unit -silent
box 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w 0.5 l $rlen guard 0 bar 0 doports 0]]
save rdeg_unit
load stage1
set rend [expr {$rlen / 2.0 + 0.24}]
set yr [expr {$ynext - 6.0 - 4.0 - 4.0 - $rend}]
foreach {x0 a b} {-33.0 sai sbi 6.0 saq sbq} {
    for {set i 0} {$i < $rseg} {incr i} {
        set x [expr {$x0 + 3.0 * $i}]
        put rdeg_unit $x $yr
        foreach sign {1 -1} {
            set ty [expr {$yr + $sign * $rend}]
            r metal2 [expr {$x - 0.4}] [expr {$ty - 0.4}] [expr {$x + 0.4}] [expr {$ty + 0.4}]
        }
        if {$i < $rseg - 1} {
            set ty [expr {$yr + ($i % 2 == 0 ? -1 : 1) * $rend}]
            r metal2 [expr {$x - 0.4}] [expr {$ty - 0.4}] [expr {$x + 3.4}] [expr {$ty + 0.4}]
        }
    }
    set xb [expr {$x0 + 3.0 * ($rseg - 1)}]
    foreach {net x sign dir} [list $a $x0 1 up $b $xb 1 up] {
        set ty [expr {$yr + $sign * $rend}]
        r via2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
        riser $net $x $ty $dir
    }
}
channel [expr {$yr + $rend + 4.0}] up
set ynext [channel [expr {$yr - $rend - 4.0}] down]

# Cfb top plates reach their spines on TopMetal1
foreach c $cfb_top {
    lassign $c net x y
    lappend spine_ext [list $net $y]
}
spines [expr {$xcfb + 20.0}]
foreach c $cfb_top {
    lassign $c net x y
    set sx $spine_x($net)
    r metal6 [expr {$x - 2.0}] [expr {$y - 1.5}] [expr {$sx + 1.0}] [expr {$y + 1.5}]
    r via5 [expr {$sx - 0.45}] [expr {$y - 0.45}] [expr {$sx + 0.45}] [expr {$y + 0.45}]
}

# every port labelled on its spine
foreach net {vdda vss ib vcm outp outn o1p o1n vg2 ifip ifin gip gin gqp gqn ib_gm_i ib_gm_q
             c cn c2 c2n fa fan fb fbn en enn tie cmo cmi} {
    set sx $spine_x($net)
    set top $spine_top($net)
    label_port $net metal5 [expr {$sx - 0.5}] [expr {$top - 1.0}] [expr {$sx + 0.5}] $top
}

save stage1
gds write stage1.gds
quit -noprompt
