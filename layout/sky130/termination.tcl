# Layout of the termination cell, run by Magic from the project root

set build_dir build/sky130
set gds_path $build_dir/termination.gds
set script_dir [file dirname [file normalize [info script]]]

proc termination_draw {build_dir} {
    global sizes

    # Sizes
    foreach name {ma1_finger_w ma2_finger_w ma1_l ma2_l main_fingers replica_fingers rg_model rg_w rg_l
            cc_model cc_w cc_l cc_count rbias_model rbias_w rbias_l} {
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
    if {$sizes(cc_model) != "sky130_fd_pr__cap_mim_m3_1"} {
        error "sizes(cc_model) is $sizes(cc_model); the routing takes Cc's plates on metal3 and metal4"
    }
    if {![string is integer -strict $sizes(cc_count)] || $sizes(cc_count) < 1} {
        error "sizes(cc_count) is $sizes(cc_count); Cc needs a whole number of MIM units"
    }
    foreach name {cc_w cc_l} {
        if {$sizes($name) < 2.0 || $sizes($name) > 30.0} {
            error "sizes($name) is $sizes($name); the kit's MIM units run from 2 to 30 um a side"
        }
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
    lassign [dict get $array vg_bus] - vg_y1 - vg_y2
    lassign [dict get $array vss_bus] vss_x1 vss_y1 vss_x2 vss_y2
    lassign [dict get $array repg_via] repg_x repg_y

    # Rg beside the array, bottom end level with the VG bus
    set rg_cell [magic::gencell_makecell sky130::$sizes(rg_model) \
            w $sizes(rg_w) l $sizes(rg_l) guard 0]
    lassign [place_cell $rg_cell RG 0 [expr {$array_x2 + 2.0}] $vg_y1] rg_x1 rg_y1 rg_x2 rg_y2
    if {$rg_x2 - $rg_x1 < 1.0} {
        error "the generator drew no $sizes(rg_model)"
    }

    # Rg to VC, a via block on the bottom end
    set vc_pad [list [expr {$rg_x1 + 0.1}] [expr {$rg_y1 + 0.1}] \
            [expr {$rg_x1 + 1.2}] [expr {$rg_y1 + 1.0}]]
    set vc_cut [list [expr {$rg_x1 + 0.2}] [expr {$rg_y1 + 0.2}] \
            [expr {$rg_x1 + 1.1}] [expr {$rg_y1 + 0.9}]]
    paint_box metal2 {*}$vc_pad
    paint_box metal3 {*}$vc_pad
    paint_box via1 {*}$vc_cut
    paint_box via2 {*}$vc_cut

    # Rg to OUT
    paint_box metal1 $out_x2 $out_y1 $rg_x2 $out_y2
    paint_box metal2 $out_x2 $out_y1 $rg_x2 $out_y2
    paint_box metal1 $rg_x1 [expr {min($rg_y2 - 1.0, $out_y1)}] \
            $rg_x2 [expr {max($rg_y2 - 0.06, $out_y2)}]

    # Rbias lying under the VSS bus, its VGB end below the replica gate. Each
    # end is landed 0.6 um in, on its contact head.
    set landing_inset 0.60
    set rbias_cell [magic::gencell_makecell sky130::$sizes(rbias_model) \
            w $sizes(rbias_w) l $sizes(rbias_l) guard 0]
    lassign [place_cell $rbias_cell RBIAS 90 [expr {$repg_x - $landing_inset}] \
            [expr {$vss_y1 - 0.50 - $sizes(rbias_w)}]] rb_x1 rb_y1 rb_x2 rb_y2
    if {abs($rb_y2 - $rb_y1 - $sizes(rbias_w)) > 0.005 || $rb_x2 - $rb_x1 < $sizes(rbias_l)} {
        error "the generator drew no $sizes(rbias_w) by $sizes(rbias_l) um $sizes(rbias_model)"
    }
    set rb_cy [expr {($rb_y1 + $rb_y2) / 2.0}]
    set vg_x [expr {$rb_x2 - $landing_inset}]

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

    # Clear around Rbias and under Rg, where the VC drop runs
    set inner_y1 [expr {$ring_y1 + $ring_width}]
    foreach type {metal1 metal2} {
        erase_box $type [expr {$rb_x1 - 0.50}] $inner_y1 [expr {$rb_x2 + 0.50}] $vss_y1
    }
    erase_box metal1 $vss_x2 $inner_y1 [expr {$ring_x2 - $ring_width}] $vss_y2

    # Landings on Rbias's ends
    foreach x [list $repg_x $vg_x] {
        paint_box metal1 [expr {$x - 0.30}] [expr {$rb_cy - 0.16}] [expr {$x + 0.30}] [expr {$rb_cy + 0.16}]
        paint_box metal2 [expr {$x - 0.20}] [expr {$rb_cy - 0.17}] [expr {$x + 0.20}] [expr {$rb_cy + 0.17}]
        paint_box via1 [expr {$x - 0.13}] [expr {$rb_cy - 0.13}] [expr {$x + 0.13}] [expr {$rb_cy + 0.13}]
        paint_box via2 [expr {$x - 0.14}] [expr {$rb_cy - 0.14}] [expr {$x + 0.14}] [expr {$rb_cy + 0.14}]
    }

    # Replica gate down to Rbias, drain up to the cell edge, middle node down, on metal3
    # The middle node leaves downwards beside the gate's route, because the
    # REPD route already takes the metal3 above its via, and stops at the foot
    # of the VSS bus, clear of Rbias.
    set vgb_route [list [expr {$repg_x - 0.20}] [expr {$rb_cy - 0.20}] \
            [expr {$repg_x + 0.20}] [expr {$repg_y + 0.20}]]
    set vgb_port [list [expr {$repg_x - 0.20}] [expr {$rb_cy - 0.20}] \
            [expr {$repg_x + 0.20}] [expr {$rb_cy + 0.20}]]
    lassign [dict get $array repd_via] x y
    set repd_route [list [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] $ring_y2]
    set repd_port [list [expr {$x - 0.20}] [expr {$ring_y2 - 0.40}] [expr {$x + 0.20}] $ring_y2]
    lassign [dict get $array midr_via] x y
    set reps_route [list [expr {$x - 0.20}] $vss_y1 [expr {$x + 0.20}] [expr {$y + 0.20}]]
    set reps_port [list [expr {$x - 0.20}] $vss_y1 [expr {$x + 0.20}] [expr {$vss_y1 + 0.40}]]
    paint_box metal3 {*}$vgb_route
    paint_box metal3 {*}$repd_route
    paint_box metal3 {*}$reps_route

    # Cc below the ring, one plate's middle under Rbias's VG end
    # The generator joins the plates of a column only, so Cc is drawn as a
    # column and turned a quarter to lie along the ring. It stays 2 um below
    # the ring, since closer the bottom plate's fringe to the ring adds to VC.
    set plate_margin 0.20     ;# the generator's metal3 around the capm
    set plate_space 1.20      ;# and between plates
    set plate_w [expr {$sizes(cc_l) + 2 * $plate_margin}]
    set pitch [expr {$plate_w + $plate_space}]
    set count $sizes(cc_count)
    set plate_top [expr {$ring_y1 - 2.0}]
    set row_x [expr {$vg_x + ($count % 2 == 0 ? $pitch / 2.0 : 0.0)}]
    set cc_cell [magic::gencell_makecell sky130::$sizes(cc_model) \
            w $sizes(cc_w) l $sizes(cc_l) nx 1 ny $count]
    lassign [place_cell $cc_cell CC 90 0 0] x1 y1 x2 y2
    if {$x2 - $x1 < $count * $sizes(cc_l)} {
        error "the generator drew no row of $count $sizes(cc_model)"
    }
    move_cell CC [expr {$row_x - ($x2 - $x1) / 2.0}] [expr {$plate_top - ($y2 - $y1)}]

    # VG drop from the gate bus, past Rbias, onto a top plate. Its metal3
    # ends 1.4 um from the capm, the spacing to unrelated metal3 (capm.11).
    set vg_cy [expr {($vg_y1 + $vg_y2) / 2.0}]
    set via_y [expr {$plate_top + 1.20}]
    set vg_drop [list [expr {$vg_x - 0.20}] $via_y [expr {$vg_x + 0.20}] [expr {$vg_cy + 0.20}]]
    paint_box metal3 {*}$vg_drop
    paint_box via2 [expr {$vg_x - 0.14}] [expr {$vg_cy - 0.14}] [expr {$vg_x + 0.14}] [expr {$vg_cy + 0.14}]
    paint_box via3 [expr {$vg_x - 0.16}] $via_y [expr {$vg_x + 0.16}] [expr {$via_y + 0.32}]
    paint_box metal4 [expr {$vg_x - 0.20}] [expr {$plate_top - 0.60}] \
            [expr {$vg_x + 0.20}] [expr {$via_y + 0.36}]

    # VC drop from Rg onto the bottom plate below it
    set vc_x [expr {$rg_x1 + 0.65}]
    set first [expr {$row_x - ($count - 1) * $pitch / 2.0}]
    set unit [expr {max(0, min($count - 1, round(($vc_x - $first) / $pitch)))}]
    if {abs($vc_x - $first - $unit * $pitch) > $plate_w / 2.0 - 0.20} {
        error "the VC drop from Rg misses the bottom plates of Cc"
    }
    paint_box metal3 [expr {$vc_x - 0.20}] [expr {$plate_top - 0.10}] \
            [expr {$vc_x + 0.20}] [expr {$rg_y1 + 0.50}]

    # Metal3 over the OUT and VSS buses
    # The VSS metal3 stays 1 um clear of the bus edge beside the VG bus,
    # where its fringe would add to the VG capacitance.
    set block_w [dict get $array bus_via_w]
    bus_metal3 [dict get $array out_bus] [dict get $array out_straps] $block_w [list $repd_route]
    bus_metal3 [list $vss_x1 $vss_y1 $vss_x2 [expr {$vss_y2 - 1.0}]] \
            [dict get $array vss_straps] $block_w [list $vgb_route $reps_route $vg_drop]

    # Ports
    # The extraction feeds each net at its label. OUT and VSS are labelled
    # over the strap nearest the middle of their buses, and VC at Rg, where
    # the Rg current leaves. VG has no port, and a plain label where its
    # drop meets the gate bus keeps its name in the extracted netlist.
    set out_x [nearest [dict get $array out_straps] [expr {($out_x1 + $out_x2) / 2.0}]]
    set vss_x [nearest [dict get $array vss_straps] [expr {($vss_x1 + $vss_x2) / 2.0}]]
    set index 1
    foreach {name type rect} [list \
            OUT metal2 [list [expr {$out_x - 0.20}] $out_y1 [expr {$out_x + 0.20}] $out_y2] \
            VC metal2 $vc_pad \
            VGB metal3 $vgb_port \
            VB metal2 [dict get $array vb_bus] \
            REPD metal3 $repd_port \
            REPS metal3 $reps_port \
            VSS metal1 [list [expr {$vss_x - 0.20}] $vss_y1 [expr {$vss_x + 0.20}] $vss_y2]] {
        lassign $rect px1 py1 px2 py2
        port_label $name $type $px1 $py1 [expr {min($px2, $px1 + 0.40)}] $py2 $index
        incr index
    }
    net_label VG metal2 [expr {$vg_x - 0.20}] $vg_y1 [expr {$vg_x + 0.20}] $vg_y2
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
