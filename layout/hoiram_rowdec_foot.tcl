# Hoiram row decoder foot

namespace eval ::hoiram_rowdec_foot {
    variable width 28.0
    variable height 15.15

    # Address row, with the NMOS below the gate gap and the PMOS above it.
    # The gap lines run the whole row on metal1. lat_open_b has a line on each
    # side of lat_open, so the crossed transmission gates reach both nets
    # with straight stubs.
    variable address_ndiff 1.42
    variable address_pdiff 4.28
    variable address_npad 1.72
    variable address_ppad 3.96
    variable address_lines {lat_open_b_low 2.14 lat_open 2.60 lat_open_b_high 3.06 in_iso 3.52}
    variable address_x0 2.0
    variable address_pitch 6.35

    # Predecoder row, flipped to share the n-well with the address row.
    # Lines 0 to 3 carry al and al_b of the low bit, then al and al_b of the high bit.
    variable predecoder_pdiff 8.48
    variable predecoder_ndiff 10.96
    variable predecoder_yb 8.82
    variable predecoder_lines {9.28 9.74 10.20 10.66}
    variable predecoder_out 11.38
    variable predecoder_x0 4.1
    variable predecoder_pitch 2.75

    # Rails on metal1, bottom to top
    variable rails {
        vss_low {0.20 0.68}  vddp_low {5.32 5.62}  vdd {5.76 6.24}
        vddp_high {6.38 6.68}  vss_high {12.00 12.48}
    }

    # Ports in schematic order
    variable ports {a0 a1 a2 a3 in_iso lat_open lat_open_b p0 p1 p2 p3 q0 q1 q2 q3 vdd vddp vss}
    variable outputs {p0 p1 p2 p3 q0 q1 q2 q3}

    # Positions for the parent, set by build
    variable inputs {}
    variable outputs_x {}
    variable power {}
}

# Paint one rectangle in microns
proc ::hoiram_rowdec_foot::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc ::hoiram_rowdec_foot::square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ::hoiram_rowdec_foot::mcon {x y} {
    square mcon $x $y 0.17
}

# Draw a poly contact whose local interconnect runs vertically
proc ::hoiram_rowdec_foot::pad {x y} {
    square poly $x $y 0.33
    rect li [expr {$x - 0.085}] [expr {$y - 0.18}] [expr {$x + 0.085}] [expr {$y + 0.18}]
    square pc $x $y 0.17
}

# Drop from metal1 to a metal2 line at x
proc ::hoiram_rowdec_foot::via {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    square via1 $x $y 0.26
}

proc ::hoiram_rowdec_foot::li_run {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc ::hoiram_rowdec_foot::m1_line {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc ::hoiram_rowdec_foot::m2_run {x y1 y2} {
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc ::hoiram_rowdec_foot::rail_y {name} {
    variable rails
    lassign [dict get $rails $name] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc ::hoiram_rowdec_foot::address_line {name} {
    variable address_lines
    return [dict get $address_lines $name]
}

# Draw one diffusion strip from its gate-side edge, growing in direction dir.
# Items alternate contacts and gates. A contact is a net or "-" (none), a
# gate is {w l}, and xs holds the centre of every item.
proc ::hoiram_rowdec_foot::strip {side edge dir xs items} {
    set diff [expr {$side eq "p" ? "pdiff" : "ndiff"}]
    set cont [expr {$side eq "p" ? "pdc" : "ndc"}]
    set last [expr {[llength $items] - 1}]

    # Paint diffusion of each gate, from contact centre to contact centre
    for {set i 1} {$i < $last} {incr i 2} {
        set w [lindex $items $i 0]
        set far [expr {$edge + $dir * $w}]
        rect $diff [lindex $xs [expr {$i - 1}]] [expr {min($edge, $far)}] \
            [lindex $xs [expr {$i + 1}]] [expr {max($edge, $far)}]
    }

    # Add end caps and contacts, each contact as tall as its narrower neighbour
    for {set i 0} {$i <= $last} {incr i 2} {
        set x [lindex $xs $i]
        set widths {}
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j > 0 && $j < $last} {
                lappend widths [lindex $items $j 0]
            }
        }
        set far [expr {$edge + $dir * [tcl::mathfunc::min {*}$widths]}]
        set y1 [expr {min($edge, $far)}]
        set y2 [expr {max($edge, $far)}]
        if {$i == 0} {
            rect $diff [expr {$x - 0.145}] $y1 $x $y2
        }
        if {$i == $last} {
            rect $diff $x $y1 [expr {$x + 0.145}] $y2
        }
        if {[lindex $items $i] ne "-"} {
            rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
            rect li [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
        }
    }

    # Paint each gate with its end cap beyond the far edge
    for {set i 1} {$i < $last} {incr i 2} {
        lassign [lindex $items $i] w l
        set x [lindex $xs $i]
        set far [expr {$edge + $dir * ($w + 0.13)}]
        rect poly [expr {$x - $l / 2.0}] [expr {min($edge, $far)}] \
            [expr {$x + $l / 2.0}] [expr {max($edge, $far)}]
    }
}

# Draw one address bit, the isolation NOR on VDD and the latch with both
# outputs, and return the x of its input line
proc ::hoiram_rowdec_foot::address_bit {bit x0} {
    variable address_ndiff
    variable address_pdiff
    variable address_npad
    variable address_ppad
    variable predecoder_lines
    variable rails
    set names {c0 g1 c1 g2 c2 g3 c3 g4 c4 g5 c5 g6 c6 d6 g7 c7}
    set offsets {0 0.36 0.72 1.08 1.44 1.80 2.16 2.52 2.88 3.30 3.72 4.08 4.44 5.02 5.38 5.74}
    foreach name $names dx $offsets {
        set x($name) [expr {$x0 + $dx}]
    }
    set main [lmap name [lrange $names 0 12] {set x($name)}]
    set tail [lmap name [lrange $names 13 end] {set x($name)}]
    set ndiff $address_ndiff
    set pdiff $address_pdiff

    # Place the NOR, both transmission gates, the feedback and al inverters
    strip p $pdiff 1 $main {vdd {0.84 0.15} - {0.84 0.18} a_n {0.42 0.15} m
        {0.42 0.15} f {0.42 0.5} vddp {0.84 0.15} al}
    strip n $ndiff -1 $main {a_n {0.42 0.15} vss {0.42 0.15} a_n {0.42 0.15} m
        {0.42 0.15} f {0.42 0.5} vss {0.42 0.15} al}

    # Place the al_b inverter on its own diffusion
    strip p $pdiff 1 $tail {vddp {0.84 0.15} al_b}
    strip n $ndiff -1 $tail {vss {0.42 0.15} al_b}

    # Make the in_iso PMOS high-threshold
    rect pfethvt [expr {$x(g1) - 0.075}] $pdiff [expr {$x(g1) + 0.075}] [expr {$pdiff + 0.84}]

    # Run the shared gates across the gap
    foreach g {g1 g5 g6 g7} l {0.15 0.5 0.15 0.15} {
        rect poly [expr {$x($g) - $l / 2.0}] $ndiff [expr {$x($g) + $l / 2.0}] $pdiff
    }

    # Widen the a gate to 0.18 over the PMOS
    set middle [expr {($ndiff + $pdiff) / 2.0}]
    rect poly [expr {$x(g2) - 0.075}] $ndiff [expr {$x(g2) + 0.075}] $middle
    rect poly [expr {$x(g2) - 0.09}] $middle [expr {$x(g2) + 0.09}] $pdiff

    # Split the transmission gates, PMOS to the upper pad and NMOS to the lower
    foreach g {g3 g4} {
        rect poly [expr {$x($g) - 0.075}] $address_ppad [expr {$x($g) + 0.075}] $pdiff
        rect poly [expr {$x($g) - 0.075}] $ndiff [expr {$x($g) + 0.075}] $address_npad
        pad $x($g) $address_ppad
        pad $x($g) $address_npad
    }
    foreach {g pad_y line} [list g3 $address_ppad lat_open_b_high g3 $address_npad lat_open \
                                g4 $address_ppad lat_open g4 $address_npad lat_open_b_low] {
        set y [address_line $line]
        li_run $x($g) [expr {min($y, $pad_y) - 0.085}] [expr {max($y, $pad_y) + 0.085}]
        mcon $x($g) $y
    }

    # Tie in_iso to its line
    pad $x(g1) [address_line in_iso]
    mcon $x(g1) [address_line in_iso]

    # Bring the address input down to the bottom edge
    pad $x(g2) $address_npad
    mcon $x(g2) $address_npad
    via $x(g2) $address_npad
    m2_run $x(g2) 0 $address_npad

    # Join the PMOS and NMOS drains across the gap
    foreach c {c2 c3 c4 c6 c7} {
        li_run $x($c) [expr {$ndiff - 0.1}] [expr {$pdiff + 0.1}]
    }

    # Join the outer a_n drain over the NMOS
    set y [expr {$ndiff - 0.21}]
    mcon $x(c0) $y
    mcon $x(c2) $y
    rect m1 [expr {$x(c0) - 0.145}] [expr {$y - 0.115}] [expr {$x(c2) + 0.145}] [expr {$y + 0.115}]

    # Take m to the al inverter gate
    pad $x(g6) $address_npad
    mcon $x(g6) $address_npad
    mcon $x(c3) $address_npad
    rect m1 [expr {$x(c3) - 0.145}] [expr {$address_npad - 0.13}] \
        [expr {$x(g6) + 0.145}] [expr {$address_npad + 0.13}]

    # Take al to the feedback and al_b inverter gates, under the lat_open line
    set y [address_line lat_open]
    pad $x(g5) $y
    pad $x(g7) $y
    rect li [expr {$x(g5) - 0.085}] [expr {$y - 0.085}] [expr {$x(g7) + 0.085}] [expr {$y + 0.085}]

    # Tie sources to the rails
    li_run $x(c0) [expr {$pdiff + 0.1}] [expr {[lindex [dict get $rails vdd] 0] + 0.14}]
    set y [rail_y vddp_low]
    foreach c {c5 d6} {
        li_run $x($c) [expr {$pdiff + 0.1}] [expr {$y + 0.085}]
        mcon $x($c) $y
    }
    set y [expr {[lindex [dict get $rails vss_low] 1] - 0.18}]
    foreach c {c1 c5 d6} {
        li_run $x($c) $y [expr {$ndiff - 0.1}]
    }

    # Send al and al_b up to the predecoder lines
    foreach c {c6 c7} offset {0 1} {
        set y [lindex $predecoder_lines [expr {2 * ($bit % 2) + $offset}]]
        mcon $x($c) $address_ppad
        via $x($c) $address_ppad
        m2_run $x($c) $address_ppad $y
        via $x($c) $y
    }
    return $x(g2)
}

# Draw one predecoder, y = a AND b from a NAND2 and a wide inverter, and
# return the x of its output
proc ::hoiram_rowdec_foot::predecoder {x0 a_line b_line} {
    variable predecoder_pdiff
    variable predecoder_ndiff
    variable predecoder_yb
    variable predecoder_lines
    variable predecoder_out
    variable rails
    set names {c0 g1 c1 g2 c2 g3 c3}
    foreach name $names dx {0 0.36 0.72 1.08 1.44 1.80 2.16} {
        set x($name) [expr {$x0 + $dx}]
    }
    set xs [lmap name $names {set x($name)}]
    set pdiff $predecoder_pdiff
    set ndiff $predecoder_ndiff

    # Place the inverter beside the NAND, sharing its supply contacts
    strip p $pdiff -1 $xs {y {1.68 0.15} vddp {0.84 0.15} y_b {0.84 0.15} vddp}
    strip n $ndiff 1 $xs {y {0.84 0.15} vss {0.84 0.15} - {0.84 0.15} y_b}
    foreach g {g1 g2 g3} {
        rect poly [expr {$x($g) - 0.075}] $pdiff [expr {$x($g) + 0.075}] $ndiff
    }

    # Collect y_b from both stacks onto the inverter gate
    set y $predecoder_yb
    pad $x(g1) $y
    rect li [expr {$x(g1) - 0.085}] [expr {$y - 0.085}] [expr {$x(c3) + 0.085}] [expr {$y + 0.085}]
    li_run $x(c2) [expr {$pdiff - 0.1}] [expr {$y + 0.085}]
    li_run $x(c3) [expr {$y - 0.085}] [expr {$ndiff + 0.1}]

    # Tap the inputs off their lines
    foreach g {g3 g2} line [list $a_line $b_line] {
        set y [lindex $predecoder_lines $line]
        pad $x($g) $y
        mcon $x($g) $y
    }

    # Join the output drains and send y up
    li_run $x(c0) [expr {$pdiff - 0.1}] [expr {$ndiff + 0.1}]
    mcon $x(c0) $predecoder_out
    via $x(c0) $predecoder_out

    # Tie sources to the rails
    set y [rail_y vddp_high]
    foreach c {c1 c3} {
        li_run $x($c) [expr {$y - 0.085}] [expr {$pdiff - 0.1}]
        mcon $x($c) $y
    }
    li_run $x(c1) [expr {$ndiff + 0.1}] [expr {[lindex [dict get $rails vss_high] 0] + 0.14}]
    return $x(c0)
}

# Draw a rail, with a tap under it that ends at x2 where the net has one
proc ::hoiram_rowdec_foot::rail {name x2} {
    variable width
    variable rails
    lassign [dict get $rails $name] y1 y2
    rect m1 0.1 $y1 [expr {$width - 0.1}] $y2
    set net [lindex [split $name _] 0]
    if {$net eq "vddp"} {
        return
    }
    set tap [dict get {vss psd vdd nsd} $net]
    set cont [dict get {vss psc vdd nsc} $net]
    set middle [rail_y $name]
    rect $tap 0.3 [expr {$y1 + 0.07}] $x2 [expr {$y2 - 0.07}]
    rect li 0.3 [expr {$y1 + 0.07}] $x2 [expr {$y2 - 0.07}]
    foreach layer [list $cont mcon] {
        rect $layer 0.42 [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]
    }
}

proc ::hoiram_rowdec_foot::pin {name layer x1 y1 x2 y2 index} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

proc ::hoiram_rowdec_foot::build {} {
    variable width
    variable height
    variable address_pdiff
    variable address_lines
    variable address_x0
    variable address_pitch
    variable predecoder_pdiff
    variable predecoder_lines
    variable predecoder_out
    variable predecoder_x0
    variable predecoder_pitch
    variable rails
    variable ports
    variable outputs
    variable inputs
    variable outputs_x
    variable power

    puts "hoiram_rowdec_foot: drawing address bits"
    load hoiram_rowdec_foot
    set checking [drc status]
    drc off

    set inputs [dict create]
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [address_bit $bit [expr {$address_x0 + $bit * $address_pitch}]]
        dict set inputs a$bit [format %.2f $x]
    }
    set last_bit [expr {$address_x0 + 3 * $address_pitch}]

    puts "hoiram_rowdec_foot: drawing predecoders"
    set risers {}
    for {set i 0} {$i < 8} {incr i} {
        set a_line [expr {$i & 1 ? 0 : 1}]
        set b_line [expr {$i & 2 ? 2 : 3}]
        lappend risers [predecoder [expr {$predecoder_x0 + $i * $predecoder_pitch}] $a_line $b_line]
    }

    puts "hoiram_rowdec_foot: drawing rails, lines and wells"

    # Draw the rails, with the substrate taps under vss and the n-well tap under vdd
    foreach name {vss_low vddp_low vddp_high vss_high} {
        rail $name [expr {$width - 0.3}]
    }
    rail vdd 27.0

    # Draw one n-well over both PMOS rows
    rect nwell 0.05 [expr {$address_pdiff - 0.18}] 27.3 [expr {$predecoder_pdiff + 0.18}]

    # Run the address row lines past the last bit's gate pads
    foreach {name y} $address_lines {
        m1_line 0.15 [expr {$last_bit + 2.92}] $y
    }

    # Feed the lines from the bottom edge at the left
    foreach {net x lines} {
        lat_open_b 0.40 {lat_open_b_low lat_open_b_high}
        lat_open 0.86 lat_open
        in_iso 1.32 in_iso
    } {
        dict set inputs $net $x
        set top 0
        foreach line $lines {
            set y [dict get $address_lines $line]
            via $x $y
            set top [expr {max($top, $y)}]
        }
        m2_run $x 0 $top
    }

    # Run the predecoder lines, split between the p and q halves
    set split [expr {$predecoder_x0 + 4 * $predecoder_pitch - 0.3}]
    foreach y $predecoder_lines {
        m1_line [expr {$predecoder_x0 - 0.25}] [expr {$split - 0.1}] $y
        m1_line [expr {$split + 0.15}] [expr {$last_bit + 5.94}] $y
    }

    # Step every output over to its line at the top edge. Output i rises to
    # step i, counted from the bottom, so that no step crosses another riser.
    set outputs_x {}
    foreach net $outputs riser $risers i {0 1 2 3 4 5 6 7} {
        set x [expr {0.35 + 0.46 * $i}]
        set y [expr {$predecoder_out + 0.46 * $i}]
        lappend outputs_x [format %.2f $x]
        if {$i > 0} {
            m2_run $riser $predecoder_out $y
        }
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$riser + 0.13}] [expr {$y + 0.13}]
        m2_run $x $y $height
    }

    # Strap vdd and vddp to metal2 at the left edge and vss at the right
    set power [dict create \
        vdd {metal2 0.15 5.20 0.65 6.80} \
        vddp {metal2 0.85 5.20 1.35 6.80} \
        vss [list metal2 27.35 0.20 27.85 [lindex [dict get $rails vss_high] 1]]]
    foreach name [dict keys $rails] {
        set net [lindex [split $name _] 0]
        lassign [dict get $power $net] - x1 y1 x2 y2
        rect m2 $x1 $y1 $x2 $y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [rail_y $name]
        rect via1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }

    # Label ports on their metal
    set index 1
    foreach net $ports {
        if {[dict exists $inputs $net]} {
            set x [dict get $inputs $net]
            pin $net metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.26 $index
        } elseif {$net in $outputs} {
            set x [lindex $outputs_x [lsearch $outputs $net]]
            pin $net metal2 [expr {$x - 0.13}] [expr {$height - 0.26}] [expr {$x + 0.13}] $height $index
        } else {
            pin $net {*}[dict get $power $net] $index
        }
        incr index
    }

    # Give the boundary in lambda, which is 0.01 um in this kit
    property FIXED_BBOX "0 0 [expr {round($width / 0.01)}] [expr {round($height / 0.01)}]"
    select clear
    if {$checking} {
        drc on
    }
    puts "hoiram_rowdec_foot: done, $width x $height um"
}

::hoiram_rowdec_foot::build
