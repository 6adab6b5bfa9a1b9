# Hoiram row decoder slice

namespace eval ::hoiram_rowdec_slice {
    variable height 2.5
    variable width 24.2

    # Predecoded bus on metal2, p0 p1 p2 p3 q0 q1 q2 q3, and the input stub centres
    variable bus_x {0.35 0.81 1.27 1.73 2.19 2.65 3.11 3.57}
    variable p_y 1.70
    variable q_y 2.10

    # Vertical metal2 lines through every slice, as centre and width
    variable lines {
        wwl_en  {4.195 0.26}
        rwl_en  {4.595 0.26}
        vss     {5.065 0.40}
        vddp    {6.08 0.40}
        iso_row {16.51 0.26}
        vdd     {18.9 0.40}
    }

    # Metal1 track centres. The bottom edge carries vss, and the top edge is shared with the mirror.
    variable track {r 0.0 a 0.40 b 0.80 c 1.20 d 1.60 e 2.00 t 2.50}

    variable ports {p q wwl_en rwl_en iso_row wwl rwl vdd vddp vss}
}

# Paint one rectangle in microns
proc ::hoiram_rowdec_slice::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Give the running edges of a row of strips and gates from x0
proc ::hoiram_rowdec_slice::edges {x0 widths} {
    set list [list $x0]
    foreach w $widths {
        set x0 [expr {$x0 + $w}]
        lappend list $x0
    }
    return $list
}

# Find the centre of strip i in a row, where an end strip sits 0.055 um off its gate
proc ::hoiram_rowdec_slice::strip_x {e i} {
    set last [expr {[llength $e] - 2}]
    if {$i == 0} {
        return [expr {[lindex $e 1] - 0.14}]
    }
    if {$i == $last} {
        return [expr {[lindex $e $last] + 0.14}]
    }
    return [expr {([lindex $e $i] + [lindex $e [expr {$i + 1}]]) / 2.0}]
}

# Find the centre of gate i in a row
proc ::hoiram_rowdec_slice::gate_x {e i} {
    return [expr {([lindex $e $i] + [lindex $e [expr {$i + 1}]]) / 2.0}]
}

# Give the centre of a named track
proc ::hoiram_rowdec_slice::ty {name} {
    variable track
    return [dict get $track $name]
}

# Run metal1 along a named track
proc ::hoiram_rowdec_slice::m1 {name x1 x2} {
    set y [ty $name]
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Paint an mcon centred at y1, or spanning y1 to y2
proc ::hoiram_rowdec_slice::mcon {x y1 {y2 ""}} {
    if {$y2 eq ""} {
        set y2 [expr {$y1 + 0.085}]
        set y1 [expr {$y1 - 0.085}]
    }
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Place a via1 pad of the size the parent uses
proc ::hoiram_rowdec_slice::via {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Paint a contact column with its local interconnect
proc ::hoiram_rowdec_slice::column {type x y1 y2 li1 li2} {
    rect li [expr {$x - 0.085}] $li1 [expr {$x + 0.085}] $li2
    rect $type [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Paint a poly contact, with pad and li given as half sizes about its centre
proc ::hoiram_rowdec_slice::pcon {x y pw ph lw lh} {
    rect poly [expr {$x - $pw}] [expr {$y - $ph}] [expr {$x + $pw}] [expr {$y + $ph}]
    rect li [expr {$x - $lw}] [expr {$y - $lh}] [expr {$x + $lw}] [expr {$y + $lh}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Paint the p and q gate contacts under their stubs
proc ::hoiram_rowdec_slice::input_pads {x net} {
    variable p_y
    variable q_y
    if {$net eq "p"} {
        # Set the contact above the stub centre, to keep 0.19 um from the diffusion below
        set y $p_y
        rect poly [expr {$x - 0.135}] [expr {$y - 0.095}] [expr {$x + 0.135}] [expr {$y + 0.235}]
        rect li [expr {$x - 0.085}] [expr {$y - 0.10}] [expr {$x + 0.085}] [expr {$y + 0.235}]
        rect pc [expr {$x - 0.085}] [expr {$y - 0.015}] [expr {$x + 0.085}] [expr {$y + 0.155}]
        mcon $x [expr {$y - 0.10}] [expr {$y + 0.07}]
    } else {
        pcon $x $q_y 0.135 0.165 0.165 0.085
        mcon $x $q_y
    }
}

# Paint a gate contact on the top edge, shared with the mirror
proc ::hoiram_rowdec_slice::edge_pad {x} {
    pcon $x [ty t] 0.135 0.165 0.085 0.165
}

# Draw one row of the two NAND3s' six gates on a diffusion strip from y1 to y2, inputs p q en en q p,
# and give its edges
proc ::hoiram_rowdec_slice::nand_row {diffusion x0 y1 y2} {
    set e [edges $x0 {0.285 0.15 0.33 0.15 0.33 0.15 0.33 0.15 0.33 0.15 0.33 0.15 0.285}]
    foreach i {1 3 5 7 9 11} {
        rect poly [lindex $e $i] [expr {$y1 - 0.13}] [lindex $e [expr {$i + 1}]] [expr {$y2 + 0.13}]
    }
    foreach {i top} {1 1.90 3 2.2 9 2.2 11 1.90 5 2.5 7 2.5} {
        rect poly [lindex $e $i] $y2 [lindex $e [expr {$i + 1}]] $top
    }
    rect $diffusion [lindex $e 0] $y1 [lindex $e end] $y2
    foreach {i net} {1 p 3 q 9 q 11 p} {
        input_pads [gate_x $e $i] $net
    }
    edge_pad [gate_x $e 5]
    edge_pad [gate_x $e 7]
    return $e
}

proc ::hoiram_rowdec_slice::draw {} {
    variable height
    variable width
    variable bus_x
    variable p_y
    variable q_y
    variable lines
    variable ports
    set h $height
    set w $width
    set ra [ty a]
    set rb [ty b]
    set rc [ty c]
    set rt [ty t]

    puts "hoiram_rowdec_slice: drawing $w x $h um"
    cellname create hoiram_rowdec_slice
    load hoiram_rowdec_slice
    set checking [drc status]
    drc off

    # Place the NAND3 pull-downs under the bus, in the order rwl_b p q rwl_en vss wwl_en q p wwl_b
    set n [nand_row ndiff 0.88 0.235 1.495]
    mcon [gate_x $n 5] $rt
    set nwb [strip_x $n 12]
    set nrb [strip_x $n 0]
    set nvss [strip_x $n 6]
    column ndc $nrb 0.335 1.35 0.255 1.43
    column ndc $nwb 0.335 1.35 0.255 1.43
    column ndc $nvss 0.275 1.35 -0.085 1.43
    mcon $nrb $ra
    mcon $nwb $rc
    mcon $nvss 0

    # Tie the substrate to vss left of the pull-downs
    rect psd 0.20 -0.13 0.61 0.13
    rect li 0.24 -0.085 0.57 0.085
    rect psc 0.32 -0.085 0.49 0.085
    mcon 0.405 0

    # Place the NAND3 pull-ups on vddp, in the order wwl_b p vddp q wwl_b wwl_en vddp rwl_en rwl_b q vddp p rwl_b
    set p [nand_row pdiff 4.52 0.54 1.38]
    mcon [gate_x $p 7] $rt
    foreach {i row} {0 c 2 b 4 c 6 b 8 a 10 b 12 a} {
        set x [strip_x $p $i]
        set li1 [expr {$row eq "a" ? 0.315 : 0.50}]
        column pdc $x 0.58 1.34 $li1 1.42
        mcon $x [ty $row]
    }

    # Run the inputs, then rwl_en on metal1 and wwl_en on li along the top edge
    set plast [gate_x $p 11]
    set qlast [gate_x $p 9]
    rect m1 0.19 [expr {$p_y - 0.13}] [expr {$plast + 0.145}] [expr {$p_y + 0.13}]
    rect m1 0.19 [expr {$q_y - 0.13}] [expr {$qlast + 0.145}] [expr {$q_y + 0.13}]
    rect m1 [expr {[gate_x $n 5] - 0.145}] 2.385 [expr {[gate_x $p 7] + 0.145}] 2.615
    rect li [expr {[gate_x $n 7] - 0.165}] 2.415 [expr {[gate_x $p 5] + 0.165}] 2.585

    # Drop wwl_en from its top-edge line to its metal2 line
    set x [lindex [dict get $lines wwl_en] 0]
    rect li [expr {$x - 0.085}] 0.715 [expr {$x + 0.085}] 2.585
    mcon $x $rb
    via $x $rb

    # Place the RWL last stage as vdd T x S rwl S x T four times, with T on iso_row and S on rwl_b.
    # Its 1 um fingers are hung from the top, so the S bar stays on the top edge.
    set r [edges 8.28 {0.285 0.18 0.28 0.15 0.28 0.15 0.28 0.18 0.28
        0.18 0.28 0.15 0.28 0.15 0.28 0.18 0.28 0.18 0.28 0.15 0.28 0.15 0.28 0.18 0.28
        0.18 0.28 0.15 0.28 0.15 0.28 0.18 0.285}]
    set wl [edges 16.83 {0.285 0.15 0.36 0.15 0.28 0.15 0.36 0.15 0.28
        0.15 0.36 0.15 0.28 0.15 0.36 0.15 0.285}]
    set sy1 0.32
    set sy2 1.82
    set hung 0.82
    rect pdiff [lindex $r 0] $hung [lindex $r end] $sy2

    # Place the WWL last stage in the same order, with its 1 um S fingers hung from the top.
    # Its x strips are 0.36 um wide to keep the hvt gates clear of the plain ones.
    rect pdiff [lindex $wl 0] $hung [lindex $wl end] $sy2
    foreach {x1 x2} [list [lindex $wl 0] [expr {[lindex $wl 2] + 0.265}] \
            [expr {[lindex $wl 7] - 0.265}] [expr {[lindex $wl 10] + 0.265}] \
            [expr {[lindex $wl 15] - 0.265}] [lindex $wl end]] {
        rect pdiff $x1 $sy1 $x2 $hung
    }

    # Draw the gates, T down to the bottom edge and S up to the top bar
    foreach {e last s_bottom} [list $r 15 0.69 $wl 7 0.69] {
        for {set g 0} {$g <= $last} {incr g} {
            set i [expr {2 * $g + 1}]
            set x1 [lindex $e $i]
            set x2 [lindex $e [expr {$i + 1}]]
            if {$g % 4 == 0 || $g % 4 == 3} {
                rect poly $x1 -0.135 $x2 1.95
            } else {
                rect poly $x1 $s_bottom $x2 2.315
            }
        }
    }

    # Make the WWL T gates high-threshold
    foreach g {0 3 4 7} {
        set i [expr {2 * $g + 1}]
        rect pfethvt [lindex $wl $i] $sy1 [lindex $wl [expr {$i + 1}]] $sy2
    }

    # Join T pairs round their vdd strip on the bottom edge, and contact them there
    foreach {e last} [list $r 32 $wl 16] {
        for {set i 0} {$i <= $last} {incr i 8} {
            set x [strip_x $e $i]
            set x1 [expr {$i == 0 ? $x - 0.165 : [lindex $e [expr {$i - 1}]]}]
            set x2 [expr {$i == $last ? $x + 0.165 : [lindex $e [expr {$i + 2}]]}]
            rect poly $x1 -0.135 $x2 0.135
            rect pc [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        }
    }
    rect li [expr {[strip_x $r 0] - 0.165}] -0.085 [expr {[strip_x $wl 16] + 0.165}] 0.085

    # Contact the strips: vdd up to the tap, x to track b, the outputs to d and e
    foreach {e last out} [list $r 32 d $wl 16 e] {
        set is_wwl [expr {$out eq "e"}]
        for {set i 0} {$i <= $last} {incr i 2} {
            set x [strip_x $e $i]
            switch [expr {$i % 8}] {
                0 {
                    column pdc $x [expr {$is_wwl ? 0.36 : 0.86}] 1.78 0.28 2.585
                }
                2 - 6 {
                    if {$is_wwl} {
                        set x [expr {$i % 8 == 2 ? [lindex $e $i] + 0.14 : [lindex $e [expr {$i + 1}]] - 0.14}]
                    }
                    # Raise the WWL x-strip contacts, which need 0.06 um of diffusion below them
                    set y1 [expr {$is_wwl ? 0.38 : 0.86}]
                    column pdc $x $y1 1.78 0.28 1.86
                    mcon $x $rb
                }
                4 {
                    column pdc $x 0.86 1.78 0.78 [expr {$is_wwl ? 2.10 : 1.86}]
                    mcon $x [ty $out]
                }
            }
        }
    }

    # Bar the S gates along the top, contacted at both ends of the RWL bar
    set rleft [expr {[lindex $r 0] - 0.32}]
    set rright [expr {[lindex $r end] + 0.32}]
    set wleft [expr {$rright + 0.50}]
    rect poly [expr {$rleft - 0.135}] 2.165 [expr {$rright + 0.135}] 2.315
    rect poly [expr {$wleft - 0.135}] 2.165 [lindex $wl 14] 2.315
    foreach x [list $rleft $rright $wleft] {
        rect poly [expr {$x - 0.135}] 1.93 [expr {$x + 0.135}] 2.26
        rect li [expr {$x - 0.165}] 2.01 [expr {$x + 0.165}] 2.18
        rect pc [expr {$x - 0.085}] 2.01 [expr {$x + 0.085}] 2.18
    }
    foreach x [list $rleft $rright] {
        rect li [expr {$x - 0.085}] 0.315 [expr {$x + 0.085}] 2.18
        mcon $x $ra
    }
    rect li [expr {$wleft - 0.085}] 1.115 [expr {$wleft + 0.085}] 2.18
    mcon $wleft $rc

    # Bring iso_row up to its metal2 line between the stacks
    rect li [expr {$wleft - 0.085}] -0.085 [expr {$wleft + 0.085}] 0.885
    mcon $wleft $rb
    via $wleft $rb

    # Tie the n-well to vdd along the top edge
    set tap1 7.08
    set tap2 [lindex $wl end]
    rect nsd $tap1 2.37 $tap2 2.63
    rect li [expr {$tap1 + 0.04}] 2.415 [expr {$tap2 - 0.04}] 2.585
    rect nsc [expr {$tap1 + 0.12}] 2.415 [expr {$tap2 - 0.12}] 2.585
    rect mcon [expr {$tap1 + 0.12}] 2.415 [expr {$tap2 - 0.12}] 2.585
    rect m1 $tap1 2.37 $tap2 2.63
    rect nwell [expr {[lindex $p 0] - 0.18}] 0 [expr {$tap2 + 0.18}] 2.81

    # Place the last-stage pull-downs and clamps as rwl rwl_b vss iso_row rwl, then the same for wwl
    set fr [edges [expr {$tap2 + 0.52}] {0.285 0.15 0.28 0.15 0.285}]
    set fw [edges [expr {[lindex $fr end] + 0.27}] {0.285 0.15 0.28 0.15 0.285}]
    set fy1 1.425
    set fy2 2.265
    foreach {e out g_bottom pad_y} [list $fr d 0.345 0.48 $fw e 1.015 1.15] {
        rect ndiff [lindex $e 0] $fy1 [lindex $e end] $fy2
        rect poly [lindex $e 1] $g_bottom [lindex $e 2] 2.395
        rect poly [lindex $e 3] -0.135 [lindex $e 4] 2.395
        set x0 [strip_x $e 0]
        rect poly [expr {$x0 - 0.165}] $g_bottom [lindex $e 2] [expr {$g_bottom + 0.27}]
        rect pc [expr {$x0 - 0.085}] [expr {$pad_y - 0.085}] [expr {$x0 + 0.085}] [expr {$pad_y + 0.085}]
        column ndc $x0 1.535 2.225 1.455 2.305
        mcon $x0 [ty $out]
        set x [strip_x $e 2]
        column ndc $x 1.465 2.225 -0.085 2.305
        mcon $x 0
        set x [strip_x $e 4]
        column ndc $x 1.465 2.225 1.385 2.305
        mcon $x [ty $out]
    }
    set x [strip_x $fr 0]
    rect li [expr {$x - 0.165}] 0.30 [expr {$x + 0.165}] 0.565
    mcon $x 0.30 0.47
    set x [strip_x $fw 0]
    rect li [expr {$x - 0.165}] 1.065 [expr {$x + 0.165}] 1.285
    mcon $x $rc

    # Carry iso_row to the clamps along the bottom edge in poly
    rect poly [expr {[strip_x $wl 16] + 0.1}] -0.135 [lindex $fw 4] 0.135

    # Tie the substrate to vss beside the clamps
    set x1 [expr {[lindex $fw 4] + 0.055}]
    rect psd $x1 -0.13 [expr {$x1 + 0.41}] 0.13
    rect li [expr {$x1 + 0.04}] -0.085 [expr {$x1 + 0.37}] 0.085
    rect psc [expr {$x1 + 0.12}] -0.085 [expr {$x1 + 0.29}] 0.085
    mcon [expr {$x1 + 0.205}] 0

    # Run metal1 tracks
    m1 r 0 $w
    m1 a [expr {$nrb - 0.145}] [expr {[strip_x $fr 0] + 0.145}]
    m1 b [expr {[strip_x $p 2] - 0.145}] [expr {[strip_x $p 10] + 0.145}]
    m1 b [expr {[strip_x $r 2] - 0.145}] [expr {[strip_x $r 30] + 0.145}]
    m1 b [expr {[lindex $wl 2] + 0.14 - 0.145}] [expr {[lindex $wl 15] - 0.14 + 0.145}]
    m1 c [expr {$nwb - 0.145}] [expr {[strip_x $fw 0] + 0.145}]
    m1 d [expr {[strip_x $r 4] - 0.145}] $w
    m1 e [expr {[strip_x $wl 4] - 0.145}] $w

    # Draw the vertical lines, the predecoded bus first, and tap the supplies and rwl_en
    foreach x $bus_x {
        rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $h
    }
    foreach {net line} $lines {
        lassign $line x size
        rect m2 [expr {$x - $size / 2.0}] 0 [expr {$x + $size / 2.0}] $h
    }
    via [lindex [dict get $lines rwl_en] 0] $rt
    via [lindex [dict get $lines vss] 0] 0
    via [lindex [dict get $lines vddp] 0] $rb
    via [lindex [dict get $lines vdd] 0] $rt

    # Label ports in schematic order
    set index 1
    foreach net $ports {
        switch $net {
            p { set spot [list m1 3.80 [expr {$p_y - 0.1}] 3.95 [expr {$p_y + 0.1}]] }
            q { set spot [list m1 3.80 [expr {$q_y - 0.1}] 3.95 [expr {$q_y + 0.1}]] }
            wwl { set spot [list m1 [expr {$w - 0.3}] 1.90 $w 2.10] }
            rwl { set spot [list m1 [expr {$w - 0.3}] 1.50 $w 1.70] }
            default {
                set x [lindex [dict get $lines $net] 0]
                set spot [list m2 [expr {$x - 0.1}] 1.1 [expr {$x + 0.1}] 1.4]
            }
        }
        lassign $spot layer x1 y1 x2 y2
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $net c $layer
        port make $index
        incr index
    }

    # Give the boundary in lambda, which is 0.01 um in this kit
    property FIXED_BBOX "0 0 [expr {round($w / 0.01)}] [expr {round($h / 0.01)}]"
    select clear
    if {$checking} {
        drc on
    }
    puts "hoiram_rowdec_slice: done"
}

::hoiram_rowdec_slice::draw
