# Hoiram column periphery

namespace eval ::hoiram_periphery {
    # Slots run bottom to top at a fixed pitch and alternate between contact
    # rows (even) and gate rows (odd), so every first-metal pad has room.
    variable pitch 0.42
    variable y0 0.45
    variable height 28.62
    variable width 7.5

    # PMOS sit left of the gap in the n-well, NMOS right of it
    variable pedge 2.97
    variable nedge 4.5
    variable nwell_edge 3.5

    # Second-metal tracks, and the gate pad columns on tracks 4 and 6
    variable track0 1.46
    variable track_pitch 0.46

    # Track of every net, and the nets that leave the cell
    variable tracks {
        dout 5  dlat_b 4  dlat_m 6  dq_open 4  dq_open_far 10  dq_open_b 8
        sense 3  rbl 11  pre_b 4  db 9  d 5  d_m 6
        lat_open 4  lat_open_far 10  lat_open_b 8  din_n 7  din 4  in_iso 6
        run_col 2  fcs1 0  wr_en 3  fcs2 10  fcs2_x 2  fcs2_y 8
        rd_cut 4  wr0 6  wbl 1
    }
    variable to_top {rbl fcs1 fcs2 wbl}
    variable to_bottom {dout}
    variable ports {
        din dout in_iso lat_open lat_open_b pre_b rd_cut wr_en wr0 run_col
        dq_open dq_open_b wbl rbl fcs1 fcs2
    }
}

# Paint one rectangle in microns
proc ::hoiram_periphery::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc ::hoiram_periphery::slot {k} {
    variable pitch
    variable y0
    return [expr {$y0 + $k * $pitch}]
}

proc ::hoiram_periphery::track_at {col} {
    variable track0
    variable track_pitch
    return [expr {$track0 + $col * $track_pitch}]
}

proc ::hoiram_periphery::track_x {net} {
    variable tracks
    return [track_at [dict get $tracks $net]]
}

# Give the x range of a device of width w on one side
proc ::hoiram_periphery::diff_x {side w} {
    variable pedge
    variable nedge
    if {$side eq "p"} {
        return [list [expr {$pedge - $w}] $pedge]
    }
    return [list $nedge [expr {$nedge + $w}]]
}

# Find the nearest gate from item i in direction step
proc ::hoiram_periphery::near_gate {items i step} {
    for {set j [expr {$i + $step}]} {$j >= 0 && $j < [llength $items]} {incr j $step} {
        set item [lindex $items $j]
        if {[llength $item] == 3} {
            return $j
        }
        if {$item ne "-"} {
            return -1
        }
    }
    return -1
}

# Draw one diffusion stack: a net name is a contact row, {net w l} a gate,
# and "-" an uncontacted node between two gates
proc ::hoiram_periphery::stack {side k0 items} {
    variable gates
    variable strips
    set diff [expr {$side eq "p" ? "pdiff" : "ndiff"}]
    set cont [expr {$side eq "p" ? "pdc" : "ndc"}]
    set last [expr {[llength $items] - 1}]

    # Paint diffusion and poly of each gate
    for {set i 0} {$i <= $last} {incr i} {
        set item [lindex $items $i]
        if {[llength $item] != 3} {
            continue
        }
        lassign $item net w l
        set k [expr {$k0 + $i}]
        set y [slot $k]
        set below $i
        while {[lindex $items $below] eq "-" || [llength [lindex $items $below]] == 3} {
            incr below -1
        }
        set above $i
        while {[lindex $items $above] eq "-" || [llength [lindex $items $above]] == 3} {
            incr above
        }
        lassign [diff_x $side $w] x1 x2
        rect $diff $x1 [slot [expr {$k0 + $below}]] $x2 [slot [expr {$k0 + $above}]]
        rect poly [expr {$x1 - 0.13}] [expr {$y - $l / 2.0}] [expr {$x2 + 0.13}] [expr {$y + $l / 2.0}]
        set gates($side,$k) [list $net $w $l]
    }

    # Paint contact rows, with end caps on the first and last
    for {set i 0} {$i <= $last} {incr i} {
        set item [lindex $items $i]
        if {$item eq "-" || [llength $item] == 3} {
            continue
        }
        set widths {}
        foreach step {-1 1} {
            set j [near_gate $items $i $step]
            if {$j >= 0} {
                lappend widths [lindex $items $j 1]
            }
        }
        set w [tcl::mathfunc::min {*}$widths]
        set y [slot [expr {$k0 + $i}]]
        lassign [diff_x $side $w] x1 x2
        if {$i == 0} {
            rect $diff $x1 [expr {$y - 0.145}] $x2 $y
        }
        if {$i == $last} {
            rect $diff $x1 $y $x2 [expr {$y + 0.145}]
        }
        rect li [expr {$x1 - 0.02}] [expr {$y - 0.085}] [expr {$x2 + 0.02}] [expr {$y + 0.085}]
        rect $cont [expr {$x1 + 0.06}] [expr {$y - 0.085}] [expr {$x2 - 0.06}] [expr {$y + 0.085}]
        set strips($side,[expr {$k0 + $i}]) [list [expr {$x1 + 0.06}] [expr {$x2 - 0.06}]]
    }
}

# Extend first-level interconnect along a contact row
proc ::hoiram_periphery::li_row {k x1 x2} {
    set y [slot $k]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# Join the PMOS and NMOS contacts of one row across the gap
proc ::hoiram_periphery::across {k} {
    variable pedge
    variable nedge
    li_row $k [expr {$pedge - 0.02}] [expr {$nedge + 0.02}]
}

# Tie a source row to its rail
proc ::hoiram_periphery::tie {side net k} {
    variable strips
    lassign $strips($side,$k) x1 x2
    set y [slot $k]
    switch $net {
        vdd  { li_row $k 0.2 $x1 }
        vddp {
            li_row $k 0.8 $x1
            rect mcon 0.845 [expr {$y - 0.085}] 1.015 [expr {$y + 0.085}]
        }
        vss  { li_row $k $x2 7.29 }
    }
}

# Draw a poly contact pad at xc on gate row k
proc ::hoiram_periphery::pad_at {k xc} {
    set y [slot $k]
    rect poly [expr {$xc - 0.165}] [expr {$y - 0.165}] [expr {$xc + 0.165}] [expr {$y + 0.165}]
    rect li [expr {$xc - 0.165}] [expr {$y - 0.085}] [expr {$xc + 0.165}] [expr {$y + 0.085}]
    rect pc [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
}

# Bring one gate to a pad, inside the gap or beyond the outer edge
proc ::hoiram_periphery::pad {side k {where inner}} {
    variable gates
    lassign $gates($side,$k) net w l
    lassign [diff_x $side $w] x1 x2
    set y [slot $k]
    set h [expr {$l / 2.0}]
    if {$side eq "p"} {
        set xc [track_at 4]
        rect poly $x2 [expr {$y - $h}] $xc [expr {$y + $h}]
    } elseif {$where eq "inner"} {
        set xc [track_at 6]
        rect poly $xc [expr {$y - $h}] $x1 [expr {$y + $h}]
    } else {
        set xc [track_at 10]
        rect poly $x2 [expr {$y - $h}] $xc [expr {$y + $h}]
    }
    pad_at $k $xc
    return $xc
}

# Run one gate row through the gap with a single pad on track col
proc ::hoiram_periphery::join_gate {k col} {
    variable gates
    variable pedge
    variable nedge
    set y [slot $k]
    set xc [track_at $col]
    set hp [expr {[lindex $gates(p,$k) 2] / 2.0}]
    set hn [expr {[lindex $gates(n,$k) 2] / 2.0}]
    rect poly $pedge [expr {$y - $hp}] $xc [expr {$y + $hp}]
    rect poly $xc [expr {$y - $hn}] $nedge [expr {$y + $hn}]
    pad_at $k $xc
    return $xc
}

# Drop from interconnect at x on row k to the net's track
proc ::hoiram_periphery::drop {net x k} {
    variable spans
    set y [slot $k]
    set xt [track_x $net]
    set lo [expr {min($x, $xt) - 0.18}]
    set hi [expr {max($x, $xt) + 0.18}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 $lo [expr {$y - 0.13}] $hi [expr {$y + 0.13}]
    rect via1 [expr {$xt - 0.13}] [expr {$y - 0.13}] [expr {$xt + 0.13}] [expr {$y + 0.13}]
    lappend spans($net) $y
}

# Bridge two tracks of one net on third metal, because the transmission
# gates cross their two enables and second metal only runs vertically
proc ::hoiram_periphery::bridge {near far y} {
    variable spans
    set xa [track_x $near]
    set xb [track_x $far]
    foreach x [list $xa $xb] {
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    rect m3 [expr {$xa - 0.165}] [expr {$y - 0.165}] [expr {$xb + 0.165}] [expr {$y + 0.165}]
    lappend spans($near) $y
    lappend spans($far) $y
}

proc ::hoiram_periphery::build {} {
    variable height
    variable width
    variable nwell_edge
    variable gates
    variable strips
    variable spans
    variable tracks
    variable to_top
    variable to_bottom
    variable ports
    array unset gates
    array unset strips
    array unset spans

    puts "hoiram_column_periphery: drawing devices"
    load hoiram_column_periphery
    set checking [drc status]
    drc off

    # Place DOUT driver and forward inverter of the output latch
    stack p 0 {vdd {dlat_b 2 0.18} dout {dlat_b 2 0.18} vdd {dlat_m 1.68 0.18} dlat_b}
    stack n 0 {vss {dlat_b 0.75 0.15} dout {dlat_b 0.75 0.15} vss {dlat_m 0.84 0.15} dlat_b}
    foreach k {0 4} {
        tie p vdd $k
        tie n vss $k
    }
    foreach k {2 6} {
        across $k
    }
    drop dout [track_x dout] 2
    drop dlat_b [join_gate 1 4] 1
    drop dlat_b [join_gate 3 4] 3
    drop dlat_m [join_gate 5 6] 5
    drop dlat_b [track_x dlat_b] 6

    # Place output latch, sense inverter, keeper and precharge
    stack p 8 {vdd {dlat_b 0.42 0.18} dlat_f {dq_open 0.42 0.18} dlat_m
        {dq_open_b 0.84 0.18} sense {rbl 1.5 0.15} vddp - {sense 0.42 1} -
        rbl {pre_b 1 0.15} vddp {rbl 1.5 0.15} sense}
    stack n 8 {vss {dlat_b 0.42 0.5} dlat_f {dq_open_b 0.42 0.15} dlat_m
        {dq_open 0.84 0.15} sense {rbl 0.42 0.5} vss}
    tie p vdd 8
    tie n vss 8
    tie n vss 16
    foreach k {16 22} {
        tie p vddp $k
    }
    foreach k {10 12 14} {
        across $k
    }
    drop dlat_b [join_gate 9 4] 9
    drop dq_open [pad p 11] 11
    drop dq_open_b [pad n 11] 11
    drop dlat_m [track_x dlat_m] 12
    bridge dq_open dq_open_far [slot 12]
    drop dq_open_b [pad p 13] 13
    drop dq_open_far [pad n 13 outer] 13
    drop sense [track_x sense] 14
    drop rbl [join_gate 15 4] 15
    drop sense [pad p 18] 18
    li_row 20 2.9 [expr {[track_x rbl] + 0.085}]
    drop rbl [track_x rbl] 20
    drop pre_b [pad p 21] 21
    drop rbl [pad p 23] 23
    drop sense [track_x sense] 24

    # Place the data latch output inverter
    stack p 26 {db {d 0.84 0.15} vddp}
    stack n 26 {db {d 0.42 0.15} vss}
    tie p vddp 28
    tie n vss 28
    across 26
    li_row 26 4.8 [expr {[track_x db] + 0.085}]
    drop db [track_x db] 26
    drop d [join_gate 27 4] 27

    # Place the data latch and the DIN isolation NOR
    stack p 30 {d {d_m 0.84 0.15} vddp {d 0.42 0.5} d_f {lat_open 0.42 0.15}
        d_m {lat_open_b 0.42 0.15} din_n {din 0.84 0.18} - {in_iso 0.84 0.15} vdd}
    stack n 30 {d {d_m 0.42 0.15} vss {d 0.42 0.5} d_f {lat_open_b 0.42 0.15}
        d_m {lat_open 0.42 0.15} din_n {din 0.42 0.15} vss {in_iso 0.42 0.15} din_n}

    # Make the in_iso gate high-threshold, for leakage with the pin low in power-down
    lassign [diff_x p 0.84] x1 x2
    rect pfethvt $x1 [expr {[slot 41] - 0.075}] $x2 [expr {[slot 41] + 0.075}]
    tie p vddp 32
    tie p vdd 42
    tie n vss 32
    tie n vss 40
    foreach k {30 34 36 38} {
        across $k
    }
    drop d [track_x d] 30
    drop d_m [join_gate 31 6] 31
    drop d [join_gate 33 4] 33
    drop lat_open [pad p 35] 35
    drop lat_open_b [pad n 35] 35
    drop d_m [track_x d_m] 36
    bridge lat_open lat_open_far [slot 36]
    drop lat_open_b [pad p 37] 37
    drop lat_open_far [pad n 37 outer] 37
    drop din_n [track_x din_n] 38
    drop din [join_gate 39 4] 39
    drop in_iso [join_gate 41 6] 41
    drop din_n [track_x din_n] 42

    # Place FCS1 clamp stage
    stack p 44 {vdd {run_col 1 0.15} fcs1 {wr_en 1 0.15} vdd {d 1 0.15} fcs1}
    stack n 44 {vss {run_col 2 0.15} - {wr_en 2 0.15} - {d 2 0.15} fcs1}
    foreach k {44 48} {
        tie p vdd $k
    }
    tie n vss 44
    across 50
    foreach k {46 50} {
        li_row $k [expr {[track_x fcs1] - 0.085}] 2.1
        drop fcs1 [track_x fcs1] $k
    }
    drop run_col [join_gate 45 4] 45
    drop wr_en [join_gate 47 4] 47
    drop d [join_gate 49 4] 49

    # Place FCS2 clamp stage
    stack p 52 {fcs2 {run_col 1 0.15} vdd {rd_cut 2 0.15} fcs2_x {wr0 2 0.15}
        fcs2 {db 2 0.15} fcs2_x}
    stack n 52 {vss {run_col 1.5 0.15} fcs2_y {rd_cut 1 0.15} fcs2 {wr0 1 0.15}
        - {db 1 0.15} fcs2_y}
    tie p vdd 54
    tie n vss 52
    drop fcs2 [track_at 3] 52
    drop fcs2 [track_at 3] 58
    drop fcs2 [track_at 7] 56
    drop fcs2_x [track_x fcs2_x] 56
    drop fcs2_x [track_x fcs2_x] 60
    drop fcs2_y [track_x fcs2_y] 54
    drop fcs2_y [track_x fcs2_y] 60
    drop run_col [join_gate 53 4] 53
    drop rd_cut [join_gate 55 4] 55
    drop wr0 [join_gate 57 6] 57
    drop db [join_gate 59 6] 59

    # Place WBL driver
    stack p 62 {vddp {wr_en 1 0.15} wbl {db 1 0.15} vddp}
    stack n 62 {wbl {wr_en 2 0.15} - {db 2 0.15} vss}
    foreach k {62 66} {
        tie p vddp $k
    }
    tie n vss 66
    li_row 64 [expr {[track_x wbl] - 0.085}] 2.1
    drop wbl [track_at 7] 62
    drop wbl [track_x wbl] 64
    drop wr_en [join_gate 63 4] 63
    drop db [join_gate 65 6] 65

    puts "hoiram_column_periphery: drawing wells, rails and tracks"

    # Draw the n-well with its tap under the vdd rail
    rect nwell 0 0 $nwell_edge $height
    rect nsd 0.2 0.2 0.54 [expr {$height - 0.2}]
    rect li 0.2 0.2 0.54 [expr {$height - 0.2}]
    rect nsc 0.285 0.32 0.455 [expr {$height - 0.32}]
    rect mcon 0.285 0.32 0.455 [expr {$height - 0.32}]
    rect m1 0.14 0 0.6 $height

    # Draw the substrate tap under the vss rail
    rect psd 6.95 0.2 7.29 [expr {$height - 0.2}]
    rect li 6.95 0.2 7.29 [expr {$height - 0.2}]
    rect psc 7.035 0.32 7.205 [expr {$height - 0.32}]
    rect mcon 7.035 0.32 7.205 [expr {$height - 0.32}]
    rect m1 6.88 0 7.36 $height

    # Draw the vddp rail
    rect m1 0.76 0 1.1 $height

    # Draw each track over its span, and check that no two nets share one
    set used {}
    foreach net [lsort [array names spans]] {
        set lo [expr {[tcl::mathfunc::min {*}$spans($net)] - 0.16}]
        set hi [expr {[tcl::mathfunc::max {*}$spans($net)] + 0.16}]
        if {$net in $to_top} {
            set hi $height
        }
        if {$net in $to_bottom} {
            set lo 0
        }
        set col [dict get $tracks $net]
        if {[dict exists $used $col]} {
            foreach {other olo ohi} [dict get $used $col] {
                if {$lo < $ohi + 0.14 && $olo < $hi + 0.14} {
                    error "tracks of $net and $other overlap on column $col"
                }
            }
        }
        dict lappend used $col $net $lo $hi
        set x [track_x $net]
        rect m2 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
        set ends($net) [list $lo $hi]
    }

    # Label ports on metal
    foreach net $ports {
        set x [track_x $net]
        lassign $ends($net) lo hi
        set y [expr {$net in $to_top ? $hi - 0.1 : $lo + 0.16}]
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        label $net c metal2
        port make
    }
    foreach {net x} {vdd 0.37 vddp 0.93 vss 7.12} {
        set y [expr {$height - 0.1}]
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        label $net c metal1
        port make
    }
    # Give the boundary in lambda, which is 0.01 um in this kit
    property FIXED_BBOX "0 0 [expr {round($width / 0.01)}] [expr {round($height / 0.01)}]"
    select clear
    if {$checking} {
        drc on
    }
    puts "hoiram_column_periphery: done, $width x $height um"
}

::hoiram_periphery::build
