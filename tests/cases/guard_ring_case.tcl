# Geometry for the guard ring check's tests, run by Magic with RING_CASE set.
# An nfet of 2 x 1 um sits inside a 0.5 um ring from (-2, -2) to (4, 3).

set layout_dir [file join [file dirname [file normalize [info script]]] ../../layout/sky130]
source $layout_dir/shapes.tcl
source $layout_dir/guard_ring.tcl

proc nfet {x y} {
    paint_box ndiff $x $y [expr {$x + 2.0}] [expr {$y + 1.0}]
    paint_box poly [expr {$x + 0.9}] [expr {$y - 0.2}] [expr {$x + 1.1}] [expr {$y + 1.2}]
}

proc slit {x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    erase
}

if {[catch {
    load ringcase
    set case $env(RING_CASE)
    if {$case ne "no_nfet"} {
        nfet 0 0
    }
    if {$case eq "array_outside"} {
        guard_ring_draw 6 -2 12 3 0.5
    } else {
        guard_ring_draw -2 -2 4 3 0.5
    }

    switch $case {
        closed - no_nfet - array_outside {}
        bottom_open {slit 0.5 -2 1.5 -1.5}
        top_open {slit 0.5 2.5 1.5 3}
        left_open {slit -2 0 -1.5 1}
        right_open {slit 3.5 0 4 1}
        top_open_one_grid {slit 1.0 2.5 1.005 3}
        top_open_at_corner {slit 3.0 2.5 3.5 3}
        corner_removed {slit 3.5 2.5 4 3}
        nfet_outside_too {nfet 6 0}
        default {error "no such case $case"}
    }

    guard_ring_check ringcase [pwd]
    puts "guard ring closed"
} message]} {
    puts stderr "guard ring case: $message"
    exit 1
}
exit 0
