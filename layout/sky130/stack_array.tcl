# Stacked nfet array of the termination cell

proc stack_array_draw {parameters} {

    # Set a local variable for each parameter
    foreach key [dict keys $parameters] {
        set $key [dict get $parameters $key]
    }
    set w $upper_w

    # Layout values
    set contact 0.17
    set contact_space 0.19    ;# between contact columns; Magic's extraction merges them at 0.17
    set gate_space 0.055      ;# diffusion contact to gate
    set step_space 0.075      ;# diffusion step to the upper gate's end cap
    set step_enclosure 0.06   ;# diffusion step around the shared-node contacts
    set shared_w [expr {$gate_space + $contact + $step_enclosure + $step_space}]
    set gate_extension 0.13
    set pad_min 0.27          ;# poly pad around a gate contact
    set pad_space 0.14        ;# diffusion edge to poly pad
    set strip_w 0.26          ;# metal1 over a contact row, narrow beside the gates
    set metal1_space 0.14
    set bus_via_w 1.20        ;# via1 block over each strap
    set track_h 0.40          ;# metal2 tracks over the diffusion
    set bus_h 4.00            ;# OUT and VSS buses
    set bus_space 0.30
    set out_space 0.80        ;# VB bus to OUT bus, kept wide for less coupling
    set via1_h 0.13           ;# half a via1 with its metal surround
    set via2_h 0.14
    set half [expr {$contact / 2.0}]

    # Sources and drains, two contact columns wide
    set column_offset [expr {($contact + $contact_space) / 2.0}]
    set source_w [expr {2 * ($column_offset + $half + $gate_space)}]

    # Metal1 straps from sources and drains to the buses. A drain's strap rises past the
    # shared-node strips on either side, whose contact columns sit across Ma1's gate on the
    # far side of the diffusion step, so its width follows from Ma1's length.
    set strip_reach [expr {$source_w / 2.0 + $upper_l + $shared_w - $gate_space - $half}]
    set strap_w [expr {floor(200 * 2 * ($strip_reach - $strip_w / 2.0 - $metal1_space)) / 200.0}]

    # Vertical levels
    set pad_in $pad_space
    set pad_out [expr {$pad_in + $contact + 0.16}]
    set pad_mid [expr {($pad_in + $pad_out) / 2.0}]
    set gate_bus_in [expr {$pad_in - 0.01}]
    set gate_bus_out $pad_out
    set vb_y1 [expr {$lower_w + $gate_bus_in}]
    set vb_y2 [expr {$lower_w + $gate_bus_out}]
    set out_y1 [expr {$vb_y2 + $out_space}]
    set out_y2 [expr {$out_y1 + $bus_h}]
    set vg_y1 [expr {-$gate_bus_out}]
    set vg_y2 [expr {-$gate_bus_in}]
    set detour_y2 [expr {$vg_y1 - 0.18}]
    set detour_y1 [expr {$detour_y2 - ($vg_y2 - $vg_y1)}]
    set vss_y2 [expr {$detour_y1 - $bus_space}]
    set vss_y1 [expr {$vss_y2 - $bus_h}]
    set mid_cy [expr {0.25 * $w}]
    set midr_cy [expr {0.50 * $w}]
    set repd_cy [expr {0.75 * $w}]

    # Column sequence
    set sequence [list diff VSS $source_w gate VSS $lower_l diff VSS $source_w]
    set units [expr {$main_units + $replica_units}]
    set first_replica [expr {$main_units / 2}]
    for {set unit 0} {$unit < $units} {incr unit} {
        if {$unit >= $first_replica && $unit < $first_replica + $replica_units} {
            set upper REPG
            set shared MIDR
            set drain REPD
        } else {
            set upper VG
            set shared MID
            set drain OUT
        }
        lappend sequence gate VB $lower_l diff $shared $shared_w \
                gate $upper $upper_l diff $drain $source_w \
                gate $upper $upper_l diff $shared $shared_w \
                gate VB $lower_l diff VSS $source_w
    }
    lappend sequence gate VSS $lower_l diff VSS $source_w

    # Column positions, and the side of each shared node that faces Ma2
    set gates {}
    set diffs {}
    set x 0.0
    set previous ""
    foreach {kind net width} $sequence {
        set x2 [expr {$x + $width}]
        if {$kind == "gate"} {
            lappend gates [list $net $x $x2]
            set previous $net
        } else {
            set side none
            if {$net in {MID MIDR}} {
                set side [expr {$previous == "VB" ? "left" : "right"}]
            }
            lappend diffs [list $net $x $x2 $side]
        }
        set x $x2
    }
    set x_end $x

    # Diffusion, stepping up from Ma1's finger width to Ma2's at each shared node
    foreach gate $gates {
        lassign $gate net x1 x2
        set height [expr {$net in {VG REPG} ? $upper_w : $lower_w}]
        paint_box ndiff $x1 0 $x2 $height
    }
    foreach diff $diffs {
        lassign $diff net x1 x2 side
        switch $side {
            left {
                paint_box ndiff $x1 0 $x2 $upper_w
                paint_box ndiff $x1 0 [expr {$x2 - $step_space}] $lower_w
            }
            right {
                paint_box ndiff $x1 0 $x2 $upper_w
                paint_box ndiff [expr {$x1 + $step_space}] 0 $x2 $lower_w
            }
            default {
                set height [expr {$net == "VSS" ? $lower_w : $upper_w}]
                paint_box ndiff $x1 0 $x2 $height
            }
        }
    }

    # Gates and their contacts
    foreach gate $gates {
        lassign $gate net x1 x2
        set xc [expr {($x1 + $x2) / 2.0}]
        set pad_half [expr {max($x2 - $x1, $pad_min) / 2.0}]
        set height [expr {$net in {VG REPG} ? $upper_w : $lower_w}]
        if {$net == "VB"} {
            set y1 [expr {-$gate_extension}]
            set y2 [expr {$height + $pad_out}]
            set py1 [expr {$height + $pad_in}]
            set py2 $y2
        } else {
            set y1 [expr {-$pad_out}]
            set y2 [expr {$height + $gate_extension}]
            set py1 $y1
            set py2 [expr {-$pad_in}]
        }
        set cy [expr {($py1 + $py2) / 2.0}]
        paint_box poly $x1 $y1 $x2 $y2
        paint_box poly [expr {$xc - $pad_half}] $py1 [expr {$xc + $pad_half}] $py2
        paint_box polycont [expr {$xc - $half}] [expr {$cy - $half}] \
                [expr {$xc + $half}] [expr {$cy + $half}]
        paint_box locali [expr {$xc - $half - 0.09}] [expr {$cy - $half}] \
                [expr {$xc + $half + 0.09}] [expr {$cy + $half}]
        paint_box viali [expr {$xc - $half}] [expr {$cy - $half}] \
                [expr {$xc + $half}] [expr {$cy + $half}]
        paint_box metal1 [expr {$xc - 0.16}] [expr {$py1 + 0.02}] \
                [expr {$xc + 0.16}] [expr {$py2 - 0.02}]
        if {$net != "VSS"} {
            paint_box via1 [expr {$xc - $via1_h}] [expr {$cy - $via1_h}] \
                    [expr {$xc + $via1_h}] [expr {$cy + $via1_h}]
        }
        lappend gate_x($net) $xc
    }

    # Diffusion contacts and metal1 strips. A shared node has one contact
    # column, on its Ma2 side, where the diffusion runs the full height.
    set cy1 0.06
    foreach diff $diffs {
        lassign $diff net x1 x2 side
        set xc [expr {($x1 + $x2) / 2.0}]
        switch $side {
            left {set xc [expr {$x1 + $gate_space + $half}]}
            right {set xc [expr {$x2 - $gate_space - $half}]}
        }
        if {$net in {MID MIDR}} {
            set columns [list $xc]
        } else {
            set columns [list [expr {$xc - $column_offset}] [expr {$xc + $column_offset}]]
        }
        set height [expr {$net in {OUT REPD} ? $upper_w : $lower_w}]
        set cy2 [expr {$height - 0.06}]
        set row_half [expr {$xc - [lindex $columns 0] + $half}]
        foreach cx $columns {
            paint_box ndiffc [expr {$cx - $half}] $cy1 [expr {$cx + $half}] $cy2
        }
        paint_box locali [expr {$xc - $row_half}] [expr {$cy1 - 0.08}] \
                [expr {$xc + $row_half}] [expr {$cy2 + 0.08}]

        # One mcon column down the middle of the row. Stacked on the two
        # contact columns instead, it gave about 3 mV more drop at 12 mA in
        # Magic's extraction of the OUT path.
        paint_box viali [expr {$xc - $half}] $cy1 [expr {$xc + $half}] $cy2

        # Metal1 strip, and a wider strap off the diffusion. The VSS strap
        # stops short of the VG bus, and only the strip crosses under it,
        # to keep the VG capacitance down.
        set y1 [expr {$net == "VSS" ? $vss_y2 : 0}]
        paint_box metal1 [expr {$xc - $strip_w / 2.0}] $y1 [expr {$xc + $strip_w / 2.0}] $height
        switch $net {
            VSS {
                paint_box metal1 [expr {$xc - $strap_w / 2.0}] $vss_y2 \
                        [expr {$xc + $strap_w / 2.0}] [expr {$vg_y1 - $bus_space}]
            }
            OUT {
                paint_box metal1 [expr {$xc - $strap_w / 2.0}] [expr {$height - 0.10}] \
                        [expr {$xc + $strap_w / 2.0}] $out_y1
            }
        }
        lappend diff_x($net) $xc
    }

    # Dummy gates tied to the sources beside them
    foreach gate $gates {
        lassign $gate net x1 x2
        if {$net != "VSS"} continue
        paint_box metal1 [expr {$x1 - $source_w / 2.0 - $strap_w / 2.0}] $vss_y2 \
                [expr {$x2 + $source_w / 2.0 + $strap_w / 2.0}] [expr {-$pad_in - 0.02}]
    }

    # Metal2 tracks over the diffusion
    foreach {net cy} [list MID $mid_cy MIDR $midr_cy REPD $repd_cy] {
        set first [lindex $diff_x($net) 0]
        set last [lindex $diff_x($net) end]
        paint_box metal2 [expr {$first - 0.30}] [expr {$cy - $track_h / 2.0}] \
                [expr {$last + 0.30}] [expr {$cy + $track_h / 2.0}]
        foreach xc $diff_x($net) {
            paint_box via1 [expr {$xc - $via1_h}] [expr {$cy - $via1_h}] \
                    [expr {$xc + $via1_h}] [expr {$cy + $via1_h}]
        }
    }
    set repd_x [lindex $diff_x(REPD) 0]
    paint_box via2 [expr {$repd_x - $via2_h}] [expr {$repd_cy - $via2_h}] \
            [expr {$repd_x + $via2_h}] [expr {$repd_cy + $via2_h}]

    # Replica middle node via, on the MIDR contact farthest from the replica
    # gate contacts, so its metal3 route down clears the REPG route.
    set repg_center [expr {([lindex $gate_x(REPG) 0] + [lindex $gate_x(REPG) end]) / 2.0}]
    set midr_x [lindex $diff_x(MIDR) 0]
    foreach xc $diff_x(MIDR) {
        if {abs($xc - $repg_center) >= abs($midr_x - $repg_center)} {
            set midr_x $xc
        }
    }
    paint_box via2 [expr {$midr_x - $via2_h}] [expr {$midr_cy - $via2_h}] \
            [expr {$midr_x + $via2_h}] [expr {$midr_cy + $via2_h}]

    # VB bus over the top gate contacts
    set vb_x1 [expr {[lindex $gate_x(VB) 0] - 0.30}]
    set vb_x2 [expr {[lindex $gate_x(VB) end] + 0.30}]
    paint_box metal2 $vb_x1 $vb_y1 $vb_x2 $vb_y2

    # VG bus, dipping under the replica gate contacts
    set vg_x1 [expr {[lindex $gate_x(VG) 0] - 0.30}]
    set vg_x2 [expr {[lindex $gate_x(VG) end] + 0.30}]
    set repg_x1 [expr {[lindex $gate_x(REPG) 0] - 0.20}]
    set repg_x2 [expr {[lindex $gate_x(REPG) end] + 0.20}]
    set repg_x [expr {($repg_x1 + $repg_x2) / 2.0}]
    set repg_cy [expr {-$pad_mid}]
    set notch_x1 [expr {$repg_x1 - $bus_space}]
    set notch_x2 [expr {$repg_x2 + $bus_space}]
    set step [expr {$vg_y2 - $vg_y1}]
    paint_box metal2 $vg_x1 $vg_y1 $notch_x1 $vg_y2
    paint_box metal2 [expr {$notch_x1 - $step}] $detour_y1 $notch_x1 $vg_y2
    paint_box metal2 $notch_x1 $detour_y1 $notch_x2 $detour_y2
    paint_box metal2 $notch_x2 $detour_y1 [expr {$notch_x2 + $step}] $vg_y2
    paint_box metal2 $notch_x2 $vg_y1 $vg_x2 $vg_y2
    paint_box metal2 $repg_x1 $vg_y1 $repg_x2 $vg_y2
    paint_box via2 [expr {$repg_x - $via2_h}] [expr {$repg_cy - $via2_h}] \
            [expr {$repg_x + $via2_h}] [expr {$repg_cy + $via2_h}]

    # OUT bus over the drains
    set out_x1 [expr {[lindex $diff_x(OUT) 0] - $strap_w / 2.0}]
    set out_x2 [expr {[lindex $diff_x(OUT) end] + $strap_w / 2.0}]
    paint_box metal1 $out_x1 $out_y1 $out_x2 $out_y2
    paint_box metal2 $out_x1 $out_y1 $out_x2 $out_y2
    bus_vias $diff_x(OUT) $bus_via_w [expr {$out_x1 + 0.05}] [expr {$out_y1 + 0.05}] \
            [expr {$out_x2 - 0.05}] [expr {$out_y2 - 0.05}]

    # VSS bus under the sources
    paint_box metal1 0 $vss_y1 $x_end $vss_y2
    paint_box metal2 0 $vss_y1 $x_end $vss_y2
    bus_vias $diff_x(VSS) $bus_via_w 0.05 [expr {$vss_y1 + 0.05}] \
            [expr {$x_end - 0.05}] [expr {$vss_y2 - 0.05}]

    return [dict create \
            diffusion [list 0 0 $x_end $lower_w] \
            out_bus [list $out_x1 $out_y1 $out_x2 $out_y2] \
            vss_bus [list 0 $vss_y1 $x_end $vss_y2] \
            vg_bus [list $vg_x1 $vg_y1 $vg_x2 $vg_y2] \
            vb_bus [list $vb_x1 $vb_y1 $vb_x2 $vb_y2] \
            out_straps $diff_x(OUT) \
            vss_straps $diff_x(VSS) \
            bus_via_w $bus_via_w \
            repd_via [list $repd_x $repd_cy] \
            midr_via [list $midr_x $midr_cy] \
            repg_via [list $repg_x $repg_cy]]
}
