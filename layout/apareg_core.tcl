# ==============================================================================
# apareg_core.tcl         fast-loop core, parts placed and wired
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/apareg_core.tcl     (writes build/layout/apareg_core.gds)

set layout_dir [file dirname [file normalize [info script]]]
set out_dir    [file join [file dirname $layout_dir] build layout]
file mkdir $out_dir

source [file join $layout_dir part_pass.tcl]
source [file join $layout_dir part_rows.tcl]
source [file join $layout_dir part_divider.tcl]

namespace eval apareg_layout {
    # --------------------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------------------
    variable core_gap         6.0     ;# channel between parts
    variable core_rail_w      2.0     ;# VSS rail under the parts
    variable core_rail_gap    2.0
    variable core_signal_w    0.4     ;# G, FB, CAS
    variable core_sense_w     0.8     ;# VOUT sense and bleed wires, metal4
    variable core_supply_w    2.0     ;# VDD link to the rows

    # sheet resistance in ohm/sq, for the printed load-path drop
    variable core_sheet       {metal1 0.125 metal2 0.125 metal3 0.047 metal4 0.047}
    variable core_load_ma     10.0
}

# ------------------------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------------------------

proc apareg_layout::grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc apareg_layout::rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Horizontal or vertical wire of a width between two centre points
proc apareg_layout::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via stack on a square of a side centred at (x, y), from one metal up to another
proc apareg_layout::stack {from to x y {side 0.8}} {
    set layers {metal1 metal2 metal3 metal4}
    set cuts   {via1 via2 via3}
    set low  [lsearch $layers $from]
    set high [lsearch $layers $to]
    set half [expr {$side / 2.0}]
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $layers $level] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
        rect [lindex $layers [expr {$level + 1}]] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
        set cut [expr {$half - 0.1}]
        rect [lindex $cuts $level] [expr {$x - $cut}] [expr {$y - $cut}] \
            [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

proc apareg_layout::pin_box {pins name} {
    return [lrange [dict get $pins $name] 1 4]
}

proc apareg_layout::pin_center {pins name} {
    lassign [pin_box $pins $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc apareg_layout::label_port {name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

proc apareg_layout::draw_core {} {
    variable core_gap
    variable core_rail_w
    variable core_rail_gap
    variable core_signal_w
    variable core_sense_w
    variable core_supply_w

    # pass device at the origin, rows with G level to MP's gate pin
    set pass [draw_pass 0 0]
    lassign [dict get $pass bbox] - - pass_x2 pass_y2
    lassign [pin_center $pass G] - pass_gy

    set probe [draw_rows_probe]
    set rows_x [expr {$pass_x2 + $core_gap}]
    set rows_y [grid [expr {$pass_gy - [lindex $probe 1]}]]
    set rows [draw_rows $rows_x $rows_y]
    lassign [dict get $rows bbox] - - rows_x2 rows_y2

    set divider_x [expr {$rows_x2 + $core_gap}]
    set divider [draw_divider $divider_x $rows_y]
    lassign [dict get $divider bbox] - - divider_x2 divider_y2

    set top [expr {max($pass_y2, $rows_y2, $divider_y2)}]

    # G: straight across the channel on metal2
    lassign [pin_box $pass G] - gy1 gx1 gy2
    lassign [pin_box $rows G] gx2
    rect metal2 $gx1 $gy1 $gx2 $gy2

    # VDD: the rows' strap to MP's drain strap, up the channel on metal3
    lassign [pin_box $pass VDD] vx1 vy1 vx2 vy2
    lassign [pin_box $rows VDD] rx1 ry1 rx2 ry2
    set link_x [expr {$pass_x2 + $core_gap / 2.0}]
    set pass_vy [expr {($vy1 + $vy2) / 2.0}]
    set rows_vy [expr {($ry1 + $ry2) / 2.0}]
    stack metal2 metal3 [expr {$vx2 - 1.0}] $pass_vy 1.2
    wire metal3 $core_supply_w [expr {$vx2 - 1.0}] $pass_vy $link_x $pass_vy
    wire metal3 $core_supply_w $link_x $pass_vy $link_x $rows_vy
    stack metal2 metal3 $link_x $rows_vy 1.2
    wire metal2 $core_supply_w $link_x $rows_vy [expr {$rx1 + 1.0}] $rows_vy

    # VSS: one rail under all three parts
    set rail_y2 [expr {min(0.0, $rows_y) - $core_rail_gap}]
    set rail_y1 [expr {$rail_y2 - $core_rail_w}]
    rect metal2 0 $rail_y1 $divider_x2 $rail_y2
    lassign [pin_box $pass VSS] sx1 sy1 sx2 sy2
    rect metal2 $sx1 $rail_y1 $sx2 $sy2
    lassign [pin_box $rows VSS] sx1 sy1 sx2 sy2
    foreach x [list [expr {$sx1 + 0.6}] [expr {$sx2 - 0.6}]] {
        rect metal1 [expr {$x - 0.4}] $rail_y1 [expr {$x + 0.4}] $sy2
        stack metal1 metal2 $x [expr {($rail_y1 + $rail_y2) / 2.0}]
    }
    lassign [pin_box $divider VSS] sx1 sy1 sx2 sy2
    rect metal2 $sx1 $rail_y1 $sx2 $sy2

    # CAS: under the rows on metal3, then up the channel to the divider
    lassign [pin_box $rows CAS] cx1 cy1 cx2
    lassign [pin_center $divider CAS] - cd_y
    set cas_x [expr {($cx1 + $cx2) / 2.0}]
    set cas_low [expr {$cy1 - 2.0}]
    set cas_up [expr {$divider_x - 1.5}]
    wire metal2 $core_signal_w $cas_x $cy1 $cas_x $cas_low
    stack metal2 metal3 $cas_x $cas_low 0.6
    wire metal3 $core_signal_w $cas_x $cas_low $cas_up $cas_low
    wire metal3 $core_signal_w $cas_up $cas_low $cas_up $cd_y
    stack metal2 metal3 $cas_up $cd_y 0.6
    wire metal2 $core_signal_w $cas_up $cd_y $divider_x $cd_y

    # FB: C_ff's top plate pin to the divider tap, in the channel
    lassign [pin_center $rows FB] fb_x fb_y
    lassign [pin_center $divider FB] fd_x fd_y
    set fb_channel [expr {$divider_x - 3.0}]
    wire metal2 $core_signal_w $rows_x2 $fb_y $fb_channel $fb_y
    wire metal2 $core_signal_w $fb_channel $fb_y $fb_channel $fd_y
    wire metal2 $core_signal_w $fb_channel $fd_y $divider_x $fd_y

    # VOUT sense and bleed: their own metal4 wires from the output pin
    lassign [pin_box $pass VOUT] ox1 oy1 ox2 oy2
    set sense_y [expr {$top + 2.0}]
    set bleed_y [expr {$top + 4.0}]
    set sense_x [expr {$ox2 - 0.5}]
    set bleed_x [expr {$ox2 + 1.0}]
    set pin_top [expr {$oy2 - 0.6}]
    stack metal2 metal4 $sense_x $pin_top 0.8
    rect metal2 $ox2 [expr {$pin_top - 0.4}] [expr {$bleed_x + 0.4}] [expr {$pin_top + 0.4}]
    stack metal2 metal4 $bleed_x $pin_top 0.8
    wire metal4 $core_sense_w $sense_x $pin_top $sense_x $sense_y
    wire metal4 $core_sense_w $bleed_x $pin_top $bleed_x $bleed_y

    lassign [pin_center $divider VOUT_SENSE] ds_x ds_y
    wire metal4 $core_sense_w $sense_x $sense_y [expr {$divider_x + 0.4}] $sense_y
    wire metal4 $core_sense_w [expr {$divider_x + 0.4}] $sense_y [expr {$divider_x + 0.4}] $ds_y
    stack metal2 metal4 [expr {$divider_x + 0.4}] $ds_y 0.6

    lassign [pin_center $divider VOUT_BLEED] db_x db_y
    wire metal4 $core_sense_w $bleed_x $bleed_y $db_x $bleed_y
    wire metal4 $core_sense_w $db_x $bleed_y $db_x $db_y
    stack metal2 metal4 $db_x $db_y 0.6

    # C_ff's plate on VOUT taps the sense wire, since it carries no DC
    lassign [pin_center $rows VOUT] cv_x cv_y
    set cff_x [expr {$rows_x2 + 1.5}]
    wire metal2 $core_signal_w $rows_x2 $cv_y $cff_x $cv_y
    stack metal2 metal4 $cff_x $cv_y 0.6
    wire metal4 $core_sense_w $cff_x $cv_y $cff_x $sense_y

    # ports
    label_port VDD metal2 {*}[pin_box $pass VDD]
    label_port VSS metal2 0 $rail_y1 $divider_x2 $rail_y2
    label_port VOUT metal3 $ox1 $oy1 $ox2 $oy2
    label_port G metal2 $gx1 $gy1 $gx2 $gy2
    label_port FB metal2 {*}[pin_box $divider FB]
    foreach name {CS_IN OG VREF_SS LIM EN_B} {
        label_port $name metal2 {*}[pin_box $rows $name]
    }
    foreach name {T0 T1 T2 T3} {
        label_port $name metal2 {*}[pin_box $divider $name]
    }
    foreach name {VOUT_AC OG_PUSH} {
        label_port $name {*}[dict get $rows $name]
    }

    return [dict create pass $pass rows $rows divider $divider]
}

# Rows part drawn once in a scratch cell, to learn its G pin height
proc apareg_layout::draw_rows_probe {} {
    set cell [cellname list self]
    load apareg_rows_probe -silent
    set probe [draw_rows 0 0]
    load $cell
    cellname delete apareg_rows_probe
    return [pin_center $probe G]
}

# ------------------------------------------------------------------------------
# Load path
# ------------------------------------------------------------------------------

proc apareg_layout::load_path_drop {pass} {
    variable core_sheet
    variable core_load_ma
    set total 0.0
    foreach segment [dict get $pass load_path] {
        lassign $segment net layer width length
        set ohm [expr {[dict get $core_sheet $layer] * $length / $width}]
        set total [expr {$total + $ohm}]
        puts [format "load path %-4s %-6s %7.2f um wide %7.2f um long %6.2f mV" \
            $net $layer $width $length [expr {$ohm * $core_load_ma}]]
    }
    puts [format "load_path_drop_mv = %.2f" [expr {$total * $core_load_ma}]]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# A Tcl error must not leave a partial GDS behind for the sign-off to judge.
if {[catch {
    drc off
    cellname rename (UNNAMED) apareg_core
    load apareg_core
    set parts [apareg_layout::draw_core]
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "core_size_um = %.2f x %.2f" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    apareg_layout::load_path_drop [dict get $parts pass]
    gds write [file join $out_dir apareg_core.gds]
} message]} {
    puts stderr "apareg_core.tcl: $message"
    file delete -force [file join $out_dir apareg_core.gds]
    exit 1
}
quit -noprompt
