# Hoiram 8T bitcell

namespace eval bitcell {
    variable height 2.5
    variable width 7.8

    # Column line centres on metal2, and the points where the array labels row nets
    variable column_lines {fcs1 0.325 vss 0.75 wbl 2.03 vdd 3.855 fcs2 6.385 rbl 6.98}
    variable wordlines {wwl 2.0 rwl 1.6}
    variable storage {q {2.3 0.8} qb {2.87 0.4}}
}

proc bitcell::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a via1 pad centred at x, 0.26 um tall on a metal1 track
proc bitcell::via_pad {x y1} {
    set y2 [expr {$y1 + 0.26}]
    rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc bitcell::pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

proc bitcell::draw {} {
    variable height
    variable width
    variable column_lines
    set h $height
    set w $width

    puts "hoiram_bitcell: drawing $w x $h um"
    cellname create hoiram_bitcell
    load hoiram_bitcell
    drc off

    # Draw gate poly first, so that diffusion painted across it becomes a gate
    # M5 and M8 on one bar, gate qb
    rect poly 1.47 0.42 2.75 0.57
    rect poly 2.71 0.37 3.08 0.64
    rect poly 3.07 0.42 3.75 0.92
    # M6, gate fcs1
    rect poly 0.16 1.045 2.73 1.395
    # M7, gate wwl
    rect poly 1.27 1.86 2.73 2.36
    rect poly 0.96 1.865 1.29 2.135
    # M1 and M4 on one bar, gate q
    rect poly 3.96 0.42 7.24 0.92
    rect poly 4.665 0.665 4.995 0.935
    # M2, gate fcs2
    rect poly 4.98 1.265 6.55 1.415
    rect poly 6.22 1.265 6.55 1.60
    # M3, gate rwl
    rect poly 6.10 2.21 7.35 2.36
    rect poly 5.77 2.125 6.10 2.395

    # Paint Q-side stack M5, M6, M7
    rect ndiff 1.6 -0.145 2.6 0.645
    rect ndiff 0.6 0.645 2.6 1.645
    rect ndiff 1.4 1.645 2.6 2.645
    # Paint QB-side stack M4, M2 and the M3 read island
    rect ndiff 5.11 -0.145 7.11 1.19
    rect ndiff 5.11 1.19 5.56 1.70
    rect ndiff 6.38 1.925 7.22 2.645
    # Paint pull-ups M8 and M1
    rect pdiff 3.2 0.135 3.62 1.30
    rect pdiff 4.09 0.135 4.51 1.30

    # Mark low-Vt gates M7, M4 and M2
    rect nfetlvt 1.4 1.86 2.6 2.36
    rect nfetlvt 5.11 0.42 7.11 0.92
    rect nfetlvt 5.11 1.265 5.56 1.415

    # Add well and taps
    rect nwell 3.02 -0.05 4.69 [expr {$h + 0.05}]
    rect psd 0.9 -0.205 1.33 0.205
    # Give the QB side its own substrate tap, because the n-well stripe runs
    # the length of the column and stops the left tap's latch-up reach
    rect psd 7.38 -0.205 7.68 0.205
    rect nsd 3.55 1.65 4.15 1.95

    # Add diffusion contacts
    rect ndc 1.66 -0.085 2.54 0.085
    rect ndc 2.2 1.45 2.54 1.62
    rect ndc 1.46 [expr {$h - 0.085}] 2.54 [expr {$h + 0.085}]
    rect ndc 5.17 -0.085 7.05 0.085
    rect ndc 6.7 0.975 7.05 1.145
    rect ndc 5.17 1.47 5.50 1.64
    rect ndc 6.7 1.985 7.05 2.155
    rect ndc 6.44 [expr {$h - 0.085}] 7.16 [expr {$h + 0.085}]
    rect pdc 3.325 0.195 3.495 0.365
    rect pdc 3.325 1.07 3.495 1.24
    rect pdc 4.215 0.195 4.385 0.365
    rect pdc 4.215 1.07 4.385 1.24
    rect psc 1.03 -0.085 1.2 0.085
    rect psc 7.445 -0.085 7.615 0.085
    rect nsc 3.77 1.715 3.94 1.885

    # Add poly contacts
    rect pc 2.79 0.42 2.96 0.59
    rect pc 0.24 1.11 0.41 1.28
    rect pc 1.04 1.915 1.21 2.085
    rect pc 4.745 0.715 4.915 0.885
    rect pc 6.3 1.38 6.47 1.55
    rect pc 5.85 2.175 6.02 2.345

    # Route local interconnect
    rect li 1.58 -0.085 2.62 0.085
    rect li 0.95 -0.085 1.28 0.085
    rect li 5.09 -0.085 7.13 0.085
    rect li 7.365 -0.085 7.695 0.085
    rect li 2.2 0.715 2.54 1.70
    rect li 1.38 [expr {$h - 0.085}] 2.62 [expr {$h + 0.085}]
    rect li 2.71 0.315 3.04 0.59
    rect li 0.16 1.11 0.49 1.28
    rect li 0.96 1.915 1.29 2.085
    rect li 3.325 0.115 3.495 0.885
    rect li 4.215 0.115 4.385 0.485
    rect li 3.245 1.07 4.465 1.24
    rect li 3.77 1.07 3.94 1.965
    rect li 4.665 0.715 4.995 0.885
    rect li 5.3 0.315 5.47 1.64
    rect li 5.09 1.47 5.58 1.64
    rect li 6.7 0.895 7.05 2.235
    rect li 6.3 1.13 6.47 1.63
    rect li 5.77 1.515 6.10 2.345
    rect li 6.36 [expr {$h - 0.085}] 7.24 [expr {$h + 0.085}]

    # Drop mcon onto each wire that leaves on metal1
    foreach {x1 y1} {
        1.03 -0.085  2.0 -0.085  6.0 -0.085  7.445 -0.085
        2.2 0.715  3.325 0.715  4.745 0.715
        2.79 0.315  4.215 0.315  5.3 0.315
        0.24 1.11  3.77 1.13  6.3 1.13
        1.04 1.915  5.85 1.515
        1.945 2.415  6.895 2.415
    } {
        rect mcon $x1 $y1 [expr {$x1 + 0.17}] [expr {$y1 + 0.17}]
    }

    # Run metal1 rails, wordlines and the latch cross-over
    rect m1 0 -0.13 $w 0.13
    rect m1 2.73 0.27 5.53 0.53
    rect m1 2.14 0.67 4.975 0.93
    rect m1 0 1.47 $w 1.73
    rect m1 0 1.87 $w 2.13

    # Tie column lines down from metal2
    via_pad 0.325 1.07
    via_pad 3.855 1.07
    via_pad 6.385 1.07
    via_pad 0.75 -0.13
    via_pad 2.03 [expr {$h - 0.13}]
    via_pad 6.98 [expr {$h - 0.13}]

    # Run column lines on metal2
    foreach {name x} $column_lines {
        rect m2 [expr {$x - 0.13}] -0.16 [expr {$x + 0.13}] [expr {$h + 0.16}]
    }

    # Label ports in schematic order
    set index 1
    foreach name {wbl rbl} {
        set x [dict get $column_lines $name]
        pin $name m2 [expr {$x - 0.13}] 1.0 [expr {$x + 0.13}] 1.3 $index
        incr index
    }
    pin wwl m1 0 1.87 0.3 2.13 $index; incr index
    pin rwl m1 0 1.47 0.3 1.73 $index; incr index
    foreach name {fcs1 fcs2} {
        set x [dict get $column_lines $name]
        pin $name m2 [expr {$x - 0.13}] 1.6 [expr {$x + 0.13}] 1.9 $index
        incr index
    }
    pin q m1 2.14 0.67 2.5 0.93 $index; incr index
    pin qb m1 2.73 0.27 3.0 0.53 $index; incr index
    foreach name {vdd vss} {
        set x [dict get $column_lines $name]
        pin $name m2 [expr {$x - 0.13}] 1.6 [expr {$x + 0.13}] 1.9 $index
        incr index
    }

    drc on
    puts "hoiram_bitcell: done"
}

bitcell::draw
