# ==============================================================================
# part_divider.tcl        feedback divider in common centroid
# ==============================================================================

namespace eval apareg_layout {
    # Devices
    variable divider_unit_w        1.41
    variable divider_unit_l        11.2
    variable divider_bleed_l       55.2
    variable divider_switch_w      20
    variable divider_switch_l      0.5
    variable divider_switch_nf     2

    # Kit generator geometry, as placed by res_high_po_1p41 and nfet_g5v0d10v5
    variable divider_head          2.08
    variable divider_pad_half      0.655
    variable divider_pad_len       2.105
    variable divider_pad_inset     0.03
    variable divider_sd_pitch      0.79
    variable divider_sd_shift      0.155
    variable divider_gate_reach    0.12
    variable divider_switch_end    1.14
    variable divider_switch_half   1.79
    variable divider_switch_ring   1.46

    # Array and wiring
    variable divider_pitch         1.89
    variable divider_stub_offset   0.3
    variable divider_wire          0.32
    variable divider_track_w       0.26
    variable divider_track_pitch   0.5
    variable divider_track_margin  0.35
    variable divider_track_gap     0.34
    variable divider_ring_metal    0.29
    variable divider_ring_clear    1.6
    variable divider_ring_track    0.62
    variable divider_pin_w         0.6
    variable divider_pin_len       0.8
    variable divider_edge          1.2
    variable divider_switch_gap    0.6
    variable divider_switch_space  0.9
    variable divider_strap_w       2.5

    # Placement, one letter a place: U upper leg, L lower leg, 3 2 1 0 the
    # trim segments xrt3 to xrt0, D a dummy. The bottom row is the top row
    # turned by 180 degrees, so the outer rows put every group's centroid on
    # the centre. The middle row is mirrored about xrt0a except for L U U 0 L L U
    # at -3 to +3, where U (-2 -1 +3) and L (-3 +1 +2) each sum to zero.
    # divider_units checks every centroid.
    variable divider_top    "D D U L L U L 3 U L L 3 2 1 L U L 3 U L L U L L U D D"
    variable divider_middle "D L U L L U L L 3 2 L U U 0 L L U 2 3 L L U L L U L D"

    # Series order inside a group: the rows visited, then the direction along
    # the first of them (+ left to right), which turns at every row
    variable divider_order  {U {0 1 2 -} L {2 1 0 +} 3 {0 1 2 -} 2 {2 1 0 +} 1 {0 2 +} 0 {1 +}}

    # Switches from left to right: instance, drain, source, gate
    variable divider_switches {sw3 NT3 NT2 T3  sw2 NT2 NT1 T2  sw1 NT1 NT0 T1  sw0 NT0 VSS T0}

    variable divider_origin {0 0}
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc apareg_layout::divider_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc apareg_layout::divider_box {x1 y1 x2 y2} {
    variable divider_origin
    lassign $divider_origin ox oy
    set left   [divider_grid [expr {$ox + min($x1, $x2)}]]
    set right  [divider_grid [expr {$ox + max($x1, $x2)}]]
    set bottom [divider_grid [expr {$oy + min($y1, $y2)}]]
    set top    [divider_grid [expr {$oy + max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
}

proc apareg_layout::divider_rect {layer x1 y1 x2 y2} {
    divider_box $x1 $y1 $x2 $y2
    paint $layer
}

proc apareg_layout::divider_via {x y} {
    divider_rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    divider_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    divider_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc apareg_layout::divider_riser {x y1 y2} {
    variable divider_wire
    set half [expr {$divider_wire / 2.0}]
    divider_rect metal2 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# p+ tap on a horizontal or vertical line, with li, contacts and metal1
proc apareg_layout::divider_tap {x1 y1 x2 y2} {
    variable divider_ring_metal
    set h 0.085
    set m [expr {$divider_ring_metal / 2.0}]
    if {$x1 == $x2} {
        set spans [list [expr {$x1 - $h}] [expr {$x1 + $h}] [expr {$x1 - $m}] [expr {$x1 + $m}]]
        set along [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    } else {
        set spans [list [expr {$y1 - $h}] [expr {$y1 + $h}] [expr {$y1 - $m}] [expr {$y1 + $m}]]
        set along [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
    }
    lassign $spans a1 a2 b1 b2
    lassign $along lo hi
    set shapes [list \
        psd    $a1 $a2 [expr {$lo - $h}] [expr {$hi + $h}] \
        li     $a1 $a2 [expr {$lo - $h}] [expr {$hi + $h}] \
        psc    $a1 $a2 [expr {$lo + 0.3}] [expr {$hi - 0.3}] \
        mcon   $a1 $a2 [expr {$lo + 0.3}] [expr {$hi - 0.3}] \
        metal1 $b1 $b2 [expr {$lo - $m}] [expr {$hi + $m}]]
    foreach {layer c1 c2 d1 d2} $shapes {
        if {$x1 == $x2} {
            divider_rect $layer $c1 $d1 $c2 $d2
        } else {
            divider_rect $layer $d1 $c1 $d2 $c2
        }
    }
}

# Place a kit device and move it so that its cell centre lands on (x, y),
# because the generators do not put the cell at the box corner. Returns the
# placed size in um.
proc apareg_layout::divider_place {name device params x y {turn 0}} {
    variable divider_origin
    lassign $divider_origin ox oy
    divider_box $x $y $x $y
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    if {$turn} { clockwise 90 }
    lassign [box values] bx1 by1 bx2 by2
    set cx [expr {[magic::i2u [expr {$bx1 + $bx2}]] / 2.0}]
    set cy [expr {[magic::i2u [expr {$by1 + $by2}]] / 2.0}]
    set dx [divider_grid [expr {$ox + $x - $cx}]]
    set dy [divider_grid [expr {$oy + $y - $cy}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
    return [list [magic::i2u [expr {$bx2 - $bx1}]] [magic::i2u [expr {$by2 - $by1}]]]
}

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

# instance names and the nets along each group's series chain
proc apareg_layout::divider_chains {} {
    set names {}
    set nets {VOUT}
    foreach n {1 2 3 4 5 6 7 8 9 10 11 12} {
        lappend names ru$n
        lappend nets du$n
    }
    foreach n {7 8 9 10 11 12 13 14 15} {
        lappend names rc$n
        lappend nets [expr {$n == 10 ? "CAS" : "dc$n"}]
    }
    lset nets end FB
    set chains [dict create U [list $names $nets]]

    set names {}
    set nets {FB}
    for {set n 1} {$n <= 35} {incr n} {
        lappend names rl$n
        lappend nets dl$n
    }
    lset nets end NT3
    dict set chains L [list $names $nets]

    foreach {bit count from to} {3 8 NT3 NT2  2 4 NT2 NT1  1 2 NT1 NT0  0 1 NT0 VSS} {
        set names {}
        set nets [list $from]
        foreach letter [lrange {a b c d e f g h} 0 [expr {$count - 1}]] {
            lappend names rt$bit$letter
            lappend nets dt$bit$letter
        }
        lset nets end $to
        dict set chains $bit [list $names $nets]
    }
    return $chains
}

proc apareg_layout::divider_rows {} {
    variable divider_top
    variable divider_middle
    return [list $divider_top $divider_middle [lreverse $divider_top]]
}

# Units as {name row column top_net bottom_net}. Row 0 is the top row;
# channel k runs above row k, and the last channel below the bottom row.
proc apareg_layout::divider_units {} {
    variable divider_order
    set rows [divider_rows]
    set columns [llength [lindex $rows 0]]
    set centre [expr {($columns - 1) / 2}]
    set middle [expr {([llength $rows] - 1) / 2}]
    set chains [divider_chains]

    # centroid check
    set sums [dict create]
    set r 0
    foreach row $rows {
        if {[llength $row] != $columns} { error "divider: rows differ in length" }
        set j 0
        foreach letter $row {
            if {$letter ne "D"} {
                dict incr sums $letter,n
                dict incr sums $letter,x [expr {$j - $centre}]
                dict incr sums $letter,y [expr {$middle - $r}]
            }
            incr j
        }
        incr r
    }
    dict for {group chain} $chains {
        if {[dict get $sums $group,n] != [llength [lindex $chain 0]]} {
            error "divider: group $group has [dict get $sums $group,n] places"
        }
        if {[dict get $sums $group,x] != 0 || [dict get $sums $group,y] != 0} {
            error "divider: group $group is not centred"
        }
    }

    # Serpentine order. Each unit is entered from the channel that the unit
    # before it left in, so most links stay in one channel.
    set units {}
    set previous ""
    foreach {group rule} $divider_order {
        set direction [lindex $rule end]
        set places {}
        foreach r [lrange $rule 0 end-1] {
            set found {}
            for {set j 0} {$j < $columns} {incr j} {
                if {[lindex $rows $r $j] eq $group} { lappend found [list $r $j] }
            }
            if {[llength $found] == 0} { continue }
            if {$direction eq "-"} { set found [lreverse $found] }
            set places [concat $places $found]
            set direction [expr {$direction eq "+" ? "-" : "+"}]
        }
        lassign [dict get $chains $group] names nets
        foreach name $names place $places first [lrange $nets 0 end-1] second [lrange $nets 1 end] {
            lassign $place r j
            if {$previous eq "" || $previous <= $r} {
                lappend units [list $name $r $j $first $second]
                set previous [expr {$r + 1}]
            } else {
                lappend units [list $name $r $j $second $first]
                set previous $r
            }
        }
    }
    return $units
}

# nearest column boundary to x that is free from level a down to b
proc apareg_layout::divider_boundary {usedName boundaries x a b {allowed {}}} {
    upvar $usedName used
    set best -1
    set index 0
    foreach boundary $boundaries {
        set free [expr {[llength $allowed] == 0 || [lsearch -exact $allowed $index] >= 0}]
        if {$free && [dict exists $used $index]} {
            foreach span [dict get $used $index] {
                lassign $span lo hi
                if {$a <= $hi && $lo <= $b} { set free 0 }
            }
        }
        if {$free && ($best < 0 || abs($boundary - $x) < abs([lindex $boundaries $best] - $x))} {
            set best $index
        }
        incr index
    }
    if {$best < 0} { error "divider: no free column boundary near $x" }
    dict lappend used $best [list $a $b]
    return [lindex $boundaries $best]
}

proc apareg_layout::divider_extend {spansName c net x} {
    upvar $spansName spans
    if {[dict exists $spans $c $net]} {
        lassign [dict get $spans $c $net] lo hi
        dict set spans $c $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set spans $c $net [list $x $x]
    }
}

# Wiring plan. A pin is {channel x}. A trunk is a metal2 riser on a column
# boundary, {net x from to switch side}, running from level "from" down to
# "to", where a channel is its index, the ring's lower side is the last
# channel + 0.5 and the switch row the last channel + 1. Tracks are metal1
# in the channels, {track lo hi} per channel and net, assigned left edge first.
proc apareg_layout::divider_route {units column_x switch_x} {
    variable divider_pitch
    variable divider_stub_offset
    variable divider_wire
    variable divider_track_gap
    variable divider_sd_shift
    variable divider_switches
    variable divider_switch_w
    variable divider_switch_nf

    set last [llength [divider_rows]]
    set ring_level [expr {$last + 0.5}]
    set switch_level [expr {$last + 1}]

    set pins [dict create]
    foreach unit $units {
        lassign $unit name r j top bottom
        set x [lindex $column_x $j]
        dict lappend pins $top    [list $r [expr {$x + $divider_stub_offset}]]
        dict lappend pins $bottom [list [expr {$r + 1}] [expr {$x - $divider_stub_offset}]]
    }
    set boundaries [lmap x [lrange $column_x 0 end-1] {expr {$x + $divider_pitch / 2.0}}]
    set used [dict create]
    set trunks {}

    # Switch risers first, on boundaries over their own drain and source.
    # The first riser of a net also joins all the channels that it uses.
    set reach [expr {double($divider_switch_w) / $divider_switch_nf / 2.0 - 0.8}]
    foreach {name drain source gate} $divider_switches centre $switch_x {
        set allowed {}
        set index 0
        foreach boundary $boundaries {
            if {abs($boundary - $centre - $divider_sd_shift) <= $reach} { lappend allowed $index }
            incr index
        }
        foreach net [list $drain $source] side {drain source} {
            if {$net eq "VSS"} {
                set from $ring_level
                set x $centre
            } else {
                set channels [lsort -integer -unique [lmap pin [dict get $pins $net] {lindex $pin 0}]]
                set from [lindex $channels 0]
                foreach trunk $trunks {
                    if {[lindex $trunk 0] eq $net} { set from [lindex $channels end] }
                }
                set xs [lmap pin [dict get $pins $net] {lindex $pin 1}]
                set x [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
            }
            set bx [divider_boundary used $boundaries $x $from $switch_level $allowed]
            lappend trunks [list $net $bx $from $switch_level $name $side]
        }
    }

    # nets in more than one channel, and the ground end of xrt0a
    dict for {net list} $pins {
        set channels [lsort -integer -unique [lmap pin $list {lindex $pin 0}]]
        set switched 0
        foreach trunk $trunks {
            if {[lindex $trunk 0] eq $net} { set switched 1 }
        }
        if {$net eq "VSS"} {
            set to $ring_level
        } elseif {!$switched && [llength $channels] > 1} {
            set to [lindex $channels end]
        } else {
            continue
        }
        set from [lindex $channels 0]
        set xs [lmap pin $list {lindex $pin 1}]
        set x [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set bx [divider_boundary used $boundaries $x $from $to]
        lappend trunks [list $net $bx $from $to "" ""]
    }

    # track spans
    set spans [dict create]
    dict for {net list} $pins {
        foreach pin $list {
            lassign $pin c px
            divider_extend spans $c $net $px
        }
    }
    foreach trunk $trunks {
        lassign $trunk net x from to
        for {set c [expr {int(ceil($from))}]} {$c <= $last && $c <= $to} {incr c} {
            if {[dict exists $spans $c $net]} { divider_extend spans $c $net $x }
        }
    }
    foreach net {VOUT CAS FB} {
        for {set c 0} {$c <= $last} {incr c} {
            if {[dict exists $spans $c $net]} {
                divider_extend spans $c $net [expr {[lindex $column_x 0] - 0.6}]
                break
            }
        }
    }

    set tracks [dict create]
    set counts {}
    for {set c 0} {$c <= $last} {incr c} {
        set order {}
        if {[dict exists $spans $c]} {
            dict for {net span} [dict get $spans $c] { lappend order [list $net {*}$span] }
        }
        set ends {}
        foreach item [lsort -real -index 1 $order] {
            lassign $item net lo hi
            set placed [llength $ends]
            set t 0
            foreach end $ends {
                if {$end + $divider_wire + $divider_track_gap <= $lo} {
                    set placed $t
                    break
                }
                incr t
            }
            if {$placed == [llength $ends]} { lappend ends $hi } else { lset ends $placed $hi }
            dict set tracks $c $net [list $placed $lo $hi]
        }
        lappend counts [llength $ends]
    }
    return [list $trunks $tracks $counts]
}

# ------------------------------------------------------------------------------
# Divider part
# ------------------------------------------------------------------------------

proc apareg_layout::draw_divider {x y} {
    variable divider_unit_w
    variable divider_unit_l
    variable divider_bleed_l
    variable divider_switch_w
    variable divider_switch_l
    variable divider_switch_nf
    variable divider_head
    variable divider_pad_half
    variable divider_pad_len
    variable divider_pad_inset
    variable divider_sd_pitch
    variable divider_gate_reach
    variable divider_switch_end
    variable divider_switch_half
    variable divider_switch_ring
    variable divider_pitch
    variable divider_stub_offset
    variable divider_track_w
    variable divider_track_pitch
    variable divider_track_margin
    variable divider_ring_clear
    variable divider_ring_track
    variable divider_pin_w
    variable divider_pin_len
    variable divider_edge
    variable divider_switch_gap
    variable divider_switch_space
    variable divider_strap_w
    variable divider_switches
    variable divider_origin
    set divider_origin [list $x $y]

    set rows [divider_rows]
    set last [llength $rows]
    set columns [llength [lindex $rows 0]]
    set units [divider_units]
    set unit_half [expr {$divider_unit_l / 2.0 + $divider_head}]
    set bleed_half [expr {$divider_bleed_l / 2.0 + $divider_head}]
    set finger_w [expr {double($divider_switch_w) / $divider_switch_nf}]
    set switch_len [expr {$finger_w + 2.0 * $divider_switch_end}]

    # columns and switches
    set ring_left $divider_edge
    set column_x {}
    for {set j 0} {$j < $columns} {incr j} {
        lappend column_x [expr {$ring_left + $divider_ring_clear + $j * $divider_pitch}]
    }
    set bar_x [expr {[lindex $column_x end] + $divider_ring_clear}]
    set bleed_x [expr {$bar_x + $divider_ring_clear}]
    set ring_right [expr {$bleed_x + $divider_ring_clear}]
    set right_edge [expr {$ring_right + 0.6}]
    set switch_y [expr {$divider_pin_len + 0.5 + $divider_switch_half}]
    set switch_x {}
    foreach {name drain source gate} $divider_switches {
        lappend switch_x [expr {$ring_left - 0.2 + $switch_len / 2.0 \
            + [llength $switch_x] * ($switch_len + $divider_switch_gap)}]
    }

    lassign [divider_route $units $column_x $switch_x] trunks tracks counts

    # channels and rows, bottom up
    set ring_bottom [expr {$switch_y + $divider_switch_half + $divider_switch_space}]
    set track_y [dict create]
    set row_y [dict create]
    set edge [expr {$ring_bottom + $divider_ring_track - $divider_track_margin}]
    for {set c $last} {$c >= 0} {incr c -1} {
        set first [expr {$edge + $divider_track_margin}]
        set count [expr {max(1, [lindex $counts $c])}]
        for {set t 0} {$t < $count} {incr t} {
            dict set track_y $c $t [expr {$first + $t * $divider_track_pitch}]
        }
        set edge [expr {$first + ($count - 1) * $divider_track_pitch + $divider_track_margin}]
        if {$c > 0} {
            set centre [expr {$edge - $divider_pad_inset + $unit_half}]
            dict set row_y [expr {$c - 1}] $centre
            set edge [expr {$centre + $unit_half - $divider_pad_inset}]
        }
    }
    set bleed_y [expr {$ring_bottom + $divider_ring_clear + $bleed_half}]
    set ring_top [expr {max($edge - $divider_track_margin + $divider_ring_track, \
        $bleed_y + $bleed_half + $divider_ring_clear)}]
    set top_edge [expr {$ring_top + $divider_edge}]

    # units and dummies
    set unit [list w $divider_unit_w l $divider_unit_l nx 1 m 1 guard 0]
    foreach item $units {
        lassign $item name r j
        set size [divider_place div_$name sky130_fd_pr__res_high_po_1p41 $unit \
            [lindex $column_x $j] [dict get $row_y $r]]
        if {abs([lindex $size 1] - 2.0 * $unit_half) > 0.01} {
            error "divider: unit is [lindex $size 1] um long, expected [expr {2.0 * $unit_half}]"
        }
    }
    set r 0
    foreach row $rows {
        set centre [dict get $row_y $r]
        set j 0
        foreach letter $row {
            if {$letter eq "D"} {
                set cx [lindex $column_x $j]
                divider_place div_dummy${r}_$j sky130_fd_pr__res_high_po_1p41 $unit $cx $centre
                if {$j < $columns / 2} {
                    set x1 $ring_left
                    set x2 [expr {$cx + $divider_pad_half}]
                } else {
                    set x1 [expr {$cx - $divider_pad_half}]
                    set x2 $bar_x
                }
                foreach sign {1 -1} {
                    set outer [expr {$centre + $sign * ($unit_half - $divider_pad_inset)}]
                    divider_rect metal1 $x1 $outer $x2 [expr {$outer - $sign * $divider_pad_len}]
                }
            }
            incr j
        }
        incr r
    }

    # bleed
    divider_place div_rbl sky130_fd_pr__res_high_po_1p41 \
        [list w $divider_unit_w l $divider_bleed_l nx 1 m 1 guard 0] $bleed_x $bleed_y
    set low_pad [expr {$bleed_y - $bleed_half + $divider_pad_inset}]
    divider_rect metal1 $bar_x $low_pad $ring_right [expr {$low_pad + $divider_pad_len}]
    set top_via [expr {$bleed_y + $bleed_half - 0.25}]
    divider_via $bleed_x $top_via
    divider_rect metal2 [expr {$bleed_x - 0.16}] [expr {$top_via - 0.16}] [expr {$bleed_x + 0.16}] $top_edge
    set result [dict create]
    dict set result VOUT_BLEED [list [expr {$bleed_x - $divider_pin_w / 2.0}] \
        [expr {$top_edge - $divider_pin_len}] [expr {$bleed_x + $divider_pin_w / 2.0}] $top_edge]

    # guard ring, with a bar between the array and the bleed
    divider_tap $ring_left $ring_bottom $ring_right $ring_bottom
    divider_tap $ring_left $ring_top $ring_right $ring_top
    divider_tap $ring_left $ring_bottom $ring_left $ring_top
    divider_tap $ring_right $ring_bottom $ring_right $ring_top
    divider_tap $bar_x $ring_bottom $bar_x $ring_top

    # unit ends to their tracks
    foreach item $units {
        lassign $item name r j top bottom
        set cx [lindex $column_x $j]
        set centre [dict get $row_y $r]
        foreach net [list $top $bottom] c [list $r [expr {$r + 1}]] sign {1 -1} {
            set sx [expr {$cx + $sign * $divider_stub_offset}]
            set pad [expr {$centre + $sign * ($unit_half - 0.25)}]
            set ty [dict get $track_y $c [lindex [dict get $tracks $c $net] 0]]
            divider_via $sx $pad
            divider_riser $sx $pad $ty
            divider_via $sx $ty
        }
    }

    # tracks
    set half [expr {$divider_track_w / 2.0}]
    dict for {c list} $tracks {
        dict for {net track} $list {
            lassign $track t lo hi
            set ty [dict get $track_y $c $t]
            divider_rect metal1 [expr {$lo - 0.16}] [expr {$ty - $half}] [expr {$hi + 0.16}] [expr {$ty + $half}]
        }
    }

    # risers to other channels, the ring and the switches
    foreach trunk $trunks {
        lassign $trunk net tx from to name side
        set ys {}
        if {$from == $last + 0.5} { lappend ys $ring_bottom }
        for {set c [expr {int(ceil($from))}]} {$c <= $last && $c <= $to} {incr c} {
            if {[dict exists $tracks $c $net]} {
                lappend ys [dict get $track_y $c [lindex [dict get $tracks $c $net] 0]]
            }
        }
        if {$to == $last + 0.5} {
            lappend ys $ring_bottom
        } elseif {$to == $last + 1 && $side eq "drain"} {
            lappend ys $switch_y
        } elseif {$to == $last + 1} {
            lappend ys [expr {$switch_y + $divider_sd_pitch}] [expr {$switch_y - $divider_sd_pitch}]
        }
        foreach ty $ys { divider_via $tx $ty }
        divider_riser $tx [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys]
    }

    # pins on the left edge
    foreach net {VOUT CAS FB} pin {VOUT_SENSE CAS FB} {
        dict for {c list} $tracks {
            if {![dict exists $list $net]} { continue }
            lassign [dict get $list $net] t lo
            set ty [dict get $track_y $c $t]
            divider_via $lo $ty
            divider_rect metal2 0 [expr {$ty - 0.16}] [expr {$lo + 0.16}] [expr {$ty + 0.16}]
            set rect [list 0 [expr {$ty - $divider_pin_w / 2.0}] $divider_pin_len [expr {$ty + $divider_pin_w / 2.0}]]
            divider_rect metal2 {*}$rect
            dict set result $pin $rect
            break
        }
    }

    # Trim switches, turned so that the gate contacts face the left. Each
    # gate runs down to its pin, and the guard ring is tied up to the big ring.
    set params [list w [divider_grid $finger_w] l $divider_switch_l nf $divider_switch_nf m 1 \
        guard 1 topc 0 botc 1]
    foreach {name drain source gate} $divider_switches sx $switch_x {
        divider_place div_$name sky130_fd_pr__nfet_g5v0d10v5 $params $sx $switch_y 1
        set gx [expr {$sx - $finger_w / 2.0 - $divider_gate_reach}]
        divider_rect metal1 [expr {$gx - 0.115}] [expr {$switch_y + 0.625}] [expr {$gx + 0.115}] 0.34
        divider_via $gx 0.5
        set rect [list [expr {$gx - $divider_pin_w / 2.0}] 0 [expr {$gx + $divider_pin_w / 2.0}] $divider_pin_len]
        divider_rect metal2 {*}$rect
        dict set result $gate $rect
        set ry [expr {$switch_y + $divider_switch_ring}]
        foreach offset {-3.0 0.0 3.0} {
            set tx [expr {$sx + $offset}]
            divider_rect mcon [expr {$tx - 0.085}] [expr {$ry - 0.085}] [expr {$tx + 0.085}] [expr {$ry + 0.085}]
            divider_rect metal1 [expr {$tx - 0.145}] [expr {$ry - 0.145}] [expr {$tx + 0.145}] $ring_bottom
        }
    }

    # ground strap to the bottom edge
    set strap_x1 [expr {[lindex $switch_x end] + $switch_len / 2.0 + $divider_switch_gap}]
    set strap_x2 [expr {$strap_x1 + $divider_strap_w}]
    set strap [list $strap_x1 0 $strap_x2 [expr {$ring_bottom + 0.3}]]
    divider_rect metal2 {*}$strap
    divider_rect metal1 $strap_x1 [expr {$ring_bottom - 0.3}] $strap_x2 [expr {$ring_bottom + 0.3}]
    for {set vx [expr {$strap_x1 + 0.3}]} {$vx < $strap_x2 - 0.25} {set vx [expr {$vx + 0.5}]} {
        divider_via $vx $ring_bottom
    }
    dict set result VSS $strap

    # absolute coordinates
    set out [dict create]
    dict for {pin rect} $result {
        lassign $rect x1 y1 x2 y2
        dict set out $pin [list metal2 [divider_grid [expr {$x + $x1}]] [divider_grid [expr {$y + $y1}]] \
            [divider_grid [expr {$x + $x2}]] [divider_grid [expr {$y + $y2}]]]
    }
    dict set out bbox [list [divider_grid $x] [divider_grid $y] \
        [divider_grid [expr {$x + $right_edge}]] [divider_grid [expr {$y + $top_edge}]]]
    return $out
}
