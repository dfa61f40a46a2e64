# Drawing helpers shared by the termination layout procedures

# Manufacturing grid of 5 nm
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_box {type x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $type
}

proc erase_box {type x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    erase $type
}

# Box tool position in um. Puts the display units back afterwards, because
# the device generators read the box in whatever units are set.
proc box_in_um {} {
    set saved [units]
    units microns
    set values [box values]
    units {*}$saved
    return $values
}

# Instance of a generated cell, turned by orientation, with the lower left
# corner of its bounding box at x1 y1. Returns that box in um.
proc place_cell {cell id orientation x1 y1} {
    box values 0 0 0 0
    getcell $cell $orientation
    identify $id
    return [move_cell $id $x1 $y1]
}

proc move_cell {id x1 y1} {
    select cell $id
    move to [on_grid $x1]um [on_grid $y1]um
    select cell $id
    set values [box_in_um]
    select clear
    return $values
}

proc cell_box {} {
    select top cell
    set values [box_in_um]
    select clear
    return $values
}

# The value in a list nearest a target
proc nearest {values target} {
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) < abs($best - $target)} {
            set best $value
        }
    }
    return $best
}

# Via1 on a bus, a separate block over each strap that feeds it. Magic
# extracts one via array as one node at its centre, so a single array over
# the whole bus would hide the bus resistance and misplace the current.
proc bus_vias {centers width x1 y1 x2 y2} {
    foreach xc $centers {
        paint_box via1 [expr {max($x1, $xc - $width / 2.0)}] $y1 \
                [expr {min($x2, $xc + $width / 2.0)}] $y2
    }
}

# Metal3 over a bus, open around each metal3 route that crosses it, with a
# via2 block over each strap that feeds the bus. The openings keep 0.4 um,
# the spacing to metal3 wider than 3 um.
proc bus_metal3 {bus centers block_w routes} {
    lassign $bus x1 y1 x2 y2
    set edges [list $x1]
    foreach route [lsort -real -index 0 $routes] {
        lassign $route route_x1 - route_x2 -
        lappend edges [expr {$route_x1 - 0.40}] [expr {$route_x2 + 0.40}]
    }
    lappend edges $x2
    foreach {piece_x1 piece_x2} $edges {
        if {$piece_x2 - $piece_x1 < 0.30} continue
        paint_box metal3 $piece_x1 $y1 $piece_x2 $y2
        foreach xc $centers {
            set via_x1 [expr {max($piece_x1 + 0.10, $xc - $block_w / 2.0)}]
            set via_x2 [expr {min($piece_x2 - 0.10, $xc + $block_w / 2.0)}]
            if {$via_x2 - $via_x1 >= 0.40} {
                paint_box via2 $via_x1 [expr {$y1 + 0.10}] $via_x2 [expr {$y2 - 0.10}]
            }
        }
    }
}

proc net_label {name type x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $type
}

proc port_label {name type x1 y1 x2 y2 index} {
    net_label $name $type $x1 $y1 $x2 $y2
    port make $index
}
