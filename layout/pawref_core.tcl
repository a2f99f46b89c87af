# ----------------------------------------------------------------------------
# pawref_core.tcl  Magic script drawing the Pawref core
# ----------------------------------------------------------------------------

set output build/layout/pawref_core.gds
if {[info exists ::env(LAYOUT_GDS)]} { set output $::env(LAYOUT_GDS) }

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left   [expr {min($x1, $x2)}]
    set right  [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top    [expr {max($y1, $y2)}]
    box [snap $left]um [snap $bottom]um [snap $right]um [snap $top]um
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# vias from metal level low up to metal level high, one cut square each
proc stack {x y low high {size 0.5}} {
    for {set level $low} {$level < $high} {incr level} {
        centred via$level $x $y $size $size
    }
}

proc place {cell x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# one kit PCell, drawn once and placed by name afterwards
proc unit {device args} {
    set before [cellname list allcells]
    box -500um -500um -500um -500um
    magic::gencell sg13g2::$device unit_scratch {*}$args
    set made ""
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0 && [string match ${device}_* $cell]} {
            set made $cell
        }
    }
    select cell unit_scratch
    delete
    select clear
    if {$made eq ""} { error "no cell made for $device" }
    return $made
}

# ----------------------------------------------------------------------------
# Ports and risers
# ----------------------------------------------------------------------------

# Every block leaves its nets as points on Metal4; a riser then runs
# vertically from each point to its net's Metal3 track in the channel.
set risers {}

proc port_point {net x y} {
    lappend ::risers [list $net [snap $x] [snap $y]]
}

proc ptap_ring {x1 y1 x2 y2 width} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] \
                           $x1 [expr {$y2 - $width}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $width}] $y2 \
                           [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect psc [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        rect m1 $a $b $c $d
    }
}

# Nets of a MOS block to Metal4 points 1.2 um apart from x0, given as net and
# y pairs; the last pair is the guard ring's pad, reached from Metal1
proc bring_out {x0 pairs} {
    set last [expr {[llength $pairs] / 2 - 1}]
    set index 0
    foreach {net ly} $pairs {
        set x [expr {$x0 + 1.2 * $index}]
        if {$index == $last} {
            stack $x $ly 1 4 0.4
        } else {
            stack $x $ly 2 4
        }
        port_point $net $x $ly
        incr index
    }
}

# Metal1 pad outside a guard ring, joined to it by short stubs so the ring
# itself stays narrow beside the gate strips (M1.e)
proc ring_pad {x1 x2 edge direction} {
    set near [expr {$edge + $direction * 0.45}]
    set far  [expr {$edge + $direction * 1.25}]
    rect m1 $x1 $near $x2 $far
    set count [expr {max(2, int(($x2 - $x1) / 8.0))}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x1 + 0.25 + ($x2 - $x1 - 0.5) * $i / ($count - 1.0)}]
        rect m1 [expr {$x - 0.25}] $edge [expr {$x + 0.25}] $near
    }
    return [expr {($near + $far) / 2.0}]
}

# ----------------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------------

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load pawref_core

set pair_cell      [unit sg13_hv_nmos w 10 l 5    nf 6  m 1 guard 1 viasrc 0 viadrn 0 viagate 100]
set cascode_cell   [unit sg13_hv_nmos w 20 l 0.45 nf 48 m 1 guard 1 viasrc 0 viadrn 0 viagate 100]
set mirror_cell    [unit sg13_hv_pmos w 8  l 10   nf 14 m 1 guard 1 viasrc 0 viadrn 0 viagate 100]
set pcascode_cell  [unit sg13_hv_pmos w 6  l 3    nf 4  m 1 guard 1 viasrc 0 viadrn 0 viagate 100]
set resistor_cell  [unit rppd w 4 l 6.5 m 1 nx 1 bar 0 guard 0 vias 0]
set cap_width      24.4
set cap_cell       [unit cap_cmim w $cap_width l $cap_width]

# Magic writes rppd without EXTBlock; the unit cell carries it as a mask
# hint over its poly, grown 0.18 um as Magic's own rule would.
load $resistor_cell
property MASKHINTS_EXTBLOCK "-2.18 -3.86 2.18 3.86"
load pawref_core

# ----------------------------------------------------------------------------
# MOS row: instances side by side, columns strapped to Metal2 lines
# ----------------------------------------------------------------------------

# One row of multi-finger units centred at y.  pattern gives each instance
# its drain and source net, lines each net's Metal2 line offset from the row
# centre.  Even columns are sources, odd columns drains.  Every instance has
# its own guard ring, so the outer fingers of A and B see the same edge.
proc mos_row {cell nf width length pitch x0 y pattern lines gate_net bulk_net
              riser_side} {
    set finger [expr {$length + 0.38}]
    set half   [expr {$nf / 2.0 * $finger}]
    set left   $x0
    for {set i 0} {$i < [llength $pattern]} {incr i} {
        set cx [expr {$x0 + $pitch / 2.0 + $i * $pitch}]
        place $cell $cx $y
        lassign [lindex $pattern $i] drain source
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$cx + ($k - $nf / 2.0) * $finger}]
            set net [expr {$k % 2 == 0 ? $source : $drain}]
            set ly [expr {$y + [dict get $lines $net]}]
            rect via1 [expr {$xk - 0.13}] [expr {$ly - 0.3}] \
                [expr {$xk + 0.13}] [expr {$ly + 0.3}]
        }
        # guard ring to the bulk line below the device
        set pad_y [ring_pad [expr {$cx - $half}] [expr {$cx + $half}] \
                       [expr {$y - $width / 2.0 - 0.67}] -1]
        for {set k 0} {$k < $nf} {incr k 4} {
            set xk [expr {$cx + ($k - $nf / 2.0 + 0.5) * $finger}]
            centred via1 $xk $pad_y 0.4 0.4
        }
        # bottom gate contacts joined too, or each is a Metal2 sliver (M2.d)
        rect m2 [expr {$cx - $half + 0.3}] [expr {$y - $width / 2.0 - 0.365}] \
            [expr {$cx + $half - 0.3}] [expr {$y - $width / 2.0 - 0.075}]
    }
    set right [expr {$x0 + [llength $pattern] * $pitch}]

    # Metal2 lines along the row, each ending in its own riser
    set nets [dict keys $lines]
    lappend nets $gate_net $bulk_net
    set index 0
    foreach net $nets {
        if {$net eq $gate_net} {
            set ly [expr {$y + $width / 2.0 + 0.22}]
            set thick 0.29
        } elseif {$net eq $bulk_net} {
            set ly [expr {$y - $width / 2.0 - 1.52}]
            set thick 0.6
        } else {
            set ly [expr {$y + [dict get $lines $net]}]
            set thick 0.8
        }
        if {$riser_side eq "left"} {
            set end [expr {$left - 1.0 - 1.2 * $index}]
            rect m2 $end [expr {$ly - $thick / 2}] [expr {$right - 1.0}] [expr {$ly + $thick / 2}]
        } else {
            set end [expr {$right + 1.0 + 1.2 * $index}]
            rect m2 [expr {$left + 1.0}] [expr {$ly - $thick / 2}] $end [expr {$ly + $thick / 2}]
        }
        stack $end $ly 2 4
        port_point $net $end $ly
        incr index
    }
}

# ----------------------------------------------------------------------------
# NMOS pair and cascodes, ABBA in each row
# ----------------------------------------------------------------------------

# MN1 and MN2 are cut in quarters (6 of 24 fingers), MN1C and MN2C likewise
# (48 of 192).  Two rows each, A B B A over B A A B, put both devices of a
# pair on one centroid in x and in y.
proc nmos_block {x0 ytop} {
    set a_pair {d1 q1}
    set b_pair {d2 r2}
    set pair_lines {q1 -3.0 d1 -1.0 r2 1.0 d2 3.0}
    mos_row $::pair_cell 6 10 5 35.5 $x0 [expr {$ytop - 8.0}] \
        [list $a_pair $b_pair $b_pair $a_pair] $pair_lines ngate vss right
    mos_row $::pair_cell 6 10 5 35.5 $x0 [expr {$ytop - 26.0}] \
        [list $b_pair $a_pair $a_pair $b_pair] $pair_lines ngate vss right

    set a_cascode {ng d1}
    set b_cascode {pc d2}
    set cascode_lines {d1 -3.0 ng -1.0 d2 1.0 pc 3.0}
    mos_row $::cascode_cell 48 20 0.45 43.0 $x0 [expr {$ytop - 49.0}] \
        [list $a_cascode $b_cascode $b_cascode $a_cascode] $cascode_lines ngate vss left
    mos_row $::cascode_cell 48 20 0.45 43.0 $x0 [expr {$ytop - 77.0}] \
        [list $b_cascode $a_cascode $a_cascode $b_cascode] $cascode_lines ngate vss left
}

# ----------------------------------------------------------------------------
# PMOS mirror and cascodes
# ----------------------------------------------------------------------------

# Mirror: 14 fingers, one dummy at each end, active fingers in drain-sharing
# pairs A B C C B A, so MP1, MP2 and MP3 share a centroid.
proc pmos_block {x0 ybottom} {
    set nf 14
    set finger 10.38
    set cy [expr {$ybottom + 6.0}]
    set cx [expr {$x0 + 8.0 + 74.0}]
    place $::mirror_cell $cx $cy
    set lines {vdd 2.7 s1 1.1 s2 -0.5 s3 -2.1}
    set order {s1 s2 s3 s3 s2 s1}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$cx + ($k - $nf / 2.0) * $finger}]
        if {$k % 2 == 1 || $k == 0 || $k == $nf} {
            set net vdd
        } else {
            set net [lindex $order [expr {($k - 2) / 2}]]
        }
        set ly [expr {$cy + [dict get $lines $net]}]
        rect via1 [expr {$xk - 0.13}] [expr {$ly - 0.3}] [expr {$xk + 0.13}] [expr {$ly + 0.3}]
    }
    set col0  [expr {$cx - $nf / 2.0 * $finger}]
    set col1  [expr {$col0 + $finger}]
    set col13 [expr {$cx + ($nf / 2.0 - 1) * $finger}]
    set col14 [expr {$cx + $nf / 2.0 * $finger}]

    # end dummies: gates on vdd
    foreach {a b} [list $col0 $col1 $col13 $col14] {
        set mid [expr {($a + $b) / 2.0}]
        rect m2 [expr {$mid - 0.4}] [expr {$cy + 2.7}] [expr {$mid + 0.4}] [expr {$cy + 4.365}]
    }
    set gate_y [expr {$cy + 4.22}]
    rect m2 [expr {$col1 + 0.3}] [expr {$gate_y - 0.145}] [expr {$col13 - 0.3}] [expr {$gate_y + 0.145}]

    # n-well ring to vdd from a pad above it
    set ring_y [ring_pad $col1 $col13 [expr {$cy + 4.0 + 0.67}] 1]

    # Metal2 lines over the fingers; each net drops to the channel from a
    # via stack above the first active finger
    foreach net {vdd s1 s2 s3} {
        set ly [expr {$cy + [dict get $lines $net]}]
        rect m2 [expr {$col0 - 0.13}] [expr {$ly - 0.4}] [expr {$col14 + 0.13}] [expr {$ly + 0.4}]
    }
    bring_out [expr {$col1 + 2.0}] [list vdd [expr {$cy + 2.7}] s1 [expr {$cy + 1.1}] \
        s2 [expr {$cy - 0.5}] s3 [expr {$cy - 2.1}] pg $gate_y vdd $ring_y]

    # cascodes, each in its own n-well tied to its source
    set cascodes {{s1 ng} {s2 pg} {s3 tap[15]}}
    set cyc [expr {$cy + 16.0}]
    for {set i 0} {$i < 3} {incr i} {
        lassign [lindex $cascodes $i] source drain
        set ccx [expr {$x0 + 60.0 + 40.0 * $i}]
        place $::pcascode_cell $ccx $cyc
        set f 3.38
        set cleft [expr {$ccx - 2 * $f}]
        set cright [expr {$ccx + 2 * $f}]
        rect m2 [expr {$cleft - 0.13}] [expr {$cyc + 0.6}] [expr {$cright + 0.13}] [expr {$cyc + 1.4}]
        rect m2 [expr {$cleft - 0.13}] [expr {$cyc - 1.4}] [expr {$cright + 0.13}] [expr {$cyc - 0.6}]
        rect m2 [expr {$cleft + 0.3}] [expr {$cyc + 3.075}] [expr {$cright - 0.3}] [expr {$cyc + 3.365}]
        for {set k 0} {$k <= 4} {incr k} {
            set xk [expr {$ccx + ($k - 2) * $f}]
            set ly [expr {$cyc + ($k % 2 == 0 ? 1.0 : -1.0)}]
            rect via1 [expr {$xk - 0.13}] [expr {$ly - 0.3}] [expr {$xk + 0.13}] [expr {$ly + 0.3}]
        }
        set ring_y [ring_pad $cleft $cright [expr {$cyc + 3.0 + 0.67}] 1]
        bring_out [expr {$cleft + 1.5}] [list $source [expr {$cyc + 1.0}] $drain [expr {$cyc - 1.0}] \
            pc [expr {$cyc + 3.22}] $source $ring_y]
    }
}

# ----------------------------------------------------------------------------
# Neutralising capacitor
# ----------------------------------------------------------------------------

# Two units side by side, because the kit's cmim is at most 30 um a side
proc cap_block {x0 ybottom} {
    set half [expr {$::cap_width / 2.0}]
    set cy [expr {$ybottom + 16.0}]
    for {set i 0} {$i < 2} {incr i} {
        set cx [expr {$x0 + 20.0 + $i * ($::cap_width + 9.0)}]
        place $::cap_cell $cx $cy
        # top plate (s1): TopMetal1 out to the left, down to Metal4
        set px [expr {$cx - $half - 3.6}]
        rect m6 [expr {$px - 1.5}] [expr {$cy - 1.5}] [expr {$cx - $half + 1.25}] [expr {$cy + 1.5}]
        centred via5 $px $cy 1.0 1.0
        centred via4 $px $cy 0.8 0.8
        port_point s1 $px $cy
        # bottom plate (d2): Metal5 out to the right
        set bx [expr {$cx + $half + 2.6}]
        rect m5 [expr {$cx + $half - 0.25}] [expr {$cy - 1.0}] [expr {$bx + 0.6}] [expr {$cy + 1.0}]
        centred via4 $bx $cy 0.8 0.8
        port_point d2 $bx $cy
    }
}

# ----------------------------------------------------------------------------
# Resistor array: kR, R and Rb strings in rows with end dummies
# ----------------------------------------------------------------------------

set res_slots   22
set res_pitch   5.0
set row_pitch   9.0
set term_offset 3.49

proc res_x {x0 slot} { return [expr {$x0 + 4.0 + $::res_pitch * $slot}] }

# Fills the given rows with a string of units given as {a b} node pairs,
# serpentine from left to right in its first row.  A row may start at an
# offset, padded with dummies.  Turns between rows are kept for res_block.
proc res_string {units rows {offset 0} {parallel_tail 0}} {
    set active [expr {$::res_slots - 2}]
    set index 0
    set pos 0
    set count [llength $units]
    for {set k 0} {$k < $count} {incr k} {
        if {$pos + $offset == $active} {
            set next [lindex $rows [expr {$index + 1}]]
            lappend ::res_turns [list [lindex $rows $index] $next $slot]
            incr index
            set pos 0
        }
        set row [lindex $rows $index]
        set forward [expr {$index % 2 == 0}]
        lassign [lindex $units $k] a b
        set slot [expr {$forward ? 1 + $offset + $pos : $active - $offset - $pos}]
        if {$parallel_tail && $k == $count - 1} {
            # last unit parallel to the one before: same orientation
            lassign [dict get $::res_map $row,[expr {$forward ? $slot - 1 : $slot + 1}]] top bottom
        } elseif {$pos % 2 == 0} {
            set top $a; set bottom $b
        } else {
            set top $b; set bottom $a
        }
        dict set ::res_map $row,$slot [list $top $bottom]
        incr pos
    }
}

proc res_block {x0 ytop} {
    set ::res_map [dict create]
    set ::res_turns {}
    # kR: tap[15] down to tap[0], then 99 units to q3
    set units {}
    for {set i 15} {$i > 0} {incr i -1} {
        lappend units [list tap\[$i\] tap\[[expr {$i - 1}]\]]
    }
    lappend units {tap[0] k1}
    for {set i 1} {$i < 98} {incr i} { lappend units [list k$i k[expr {$i + 1}]] }
    lappend units {k98 q3}
    res_string $units {0 1 2 4 5 6}

    # R: 15 in series, then two in parallel, in the middle of the kR rows
    set units {{r2 rs1}}
    for {set i 1} {$i < 14} {incr i} { lappend units [list rs$i rs[expr {$i + 1}]] }
    lappend units {rs14 rp} {rp q2} {rp q2}
    res_string $units {3} 1 1

    # Rb: pg to pc
    set units {{pg b1}}
    for {set i 1} {$i < 99} {incr i} { lappend units [list b$i b[expr {$i + 1}]] }
    lappend units {b99 pc}
    res_string $units {7 8 9 10 11}
    set rows 12

    set global {pg pc r2 q2 q3}
    for {set i 0} {$i < 16} {incr i} { lappend global tap\[$i\] }

    set xl [expr {[res_x $x0 0] - 2.2}]
    set xr [expr {[res_x $x0 [expr {$::res_slots - 1}]] + 2.2}]
    set lanes_left 0
    set lanes_right 0
    set seen {}
    for {set r 0} {$r < $rows} {incr r} {
        set cy [expr {$ytop - 6.0 - $r * $::row_pitch}]
        for {set s 0} {$s < $::res_slots} {incr s} {
            set x [res_x $x0 $s]
            place $::resistor_cell $x $cy
            if {![dict exists $::res_map $r,$s]} { dict set ::res_map $r,$s {vss vss} }
        }
        for {set s 0} {$s < $::res_slots} {incr s} {
            set x [res_x $x0 $s]
            lassign [dict get $::res_map $r,$s] top bottom
            foreach side {1 -1} node [list $top $bottom] {
                set ty [expr {$cy + $side * $::term_offset}]
                # straps to the next unit
                if {$s + 1 < $::res_slots} {
                    set next [lindex [dict get $::res_map $r,[expr {$s + 1}]] [expr {$side == 1 ? 0 : 1}]]
                    if {$next eq $node} {
                        rect m1 [expr {$x + 1.9}] [expr {$ty - 0.145}] [expr {$x + $::res_pitch - 1.9}] [expr {$ty + 0.145}]
                    }
                }
                # end dummies to the vss rails
                if {$node eq "vss" && ($s == 0 || $s == $::res_slots - 1)} {
                    set rail [expr {$s == 0 ? $xl - 1.0 : $xr + 1.0}]
                    rect m1 $x [expr {$ty - 0.145}] $rail [expr {$ty + 0.145}]
                }
                if {$node eq "vss" || [lsearch -exact $seen $node] >= 0} continue
                lappend seen $node
                if {[lsearch -exact $global $node] < 0} {
                    # inner nodes keep their schematic names for probes and
                    # nodesets; the label needs Metal1 of the top cell under it
                    centred m1 $x $ty 1.0 0.29
                    box [snap $x]um [snap $ty]um [snap $x]um [snap $ty]um
                    label $node c metal1
                    continue
                }
                # strap node: take it from the gap; single end: beside the unit
                set tx [expr {$x - 1.2}]
                if {$s + 1 < $::res_slots && [lindex [dict get $::res_map $r,[expr {$s + 1}]] [expr {$side == 1 ? 0 : 1}]] eq $node} {
                    set tx [expr {$x + $::res_pitch / 2.0}]
                    rect m1 [expr {$tx - 0.25}] [expr {$ty - 0.25}] [expr {$tx + 0.25}] [expr {$ty + 0.25}]
                }
                if {$r == 0} {
                    centred via1 $tx $ty 0.4 0.4
                    rect m2 [expr {$tx - 0.25}] $ty [expr {$tx + 0.25}] [expr {$ytop + 0.5}]
                    stack $tx [expr {$ytop + 0.5}] 2 4
                    port_point $node $tx [expr {$ytop + 0.5}]
                } else {
                    stack $tx $ty 1 3 0.4
                    if {$tx < ($xl + $xr) / 2.0} {
                        set lane [expr {$xl - 3.0 - 1.2 * $lanes_left}]
                        incr lanes_left
                    } else {
                        set lane [expr {$xr + 3.0 + 1.2 * $lanes_right}]
                        incr lanes_right
                    }
                    rect m3 $tx [expr {$ty - 0.25}] $lane [expr {$ty + 0.25}]
                    centred via3 $lane $ty 0.5 0.5
                    rect m4 [expr {$lane - 0.3}] $ty [expr {$lane + 0.3}] [expr {$ytop + 0.5}]
                    port_point $node $lane [expr {$ytop + 0.5}]
                }
            }
        }
    }

    # serpentine turns, on Metal2 over the units of the row end
    foreach turn $::res_turns {
        lassign $turn upper lower slot
        set jx [expr {[res_x $x0 $slot] + 1.2}]
        set y1 [expr {$ytop - 6.0 - $upper * $::row_pitch + $::term_offset}]
        set y2 [expr {$ytop - 6.0 - $lower * $::row_pitch + $::term_offset}]
        centred via1 $jx $y1 0.4 0.4
        centred via1 $jx $y2 0.4 0.4
        rect m2 [expr {$jx - 0.25}] $y2 [expr {$jx + 0.25}] $y1
    }
    set ybottom [expr {$ytop - 6.0 - ($rows - 1) * $::row_pitch - 6.0}]
    # substrate ring, whose sides are the dummies' vss rails
    ptap_ring [expr {$xl - 1.3}] [expr {$ybottom + 1.0}] [expr {$xr + 1.3}] [expr {$ytop - 1.0}] 0.6
    set vx [expr {$xr + 1.0}]
    stack $vx [expr {$ytop - 1.3}] 1 4
    port_point vss $vx [expr {$ytop - 1.3}]
    return $ybottom
}

# ----------------------------------------------------------------------------
# Diode arrays
# ----------------------------------------------------------------------------

set npn_dx 5.8
set npn_dy 6.21

# One npn13G2 with its collector-base bar on the left (Q1) or right side.
# net is the diode node, or vss for a dummy.
proc npn_unit {x y net side} {
    place npn13G2 $x $y
    set s [expr {$side eq "left" ? -1 : 1}]
    rect m1 [expr {$x + $s * 0.9}] [expr {$y + 1.01}] [expr {$x + $s * 1.7}] [expr {$y + 1.25}]
    rect m1 [expr {$x + $s * 0.95}] [expr {$y - 1.26}] [expr {$x + $s * 1.7}] [expr {$y - 1.02}]
    rect m1 [expr {$x + $s * 1.3}] [expr {$y - 1.26}] [expr {$x + $s * 1.7}] [expr {$y + 1.35}]
    set bx [expr {$x + $s * 1.5}]
    set by [expr {$y + 1.1}]
    stack $bx $by 1 3 0.4
    if {$net eq "vss"} {
        rect m3 [expr {$bx - 0.2}] [expr {$y + 0.3}] [expr {$bx + 0.2}] [expr {$by + 0.2}]
    } else {
        centred via3 $bx $by 0.4 0.4
    }
    # emitter to the row line
    centred via2 $x $y 0.4 0.4
}

proc bjt_block {x0 ytop} {
    set cols 26
    set rows 11
    set ybase [expr {$ytop - 4.0 - $rows * $::npn_dy}]
    set xbase [expr {$x0 + 4.0}]
    set columns {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$ybase + 3.3 + $r * $::npn_dy}]
        for {set c 0} {$c < $cols} {incr c} {
            set x [expr {$xbase + 3.3 + $c * $::npn_dx}]
            set side right
            if {$c < 20} {
                # Q1 and Q2: 6 by 3 tiles of 3 by 3, Q1 in each tile centre.
                # Every tile is alike, so Q1 and Q2 share the array centre and
                # each Q1 sees the gradient of its own eight Q2 neighbours.
                if {$c == 0 || $c == 19 || $r == 0 || $r == 10} {
                    set net vss
                } elseif {($c - 1) % 3 == 1 && ($r - 1) % 3 == 1} {
                    set net q1
                    set side left
                } else {
                    set net q2
                }
            } elseif {$c == 20} {
                continue
            } else {
                # Q3: 3 by 3 in its own ring of dummies
                if {$r < 3 || $r > 7} continue
                if {$c == 21 || $c == 25 || $r == 3 || $r == 7} {
                    set net vss
                } else {
                    set net q3
                }
            }
            npn_unit $x $y $net $side
            if {$net ne "vss"} {
                lappend columns [list $net [expr {$x + ($side eq "left" ? -1.5 : 1.5)}] [expr {$y + 1.1}]]
            }
        }
        # emitter row lines
        if {$r >= 3 && $r <= 7} {
            set xe [expr {$xbase + 3.3 + 25 * $::npn_dx + 1.0}]
            rect m3 [expr {$xbase + 3.3 + 21 * $::npn_dx}] [expr {$y - 0.4}] [expr {$xe + 1.5}] [expr {$y + 0.4}]
        }
        rect m3 [expr {$xbase - 1.5}] [expr {$y - 0.4}] [expr {$xbase + 3.3 + 19 * $::npn_dx + 2.0}] [expr {$y + 0.4}]
    }
    # vss bars joining the row lines
    rect m3 [expr {$xbase - 1.5}] [expr {$ybase + 2.9}] [expr {$xbase - 0.7}] [expr {$ytop + 0.5}]
    stack [expr {$xbase - 1.1}] [expr {$ytop + 0.5}] 3 4
    port_point vss [expr {$xbase - 1.1}] [expr {$ytop + 0.5}]
    set xe [expr {$xbase + 3.3 + 25 * $::npn_dx + 2.5}]
    rect m3 [expr {$xe - 0.8}] [expr {$ybase + 3.3 + 3 * $::npn_dy - 0.4}] $xe [expr {$ytop + 0.5}]
    stack [expr {$xe - 0.4}] [expr {$ytop + 0.5}] 3 4
    port_point vss [expr {$xe - 0.4}] [expr {$ytop + 0.5}]

    # diode columns on Metal4, one riser each
    set done {}
    foreach item $columns {
        lassign $item net x y
        set key $net,[snap $x]
        if {[dict exists $done $key]} {
            dict set done $key [expr {min([dict get $done $key], $y)}]
        } else {
            dict set done $key $y
        }
    }
    dict for {key ylow} $done {
        lassign [split $key ,] net x
        rect m4 [expr {$x - 0.3}] [expr {$ylow - 0.3}] [expr {$x + 0.3}] [expr {$ytop + 0.5}]
        port_point $net $x [expr {$ytop + 0.5}]
    }

    # substrate ring
    ptap_ring [expr {$xbase - 3.0}] [expr {$ybase - 1.0}] \
        [expr {$xbase + $cols * $::npn_dx + 2.5}] [expr {$ytop - 1.0}] 0.6
    stack [expr {$xbase - 1.1}] [expr {$ybase - 0.7}] 1 3
    rect m3 [expr {$xbase - 1.5}] [expr {$ybase - 1.0}] [expr {$xbase - 0.7}] [expr {$ybase + 3.3}]
    return $ybase
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Blocks below the channel hang from y = 0, blocks above stand on its top.
# Nets of the lower blocks take the lower tracks, so risers from above and
# from below that share an x never overlap.
set tracks {}
for {set i 0} {$i < 15} {incr i} { lappend tracks tap\[$i\] }
lappend tracks q3 q2 r2 q1 vss pc pg tap\[15\] d1 d2 ng ngate s1 s2 s3 vdd
set track_pitch 1.4
set channel_bottom 3.0
set channel_top [expr {$channel_bottom + [llength $tracks] * $track_pitch + 2.0}]

pmos_block 0 $channel_top
ptap_ring 2.0 [expr {$channel_top - 1.0}] 158.0 [expr {$channel_top + 30.0}] 0.6
stack 4.0 [expr {$channel_top - 0.7}] 1 4
port_point vss 4.0 [expr {$channel_top - 0.7}]
cap_block 200 $channel_top
nmos_block 0 [expr {$channel_top + 123.0}]
ptap_ring -9.5 [expr {$channel_top + 33.0}] 174.0 [expr {$channel_top + 124.5}] 0.6
stack -9.2 [expr {$channel_top + 33.3}] 1 4
port_point vss -9.2 [expr {$channel_top + 33.3}]
res_block 0 0
bjt_block 150 0

# ----------------------------------------------------------------------------
# Channel: Metal3 tracks and Metal4 risers
# ----------------------------------------------------------------------------

# Ports run to the left edge for the level above; other tracks only span
# their own risers, to keep wire load off the core nodes.
set ports {vdd vss pg pc ng ngate}
for {set i 15} {$i >= 0} {incr i -1} { lappend ports tap\[$i\] }

set xmin 1e9
set reach [dict create]
foreach item $risers {
    lassign $item net x y
    set xmin [expr {min($xmin, $x)}]
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $net [list $x $x]
    }
}
set edge [expr {$xmin - 3.0}]
set track_y [dict create]
for {set i 0} {$i < [llength $tracks]} {incr i} {
    set net [lindex $tracks $i]
    set y [expr {$channel_bottom + 1.0 + $i * $track_pitch}]
    dict set track_y $net $y
    lassign [dict get $reach $net] low high
    if {[lsearch -exact $ports $net] >= 0} { set low $edge }
    rect m3 [expr {$low - 0.5}] [expr {$y - 0.35}] [expr {$high + 0.5}] [expr {$y + 0.35}]
}

set spans {}
foreach item $risers {
    lassign $item net x y
    if {![dict exists $track_y $net]} { error "no track for $net" }
    set ty [dict get $track_y $net]
    rect m4 [expr {$x - 0.3}] [expr {min($y, $ty) - 0.3}] [expr {$x + 0.3}] [expr {max($y, $ty) + 0.3}]
    centred via3 $x $ty 0.6 0.6
    lappend spans [list $net $x [expr {min($y, $ty) - 0.3}] [expr {max($y, $ty) + 0.3}]]
}

# risers of different nets must keep Metal4 spacing
set clashes 0
for {set i 0} {$i < [llength $spans]} {incr i} {
    lassign [lindex $spans $i] net1 x1 b1 t1
    for {set j [expr {$i + 1}]} {$j < [llength $spans]} {incr j} {
        lassign [lindex $spans $j] net2 x2 b2 t2
        if {$net1 eq $net2} continue
        if {abs($x1 - $x2) < 0.9 && $b1 < $t2 + 0.3 && $b2 < $t1 + 0.3} {
            puts "riser clash: $net1 at $x1 and $net2 at $x2"
            incr clashes
        }
    }
}
if {$clashes} { error "$clashes riser clashes" }

# ----------------------------------------------------------------------------
# Labels on the tracks, ports numbered in the schematic's order
# ----------------------------------------------------------------------------

foreach net $tracks {
    if {[lsearch -exact $ports $net] >= 0} continue
    lassign [dict get $reach $net] low high
    set y [dict get $track_y $net]
    box [snap $low]um [snap $y]um [snap $low]um [snap $y]um
    label $net c metal3
}

set index 1
foreach net $ports {
    set y [dict get $track_y $net]
    set x [expr {$edge - 0.2}]
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c metal3
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "pawref_core bbox [box values]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
