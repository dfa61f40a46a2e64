# Layout of the termination cell, run by Magic from the project root

set build_dir build/sky130
set gds_path $build_dir/termination.gds
set script_dir [file dirname [file normalize [info script]]]

proc termination_draw {build_dir} {
    global sizes

    # Sizes
    foreach name {ma1_finger_w ma2_finger_w ma1_l ma2_l main_fingers replica_fingers rg_model rg_w rg_l} {
        if {![info exists sizes($name)]} {
            error "sizes($name) missing from $build_dir/termination_sizes.tcl"
        }
    }
    foreach name {main_fingers replica_fingers} {
        if {$sizes($name) < 2 || $sizes($name) % 2 != 0} {
            error "sizes($name) is $sizes($name); the array needs an even count of at least 2"
        }
    }
    if {$sizes(ma1_finger_w) < 2.5} {
        error "sizes(ma1_finger_w) is $sizes(ma1_finger_w); the metal2 tracks over the fingers need 2.5 um"
    }
    if {$sizes(ma2_finger_w) < $sizes(ma1_finger_w)} {
        error "sizes(ma2_finger_w) is under sizes(ma1_finger_w); the diffusion only steps up to Ma2"
    }

    load termination
    box values 0 0 0 0

    # Transistor array
    set array [stack_array_draw [dict create \
            upper_w $sizes(ma1_finger_w) \
            lower_w $sizes(ma2_finger_w) \
            upper_l $sizes(ma1_l) \
            lower_l $sizes(ma2_l) \
            main_units [expr {$sizes(main_fingers) / 2}] \
            replica_units [expr {$sizes(replica_fingers) / 2}]]]
    lassign [dict get $array diffusion] - - array_x2 -
    lassign [dict get $array out_bus] out_x1 out_y1 out_x2 out_y2
    lassign [dict get $array vg_bus] vg_x1 vg_y1 vg_x2 vg_y2
    lassign [dict get $array vss_bus] vss_x1 vss_y1 vss_x2 vss_y2

    # Rg beside the array, bottom end level with the VG bus
    set rg_cell [magic::gencell_makecell sky130::$sizes(rg_model) \
            w $sizes(rg_w) l $sizes(rg_l) guard 0]
    box values [on_grid [expr {$array_x2 + 2.0}]]um [on_grid $vg_y1]um \
            [on_grid [expr {$array_x2 + 2.0}]]um [on_grid $vg_y1]um
    getcell $rg_cell
    identify RG
    select cell RG
    lassign [box_in_um] rg_x1 rg_y1 rg_x2 rg_y2
    select clear
    if {$rg_x2 - $rg_x1 < 1.0} {
        error "the generator drew no $sizes(rg_model)"
    }

    # Rg to VG, a short metal2 tongue onto the bottom end
    set tongue_x2 [expr {$rg_x1 + 1.2}]
    set vg_port [list [expr {$rg_x1 + 0.1}] [expr {$rg_y1 + 0.1}] \
            $tongue_x2 [expr {$rg_y1 + 1.0}]]
    paint_box metal2 $vg_x2 $vg_y1 $tongue_x2 $vg_y2
    paint_box metal2 {*}$vg_port
    paint_box via1 [expr {$rg_x1 + 0.2}] [expr {$rg_y1 + 0.2}] \
            [expr {$tongue_x2 - 0.1}] [expr {$rg_y1 + 0.9}]

    # Rg to OUT
    paint_box metal1 $out_x2 $out_y1 $rg_x2 $out_y2
    paint_box metal2 $out_x2 $out_y1 $rg_x2 $out_y2
    paint_box metal1 $rg_x1 [expr {min($rg_y2 - 1.0, $out_y1)}] \
            $rg_x2 [expr {max($rg_y2 - 0.06, $out_y2)}]

    # Guard ring around everything drawn so far
    set ring_width 0.50
    set ring_space 0.50
    lassign [cell_box] x1 y1 x2 y2
    set ring_x1 [expr {$x1 - $ring_space - $ring_width}]
    set ring_y1 [expr {$y1 - $ring_space - $ring_width}]
    set ring_x2 [expr {$x2 + $ring_space + $ring_width}]
    set ring_y2 [expr {$y2 + $ring_space + $ring_width}]
    guard_ring_draw $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width

    # VSS bus into the ring
    paint_box metal1 $ring_x1 $ring_y1 $ring_x2 $vss_y2
    paint_box metal2 $vss_x1 $ring_y1 $vss_x2 $vss_y2

    # Replica gate, drain and middle node out to the cell edge on metal3
    # The middle node leaves downwards beside the REPG route, because the
    # REPD route already takes the metal3 above its via.
    lassign [dict get $array repg_via] x y
    set repg_route [list [expr {$x - 0.20}] $ring_y1 [expr {$x + 0.20}] [expr {$y + 0.20}]]
    set repg_port [list [expr {$x - 0.20}] $ring_y1 [expr {$x + 0.20}] [expr {$ring_y1 + 0.40}]]
    lassign [dict get $array repd_via] x y
    set repd_route [list [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] $ring_y2]
    set repd_port [list [expr {$x - 0.20}] [expr {$ring_y2 - 0.40}] [expr {$x + 0.20}] $ring_y2]
    lassign [dict get $array midr_via] x y
    set reps_route [list [expr {$x - 0.20}] $ring_y1 [expr {$x + 0.20}] [expr {$y + 0.20}]]
    set reps_port [list [expr {$x - 0.20}] $ring_y1 [expr {$x + 0.20}] [expr {$ring_y1 + 0.40}]]
    paint_box metal3 {*}$repg_route
    paint_box metal3 {*}$repd_route
    paint_box metal3 {*}$reps_route

    # Metal3 over the OUT and VSS buses
    # The VSS metal3 stays 1 um clear of the bus edge beside the VG bus,
    # where its fringe would add to the VG capacitance. It opens once
    # around both routes that cross it.
    set block_w [dict get $array bus_via_w]
    set bottom_routes [list \
            [expr {min([lindex $repg_route 0], [lindex $reps_route 0])}] $ring_y1 \
            [expr {max([lindex $repg_route 2], [lindex $reps_route 2])}] \
            [expr {max([lindex $repg_route 3], [lindex $reps_route 3])}]]
    bus_metal3 [dict get $array out_bus] [dict get $array out_straps] $block_w $repd_route
    bus_metal3 [list $vss_x1 $vss_y1 $vss_x2 [expr {$vss_y2 - 1.0}]] \
            [dict get $array vss_straps] $block_w $bottom_routes

    # Ports
    # The extraction feeds each net at its label. OUT and VSS are labelled
    # over the strap nearest the middle of their buses, and VG at Rg, where
    # the Rg current leaves, so none of that current runs along the gate bus.
    set out_x [nearest [dict get $array out_straps] [expr {($out_x1 + $out_x2) / 2.0}]]
    set vss_x [nearest [dict get $array vss_straps] [expr {($vss_x1 + $vss_x2) / 2.0}]]
    set index 1
    foreach {name type rect} [list \
            OUT metal2 [list [expr {$out_x - 0.20}] $out_y1 [expr {$out_x + 0.20}] $out_y2] \
            VG metal2 $vg_port \
            VB metal2 [dict get $array vb_bus] \
            REPG metal3 $repg_port \
            REPD metal3 $repd_port \
            REPS metal3 $reps_port \
            VSS metal1 [list [expr {$vss_x - 0.20}] $vss_y1 [expr {$vss_x + 0.20}] $vss_y2]] {
        lassign $rect px1 py1 px2 py2
        port_label $name $type $px1 $py1 [expr {min($px2, $px1 + 0.40)}] $py2 $index
        incr index
    }
}

file delete -force $gds_path
if {[catch {
    source $build_dir/termination_sizes.tcl
    source $script_dir/shapes.tcl
    source $script_dir/stack_array.tcl
    source $script_dir/guard_ring.tcl
    termination_draw $build_dir
    guard_ring_check termination $build_dir
    load termination
    gds write $gds_path
    if {![file exists $gds_path]} {
        error "Magic wrote no $gds_path"
    }
} message]} {
    puts stderr "termination layout: $message"
    exit 1
}
exit 0
