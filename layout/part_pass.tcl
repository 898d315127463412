# ==============================================================================
# part_pass.tcl           pass device in its deep n-well tub
# ==============================================================================

namespace eval apareg_layout {

    # --------------------------------------------------------------------------
    # Device
    # --------------------------------------------------------------------------
    variable pass_fingers       56
    variable pass_finger_w      23.2
    variable pass_length        0.5

    # Column pitch and edge offset of the kit's nfet_g5v0d10v5 at L = 0.5 um
    variable pass_pitch         0.79
    variable pass_column_edge   0.145

    # --------------------------------------------------------------------------
    # Straps and buses
    # --------------------------------------------------------------------------
    variable pass_split         0.5
    variable pass_strap_gap     0.5
    variable pass_gate_bus_w    0.4
    variable pass_bus_clear     0.3
    variable pass_pin_depth     2.0
    variable pass_edge_margin   1.0

    # --------------------------------------------------------------------------
    # Tub
    # --------------------------------------------------------------------------
    variable pass_body_gap      0.7
    variable pass_body_top      1.0
    variable pass_body_to_nwell 0.6
    variable pass_nwell_inside  1.03
    variable pass_nwell_outside 0.6
    variable pass_dnw_keepout   4.5
}

# ------------------------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------------------------

proc apareg_layout::pass_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc apareg_layout::pass_box {x1 y1 x2 y2} {
    set coords {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend coords [pass_grid $value]um
    }
    box values {*}$coords
}

proc apareg_layout::pass_rect {layer x1 y1 x2 y2} {
    pass_box $x1 $y1 $x2 $y2
    paint $layer
}

# Contact row from li up to metal2 along a tap ring side
proc apareg_layout::pass_tap_stack {x1 y1 x2 y2} {
    if {$x2 - $x1 >= $y2 - $y1} {
        set center [expr {($y1 + $y2) / 2.0}]
        pass_rect mcon $x1 [expr {$center - 0.085}] $x2 [expr {$center + 0.085}]
        pass_rect metal1 [expr {$x1 - 0.06}] [expr {$center - 0.145}] \
            [expr {$x2 + 0.06}] [expr {$center + 0.145}]
        pass_rect via1 $x1 [expr {$center - 0.13}] $x2 [expr {$center + 0.13}]
    } else {
        set center [expr {($x1 + $x2) / 2.0}]
        pass_rect mcon [expr {$center - 0.085}] $y1 [expr {$center + 0.085}] $y2
        pass_rect metal1 [expr {$center - 0.145}] [expr {$y1 - 0.06}] \
            [expr {$center + 0.145}] [expr {$y2 + 0.06}]
        pass_rect via1 [expr {$center - 0.13}] $y1 [expr {$center + 0.13}] $y2
    }
}

# ------------------------------------------------------------------------------
# Pass device MP
# ------------------------------------------------------------------------------

proc apareg_layout::draw_pass {x y} {
    variable pass_fingers
    variable pass_finger_w
    variable pass_length
    variable pass_pitch
    variable pass_column_edge
    variable pass_split
    variable pass_strap_gap
    variable pass_gate_bus_w
    variable pass_bus_clear
    variable pass_pin_depth
    variable pass_edge_margin
    variable pass_body_gap
    variable pass_body_top
    variable pass_body_to_nwell
    variable pass_nwell_inside
    variable pass_nwell_outside
    variable pass_dnw_keepout

    set nf $pass_fingers
    set fw $pass_finger_w
    set dw [expr {$nf * $pass_pitch + 2 * $pass_column_edge}]

    # Local frame: device diffusion from (0, 0) to (dw, fw)
    set body_x1 [expr {-$pass_body_gap}]
    set body_y1 [expr {-$pass_body_gap}]
    set body_x2 [expr {$dw + $pass_body_gap}]
    set body_y2 [expr {$fw + $pass_body_top}]

    set pwell_grow [expr {$pass_body_gap + 0.085 + $pass_body_to_nwell}]
    set pw_x1 [expr {-$pwell_grow}]
    set pw_y1 [expr {-$pwell_grow}]
    set pw_x2 [expr {$dw + $pwell_grow}]
    set pw_y2 [expr {$body_y2 + 0.085 + $pass_body_to_nwell}]

    set dnw_x1 [expr {$pw_x1 - $pass_nwell_inside}]
    set dnw_y1 [expr {$pw_y1 - $pass_nwell_inside}]
    set dnw_x2 [expr {$pw_x2 + $pass_nwell_inside}]
    set dnw_y2 [expr {$pw_y2 + $pass_nwell_inside}]

    set nw_out [expr {$pass_nwell_inside + $pass_nwell_outside}]
    set ntap_in [expr {$nw_out / 2.0}]

    # Substrate ring sits inside the keep-out, so that no n-well outside the
    # part's box comes nearer than nwell.7 allows to the deep n-well.
    set sub_gap [expr {$pass_dnw_keepout - $pass_edge_margin}]
    set sub_x1 [expr {$dnw_x1 - $sub_gap}]
    set sub_y1 [expr {$dnw_y1 - $sub_gap}]
    set sub_x2 [expr {$dnw_x2 + $sub_gap}]
    set sub_y2 [expr {$dnw_y2 + $sub_gap}]

    set lx1 [expr {$sub_x1 - $pass_edge_margin}]
    set ly1 [expr {$sub_y1 - $pass_edge_margin}]
    set lx2 [expr {$sub_x2 + $pass_edge_margin}]
    set ly2 [expr {$sub_y2 + $pass_edge_margin}]

    set ox [expr {$x - $lx1}]
    set oy [expr {$y - $ly1}]

    # Device, placed by the lower left of its poly, which ends 0.13 um under
    # the diffusion
    pass_box $ox [expr {$oy - 0.13}] $ox [expr {$oy - 0.13}]
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 pass_mp \
        w $fw l $pass_length nf $nf m 1 guard 0 topc 1 botc 0
    set saved_snap [snap]
    snap internal
    select cell pass_mp
    set placed [lmap value [box values] {magic::i2u $value}]
    select clear
    snap $saved_snap
    lassign $placed placed_x1 placed_y1 placed_x2
    if {abs($placed_x1 - $ox) > 0.003 || abs($placed_y1 + 0.13 - $oy) > 0.003 \
            || abs($placed_x2 - $placed_x1 - $dw) > 0.003} {
        error "pass_mp placed at $placed, expected diffusion at $ox $oy width $dw"
    }

    # Deep n-well and its n-well ring on VDD
    pass_rect dnwell [expr {$ox + $dnw_x1}] [expr {$oy + $dnw_y1}] \
        [expr {$ox + $dnw_x2}] [expr {$oy + $dnw_y2}]
    set nx1 [expr {$ox + $pw_x1}]
    set ny1 [expr {$oy + $pw_y1}]
    set nx2 [expr {$ox + $dnw_x2 + $pass_nwell_outside}]
    set ny2 [expr {$oy + $dnw_y2 + $pass_nwell_outside}]
    set nx0 [expr {$ox + $dnw_x1 - $pass_nwell_outside}]
    set ny0 [expr {$oy + $dnw_y1 - $pass_nwell_outside}]
    pass_rect nwell $nx0 $ny0 $nx1 $ny2
    pass_rect nwell [expr {$ox + $pw_x2}] $ny0 $nx2 $ny2
    pass_rect nwell $nx0 $ny0 $nx2 $ny1
    pass_rect nwell $nx0 [expr {$oy + $pw_y2}] $nx2 $ny2
    pass_box [expr {$nx0 + $ntap_in}] [expr {$ny0 + $ntap_in}] \
        [expr {$nx2 - $ntap_in}] [expr {$ny2 - $ntap_in}]
    sky130::guard_ring_draw mvnsc mvnsd
    set ntap_top [expr {$ny2 - $ntap_in}]

    # Body ring on VOUT
    pass_box [expr {$ox + $body_x1}] [expr {$oy + $body_y1}] \
        [expr {$ox + $body_x2}] [expr {$oy + $body_y2}]
    sky130::guard_ring_draw mvpsc mvpsd

    # Substrate ring on VSS, its tap widened to 0.34 um because Magic's HVI
    # grow-min misses one side of a lone 0.17 um ring (KLayout hvi.1)
    set sx1 [expr {$ox + $sub_x1}]
    set sy1 [expr {$oy + $sub_y1}]
    set sx2 [expr {$ox + $sub_x2}]
    set sy2 [expr {$oy + $sub_y2}]
    pass_box $sx1 $sy1 $sx2 $sy2
    sky130::guard_ring_draw mvpsc mvpsd
    foreach side {-1 1} {
        set inner [expr {$side * 0.085}]
        set outer [expr {$side * 0.17}]
        pass_rect mvpsd [expr {$sx1 - 0.17}] [expr {$sy1 + $inner}] \
            [expr {$sx2 + 0.17}] [expr {$sy1 + $outer}]
        pass_rect mvpsd [expr {$sx1 - 0.17}] [expr {$sy2 + $inner}] \
            [expr {$sx2 + 0.17}] [expr {$sy2 + $outer}]
        pass_rect mvpsd [expr {$sx1 + $inner}] [expr {$sy1 - 0.17}] \
            [expr {$sx1 + $outer}] [expr {$sy2 + 0.17}]
        pass_rect mvpsd [expr {$sx2 + $inner}] [expr {$sy1 - 0.17}] \
            [expr {$sx2 + $outer}] [expr {$sy2 + 0.17}]
    }

    # Part edges
    set px1 $x
    set py1 $y
    set px2 [expr {$ox + $lx2}]
    set py2 [expr {$oy + $ly2}]

    # Drain and source columns up to metal2
    set y_split [expr {$oy + $fw * $pass_split}]
    set vdd_y1 [expr {$y_split + $pass_strap_gap / 2.0}]
    set vout_y2 [expr {$y_split - $pass_strap_gap / 2.0}]
    for {set column 0} {$column <= $nf} {incr column} {
        set cx [expr {$ox + $pass_column_edge + $column * $pass_pitch}]
        if {$column % 2 == 0} {
            set via_y1 [expr {$vdd_y1 + 0.1}]
            set via_y2 [expr {$oy + $fw - $pass_bus_clear - 0.1}]
        } else {
            set via_y1 [expr {$oy + 0.05}]
            set via_y2 [expr {$vout_y2 - 0.1}]
        }
        pass_rect metal1 [expr {$cx - 0.13}] [expr {$via_y1 - 0.05}] \
            [expr {$cx + 0.13}] [expr {$via_y2 + 0.05}]
        pass_rect via1 [expr {$cx - 0.13}] $via_y1 [expr {$cx + 0.13}] $via_y2
    }

    # Gate bus over the top poly contacts, out to the right edge
    set gate_y1 [expr {$oy + $fw + 0.16}]
    set gate_y2 [expr {$gate_y1 + $pass_gate_bus_w}]
    pass_rect metal1 [expr {$ox + 0.31}] $gate_y1 [expr {$px2 - 0.1}] $gate_y2
    pass_rect via1 [expr {$px2 - $pass_pin_depth + 0.1}] [expr {$gate_y1 + 0.05}] \
        [expr {$px2 - 0.2}] [expr {$gate_y2 - 0.05}]
    pass_rect metal2 [expr {$px2 - $pass_pin_depth}] [expr {$gate_y1 - 0.1}] \
        $px2 [expr {$gate_y2 + 0.1}]

    # VDD strap and pin. The gate bus is crossed on metal3 alone, whose
    # coupling to metal1 is a quarter of metal2's.
    set vdd_x1 [expr {$ox - 0.3}]
    set vdd_x2 [expr {$ox + $dw + 0.3}]
    set strap_y2 [expr {$oy + $fw - $pass_bus_clear}]
    set pin_y1 [expr {$gate_y2 + $pass_bus_clear + 0.3}]
    pass_rect metal2 $vdd_x1 $vdd_y1 $vdd_x2 $strap_y2
    pass_rect metal2 $vdd_x1 $pin_y1 $vdd_x2 $py2
    pass_rect metal3 $vdd_x1 [expr {$vdd_y1 + 0.15}] $vdd_x2 $py2
    pass_rect via2 [expr {$vdd_x1 + 0.1}] [expr {$vdd_y1 + 0.25}] \
        [expr {$vdd_x2 - 0.1}] [expr {$strap_y2 - 0.1}]
    pass_rect via2 [expr {$vdd_x1 + 0.1}] [expr {$pin_y1 + 0.1}] \
        [expr {$vdd_x2 - 0.1}] [expr {$py2 - 0.1}]
    pass_tap_stack [expr {$ox + 0.3}] [expr {$ntap_top - 0.085}] \
        [expr {$ox + $dw - 0.3}] [expr {$ntap_top + 0.085}]

    # VOUT strap, across the body ring to the right edge
    set vout_x1 [expr {$ox + $body_x1 - 0.3}]
    set vout_y1 [expr {$oy + $sub_y1}]
    pass_rect metal2 $vout_x1 $vout_y1 $px2 $vout_y2
    pass_rect metal3 $vout_x1 $vout_y1 $px2 [expr {$vout_y2 - 0.15}]
    pass_rect via2 [expr {$vout_x1 + 0.1}] [expr {$vout_y1 + 0.1}] \
        [expr {$px2 - 0.1}] [expr {$vout_y2 - 0.25}]
    pass_tap_stack [expr {$ox + 0.3}] [expr {$oy + $body_y1 - 0.085}] \
        [expr {$ox + $dw - 0.3}] [expr {$oy + $body_y1 + 0.085}]
    pass_tap_stack [expr {$ox + $body_x2 - 0.085}] [expr {$oy + 0.3}] \
        [expr {$ox + $body_x2 + 0.085}] [expr {$vout_y2 - 0.3}]

    # VSS pin over the substrate ring's left side
    set sub_left [expr {$ox + $sub_x1}]
    pass_tap_stack [expr {$sub_left - 0.085}] [expr {$oy + $sub_y1 + 0.5}] \
        [expr {$sub_left + 0.085}] [expr {$oy + $sub_y2 - 0.5}]
    set vss_y1 [expr {$oy + $sub_y1 + 0.3}]
    set vss_y2 [expr {$oy + $sub_y2 - 0.3}]
    pass_rect metal2 $px1 $vss_y1 [expr {$px1 + $pass_pin_depth}] $vss_y2

    # ------------------------------------------------------------------------
    # Pins, load path, wells
    # ------------------------------------------------------------------------
    set pins [dict create]
    set pin_x1 [expr {$px2 - $pass_pin_depth}]
    foreach {name x1 y1 x2 y2} [list \
            VDD  $vdd_x1 [expr {$py2 - $pass_pin_depth}] $vdd_x2 $py2 \
            VOUT $pin_x1 $vout_y1 $px2 $vout_y2 \
            G    $pin_x1 [expr {$gate_y1 - 0.1}] $px2 [expr {$gate_y2 + 0.1}] \
            VSS  $px1 $vss_y1 [expr {$px1 + $pass_pin_depth}] $vss_y2] {
        dict set pins $name [list metal2 [pass_grid $x1] [pass_grid $y1] \
            [pass_grid $x2] [pass_grid $y2]]
    }
    dict set pins bbox [lmap value [list $px1 $py1 $px2 $py2] {pass_grid $value}]

    # Full current over the whole length on metal3, the one layer continuous
    # from pin to fingers. The metal2 straps in parallel are left out, so the
    # drop from this path is an upper bound.
    set far_source [expr {$ox + $pass_column_edge + $pass_pitch}]
    set vout_len [expr {$px2 - $pass_pin_depth - $far_source}]
    set vout_w [expr {$vout_y2 - 0.15 - $vout_y1}]
    set vdd_len [expr {$py2 - $pass_pin_depth - $vdd_y1}]
    set vdd_w [expr {$vdd_x2 - $vdd_x1}]
    dict set pins load_path [list \
        [list VDD metal3 [pass_grid $vdd_w] [pass_grid $vdd_len]] \
        [list VOUT metal3 [pass_grid $vout_w] [pass_grid $vout_len]]]

    set dnw_w [expr {$dnw_x2 - $dnw_x1}]
    set dnw_h [expr {$dnw_y2 - $dnw_y1}]
    set pw_w [expr {$pw_x2 - $pw_x1}]
    set pw_h [expr {$pw_y2 - $pw_y1}]
    dict set pins dnw_area_um2 [format %.2f [expr {$dnw_w * $dnw_h}]]
    dict set pins dnw_perim_um [format %.2f [expr {2 * ($dnw_w + $dnw_h)}]]
    dict set pins pwell_area_um2 [format %.2f [expr {$pw_w * $pw_h}]]
    dict set pins pwell_perim_um [format %.2f [expr {2 * ($pw_w + $pw_h)}]]
    return $pins
}
