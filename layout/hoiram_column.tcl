# Hoiram column

source layout/hoiram_bitcell.tcl
source layout/hoiram_column_periphery.tcl

namespace eval column {
    variable rows 16

    # Channel between the periphery's top edge and the array's bottom edge
    variable channel 3.4
    variable track_pitch 0.64
    variable min_gap 0.42

    variable periphery_ports {
        din dout in_iso lat_open lat_open_b pre_b rd_cut wr_en wr0 run_col
        dq_open dq_open_b
    }
}

proc column::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc column::um {value} {
    return [expr {$value / 200.0}]
}

# Put a port or net label on a small patch of metal, so it sits in this cell
proc column::tag {name layer x y {index 0}} {
    rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# Find every periphery pin and the metal it sits on
proc column::periphery_pins {} {
    load hoiram_column_periphery
    select top cell
    set bbox [box values]
    set pins [dict create]
    foreach name {wbl rbl fcs1 fcs2 vdd vss vddp din dout in_iso lat_open lat_open_b
                  pre_b rd_cut wr_en wr0 run_col dq_open dq_open_b} {
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        select clear
        select area label
        set layer [lindex [setlabel layer] 0]
        if {$layer eq ""} {
            error "hoiram_column: periphery has no $name label"
        }
        if {$layer eq "via1"} {
            set layer metal2
        }
        # Point labels come back as a box one unit wide, so keep their corner
        set x [expr {$x2 - $x1 > 1 ? ($x1 + $x2) / 2 : $x1}]
        set y [expr {$y2 - $y1 > 1 ? ($y1 + $y2) / 2 : $y1}]
        dict set pins $name [list [um $x] [um $y] $layer]
    }
    select clear
    return [list [um [lindex $bbox 2]] [um [lindex $bbox 3]] $pins]
}

# Order the jogged nets from the top track down
# A net whose array-side drop passes over another net's periphery-side rise
# must take the higher track, so that the two metal2 runs never meet.
proc column::track_order {nets array periphery} {
    variable min_gap
    set above [dict create]
    foreach net $nets {
        dict set above $net {}
    }
    foreach upper $nets {
        foreach lower $nets {
            if {$upper ne $lower
                && abs([dict get $array $upper] - [dict get $periphery $lower]) < $min_gap} {
                dict lappend above $lower $upper
            }
        }
    }
    set order {}
    while {[llength $order] < [llength $nets]} {
        set ready {}
        foreach net $nets {
            if {$net ni $order} {
                set free 1
                foreach upper [dict get $above $net] {
                    if {$upper ni $order} {
                        set free 0
                    }
                }
                if {$free} {
                    lappend ready $net
                }
            }
        }
        if {$ready eq {}} {
            error "hoiram_column: column lines cross in a cycle, no track order exists"
        }
        lappend order {*}$ready
    }
    return $order
}

proc column::via2_pad {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc column::via1_pad {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc column::build {} {
    variable rows
    variable channel
    variable track_pitch
    variable min_gap
    variable periphery_ports

    lassign [periphery_pins] periphery_width periphery_height pins
    set pitch $bitcell::height
    set array_x $bitcell::column_lines
    set base [expr {$periphery_height + $channel}]
    puts "hoiram_column: periphery $periphery_width x $periphery_height um, array base at $base um"

    cellname create hoiram_column
    load hoiram_column
    drc off

    # Place the periphery at the origin
    box values 0 0 0 0
    getcell hoiram_column_periphery child 0 0 parent 0 0
    identify periphery

    # Place the array, mirroring every odd row so neighbours share edges
    for {set k 0} {$k < $rows} {incr k} {
        if {$k % 2 == 0} {
            set y [expr {$base + $k * $pitch}]
            getcell hoiram_bitcell child 0 0 parent 0um ${y}um
        } else {
            set y [expr {$base + ($k + 1) * $pitch}]
            getcell hoiram_bitcell child 0 0 parent 0um ${y}um v
        }
        identify cell$k
    }
    puts "hoiram_column: placed $rows bitcells at a pitch of $pitch um"

    # Jog wbl, rbl, fcs1 and fcs2 across the channel
    set jogged {wbl rbl fcs1 fcs2}
    set periphery_x [dict create]
    foreach net $jogged {
        dict set periphery_x $net [lindex [dict get $pins $net] 0]
    }
    set order [track_order $jogged $array_x $periphery_x]
    set array_bottom [expr {$base - 0.16}]
    set track [expr {$base - 1.0}]
    set placed {}
    foreach net $order {
        set xa [dict get $array_x $net]
        set xp [dict get $periphery_x $net]
        set left [expr {min($xa, $xp)}]
        set right [expr {max($xa, $xp)}]
        rect m2 [expr {$xa - 0.13}] $track [expr {$xa + 0.13}] $array_bottom
        rect m2 [expr {$xp - 0.13}] $periphery_height [expr {$xp + 0.13}] $track

        # Step across on metal2 when no other run crosses this track near the step, else on metal3
        # Drops of the nets below and rises of the nets above are the runs that cross it.
        set crossing {}
        foreach other $order {
            if {$other in $placed} {
                lappend crossing [dict get $periphery_x $other]
            } elseif {$other ne $net} {
                lappend crossing [dict get $array_x $other]
            }
        }
        set crowded 0
        foreach x $crossing {
            if {$x > $left - $min_gap && $x < $right + $min_gap} {
                set crowded 1
            }
        }
        if {!$crowded} {
            rect m2 [expr {$left - 0.13}] [expr {$track - 0.13}] \
                [expr {$right + 0.13}] [expr {$track + 0.13}]
        } elseif {$right - $left >= $min_gap} {
            via2_pad $xa $track
            via2_pad $xp $track
            set right [expr {max($right + 0.17, $left - 0.17 + 0.75)}]
            rect m3 [expr {$left - 0.17}] [expr {$track - 0.17}] $right [expr {$track + 0.17}]
        } else {
            error "hoiram_column: $net steps too little for via2 and too close to another line for metal2"
        }
        tag $net m2 $xa [expr {$base - 0.3}]
        puts [format "hoiram_column: %s from x = %.3f to %.3f um at y = %.3f um" $net $xa $xp $track]
        lappend placed $net
        set track [expr {$track - $track_pitch}]
    }
    if {$track + $track_pitch - 0.17 < $periphery_height + 0.3} {
        error "hoiram_column: channel too short for [llength $jogged] tracks"
    }

    # Bring vdd from the periphery rail to the array's metal2 line on metal1
    # The vdd run keeps above every metal3 track, so no periphery rise reaches it.
    lassign [dict get $pins vdd] vdd_x
    set xa [dict get $array_x vdd]
    set y [expr {$base - 0.40}]
    rect m1 [expr {$vdd_x - 0.23}] $periphery_height [expr {$vdd_x + 0.23}] [expr {$y + 0.13}]
    rect m1 [expr {$vdd_x - 0.23}] [expr {$y - 0.13}] [expr {$xa + 0.16}] [expr {$y + 0.13}]
    via1_pad $xa $y
    rect m2 [expr {$xa - 0.13}] [expr {$y - 0.16}] [expr {$xa + 0.13}] $array_bottom

    # Run vss straight up from the periphery rail to the array's bottom rail
    lassign [dict get $pins vss] vss_x
    rect m1 [expr {$vss_x - 0.15}] $periphery_height [expr {$vss_x + 0.15}] $base

    # Label the ports
    set index 1
    foreach net $periphery_ports {
        lassign [dict get $pins $net] x y layer
        tag $net $layer $x $y $index
        incr index
    }
    for {set k 0} {$k < $rows} {incr k} {
        if {$k % 2 == 0} {
            set origin [expr {$base + $k * $pitch}]
            set sign 1
        } else {
            set origin [expr {$base + ($k + 1) * $pitch}]
            set sign -1
        }
        set rows_y($k) [list $origin $sign]
    }
    foreach {net local_y} $bitcell::wordlines {
        for {set k 0} {$k < $rows} {incr k} {
            lassign $rows_y($k) origin sign
            tag $net$k m1 0.15 [expr {$origin + $sign * $local_y}] $index
            incr index
        }
    }
    tag vdd m1 $vdd_x [expr {$periphery_height + 0.5}] $index
    incr index
    lassign [dict get $pins vddp] x y layer
    tag vddp $layer $x $y $index
    incr index
    tag vss m1 $vss_x [expr {$periphery_height + 0.5}] $index

    # Name the storage nodes as the schematic does
    foreach {net point} $bitcell::storage {
        lassign $point x local_y
        for {set k 0} {$k < $rows} {incr k} {
            lassign $rows_y($k) origin sign
            tag $net$k m1 $x [expr {$origin + $sign * $local_y}]
        }
    }

    drc on
    select clear
    puts "hoiram_column: done"
}

column::build

# Write the GDS
file mkdir build/gds
gds write build/gds/hoiram_column.gds
puts "hoiram_column: wrote build/gds/hoiram_column.gds"
quit -noprompt
