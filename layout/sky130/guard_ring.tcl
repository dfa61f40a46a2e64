# P+ substrate guard ring: drawing, and a check of the drawn geometry

proc guard_ring_draw {x1 y1 x2 y2 width} {
    set contact 0.17
    set center [expr {$width / 2.0}]

    # Four sides
    set sides [list \
            [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
            [list $x1 [expr {$y2 - $width}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + $width}] $y2] \
            [list [expr {$x2 - $width}] $y1 $x2 $y2]]

    foreach side $sides {
        lassign $side sx1 sy1 sx2 sy2

        # Tap
        paint_box psubdiff $sx1 $sy1 $sx2 $sy2

        # Contacts down the middle
        set inset [expr {$center - $contact / 2.0}]
        set cx1 [expr {$sx1 + $inset}]
        set cy1 [expr {$sy1 + $inset}]
        set cx2 [expr {$sx2 - $inset}]
        set cy2 [expr {$sy2 - $inset}]
        paint_box psubdiffcont $cx1 $cy1 $cx2 $cy2
        paint_box viali $cx1 $cy1 $cx2 $cy2

        # Local interconnect and metal1
        set inset [expr {$center - $contact / 2.0 - 0.08}]
        paint_box locali [expr {$sx1 + $inset}] [expr {$sy1 + $inset}] \
                [expr {$sx2 - $inset}] [expr {$sy2 - $inset}]
        paint_box metal1 $sx1 $sy1 $sx2 $sy2
    }
}

# Whether the intervals cover the span from low to high
proc guard_ring_covers {intervals low high} {
    set reach $low
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval start end
        if {$start > $reach} break
        if {$end > $reach} {set reach $end}
    }
    return [expr {$reach >= $high}]
}

# Stops unless P+ tap runs unbroken along the edge of its own bounding box
# and that box holds every nfet diffusion of the flattened cell.
proc guard_ring_check {cell scratch_dir} {

    # Flattened copy
    set copy ${cell}_ring_check
    load $cell
    flatten $copy
    cellname filepath $copy $scratch_dir
    load $copy
    save
    load $cell
    cellname delete $copy
    set path [file join $scratch_dir $copy.mag]
    set file [open $path]
    set text [read $file]
    close $file
    file delete $path

    # Tap and diffusion rectangles
    set taps {}
    set devices {}
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] != "rect"} continue
        set rect [lrange $line 1 4]
        if {$layer in {psubdiff psubdiffcont}} {
            lappend taps $rect
        } elseif {$layer in {ndiff ndiffc nmos}} {
            lappend devices $rect
        }
    }
    if {[llength $devices] == 0} {
        error "guard ring check: no nfet diffusion in $cell"
    }
    if {[llength $taps] == 0} {
        error "guard ring missing: $cell has no P+ tap"
    }

    # Bounding boxes
    foreach name {taps devices} {
        set rects [set $name]
        set box [lindex $rects 0]
        foreach rect $rects {
            lassign $rect rx1 ry1 rx2 ry2
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {min($bx1, $rx1)}] [expr {min($by1, $ry1)}] \
                    [expr {max($bx2, $rx2)}] [expr {max($by2, $ry2)}]]
        }
        set bounds($name) $box
    }
    lassign $bounds(taps) tx1 ty1 tx2 ty2
    lassign $bounds(devices) dx1 dy1 dx2 dy2
    if {!($tx1 < $dx1 && $ty1 < $dy1 && $tx2 > $dx2 && $ty2 > $dy2)} {
        error "guard ring missing: the P+ tap does not enclose the transistor array"
    }

    # Tap along each edge of its bounding box
    foreach side {bottom top left right} {
        set intervals {}
        foreach rect $taps {
            lassign $rect rx1 ry1 rx2 ry2
            switch $side {
                bottom {if {$ry1 == $ty1} {lappend intervals [list $rx1 $rx2]}}
                top {if {$ry2 == $ty2} {lappend intervals [list $rx1 $rx2]}}
                left {if {$rx1 == $tx1} {lappend intervals [list $ry1 $ry2]}}
                right {if {$rx2 == $tx2} {lappend intervals [list $ry1 $ry2]}}
            }
        }
        if {$side in {bottom top}} {
            set closed [guard_ring_covers $intervals $tx1 $tx2]
        } else {
            set closed [guard_ring_covers $intervals $ty1 $ty2]
        }
        if {!$closed} {
            error "guard ring missing: the P+ tap is open on the $side side"
        }
    }
}
