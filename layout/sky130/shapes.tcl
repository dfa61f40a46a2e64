# Drawing helpers shared by the termination layout procedures

# Manufacturing grid of 5 nm
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_box {type x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $type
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

# Metal3 over a bus, open around a metal3 route that crosses it, with a
# via2 block over each strap that feeds the bus. The opening keeps 0.4 um,
# the spacing to metal3 wider than 3 um.
proc bus_metal3 {bus centers block_w route} {
    lassign $bus x1 y1 x2 y2
    lassign $route route_x1 - route_x2 -
    foreach {piece_x1 piece_x2} [list $x1 [expr {$route_x1 - 0.40}] \
            [expr {$route_x2 + 0.40}] $x2] {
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

proc port_label {name type x1 y1 x2 y2 index} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $type
    port make $index
}
