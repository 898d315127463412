# ==============================================================================
# part_rows.tcl           current-source and common-source unit rows
# ==============================================================================

namespace eval apareg_layout {

    # --------------------------------------------------------------------------
    # Sizes (um)
    # --------------------------------------------------------------------------
    variable rows_mir_w     24.3    ;# MCUR, MSN and the row P dummies
    variable rows_mir_l     2.0
    variable rows_cas_w     24.3    ;# MSC
    variable rows_cas_l     1.0
    variable rows_cs_w      2.1     ;# MCS, MYS and the row N dummies
    variable rows_cs_l      2.0
    variable rows_fn_w      1.0     ;# MYD, MXC1, MXC2, MXN
    variable rows_fn_l      2.0
    variable rows_fn_diodes 5       ;# MYD units against one of MXN
    variable rows_fp_w      2.0     ;# MXD, MXP1, MXP2
    variable rows_fp_l      1.0
    variable rows_pd_w      2.0     ;# MPD
    variable rows_pd_l      0.5
    variable rows_bn_w      2.0     ;# MBN, MDN1 to MDN4, MBM, MBK
    variable rows_bn_l      1.0
    variable rows_bu_w      2.0     ;# MUP1 to MUP4, MBQ
    variable rows_bu_l      1.0
    variable rows_bb_w      2.0     ;# MBP, MBS
    variable rows_bb_l      2.0
    variable rows_cg_side   13.2    ;# C_G
    variable rows_cff_side  27.4    ;# C_ff
    variable rows_cbn_side  18.0    ;# C_BN
    variable rows_cbp_side  8.0     ;# C_BP

    # --------------------------------------------------------------------------
    # Layout constants (um)
    # --------------------------------------------------------------------------
    variable rows_strap     2.3     ;# VDD and VSS strap width
    variable rows_tap       0.41    ;# guard ring tap width
    variable rows_track     0.4     ;# metal2 signal track width
    variable rows_pin       0.6     ;# pin width at the edge

    # Offsets of the kit's g5v0d10v5 generators with the gate contact at the
    # bottom only (topc 0): the diffusion sits higher than the cell origin.
    variable rows_pshift    0.18    ;# pfet diffusion bottom above -w/2
    variable rows_nshift    0.155   ;# nfet diffusion bottom above -w/2
    variable rows_pgate     {0.435 0.205}   ;# pfet gate metal1 below diffusion
    variable rows_ngate     {0.39 0.16}     ;# nfet gate metal1 below diffusion

    variable rows_origin    {0 0}
}

# ------------------------------------------------------------------------------
# Painting helpers (coordinates relative to the part origin)
# ------------------------------------------------------------------------------

proc apareg_layout::rows_box {x1 y1 x2 y2} {
    variable rows_origin
    lassign $rows_origin ox oy
    box [rows_um [expr {$ox + $x1}]] [rows_um [expr {$oy + $y1}]] \
        [rows_um [expr {$ox + $x2}]] [rows_um [expr {$oy + $y2}]]
}

# Snap to the 5 nm grid
proc apareg_layout::rows_um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc apareg_layout::rows_rect {layer x1 y1 x2 y2} {
    rows_box $x1 $y1 $x2 $y2
    paint $layer
}

proc apareg_layout::rows_via1 {x y} {
    rows_rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rows_rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rows_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc apareg_layout::rows_via2 {x y} {
    rows_rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rows_rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rows_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc apareg_layout::rows_via3 {x y} {
    rows_rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rows_rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rows_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc apareg_layout::rows_mcon {x y} {
    rows_rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rows_rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rows_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Absolute rectangle for the returned pin dictionary
proc apareg_layout::rows_abs {layer x1 y1 x2 y2} {
    variable rows_origin
    lassign $rows_origin ox oy
    set out [list $layer]
    foreach value [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]] {
        lappend out [format %.3f [expr {round($value / 0.005) * 0.005}]]
    }
    return $out
}

# Tap stripe with its licon row under a locali stripe
proc apareg_layout::rows_stripe {diff cont x1 y1 x2 y2} {
    rows_rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rows_rect li $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
        rows_rect $cont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rows_rect li [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
        rows_rect $cont [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
    }
}

# Guard ring of four stripes inside the outer box
proc apareg_layout::rows_ring {diff cont x1 y1 x2 y2} {
    variable rows_tap
    set t $rows_tap
    rows_stripe $diff $cont $x1 $y1 $x2 [expr {$y1 + $t}]
    rows_stripe $diff $cont $x1 [expr {$y2 - $t}] $x2 $y2
    rows_stripe $diff $cont $x1 $y1 [expr {$x1 + $t}] $y2
    rows_stripe $diff $cont [expr {$x2 - $t}] $y1 $x2 $y2
}

# Kit device with its diffusion bottom centred at (x, y)
proc apareg_layout::rows_device {kind name x y w l {extra {}}} {
    variable rows_origin
    variable rows_pshift
    variable rows_nshift
    lassign $rows_origin ox oy
    set shift [expr {$kind eq "pfet" ? $rows_pshift : $rows_nshift}]

    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_g5v0d10v5 $name \
        w $w l $l nf 1 m 1 guard 0 topc 0 botc 1 {*}$extra
    set def [instance list celldef $name]
    select cell $name
    delete

    # The generator's origin is not a fixed corner, so the cell is placed
    # again by its origin.
    set cx [rows_um [expr {$ox + $x}]]
    set cy [rows_um [expr {$oy + $y + $w / 2.0 - $shift}]]
    getcell $def child 0 0 parent $cx $cy
    identify $name
    select clear
}

# MIM capacitor centred at (x, y), mirrored when flip is set
proc apareg_layout::rows_mim {name x y side flip} {
    variable rows_origin
    lassign $rows_origin ox oy
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    set def [instance list celldef $name]
    select cell $name
    delete
    set cx [rows_um [expr {$ox + $x}]]
    set cy [rows_um [expr {$oy + $y}]]
    if {$flip} {
        getcell $def h child 0 0 parent $cx $cy
    } else {
        getcell $def child 0 0 parent $cx $cy
    }
    identify $name
    select clear
}

# ------------------------------------------------------------------------------
# Part
# ------------------------------------------------------------------------------

proc apareg_layout::draw_rows {x y} {
    foreach v {mir_w mir_l cas_w cas_l cs_w cs_l fn_w fn_l fp_w fp_l pd_w pd_l
               bn_w bn_l bu_w bu_l bb_w bb_l cg_side cff_side cbn_side cbp_side
               fn_diodes strap tap track pin pgate ngate} {
        variable rows_$v
        set $v [set rows_$v]
    }
    variable rows_origin
    set rows_origin [list $x $y]

    # Per-length geometry of a nf=1 device: half diffusion, half HVI,
    # strip centre and half gate contact.
    foreach {key len} [list mir $mir_l cas $cas_l cs $cs_l fn $fn_l fp $fp_l pd $pd_l \
                           bn $bn_l bu $bu_l bb $bb_l] {
        set hd($key)  [expr {$len / 2.0 + 0.29}]
        set hv($key)  [expr {$len / 2.0 + 0.475}]
        set so($key)  [expr {$len / 2.0 + 0.145}]
        set gh($key)  [expr {$len / 2.0 - 0.02}]
    }
    lassign $pgate pgb pgt
    lassign $ngate ngb ngt
    set ht [expr {$track / 2.0}]

    # --------------------------------------------------------------------------
    # Vertical plan
    # --------------------------------------------------------------------------
    set land    [expr {$strap + 0.65}]          ;# pin landing vias
    set yn      [expr {$land + 1.45}]           ;# row N diffusion bottom
    set cs_y    [expr {$yn - 0.55}]             ;# CS_IN track
    set ynt     [expr {$yn + max($cs_w, $fn_w, $pd_w)}]
    set vss_y   [expr {$ynt + 0.55}]
    set g_y     [expr {$ynt + 1.35}]
    set lim_y   [expr {$ynt + 2.1}]
    set y_y     [expr {$ynt + 2.85}]
    set ntop    [expr {$ynt + 3.4}]             ;# row N ring, top stripe
    set nw_bot  [expr {$ntop + $tap + 0.35}]
    set ptap    [expr {$ntop + $tap + 0.8}]     ;# row P ring, bottom stripe
    set yp      [expr {$ptap + $tap / 2.0 + 1.185}]
    set pgm     [expr {$yp - $pgb}]             ;# gate contact bottom
    set og_y1   [expr {$yp - 1.035}]
    set og_y2   [expr {$yp - 0.635}]
    set ypt     [expr {$yp + max($mir_w, $cas_w)}]
    set ptop    [expr {$ypt + 0.545}]
    set nw_top  [expr {$ptop + $tap + 0.4}]
    set vdd_y1  [expr {$ypt + 0.36}]
    set height  [expr {$vdd_y1 + $strap}]
    set ogl_y   [expr {$yp + 1.0}]              ;# OG link and Y link vias
    set gp_y    [expr {$yp + 2.0}]              ;# G track of row P
    set d_y     [expr {$yp + 3.0}]              ;# D track
    set tie_y   [expr {$yp + 5.0}]              ;# MSC body tie
    set link_y  [expr {$g_y + 0.9}]             ;# boost links leave row N
    set up_y1   [expr {$gp_y + 0.95}]           ;# BN and BP climb to their plates
    set up_y2   [expr {$up_y1 + 0.65}]
    set up_y3   [expr {$up_y2 + 0.6}]
    set isl_y1  [expr {$up_y2 - 0.25}]
    set isl_y2  [expr {$up_y3 + 0.25}]
    set cap_bot [expr {$isl_y2 + 1.4}]          ;# capm bottom of C_BN and C_BP

    # --------------------------------------------------------------------------
    # Horizontal plan
    # --------------------------------------------------------------------------
    set gt_x    0.5                             ;# G riser
    set ogt_x   1.5                             ;# OG riser

    # Boost pfets open row P: MBP, MUP1 to MUP4, MBQ, MBS
    set pring_x1 [expr {$ogt_x + 0.575}]
    set mbp_x   [expr {$pring_x1 + $tap + 0.5 + $hd(bb)}]
    set upitch  [expr {2.0 * $hv(bu)}]
    set mup(1)  [expr {$mbp_x + $hv(bb) + $hv(bu)}]
    for {set i 2} {$i <= 4} {incr i} {
        set mup($i) [expr {$mup(1) + ($i - 1) * $upitch}]
    }
    set mbq_x   [expr {$mup(4) + $upitch}]
    set mbs_x   [expr {$mbq_x + $hv(bu) + $hv(bb)}]
    set ppitch  [expr {2.0 * $hv(mir)}]
    set pcol0   [expr {$mbs_x + $hv(bb) + $hv(mir)}]
    set centre  [expr {$pcol0 + 3.5 * $ppitch}]

    set npitch  [expr {2.0 * $hv(cs)}]
    for {set i 0} {$i < 7} {incr i} {
        set ncol($i) [expr {$centre + ($i - 3) * $npitch}]
    }
    set pd_x    [expr {$ncol(0) - $hv(cs) - $hv(pd)}]

    # Boost nfets open row N. The BN, BP and BM drains sit under the row P
    # drains of the same nets, so the links between the rows run straight.
    set bpitch  [expr {2.0 * $hv(bn)}]
    set mbn_x   [expr {$mbp_x + $so(bb) - $so(bn)}]
    for {set i 1} {$i <= 4} {incr i} {
        set mdn($i) [expr {$mbn_x + $i * $bpitch}]
    }
    set mbk_x   [expr {max($mdn(4) + $bpitch, $mbq_x + $so(bu) - $so(bn))}]
    set mbm_x   [expr {$pd_x - $hv(pd) - $hv(bn)}]
    if {$mbm_x < $mbk_x + $bpitch - 0.001} {
        error "rows: MBM overlaps MBK"
    }
    set nring_x1 [expr {$mbn_x - $hd(bn) - 0.6 - $tap}]
    set link_x(BN) [list [expr {$mbn_x + $so(bn)}] [expr {$mbp_x + $so(bb)}]]
    set link_x(BP) [list [expr {$mbk_x + $so(bn)}] [expr {$mbq_x + $so(bu)}]]
    set link_x(BM) [list [expr {$mbm_x + $so(bn)}] [expr {$mbs_x + $so(bb)}]]
    set mxn_x   [expr {$ncol(6) + $hv(cs) + $hv(fn)}]
    set fpitch  [expr {2.0 * $hv(fn)}]
    for {set i 1} {$i <= $fn_diodes} {incr i} {
        set myd($i) [expr {$mxn_x + $i * $fpitch}]
    }
    set myd_x   $myd(1)
    set mxc1_x  [expr {$myd($fn_diodes) + $fpitch}]
    set mxc2_x  [expr {$mxc1_x + $fpitch}]
    set nring_x2 [expr {$mxc2_x + $hd(fn) + 0.6 + $tap}]
    set lim_x   [expr {$mxc2_x + $so(fn) + 0.5}]

    for {set i 0} {$i < 8} {incr i} {
        set pcol($i) [expr {$centre + ($i - 3.5) * $ppitch}]
    }
    set mxp1_x  [expr {$pcol(7) + $hv(mir) + $hv(fp)}]
    set mxd_x   [expr {$mxp1_x + 2.0 * $hv(fp)}]
    set mxp2_x  [expr {$mxd_x + 2.0 * $hv(fp)}]
    set pring_x2 [expr {$mxp2_x + $hd(fp) + 0.5 + $tap}]
    set pnw_x2  [expr {$pring_x2 + 0.375}]

    # MSC sits in its own well, 2 um (HV n-well spacing) from the VDD well,
    # and far enough right for the CAS riser to clear the LIM riser.
    set msc_x   [expr {max($pnw_x2 + 2.0 + 0.375 + $tap + 0.5 + $hd(cas), $lim_x + 1.0)}]
    set dring_x1 [expr {$msc_x - $hd(cas) - 0.5 - $tap}]
    set dring_x2 [expr {$msc_x + $hd(cas) + 0.5 + $tap}]
    set ylink_x [expr {$msc_x + $so(cas)}]
    set rows_x2 [expr {$dring_x2 + 0.375}]

    # C_G over the middle of both rows (its G island must stay inside the
    # part), C_ff in its own column on the right
    set cg_x    [expr {max($centre, $cg_side / 2.0 + 4.35)}]
    set cg_y    [expr {0.5 + $cg_side / 2.0 + 0.2}]
    set cg_capl [expr {$cg_x - $cg_side / 2.0 - 0.73}]
    set cg_capr [expr {$cg_x + $cg_side / 2.0 - 0.73}]
    set cff_m3l [expr {$rows_x2 + 1.0}]
    set cff_x   [expr {$cff_m3l + $cff_side / 2.0 + 0.93}]
    set cff_y   [expr {$vdd_y1 - 0.3 - $cff_side / 2.0 - 0.2}]
    set cff_capr [expr {$cff_x + $cff_side / 2.0 + 0.73}]
    set cff_m4r [expr {$cff_x + $cff_side / 2.0 + 0.535}]
    set fb_isl  [expr {$cff_capr + 1.4}]
    set width   [expr {$fb_isl + 1.4}]
    set fb_y    [expr {$cff_y + $cff_side / 4.0}]
    set vout_y  [expr {$cff_y - $cff_side / 4.0}]

    # C_BN and C_BP over the boost pfets, their bottom plates abutting
    set cbn_x   [expr {0.2 + $cbn_side / 2.0 + 0.93}]
    set cbn_y   [expr {$cap_bot + $cbn_side / 2.0}]
    set cbp_x   [expr {$cbn_x + $cbn_side / 2.0 + 0.93 + $cbp_side / 2.0 + 0.93}]
    set cbp_y   [expr {$cap_bot + $cbp_side / 2.0}]
    set cbp_capl [expr {$cbp_x - $cbp_side / 2.0 - 0.73}]
    set cbp_capr [expr {$cbp_x + $cbp_side / 2.0 - 0.73}]
    set vac_y   $cbp_y
    if {$cbp_x + $cbp_side / 2.0 + 0.93 > $cff_m3l - 0.3} {
        error "rows: C_BP runs into C_ff"
    }
    if {$cap_bot + max($cbn_side, $cbp_side) + 0.2 > $height} {
        error "rows: C_BN and C_BP do not fit under the top edge"
    }

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------
    # Metal1 on the right-hand (G or D) strips of row P covers only the
    # bottom, up to the tracks. A full-height strip beside the next unit's
    # VDD source added about 2 fF to G per unit.
    set cover [expr {int(ceil(100.0 * ($d_y - $yp + 0.5) / $mir_w))}]
    set pnames {rows_dp0 rows_xmcur1 rows_xmcur2 rows_xmcur3 rows_xmsn
                rows_xmcur4 rows_xmcur5 rows_dp7}
    for {set i 0} {$i < 8} {incr i} {
        rows_device pfet [lindex $pnames $i] $pcol($i) $yp $mir_w $mir_l \
            [list viasrc +$cover]
    }
    rows_device pfet rows_xmxp1 $mxp1_x $yp $fp_w $fp_l
    rows_device pfet rows_xmxd  $mxd_x  $yp $fp_w $fp_l
    rows_device pfet rows_xmxp2 $mxp2_x $yp $fp_w $fp_l
    rows_device pfet rows_xmsc  $msc_x  $yp $cas_w $cas_l

    rows_device pfet rows_mbp $mbp_x $yp $bb_w $bb_l
    for {set i 1} {$i <= 4} {incr i} {
        rows_device pfet rows_mup$i $mup($i) $yp $bu_w $bu_l
    }
    rows_device pfet rows_mbq $mbq_x $yp $bu_w $bu_l
    rows_device pfet rows_mbs $mbs_x $yp $bb_w $bb_l

    set nnames {rows_dn0 rows_xmcs1 rows_xmcs2 rows_xmys rows_xmcs3
                rows_xmcs4 rows_dn6}
    rows_device nfet rows_xmpd $pd_x $yn $pd_w $pd_l
    for {set i 0} {$i < 7} {incr i} {
        rows_device nfet [lindex $nnames $i] $ncol($i) $yn $cs_w $cs_l
    }
    rows_device nfet rows_xmxn  $mxn_x  $yn $fn_w $fn_l
    for {set i 1} {$i <= $fn_diodes} {incr i} {
        rows_device nfet rows_xmyd$i $myd($i) $yn $fn_w $fn_l
    }
    rows_device nfet rows_xmxc1 $mxc1_x $yn $fn_w $fn_l
    rows_device nfet rows_xmxc2 $mxc2_x $yn $fn_w $fn_l

    rows_device nfet rows_mbn $mbn_x $yn $bn_w $bn_l
    for {set i 1} {$i <= 4} {incr i} {
        rows_device nfet rows_mdn$i $mdn($i) $yn $bn_w $bn_l
    }
    rows_device nfet rows_mbk $mbk_x $yn $bn_w $bn_l
    rows_device nfet rows_mbm $mbm_x $yn $bn_w $bn_l

    rows_mim rows_xcg  $cg_x  $cg_y  $cg_side  0
    rows_mim rows_xcff $cff_x $cff_y $cff_side 1
    rows_mim rows_cbn  $cbn_x $cbn_y $cbn_side 0
    rows_mim rows_cbp  $cbp_x $cbp_y $cbp_side 0

    # --------------------------------------------------------------------------
    # Wells and guard rings
    # --------------------------------------------------------------------------
    rows_rect nwell [expr {$pring_x1 - 0.375}] $nw_bot $pnw_x2 $nw_top
    rows_ring mvnsd mvnsc $pring_x1 $ptap $pring_x2 [expr {$ptop + $tap}]
    rows_rect nwell [expr {$dring_x1 - 0.375}] $nw_bot $rows_x2 $nw_top
    rows_ring mvnsd mvnsc $dring_x1 $ptap $dring_x2 [expr {$ptop + $tap}]

    set nbot [expr {$strap / 2.0 - $tap / 2.0 - 0.2}]
    rows_ring mvpsd mvpsc $nring_x1 $nbot $nring_x2 [expr {$ntop + $tap}]

    # --------------------------------------------------------------------------
    # Straps
    # --------------------------------------------------------------------------
    rows_rect m1 0 0 $width $strap
    for {set xs [expr {$nring_x1 + 0.4}]} {$xs < $nring_x2 - 0.4} {set xs [expr {$xs + 0.6}]} {
        rows_mcon $xs [expr {$nbot + $tap / 2.0}]
    }
    rows_rect m1 0 $vdd_y1 $width $height
    rows_rect m2 0 $vdd_y1 $width $height
    for {set xs 0.5} {$xs < $width - 0.4} {set xs [expr {$xs + 0.8}]} {
        rows_via1 $xs [expr {$vdd_y1 + 0.6}]
        rows_via1 $xs [expr {$height - 0.6}]
    }
    for {set xs [expr {$pring_x1 + 0.4}]} {$xs < $pring_x2 - 0.4} {set xs [expr {$xs + 0.6}]} {
        rows_mcon $xs [expr {$ptop + $tap / 2.0}]
    }

    # --------------------------------------------------------------------------
    # Row P: sources, dummies, OG bar, drains
    # --------------------------------------------------------------------------
    set strip_top [expr {$vdd_y1 + 0.3}]
    for {set i 0} {$i < 8} {incr i} {
        set c $pcol($i)
        set s [expr {$c - $so(mir)}]
        rows_rect m1 [expr {$s - 0.115}] $yp [expr {$s + 0.115}] $strip_top
    }
    # Dummies: both strips to VDD, gate to the source strip
    foreach i {0 7} {
        set c $pcol($i)
        set d [expr {$c + $so(mir)}]
        rows_rect m1 [expr {$d - 0.115}] $yp [expr {$d + 0.115}] $strip_top
        rows_rect m1 [expr {$c - $so(mir) - 0.115}] $pgm [expr {$c - $gh(mir) + 0.1}] [expr {$yp + 0.1}]
    }

    # The OG bar runs below the gate contacts so that it passes under the
    # dummy's own contact on its way to the OG riser.
    rows_rect m1 [expr {$ogt_x - 0.2}] $og_y1 [expr {$pcol(6) + $gh(mir) / 2.0}] $og_y2
    for {set i 1} {$i < 7} {incr i} {
        set c $pcol($i)
        rows_rect m1 [expr {$c - $gh(mir) / 2.0}] [expr {$og_y2 - 0.1}] \
            [expr {$c + $gh(mir) / 2.0}] [expr {$yp - $pgt}]
    }

    foreach i {1 2 3 5 6} {
        rows_via1 [expr {$pcol($i) + $so(mir)}] $gp_y
    }
    rows_rect m2 [expr {$gt_x - 0.2}] [expr {$gp_y - $ht}] \
        [expr {$pcol(6) + $so(mir) + 0.18}] [expr {$gp_y + $ht}]

    # --------------------------------------------------------------------------
    # Floor pfets: sources to VDD, gates and MXD drain on P, MXP drains on OG
    # --------------------------------------------------------------------------
    foreach c [list $mxp1_x $mxd_x $mxp2_x] {
        set s [expr {$c - $so(fp)}]
        rows_rect m1 [expr {$s - 0.115}] $yp [expr {$s + 0.115}] $strip_top
    }
    set pbar_x2 [expr {max($mxp2_x + $gh(fp), $mxn_x + $so(fn) + 0.15)}]
    set pbar_x1 [expr {min($mxp1_x - $gh(fp), $mxn_x + $so(fn) - 0.15)}]
    rows_rect m1 $pbar_x1 $pgm $pbar_x2 [expr {$yp - $pgt}]
    rows_rect m1 [expr {$mxd_x + $gh(fp) - 0.1}] $pgm [expr {$mxd_x + $so(fp) + 0.115}] [expr {$yp + 0.1}]

    # MXP drains leave on their own pin, OG_PUSH, which the level above joins
    # to OG, so that a probe at OG also breaks the floor's push.
    foreach c [list $mxp1_x $mxp2_x] {
        rows_via1 [expr {$c + $so(fp)}] $ogl_y
    }
    set push_x1 [expr {$mxp1_x + $so(fp) - 0.18}]
    set push_x2 [expr {$mxp2_x + $so(fp) + 0.18}]
    rows_rect m2 $push_x1 [expr {$ogl_y - 0.18}] $push_x2 [expr {$ogl_y + 0.18}]
    set push_x [expr {($push_x1 + $push_x2) / 2.0}]
    rows_via2 $push_x $ogl_y
    rows_rect m3 [expr {$push_x - 0.4}] [expr {$ogl_y - 0.4}] \
        [expr {$push_x + 0.4}] [expr {$ogl_y + 0.4}]

    # --------------------------------------------------------------------------
    # Boost pfets: sources to VDD, MBP and MBS on OG, MUP drains on G, BP bar
    # --------------------------------------------------------------------------
    set boost_p [list $mbp_x $bb_l]
    for {set i 1} {$i <= 4} {incr i} {
        lappend boost_p $mup($i) $bu_l
    }
    lappend boost_p $mbq_x $bu_l $mbs_x $bb_l
    foreach {c len} $boost_p {
        set s [expr {$c - $len / 2.0 - 0.145}]
        rows_rect m1 [expr {$s - 0.115}] $yp [expr {$s + 0.115}] $strip_top
    }
    foreach c [list $mbp_x $mbs_x] {
        rows_rect m1 [expr {$c - $gh(bb) / 2.0}] [expr {$og_y2 - 0.1}] \
            [expr {$c + $gh(bb) / 2.0}] [expr {$yp - $pgt}]
    }
    for {set i 1} {$i <= 4} {incr i} {
        set d [expr {$mup($i) + $so(bu)}]
        rows_rect m1 [expr {$d - 0.115}] $yp [expr {$d + 0.115}] $gp_y
        rows_via1 $d $gp_y
    }
    rows_rect m1 [expr {$mup(1) - $gh(bu)}] $pgm [expr {$mbq_x + $gh(bu)}] [expr {$yp - $pgt}]
    rows_rect m1 [expr {$mbq_x + $gh(bu) - 0.1}] $pgm [expr {$mbq_x + $so(bu) + 0.115}] [expr {$yp + 0.1}]

    # --------------------------------------------------------------------------
    # MSC: D from MSN, body tie, Y down to row N, CAS down to the pin
    # --------------------------------------------------------------------------
    set msn_d  [expr {$pcol(4) + $so(mir)}]
    set msc_s  [expr {$msc_x - $so(cas)}]
    rows_via1 $msn_d $d_y
    rows_via1 $msc_s $d_y
    rows_rect m2 [expr {$msn_d - 0.18}] [expr {$d_y - $ht}] [expr {$msc_s + 0.18}] [expr {$d_y + $ht}]

    set dtap [expr {$dring_x1 + $tap / 2.0}]
    rows_mcon $dtap $tie_y
    rows_rect m1 [expr {$dtap - 0.145}] [expr {$tie_y - 0.15}] [expr {$msc_s + 0.115}] [expr {$tie_y + 0.15}]

    rows_via1 $ylink_x $ogl_y
    rows_rect m2 [expr {$ylink_x - 0.18}] [expr {$y_y - $ht}] [expr {$ylink_x + 0.18}] [expr {$ogl_y + 0.18}]

    # --------------------------------------------------------------------------
    # Row N: strips up to the tracks
    # --------------------------------------------------------------------------
    # Source (left strip) and drain (right strip) net of every nfet, with the
    # track height each strip climbs to.
    set nrow [list \
        $pd_x     $pd_l  VSS G   \
        $ncol(0)  $cs_l  VSS VSS \
        $ncol(1)  $cs_l  VSS G   \
        $ncol(2)  $cs_l  VSS G   \
        $ncol(3)  $cs_l  VSS Y   \
        $ncol(4)  $cs_l  VSS G   \
        $ncol(5)  $cs_l  VSS G   \
        $ncol(6)  $cs_l  VSS VSS \
        $mxn_x    $fn_l  VSS P   \
        $mxc1_x   $fn_l  VSS LIM \
        $mxc2_x   $fn_l  VSS LIM \
        $mbn_x    $bn_l  VSS BN  \
        $mdn(1)   $bn_l  VSS G   \
        $mdn(2)   $bn_l  VSS G   \
        $mdn(3)   $bn_l  VSS G   \
        $mdn(4)   $bn_l  VSS G   \
        $mbk_x    $bn_l  VSS BP  \
        $mbm_x    $bn_l  VSS BM  ]
    for {set i 1} {$i <= $fn_diodes} {incr i} {
        lappend nrow $myd($i) $fn_l VSS Y
    }
    array set track_y [list VSS $vss_y G $g_y LIM $lim_y Y $y_y P [expr {$yp - $pgt}] \
                           BN $link_y BP $link_y BM $link_y]
    foreach {c len snet dnet} $nrow {
        set off [expr {$len / 2.0 + 0.145}]
        foreach sx [list [expr {$c - $off}] [expr {$c + $off}]] net [list $snet $dnet] {
            set top $track_y($net)
            if {$net ne "P"} {
                rows_via1 $sx $top
                set top [expr {$top + 0.18}]
            }
            rows_rect m1 [expr {$sx - 0.115}] $yn [expr {$sx + 0.115}] $top
        }
    }
    rows_rect m1 [expr {$mxn_x + $so(fn) - 0.15}] [expr {$yn + $fn_w}] \
        [expr {$mxn_x + $so(fn) + 0.15}] [expr {$yp - $pgt}]

    rows_rect m2 [expr {$mbn_x - $so(bn) - 0.18}] [expr {$vss_y - 0.25}] \
        [expr {$mxc2_x - $so(fn) + 0.18}] [expr {$vss_y + 0.25}]
    rows_rect m2 0 [expr {$g_y - $ht}] [expr {$ncol(5) + $so(cs) + 0.18}] [expr {$g_y + $ht}]
    rows_rect m2 [expr {$mxc1_x + $so(fn) - 0.18}] [expr {$lim_y - $ht}] \
        [expr {$mxc2_x + $so(fn) + 0.18}] [expr {$lim_y + $ht}]
    rows_rect m2 [expr {$ncol(3) + $so(cs) - 0.18}] [expr {$y_y - $ht}] \
        [expr {$ylink_x + 0.18}] [expr {$y_y + $ht}]

    # --------------------------------------------------------------------------
    # Row N: gates
    # --------------------------------------------------------------------------
    set ngm [expr {$yn - $ngb}]
    set ngt_y [expr {$yn - $ngt}]

    # Dummies: gate into the VSS strap, source strip to the gate, which
    # also joins the VSS track to the strap.
    foreach i {0 6} {
        set c $ncol($i)
        rows_rect m1 [expr {$c - 0.3}] [expr {$strap - 0.1}] [expr {$c + 0.3}] $ngt_y
        rows_rect m1 [expr {$c - $so(cs) - 0.115}] $ngm [expr {$c - $gh(cs) + 0.1}] [expr {$yn + 0.1}]
    }

    foreach i {1 2 4 5} {
        set c $ncol($i)
        rows_rect m1 [expr {$c - 0.2}] [expr {$cs_y - 0.25}] [expr {$c + 0.2}] $ngt_y
        rows_via1 $c $cs_y
    }
    rows_rect m2 [expr {$ncol(1) - 0.2}] [expr {$cs_y - $ht}] [expr {$ncol(5) + 0.2}] [expr {$cs_y + $ht}]

    rows_rect m1 [expr {$mxn_x - $gh(fn)}] $ngm [expr {$mxc2_x + $gh(fn)}] $ngt_y
    rows_rect m1 [expr {$myd_x + $gh(fn) - 0.1}] $ngm [expr {$myd_x + $so(fn) + 0.115}] [expr {$yn + 0.1}]

    # Boost nfets: BN bar with the MBN diode, BM bar with the MBM diode
    rows_rect m1 [expr {$mbn_x - $gh(bn)}] $ngm [expr {$mdn(4) + $gh(bn)}] $ngt_y
    rows_rect m1 [expr {$mbk_x - $gh(bn)}] $ngm [expr {$mbm_x + $gh(bn)}] $ngt_y
    foreach c [list $mbn_x $mbm_x] {
        rows_rect m1 [expr {$c + $gh(bn) - 0.1}] $ngm [expr {$c + $so(bn) + 0.115}] [expr {$yn + 0.1}]
    }

    # Links from the row N drains of BN, BP and BM to the row P drains
    set link_top [expr {$yp + 1.0}]
    foreach net {BN BP BM} {
        lassign $link_x($net) xn xp
        rows_via1 $xp $link_top
        rows_rect m2 [expr {min($xn, $xp) - 0.18}] [expr {$link_y - 0.18}] \
            [expr {max($xn, $xp) + 0.18}] [expr {$link_top + 0.18}]
    }

    set lim_d [expr {$mxc2_x + $so(fn)}]
    rows_rect m1 $lim_d [expr {$lim_y - 0.18}] $lim_x [expr {$lim_y + 0.18}]

    # --------------------------------------------------------------------------
    # Risers and bottom pins
    # --------------------------------------------------------------------------
    # Pin, riser x and riser top
    set risers [list \
        OG      $ogt_x    $og_y2 \
        EN_B    $pd_x     $ngt_y \
        VREF_SS $ncol(3)  $ngt_y \
        LIM     $lim_x    [expr {$lim_y + 0.18}] \
        CAS     $msc_x    [expr {$yp - $pgt}] ]
    set pins [dict create]
    set hp [expr {$pin / 2.0}]
    foreach {name rx top} $risers {
        rows_rect m1 [expr {$rx - 0.15}] [expr {$land - 0.18}] [expr {$rx + 0.15}] $top
        rows_via1 $rx $land
        rows_rect m2 [expr {$rx - $hp}] 0 [expr {$rx + $hp}] [expr {$land + 0.18}]
        dict set pins $name [rows_abs metal2 [expr {$rx - $hp}] 0 [expr {$rx + $hp}] 1.0]
    }
    set csp $ncol(2)
    rows_rect m2 [expr {$csp - $hp}] 0 [expr {$csp + $hp}] $cs_y
    dict set pins CS_IN [rows_abs metal2 [expr {$csp - $hp}] 0 [expr {$csp + $hp}] 1.0]

    # G: pin on the left edge, riser to the row P track
    rows_rect m2 0 [expr {$g_y - $hp}] 1.0 [expr {$g_y + $hp}]
    rows_via1 $gt_x $g_y
    rows_via1 $gt_x $gp_y
    rows_rect m1 [expr {$gt_x - 0.2}] $g_y [expr {$gt_x + 0.2}] $gp_y
    dict set pins G [rows_abs metal2 0 [expr {$g_y - $hp}] 1.0 [expr {$g_y + $hp}]]

    # --------------------------------------------------------------------------
    # Capacitor plates
    # --------------------------------------------------------------------------
    # C_G top plate comes out on metal4 to an island left of the plate. The
    # island keeps 1.4 um from capm, whose spacing to unrelated metal3 is
    # 1.34 um.
    set isl_x2 [expr {$cg_capl - 1.4}]
    set isl_x1 [expr {$isl_x2 - 1.2}]
    rows_rect m3 $isl_x1 [expr {$g_y - $hp}] $isl_x2 [expr {$g_y + $hp}]
    rows_via2 [expr {$isl_x1 + 0.25}] $g_y
    rows_via3 [expr {$isl_x2 - 0.3}] $g_y
    rows_rect m4 [expr {$isl_x2 - 0.5}] [expr {$g_y - $hp}] \
        [expr {$cg_x - $cg_side / 2.0 - 0.535 + 0.3}] [expr {$g_y + $hp}]

    # C_G bottom plate to the VSS track. Via2 may not sit under capm, so
    # the vias use the plate margin beside it.
    rows_via2 [expr {$cg_capr + 0.35}] $vss_y
    rows_via2 [expr {$cg_capr + 0.85}] $vss_y

    # C_ff top plate to the FB island, bottom plate to the VOUT tab
    rows_rect m3 $fb_isl [expr {$fb_y - $hp}] [expr {$fb_isl + 1.2}] [expr {$fb_y + $hp}]
    rows_via3 [expr {$fb_isl + 0.3}] $fb_y
    rows_via2 [expr {$fb_isl + 0.95}] $fb_y
    rows_rect m4 [expr {$cff_m4r - 0.3}] [expr {$fb_y - $hp}] [expr {$fb_isl + 0.5}] [expr {$fb_y + $hp}]
    rows_rect m2 [expr {$fb_isl + 0.7}] [expr {$fb_y - $hp}] $width [expr {$fb_y + $hp}]
    dict set pins FB [rows_abs metal2 [expr {$width - 0.8}] [expr {$fb_y - $hp}] $width [expr {$fb_y + $hp}]]

    rows_rect m3 [expr {$cff_capr - 0.1}] [expr {$vout_y - $hp}] [expr {$cff_capr + 0.75}] [expr {$vout_y + $hp}]
    rows_via2 [expr {$cff_capr + 0.4}] $vout_y
    rows_rect m2 [expr {$cff_capr + 0.2}] [expr {$vout_y - $hp}] $width [expr {$vout_y + $hp}]
    dict set pins VOUT [rows_abs metal2 [expr {$width - 0.8}] [expr {$vout_y - $hp}] $width [expr {$vout_y + $hp}]]

    # C_BN and C_BP top plates reach down on metal4 to islands above the
    # MBP and MBQ drains. The islands sit 1.4 um below the plates, which
    # keeps capm.11 to the unrelated metal3.
    set up(BN) [lindex $link_x(BN) 1]
    set up(BP) [lindex $link_x(BP) 1]
    foreach net {BN BP} {
        set ux $up($net)
        rows_rect m1 [expr {$ux - 0.115}] $yp [expr {$ux + 0.115}] $up_y1
        rows_via1 $ux $up_y1
        rows_rect m2 [expr {$ux - 0.18}] $up_y1 [expr {$ux + 0.18}] $up_y2
        rows_via2 $ux $up_y2
        rows_rect m3 [expr {$ux - 0.3}] $isl_y1 [expr {$ux + 0.3}] $isl_y2
        rows_via3 $ux $up_y3
    }
    set lead_w 0.6
    rows_rect m4 [expr {$up(BN) - $lead_w / 2.0}] [expr {$up_y3 - 0.3}] \
        [expr {$up(BN) + $lead_w / 2.0}] [expr {$cap_bot + 0.4}]
    set bp_lead [expr {$cbp_capl + 0.195 + 0.6}]
    rows_rect m4 [expr {$up(BP) - 0.3}] [expr {$up_y3 - 0.3}] \
        [expr {$bp_lead + $lead_w / 2.0}] [expr {$up_y3 + 0.3}]
    rows_rect m4 [expr {$bp_lead - $lead_w / 2.0}] [expr {$up_y3 - 0.3}] \
        [expr {$bp_lead + $lead_w / 2.0}] [expr {$cap_bot + 0.4}]

    # Joined bottom plates to the VOUT_AC pin on the right edge
    rows_via2 [expr {$cbp_capr + 0.45}] $vac_y
    rows_via2 [expr {$cbp_capr + 0.95}] $vac_y
    rows_rect m2 [expr {$cbp_capr + 0.25}] [expr {$vac_y - $hp}] $width [expr {$vac_y + $hp}]
    dict set pins VOUT_AC [rows_abs metal2 [expr {$width - 0.8}] [expr {$vac_y - $hp}] $width [expr {$vac_y + $hp}]]

    # --------------------------------------------------------------------------
    # Pins
    # --------------------------------------------------------------------------
    dict set pins OG_PUSH [rows_abs metal3 [expr {$push_x - 0.4}] [expr {$ogl_y - 0.4}] \
        [expr {$push_x + 0.4}] [expr {$ogl_y + 0.4}]]
    dict set pins VDD  [rows_abs metal2 0 $vdd_y1 $width $height]
    dict set pins VSS  [rows_abs metal1 0 0 $width $strap]
    dict set pins bbox [lrange [rows_abs {} 0 0 $width $height] 1 end]
    return $pins
}
