# Mirrored columns alternate two pitches, with facing bottom strips at the least m3 space. The facing top plates are 2.92 um further
# apart, twice the offset of a cell's plate from its centre, so that the mirrored columns
# share one centroid.
set strip_pitch 7.2
set plate_pitch [expr {$strip_pitch + 2.92}]
set pitch_y 5.7
set columns 17
set rows 40
set slot 27.0
set track_pitch 0.9
set tracks {selb vdd vss vcm s0 s1 s2 s3}
set trunks {vss vdd vcm s0 s1 s2 s3}

# bit of each column, dummies at both ends
set column_bit {- 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 -}

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {kind x y size} {
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

proc place {def x y {orientation 0}} {
    getcell $def $orientation child 0 0 parent [um $x] [um $y]
    select clear
}

proc generate {args} {
    box values 0 0 0 0
    magic::gencell {*}$args
    select cell [lindex $args 1]
    set def [instance list celldef]
    delete
    return $def
}

# ring half sizes of a placed device, from its well
proc ring {def} {
    getcell $def child 0 0 parent 0um 0um
    set found [box values]
    delete
    select clear
    set half_x [expr {([lindex $found 2] - [lindex $found 0]) / 400.0 - 0.18}]
    set half_y [expr {([lindex $found 3] - [lindex $found 1]) / 400.0 - 0.18}]
    return [list $half_x $half_y]
}

load f0bank -silent
set cap_unit [generate sky130::sky130_fd_pr__cap_mim_m3_1 scratch w 4.85 l 4.85]

# both gate contacts drawn so that the device is centred, only the lower one wired
set options {topc 1 botc 1 viagt 100}
set device(pinv) [list [generate sky130::sky130_fd_pr__pfet_01v8 scratch w 0.42 l 0.15 {*}$options] 0.42 0.15]
set device(ninv) [list [generate sky130::sky130_fd_pr__nfet_01v8 scratch w 0.42 l 0.15 {*}$options] 0.42 0.15]
foreach size {1 2 4 8} {
    set width [expr {0.84 * $size}]
    set device(p$size) [list [generate sky130::sky130_fd_pr__pfet_01v8_lvt scratch w $width l 0.35 {*}$options] $width 0.35]
    set width [expr {0.42 * $size}]
    set device(n$size) [list [generate sky130::sky130_fd_pr__nfet_01v8_lvt scratch w $width l 0.15 {*}$options] $width 0.15]
}
foreach name [array names device] {
    set rings($name) [ring [lindex $device($name) 0]]
}
set tallest [lindex $rings(p8) 1]
set channel_top [expr {-$tallest - 1.25}]
set cell_bottom [expr {$channel_top - ([llength $tracks] - 1) * $track_pitch - 0.6}]

proc track_y {net} {
    global tracks track_pitch channel_top
    return [expr {$channel_top - [lsearch $tracks $net] * $track_pitch}]
}

# selector: devices in a row, each terminal dropped on m2 to its m3 track
proc selector {size bit} {
    global device rings slot cell_bottom tracks
    set name f0bank_selector$size
    load $name -silent
    set row [list [list pinv vdd selb sel] [list p$size two common sel] [list p$size common one selb] \
                 [list n$size one common sel] [list n$size common two selb] [list ninv selb vss sel]]
    set x 1.3
    set placed {}
    foreach entry $row {
        lassign $entry kind left right gate
        lassign $device($kind) def width length
        lassign $rings($kind) half_x half_y
        set centre [expr {$x + $half_x}]
        place $def $centre 0
        lappend placed [list $kind $centre $half_x $half_y $width [expr {$length / 2.0 + 0.1}] $left $right $gate]
        set x [expr {$centre + $half_x + 2.4}]
    }
    if {$x - 2.4 + 1.3 > $slot} {
        error "selector $size is wider than its slot"
    }

    # source and drain out through the ring on m1, landings beside it
    set landings {}
    set previous {}
    foreach one [concat $placed [list {}]] {
        if {$previous ne ""} {
            lassign $previous - centre half_x - - pad - net
            set edge [expr {$centre + $half_x}]
            set inner [expr {$centre + $pad}]
        }
        if {$one ne ""} {
            lassign $one - next next_half - - next_pad left
        }
        if {$previous ne "" && $one ne "" && $net eq $left} {
            set landing [expr {($edge + $next - $next_half) / 2.0 - 0.15}]
            rect m1 $inner -0.13 [expr {$next - $next_pad}] 0.13
            lappend landings [list $landing $net]
        } else {
            if {$previous ne ""} {
                rect m1 $inner -0.13 [expr {$edge + 0.55}] 0.13
                lappend landings [list [expr {$edge + 0.25}] $net]
            }
            if {$one ne ""} {
                set landing [expr {$next - $next_half - 0.55}]
                rect m1 $landing -0.13 [expr {$next - $next_pad}] 0.13
                lappend landings [list $landing $left]
            }
        }
        set previous $one
    }
    set drops {}
    foreach landing $landings {
        lassign $landing left net
        via via1 [expr {$left + 0.15}] 0 0.3
        lappend drops [list $left 0 $net]
    }

    # gates out through the bottom of the ring, the top contact widened to its least area
    foreach one $placed {
        lassign $one - centre - half_y width - - - gate
        rect m1 [expr {$centre - 0.25}] [expr {$width / 2.0 + 0.21}] [expr {$centre + 0.25}] [expr {$width / 2.0 + 0.38}]
        set y [expr {-$half_y - 0.4}]
        rect m1 [expr {$centre - 0.145}] $y [expr {$centre + 0.145}] [expr {-$width / 2.0 - 0.2}]
        via via1 $centre $y 0.3
        lappend drops [list [expr {$centre - 0.15}] $y $gate]
    }

    # ring ties, vdd over the pfets and vss over the nfets
    foreach group {{p vdd} {n vss}} {
        lassign $group prefix net
        set members [lsearch -all -inline -glob $placed "$prefix*"]
        set line 0
        foreach one $members {
            set line [expr {max($line, [lindex $one 3] + 0.55)}]
        }
        set tie [lindex [lsearch -inline -index 1 $landings $net] 0]
        set span [list $tie [expr {$tie + 0.3}]]
        foreach one $members {
            lassign $one - centre - half_y
            rect m1 [expr {$centre - 0.15}] [expr {$half_y - 0.1}] [expr {$centre + 0.15}] $line
            lappend span [expr {$centre - 0.15}] [expr {$centre + 0.15}]
        }
        rect m1 $tie 0 [expr {$tie + 0.3}] $line
        rect m1 [tcl::mathfunc::min {*}$span] [expr {$line - 0.15}] [tcl::mathfunc::max {*}$span] [expr {$line + 0.15}]
    }

    # the plate port runs alone above the devices, away from the static lines
    set port_y [expr {[lindex $rings(p8) 1] + 1.75}]

    # drops to the channel, common on to the cell's edge
    set commons {}
    set selb_span {}
    foreach drop $drops {
        lassign $drop left top net
        switch $net {
            sel {set net s$bit}
            two {set net vcm}
        }
        if {$net eq "one"} {
            rect m2 $left [expr {$top - 0.15}] [expr {$left + 0.3}] [expr {$port_y + 0.15}]
            via via2 [expr {$left + 0.15}] $port_y 0.3
            rect m3 [expr {$left - 0.35}] [expr {$port_y - 0.15}] [expr {$left + 0.65}] [expr {$port_y + 0.15}]
            set port_x [expr {$left + 0.15}]
            continue
        }
        if {$net eq "common"} {
            rect m2 $left $cell_bottom [expr {$left + 0.3}] [expr {$top + 0.15}]
            lappend commons [expr {$left + 0.15}]
            continue
        }
        set y [track_y $net]
        rect m2 $left [expr {$y - 0.15}] [expr {$left + 0.3}] [expr {$top + 0.15}]
        via via2 [expr {$left + 0.15}] $y 0.3
        if {$net eq "selb"} {
            lappend selb_span $left
        }
    }
    foreach net $tracks {
        set y [track_y $net]
        if {$net eq "selb"} {
            rect m3 [expr {[tcl::mathfunc::min {*}$selb_span] - 0.05}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$selb_span] + 0.35}] [expr {$y + 0.2}]
        } else {
            rect m3 0 [expr {$y - 0.2}] $slot [expr {$y + 0.2}]
        }
    }
    return [list $commons $port_y $port_x]
}

foreach size {1 2 4 8} bit {0 1 2 3} {
    lassign [selector $size $bit] commons($bit) port_y port_x($bit)
}

load f0bank

# array: one f0unit a column between two end dummies. Every other column is mirrored,
# so that each top plate faces a top plate and each bottom strip a bottom strip, and no
# top plate couples to another bit's bottom plate.
set top_row [expr {$rows - 1}]
set array_top [expr {$top_row * $pitch_y + 2.625}]
foreach bit {0 1 2 3} {
    set bus_top($bit) [expr {$array_top + 3.0 + (3 - $bit) * 2.0}]
    set bus_bottom($bit) [expr {-8.5 - (3 - $bit) * 2.0}]
    set span($bit) {}
    set span_bottom($bit) {}
}
proc column_x {column} {
    global strip_pitch plate_pitch
    return [expr {($column / 2) * ($strip_pitch + $plate_pitch) + ($column % 2) * $plate_pitch}]
}
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    set bit [lindex $column_bit $column]
    set side [expr {$column % 2 ? 1 : -1}]
    set orientation [expr {$side > 0 ? 0 : "h"}]
    set centre [expr {$x - 0.73 * $side}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        place $cap_unit $x $y $orientation
        set tie {1.3 2.95}

        # a dummy's top plate on its own bottom plate
        if {$bit eq "-" || $row == 0 || $row == $top_row} {
            rect m4 [expr {$x + [lindex $tie 0] * $side}] [expr {$y - 0.5}] [expr {$x + [lindex $tie 1] * $side}] [expr {$y + 0.5}]
        } elseif {$row < $top_row - 1} {
            rect m4 [expr {$centre - 0.5}] [expr {$y + 1.6}] [expr {$centre + 0.5}] [expr {$y + $pitch_y - 1.6}]
        }
    }

    # bottom plates joined on m3, end dummies included
    rect m3 [expr {$x - 3.355}] -2.625 [expr {$x + 3.355}] $array_top
    if {$bit eq "-"} {
        continue
    }

    # top plates leave on m5 from the last link, over the end dummy
    set y [expr {($top_row - 1.5) * $pitch_y}]
    rect m4 [expr {$centre - 0.7}] [expr {$y - 0.62}] [expr {$centre + 0.7}] [expr {$y + 0.62}]
    via via4 $centre $y 1.18
    rect m5 [expr {$centre - 0.8}] [expr {$y - 0.71}] [expr {$centre + 0.8}] [expr {$bus_top($bit) + 0.8}]
    via via4 $centre $bus_top($bit) 1.18
    lappend span($bit) $centre

    # bottom plates leave below the end dummy, m3 to m5
    rect m3 [expr {$centre - 0.8}] -4.45 [expr {$centre + 0.8}] -2.5
    via via3 $centre -4.15 0.4
    rect m4 [expr {$centre - 0.6}] -6.2 [expr {$centre + 0.6}] -3.9
    via via4 $centre -5.51 1.18
    rect m5 [expr {$centre - 0.8}] [expr {$bus_bottom($bit) - 0.8}] [expr {$centre + 0.8}] -4.8
    via via4 $centre $bus_bottom($bit) 1.18
    lappend span_bottom($bit) $centre
}

# selectors, two rows, the lower one mirrored
set centre_x [column_x [expr {$columns / 2}]]
set first_slot [expr {$centre_x - 2 * $slot}]
set row_top [expr {$bus_top(0) + 2.0}]
set row_bottom [expr {$bus_bottom(0) - 2.0}]
set origin_top [expr {$row_top - $cell_bottom}]
set origin_bottom [expr {$row_bottom + $cell_bottom}]
foreach bit {2 0 1 3} index {0 1 2 3} {
    set x [expr {$first_slot + $index * $slot}]
    set size [expr {1 << $bit}]
    place f0bank_selector$size $x $origin_top
    place f0bank_selector$size $x $origin_bottom v
    lappend ports [expr {$x + $port_x($bit)}]
    foreach common $commons($bit) {
        set left [expr {$x + $common - 0.15}]
        set y $bus_top($bit)
        rect m2 $left [expr {$y + 0.4}] [expr {$left + 0.3}] $row_top
        via via2 [expr {$left + 0.15}] [expr {$y + 0.55}] 0.3
        rect m3 [expr {$left - 0.05}] [expr {$y - 0.2}] [expr {$left + 0.35}] [expr {$y + 0.75}]
        via via3 [expr {$left + 0.15}] $y 0.4
        lappend span($bit) [expr {$left + 0.15}]
        set y $bus_bottom($bit)
        rect m2 $left $row_bottom [expr {$left + 0.3}] [expr {$y - 0.4}]
        via via2 [expr {$left + 0.15}] [expr {$y - 0.55}] 0.3
        rect m3 [expr {$left - 0.05}] [expr {$y - 0.75}] [expr {$left + 0.35}] [expr {$y + 0.2}]
        via via3 [expr {$left + 0.15}] $y 0.4
        lappend span_bottom($bit) [expr {$left + 0.15}]
    }
}
foreach bit {0 1 2 3} {
    rect m4 [expr {[tcl::mathfunc::min {*}$span($bit)] - 0.7}] [expr {$bus_top($bit) - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$span($bit)] + 0.7}] [expr {$bus_top($bit) + 0.25}]
    rect m4 [expr {[tcl::mathfunc::min {*}$span_bottom($bit)] - 0.7}] [expr {$bus_bottom($bit) - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$span_bottom($bit)] + 0.7}] [expr {$bus_bottom($bit) + 0.25}]
}

# trunks down the left side join the two channels
foreach net $trunks index {0 1 2 3 4 5 6} {
    set x [expr {-5.0 - $index}]
    set high [expr {$origin_top + [track_y $net]}]
    set low [expr {$origin_bottom - [track_y $net]}]
    rect m2 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach y [list $high $low] {
        rect m3 -11.4 [expr {$y - 0.2}] $first_slot [expr {$y + 0.2}]
        via via2 $x $y 0.3
    }
    box values [um [expr {$x - 0.2}]] [um [expr {$array_top / 2 - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$array_top / 2 + 0.2}]]
    label $net center m2
    port make [expr {[lsearch {top bottom vcm s0 s1 s2 s3 vdd vss} $net] + 1}]
}

# dummy columns to vss under the array
rect m2 -5.2 -3.3 [expr {[column_x [expr {$columns - 1}]] + 0.3}] -2.9
foreach column [list 0 [expr {$columns - 1}]] {
    set x [column_x $column]
    rect m3 [expr {$x - 0.5}] -3.5 [expr {$x + 0.5}] -2.5
    via via2 $x -3.1 0.3
}

# plate ports, one track from the first selector to the last
set left [tcl::mathfunc::min {*}$ports]
set right [tcl::mathfunc::max {*}$ports]
foreach name {top bottom} y [list [expr {$origin_top + $port_y}] [expr {$origin_bottom - $port_y}]] index {1 2} {
    rect m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    box values [um [expr {$left - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$left + 0.15}]] [um [expr {$y + 0.15}]]
    label $name center m3
    port make $index
}

gds write f0bank.gds
quit -noprompt
