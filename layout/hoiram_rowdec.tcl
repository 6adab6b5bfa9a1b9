# Hoiram row decoder

source layout/hoiram_rowdec_slice.tcl
source layout/hoiram_rowdec_foot.tcl

namespace eval ::hoiram_rowdec {
    variable rows 16

    # Channel between the foot and row 0, with one metal3 track a net
    # Each track's net leaves its slice line by via2 and runs across to a
    # vertical over the foot. Tracks are ordered so that no vertical crosses
    # a lower track, and on the two enables so that no via2 pad sits between
    # two metal2 lines that still run beside it.
    variable channel 4.15
    variable tracks {vdd 3.50 vss 2.80 rwl_en 2.10 iso_row 2.10 vddp 1.40 wwl_en 0.70}

    # Verticals over the foot, x in um; power stops on the foot's straps, signals reach the lower edge
    variable verticals {vdd 0.40 vddp 1.10 wwl_en 2.50 rwl_en 7.50 iso_row 16.51 vss 27.60}

    variable ports {
        a0 a1 a2 a3 in_iso lat_open lat_open_b wwl_en rwl_en iso_row
    }
}

proc ::hoiram_rowdec::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Put a port label on a small patch of metal, so it sits in this cell
proc ::hoiram_rowdec::tag {name layer x y index} {
    set half [expr {$layer eq "m3" ? 0.15 : 0.07}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c $layer
    port make $index
}

proc ::hoiram_rowdec::via1_pad {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Drop from metal3 to metal2 with the via2 shifted by shift, to keep its pad off a line beside it
proc ::hoiram_rowdec::via2_pad {x y {shift 0}} {
    set x [expr {$x + $shift}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc ::hoiram_rowdec::build {} {
    variable rows
    variable channel
    variable tracks
    variable verticals
    variable ports
    set pitch $::hoiram_rowdec_slice::height
    set slice_width $::hoiram_rowdec_slice::width
    set bus_x $::hoiram_rowdec_slice::bus_x
    set lines $::hoiram_rowdec_slice::lines
    set foot_height $::hoiram_rowdec_foot::height
    set foot_power $::hoiram_rowdec_foot::power
    set base [expr {$foot_height + $channel}]
    set top [expr {$base + $rows * $pitch}]
    puts "hoiram_rowdec: foot $::hoiram_rowdec_foot::width x $foot_height um, row 0 at $base um"

    cellname create hoiram_rowdec
    load hoiram_rowdec
    drc off

    # Place the foot at the origin
    box values 0 0 0 0
    getcell hoiram_rowdec_foot child 0 0 parent 0 0
    identify foot

    # Place the slices above it, odd rows mirrored as the array is, and tap each row's p and q stubs
    # onto its two predecoded lines: row k takes p(k mod 4) and q(k div 4)
    for {set k 0} {$k < $rows} {incr k} {
        if {$k % 2 == 0} {
            set origin [expr {$base + $k * $pitch}]
            set sign 1
            getcell hoiram_rowdec_slice child 0 0 parent 0um [format %.3fum $origin]
        } else {
            set origin [expr {$base + ($k + 1) * $pitch}]
            set sign -1
            getcell hoiram_rowdec_slice child 0 0 parent 0um [format %.3fum $origin] v
        }
        identify row$k
        via1_pad [lindex $bus_x [expr {$k % 4}]] [expr {$origin + $sign * $::hoiram_rowdec_slice::p_y}]
        via1_pad [lindex $bus_x [expr {4 + $k / 4}]] [expr {$origin + $sign * $::hoiram_rowdec_slice::q_y}]
        set rows_y($k) [list $origin $sign]
    }

    # Carry the predecoded lines across the channel
    foreach x $bus_x {
        rect m2 [expr {$x - 0.13}] [expr {$foot_height - 0.05}] [expr {$x + 0.13}] [expr {$base + 0.05}]
    }

    # Take every slice line down to its track and across to its vertical over the foot
    foreach {net y_track} $tracks {
        lassign [dict get $lines $net] x width
        set y [expr {$foot_height + $y_track}]
        set half [expr {$width / 2.0}]
        rect m2 [expr {$x - $half}] [expr {$y - 0.185}] [expr {$x + $half}] [expr {$base + 0.05}]
        # Shift the enables' pads flush with the side that faces the other enable's line
        set shift [dict get {wwl_en -0.01 rwl_en 0.01 vdd 0 vss 0 vddp 0 iso_row 0} $net]
        via2_pad $x $y $shift
        set xv [dict get $verticals $net]
        rect m3 [expr {min($x, $xv) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $xv) + 0.15}] [expr {$y + 0.15}]
        if {[dict exists $foot_power $net]} {
            lassign [dict get $foot_power $net] layer x1 y1 x2 y2
            set y_strap [expr {($y1 + $y2) / 2.0}]
            rect m3 [expr {$xv - 0.15}] [expr {$y_strap - 0.17}] [expr {$xv + 0.15}] $y
            via2_pad $xv $y_strap
        } else {
            rect m3 [expr {$xv - 0.15}] 0 [expr {$xv + 0.15}] $y
        }
        puts [format "hoiram_rowdec: %s from x = %.3f to %.3f um on the track at y = %.3f um" $net $x $xv $y]
    }

    # Label the ports in schematic order
    set index 1
    foreach net $ports {
        if {[dict exists $::hoiram_rowdec_foot::inputs $net]} {
            tag $net m2 [dict get $::hoiram_rowdec_foot::inputs $net] 0.1 $index
        } else {
            tag $net m3 [dict get $verticals $net] 0.15 $index
        }
        incr index
    }
    foreach {net local_y} {wwl 2.0 rwl 1.6} {
        for {set k 0} {$k < $rows} {incr k} {
            lassign $rows_y($k) origin sign
            tag $net$k m1 [expr {$slice_width - 0.1}] [expr {$origin + $sign * $local_y}] $index
            incr index
        }
    }
    foreach net {vdd vddp vss} {
        set y [expr {$foot_height + [dict get $tracks $net]}]
        tag $net m3 [dict get $verticals $net] [expr {$y - 0.6}] $index
        incr index
    }

    drc on
    select clear
    puts [format "hoiram_rowdec: done, %.2f x %.2f um" [expr {max($slice_width, $::hoiram_rowdec_foot::width)}] $top]
}

::hoiram_rowdec::build

# Write the GDS
file mkdir build/gds
gds write build/gds/hoiram_rowdec.gds
puts "hoiram_rowdec: wrote build/gds/hoiram_rowdec.gds"
quit -noprompt
