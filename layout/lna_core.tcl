load lna_core
units microns

source layout/drawing.tcl

# The kit's ring procedures read the box in internal units.
proc ring {left bottom right top draw} {
    box $left $bottom $right $top
    units internal
    sky130::$draw
    units microns
}

proc via1 {x y} {
    centred via1 $x $y 0.26 0.26
}

# via1 on a stripe, pad or contact head narrower than the via
proc via1_stripe {x y} {
    centred m1 $x $y 0.26 0.32
    via1 $x $y
}

proc via1_pad {x y} {
    centred m1 $x $y 0.32 0.26
    via1 $x $y
}

proc via2 {x y} {
    centred via2 $x $y 0.28 0.28
}

# via1 and via2 stacked, with the metal2 pad long enough in y for via2
proc stack {x y} {
    via1 $x $y
    centred m2 $x $y 0.28 0.37
    via2 $x $y
}

# metal2 strap on a stripe, with via1 over each span given
proc strap {x bottom top args} {
    rect m2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] $top
    foreach {from to} $args {
        rect via1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $to
    }
}

# finger grid
# At l = 0.15 um the generator spaces fingers 0.48 um apart. Gate k of the grid is at
# x = 0.48 k, and stripe j of a device whose first gate is k sits half a pitch before
# gate k + j.
set pitch 0.48
proc gate {k} {
    return [expr {$k * $::pitch}]
}
proc stripe {first j} {
    return [expr {($first + $j - 0.5) * $::pitch}]
}

# gate bar
# At l = 0.15 um the generator contacts each gate at one end only, alternating. A poly
# bar across the fingers, with a second row of contacts on the fingers that the
# generator left open at that end, gives every finger a contact there, so M1's two bars
# contact each of its gates at both ends. Without the second row the bar only joins
# the gates.
proc bar_at {x0 count yc side {margin 0.2} {second_row 1} {half 2.5}} {
    set x1 [expr {$x0 + ($count - 1) * $::pitch}]
    set outer [expr {$half + ($second_row ? 0.8 : 0.44)}]
    rect poly [expr {$x0 - 0.165}] [expr {$yc + $side * ($half + 0.11)}] [expr {$x1 + 0.165}] [expr {$yc + $side * $outer}]
    if {$second_row} {
        rect li [expr {$x0 - 0.165}] [expr {$yc + $side * ($half + 0.19)}] \
            [expr {$x1 + 0.165}] [expr {$yc + $side * ($half + 0.705)}]
        for {set i [expr {$side > 0 ? 0 : 1}]} {$i < $count} {incr i 2} {
            centred pc [expr {$x0 + $i * $::pitch}] [expr {$yc + $side * ($half + 0.62)}] 0.17 0.17
            centred mcon [expr {$x0 + $i * $::pitch}] [expr {$yc + $side * ($half + 0.62)}] 0.17 0.17
        }
    }
    rect m1 [expr {$x0 - $margin}] [expr {$yc + $side * ($half + 0.16)}] [expr {$x1 + $margin}] \
        [expr {$yc + $side * ($half + ($second_row ? 0.76 : 0.39))}]
}

proc gate_bar {first count yc side {margin 0.2} {second_row 1}} {
    bar_at [gate $first] $count $yc $side $margin $second_row
}

# floor plan
set row1 0.0
set dump_row 7.0
set row2 14.0
set active 2.45
set split 0.25
set m1_first 3
set mb_first 45
set m1_second 55
set dummy_right 97
set fingers 40
set mirror_fingers 8
set dump_fingers 30
set ring_left -1.2
set ring_right [expr {[gate $dummy_right] + 1.2}]
set ring_bottom [expr {$row1 - 4.0}]
set ring_top [expr {$row2 + 4.0}]
set g_left -1.5
set g_right [expr {$ring_right + 0.3}]
set d_bus_bottom [expr {$ring_top + 0.6}]
set d_bus_top [expr {$d_bus_bottom + 2.8}]
set channel [expr {$d_bus_top + 0.6}]
set edge 49.7

# input, dump and cascode rows
# M1's halves keep MB between them. M3 and the cascode sit above in the same columns, M3
# between, so that x runs straight up each odd stripe from M1 through M3 into the
# cascode, and MBC sits above MB. Each row's mcons cover the half of each stripe that its
# strap leaves from, so that the metal of neighbouring stripes does not run side by side.
set m1_x [expr {[gate $m1_first] + ($fingers - 1) * $pitch / 2}]
set m1b_x [expr {[gate $m1_second] + ($fingers - 1) * $pitch / 2}]
set mb_x [expr {[gate $mb_first] + ($mirror_fingers - 1) * $pitch / 2}]
set finger {sky130_fd_pr__nfet_01v8 w 5 l 0.15 guard 0}
place dummy_left [gate 0] $row1 {*}$finger nf 1
place m1_left $m1_x $row1 {*}$finger nf $fingers viadrn +50 viasrc -50
place mb $mb_x $row1 {*}$finger nf $mirror_fingers
place m1_right $m1b_x $row1 {*}$finger nf $fingers viadrn +50 viasrc -50
place dummy_right [gate $dummy_right] $row1 {*}$finger nf 1
place m2_left $m1_x $row2 {*}$finger nf $fingers viadrn -50 viasrc +50
place mbc $mb_x $row2 {*}$finger nf $mirror_fingers
place m2_right $m1b_x $row2 {*}$finger nf $fingers viadrn -50 viasrc +50

# M3 takes 30 of each half's 40 columns. Its first gate lies an even number of columns in,
# so that its x stripes fall on M1's, four columns in on the left and six on the right to
# keep the rows symmetric about the centre.
set dump_first [list [expr {$m1_first + 4}] [expr {$m1_second + 6}]]
foreach first $dump_first name {m3_left m3_right} {
    place $name [expr {[gate $first] + ($dump_fingers - 1) * $pitch / 2}] $dump_row {*}$finger \
        nf $dump_fingers viadrn -50 viasrc +50
}

# substrate ring
ring $ring_left $ring_bottom $ring_right $ring_top subconn_guard_draw
foreach {x0 y0 x1 y1} [list \
        $ring_left $ring_bottom $ring_right $ring_bottom \
        $ring_left $ring_top $ring_right $ring_top \
        $ring_left $ring_bottom $ring_left $ring_top \
        $ring_right $ring_bottom $ring_right $ring_top] {
    rect m1 [expr {$x0 - 0.45}] [expr {$y0 - 0.45}] [expr {$x1 + 0.45}] [expr {$y1 + 0.45}]
    if {$y0 == $y1} {
        rect mcon [expr {$x0 + 0.4}] [expr {$y0 - 0.085}] [expr {$x1 - 0.4}] [expr {$y1 + 0.085}]
    } else {
        rect mcon [expr {$x0 - 0.085}] [expr {$y0 + 0.4}] [expr {$x1 + 0.085}] [expr {$y1 - 0.4}]
    }
}

# dummies
rect m1 [expr {$ring_left - 0.3}] [expr {$row1 - 2.94}] [expr {[gate 0] + 0.335}] [expr {$row1 + 2.94}]
rect m1 [expr {[gate $dummy_right] - 0.335}] [expr {$row1 - 2.94}] [expr {$ring_right + 0.3}] [expr {$row1 + 2.94}]

# gate bars
foreach first [list $m1_first $m1_second] {
    gate_bar $first $fingers $row1 1
    gate_bar $first $fingers $row1 -1
}
foreach first $dump_first {
    gate_bar $first $dump_fingers $dump_row -1
    gate_bar $first $dump_fingers $dump_row 1 0.2 0
}
gate_bar $mb_first $mirror_fingers $row1 1 0.44
gate_bar $mb_first $mirror_fingers $row1 -1 0.2 0
gate_bar $mb_first $mirror_fingers $row2 1
gate_bar $mb_first $mirror_fingers $row2 -1 0.2 0

# cascode groups
# Each half of the cascode row runs M2b, M2a, M2b, M2a, M2b in groups of 5, 5, 20, 5 and 5
# fingers, so that M2a's 20 fingers see the gradients that M2b's 60 see. A group's bar
# contacts a finger at its end only where that finger has the generator's head there, since
# the next group's finger has it otherwise and two heads 0.48 um apart are too close.
proc has_head {first k side} {
    return [expr {(($k - $first) % 2 == 1) == ($side > 0)}]
}
proc group_bar {first low high yc side second_row} {
    set last [expr {$first + $::fingers - 1}]
    set contacted {}
    for {set k $low} {$k <= $high} {incr k} {
        set inner [expr {($k != $low || $k == $first) && ($k != $high || $k == $last)}]
        if {[has_head $first $k $side] || ($second_row && $inner)} {
            lappend contacted $k
        }
    }
    set left [expr {[gate $low] - ([lsearch $contacted $low] >= 0 ? 0.165 : 0.075)}]
    set right [expr {[gate $high] + ([lsearch $contacted $high] >= 0 ? 0.165 : 0.075)}]
    set outer [expr {$second_row ? 3.30 : 2.94}]
    rect poly $left [expr {$yc + $side * 2.61}] $right [expr {$yc + $side * $outer}]
    set low_contact [gate [lindex $contacted 0]]
    set high_contact [gate [lindex $contacted end]]
    if {$second_row} {
        rect li [expr {$low_contact - 0.165}] [expr {$yc + $side * 2.69}] \
            [expr {$high_contact + 0.165}] [expr {$yc + $side * 3.205}]
        foreach k $contacted {
            if {![has_head $first $k $side]} {
                centred pc [gate $k] [expr {$yc + $side * 3.12}] 0.17 0.17
                centred mcon [gate $k] [expr {$yc + $side * 3.12}] 0.17 0.17
            }
        }
    }
    rect m1 [expr {$low_contact - 0.2}] [expr {$yc + $side * 2.66}] [expr {$high_contact + 0.2}] \
        [expr {$yc + $side * ($second_row ? 3.26 : 2.89)}]
    return [list [lindex $contacted 0] [lindex $contacted end]]
}
set groups {m2b 0 4 m2a 5 9 m2b 10 29 m2a 30 34 m2b 35 39}

# s and d buses
set bus_left [expr {[stripe $m1_first 0] - 0.3}]
set bus_right [expr {[stripe $m1_second $fingers] + 0.3}]
set s_bus_bottom [expr {$ring_bottom - 2.8}]
rect m3 $bus_left $s_bus_bottom $bus_right [expr {$ring_bottom + 0.2}]
rect m3 $bus_left $d_bus_bottom $bus_right $d_bus_top

# input pair and cascode straps
# M1's outer stripes are sources, so x sits only on stripes shared by two fingers.
# Even stripes carry s down into its bus and d up into its own, odd ones x from row to
# row, and the gate stacks sit between the straps that cross each gate bar.
set x_bridge [expr {$dump_row - 1.8}]
foreach first [list $m1_first $m1_second] dump $dump_first {
    for {set j 0} {$j <= $fingers} {incr j} {
        set x [stripe $first $j]
        if {$j % 2 == 0} {
            strap $x [expr {$s_bus_bottom + 0.2}] [expr {$row1 - $split}] \
                [expr {$row1 - $active}] [expr {$row1 - $split - 0.03}]
            rect via2 [expr {$x - 0.14}] [expr {$s_bus_bottom + 0.3}] [expr {$x + 0.14}] [expr {$ring_bottom - 0.5}]
            strap $x [expr {$row2 + $split}] [expr {$d_bus_top - 0.2}] \
                [expr {$row2 + $split + 0.03}] [expr {$row2 + $active}]
            rect via2 [expr {$x - 0.14}] [expr {$d_bus_bottom + 0.1}] [expr {$x + 0.14}] [expr {$d_bus_top - 0.3}]
            if {$j > 0 && $j < $fingers} {
                stack $x [expr {$row1 + 2.96}]
            }
        } else {
            set vias [list [expr {$row1 + $split + 0.03}] [expr {$row1 + $active}] \
                [expr {$row2 - $active}] [expr {$row2 - $split - 0.03}]]
            set k [expr {$first + $j - $dump}]
            if {$k > 0 && $k < $dump_fingers} {
                lappend vias [expr {$dump_row - $active}] [expr {$dump_row - $split - 0.03}]
            }
            # Between M3's contacts and the cascode's the strap narrows to the minimum,
            # where it runs beside M3's vdd stripes and under the vdd bus.
            strap $x [expr {$row1 + $split}] [expr {$dump_row + 0.4}] {*}[lrange $vias 0 1] {*}[lrange $vias 4 end]
            rect m2 [expr {$x - 0.07}] [expr {$dump_row + 0.3}] [expr {$x + 0.07}] [expr {$row2 - $active + 0.1}]
            strap $x [expr {$row2 - $active}] [expr {$row2 - $split}] {*}[lrange $vias 2 3]
            stack $x [expr {$row1 - 2.96}]
            via2 $x $x_bridge
        }
    }
}

# x
# The odd stripes of both halves join on metal3 over the lower half of M3's row, where only x
# straps lie.
rect m3 [expr {[stripe $m1_first 1] - 0.2}] [expr {$x_bridge - 0.4}] \
    [expr {[stripe $m1_second [expr {$fingers - 1}]] + 0.2}] [expr {$x_bridge + 0.4}]

# risers
# vcas, vcash and vcasl leave the rows on the right and rise past the ring on metal3, each
# line that leaves lower on a riser further out, 0.8 um apart for the macro's metal4.
set vcas_riser 46.2
set vcash_riser 47.0
set vcasl_riser 47.8

# dump straps
# Each of M3's even stripes meets a metal3 vdd bus over its upper half through one point
# stack, rather than a strap that would run beside the x straps. The bus leaves on the
# left, under g's riser on metal2, and rises outside it to the pmos ring.
set vdd_bus [expr {$dump_row + 1.9}]
foreach first $dump_first {
    for {set j 0} {$j <= $dump_fingers} {incr j 2} {
        set x [stripe $first $j]
        centred m1 $x $vdd_bus 0.32 0.38
        stack $x $vdd_bus
    }
}
set dump_right [expr {[stripe [lindex $dump_first 1] $dump_fingers] + 0.2}]
rect m3 [expr {$g_left + 0.95}] [expr {$vdd_bus - 0.4}] $dump_right [expr {$vdd_bus + 0.4}]

# vcasl
# M3's bottom bars run on as one metal1 line under the x straps to the right of the rows,
# where a single stack takes vcasl up to its riser, since a metal3 line over the straps
# would add to x.
set vcasl_line [expr {$dump_row - 2.96}]
set vcasl_stack [expr {$ring_right - 1.4}]
rect m1 [expr {[gate [lindex $dump_first 0]] - 0.2}] [expr {$dump_row - 3.26}] \
    [expr {$vcasl_stack + 0.3}] [expr {$dump_row - 2.66}]
stack $vcasl_stack $vcasl_line
rect m3 [expr {$vcasl_stack - 0.2}] [expr {$vcasl_line - 0.3}] [expr {$vcasl_riser + 0.2}] [expr {$vcasl_line + 0.3}]

# cascode gates
# M2b's groups take vcash on metal3 over the top bar, and M2a's rise on metal2 past it to
# vcas on metal3 above.
set vcas_line [expr {$row2 + 4.0}]
foreach first [list $m1_first $m1_second] {
    foreach {device low high} $groups {
        set low [expr {$first + $low}]
        set high [expr {$first + $high}]
        lassign [group_bar $first $low $high $row2 1 1] top_low top_high
        group_bar $first $low $high $row2 -1 0
        for {set k [expr {$top_low + 1}]} {$k <= $top_high} {incr k} {
            if {($k - $first) % 2 == 0} {
                continue
            }
            set x [stripe $first [expr {$k - $first}]]
            if {$device eq "m2b"} {
                stack $x [expr {$row2 + 2.96}]
            } else {
                via1 $x [expr {$row2 + 2.96}]
                rect m2 [expr {$x - 0.14}] [expr {$row2 + 2.775}] [expr {$x + 0.14}] [expr {$vcas_line + 0.185}]
                via2 $x $vcas_line
            }
        }
    }
}
rect m3 [expr {$bus_left + 0.1}] [expr {$row2 + 2.5}] [expr {$vcash_riser + 0.2}] [expr {$row2 + 3.4}]
rect m3 [expr {[stripe $m1_first 7] - 0.2}] [expr {$vcas_line - 0.3}] [expr {$vcas_riser + 0.2}] [expr {$vcas_line + 0.3}]

# g
rect m3 $g_left [expr {$row1 + 2.5}] $g_right [expr {$row1 + 3.4}]
rect m3 $g_left [expr {$row1 - 3.4}] $g_right [expr {$row1 - 2.5}]
rect m3 [expr {$g_right - 0.6}] [expr {$row1 - 3.4}] $g_right [expr {$row1 + 3.4}]
rect m3 $g_left [expr {$row1 - 3.4}] [expr {$g_left + 0.6}] [expr {$channel + 0.2}]

# mirror straps
# MB's even stripes are vss and MBC's are iref, which lands on MB's gate bar. The odd
# stripes of both are the mirror node, which crosses the iref straps and joins on metal3
# in M3's row, where the middle columns are empty.
set iref_x [stripe $mb_first $mirror_fingers]
for {set j 0} {$j <= $mirror_fingers} {incr j} {
    set x [stripe $mb_first $j]
    if {$j % 2 == 0} {
        strap $x [expr {$ring_bottom - 0.16}] [expr {$row1 + $active + 0.03}] \
            [expr {$ring_bottom - 0.13}] [expr {$ring_bottom + 0.13}] \
            [expr {$row1 - $active}] [expr {$row1 + $active}]
        set iref_top [expr {$x == $iref_x ? $channel + 0.2 : $row2 + $active + 0.03}]
        strap $x [expr {$row1 + 2.8}] $iref_top \
            [expr {$row1 + 2.83}] [expr {$row1 + 3.09}] \
            [expr {$row2 - $active}] [expr {$row2 + $active}]
    } else {
        strap $x [expr {$row1 - $active - 0.03}] [expr {$row2 + $active + 0.03}] \
            [expr {$row1 - $active}] [expr {$row1 + $active}] \
            [expr {$row2 - $active}] [expr {$row2 + $active}]
        via2 $x $dump_row
    }
}
rect m3 [expr {[stripe $mb_first 1] - 0.2}] [expr {$dump_row - 0.25}] \
    [expr {[stripe $mb_first [expr {$mirror_fingers - 1}]] + 0.2}] [expr {$dump_row + 0.25}]

# cascode gate
set cascode_x [stripe $mb_first 2]
strap $cascode_x [expr {$row2 + 2.8}] [expr {$channel + 0.2}] [expr {$row2 + 2.83}] [expr {$row2 + 3.09}]

# top region
set aux_ring [expr {$channel + 1.3}]
set enable_rail [expr {$aux_ring + 7.2}]
set enable_line [expr {$enable_rail + 1.1}]
set lane_top [expr {$enable_rail + 1.6}]
set res_cas_y [expr {$enable_rail + 2.6}]
set res_top_y [expr {$res_cas_y + 2.91}]
set switched_top_y [expr {$res_top_y + 2.91}]
set switched_cas_y [expr {$switched_top_y + 2.91}]
set upper_rail [expr {$switched_cas_y + 2.62}]
set vcas_switch [expr {$vcas_riser - 0.22}]

# decode floor plan
# The decode is a row of nmos and a row of pmos with a channel between them, one column to
# a gate input, and mslown and the capacitor mdelay in a row of their own below. Each nmos
# and the pmos above it share their gate on a metal1 line across the channel, and every
# other net takes a metal3 track of the channel, shared along it where the nets do not
# overlap. A net that the nmos drives takes a lower track than one that the pmos drives on
# the same side of a column.
set decode_left 1.3
set decode_right 26.2
set slow_bottom [expr {$res_top_y + 1.9}]
set slow_top [expr {$slow_bottom + 6.0}]
set nmos_bottom [expr {$upper_rail + 0.55}]
set nmos_top [expr {$nmos_bottom + 2.2}]
set nmos_y [expr {($nmos_bottom + $nmos_top) / 2}]
for {set k 0} {$k < 7} {incr k} {
    set track_y($k) [expr {$nmos_top + 0.6 + 0.7 * $k}]
}
set pmos_bottom [expr {$track_y(6) + 0.7}]
set pmos_top [expr {$pmos_bottom + 2.3}]
set decode_pmos_y [expr {($pmos_bottom + $pmos_top) / 2}]
foreach {net k} {gain 0 low_n 0 slow 1 high_n 1 high_on 1 en 2 low_on 2 enable 3 late_b 3
        high_off 4 enb 5 late 5 low_off 5 gain_b 6} {
    set track($net) $track_y($k)
}

# switches
# Each nmos switch has a guard ring of its own, tied to its source on local
# interconnect on the side given. The pull-downs take the drain down to the channel and
# the gate up to the enable rail.
proc guarded {name x w {rail {}} {tie -1}} {
    if {$rail eq {}} {
        set rail $::aux_ring
    }
    set y [expr {$rail + $w / 2.0 + 0.785}]
    place $name $x $y sky130_fd_pr__nfet_01v8 w $w l 0.15 nf 1 guard 1 viagb 100
    rect li [expr {$x + $tie * 0.875}] [expr {$y - 0.085}] [expr {$x + $tie * 0.135}] [expr {$y + 0.085}]
    # a bare gate pad is below the metal1 area rule
    foreach side {1 -1} {
        centred m1 $x [expr {$y + $side * ($w / 2.0 + 0.275)}] 0.34 0.26
    }
    return $y
}

proc pull_down {name x w} {
    set y [guarded $name $x $w]
    set pad [expr {$y + $w / 2.0 + 0.275}]
    via1_stripe [expr {$x + 0.22}] $y
    rect m2 [expr {$x + 0.08}] [expr {$::channel - 0.2}] [expr {$x + 0.36}] [expr {$y + 0.16}]
    via1_pad $x $pad
    rect m2 [expr {$x - 0.14}] [expr {$pad - 0.16}] [expr {$x + 0.14}] [expr {$::enable_rail + 0.185}]
    via2 $x $::enable_rail
}

pull_down mgate [expr {$g_left + 0.08}] 0.42
pull_down mcascode [expr {$cascode_x - 0.22}] 0.42
pull_down mdiv [expr {$iref_x - 0.22}] 2

# mvcas stands under the vcas riser with its drain stripe on it, and its gate reaches the
# enable rail left of the riser.
set y [guarded mvcas $vcas_switch 0.42]
via1_stripe $vcas_riser $y
centred m2 $vcas_riser $y 0.28 0.37
via2 $vcas_riser $y
set rail_end [expr {$vcas_riser - 0.75}]
set pad [expr {$y + 0.485}]
via1_pad $vcas_switch $pad
rect m2 [expr {$vcas_switch - 0.14}] [expr {$pad - 0.16}] [expr {$vcas_switch + 0.14}] [expr {$enable_rail + 0.14}]
rect m2 [expr {$rail_end - 0.185}] [expr {$enable_rail - 0.14}] [expr {$vcas_switch + 0.14}] [expr {$enable_rail + 0.14}]
via2 $rail_end $enable_rail

# channel
set cascode_riser 44.64
via2 [expr {$g_left + 0.3}] $channel
rect m3 [expr {$cascode_x - 0.2}] [expr {$channel - 0.2}] [expr {$cascode_riser + 0.2}] [expr {$channel + 0.2}]
via2 $cascode_x $channel
via2 $cascode_riser $channel

# enable inverter and cascode divider switch
# The pmos sources reach the n-tap ring on local interconnect.
set pmos_ring_left 1.2
set cas_x [expr {$pmos_ring_left + 1.34}]
set inv_p_x [expr {$cas_x + 2.44}]
set pmos_ring_right [expr {$inv_p_x + 1.34}]
set pmos_y [expr {$aux_ring + 3.1}]
set pmos_ring_top [expr {$aux_ring + 6.2}]
ring $pmos_ring_left $aux_ring $pmos_ring_right $pmos_ring_top nwell_draw
rect m1 [expr {$pmos_ring_left - 0.15}] [expr {$pmos_ring_top - 0.15}] [expr {$pmos_ring_right + 0.15}] [expr {$pmos_ring_top + 0.15}]
rect mcon [expr {$pmos_ring_left + 0.4}] [expr {$pmos_ring_top - 0.085}] [expr {$pmos_ring_right - 0.4}] [expr {$pmos_ring_top + 0.085}]
place mcas $cas_x $pmos_y sky130_fd_pr__pfet_01v8 w 4 l 0.5 nf 1 guard 0
place mi1p $inv_p_x $pmos_y sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 nf 1 guard 0
rect li [expr {$pmos_ring_left - 0.085}] [expr {$pmos_y - 0.085}] [expr {$cas_x - 0.31}] [expr {$pmos_y + 0.085}]
rect li [expr {$inv_p_x + 0.31}] [expr {$pmos_y - 0.085}] [expr {$pmos_ring_right + 0.085}] [expr {$pmos_y + 0.085}]

# mcas gate, off centre to clear the drain riser
set pad [expr {$pmos_y + 2.32}]
rect m1 [expr {$cas_x - 0.29}] [expr {$pad - 0.13}] [expr {$cas_x + 0.23}] [expr {$pad + 0.13}]
via1 [expr {$cas_x - 0.13}] $pad
rect m2 [expr {$cas_x - 0.27}] [expr {$pad - 0.16}] [expr {$cas_x + 0.01}] [expr {$enable_rail + 0.185}]
via2 [expr {$cas_x - 0.13}] $enable_rail

# enable inverter, gates down to en and drains up to the enable rail
set inv_n_x 8.5
set inv_n_y [guarded mi1n $inv_n_x 0.42]
foreach {x y w drain} [list $inv_p_x $pmos_y 0.42 -0.395 $inv_n_x $inv_n_y 0.42 0.22] {
    set pad [expr {$y - $w / 2.0 - ($drain < 0 ? 0.32 : 0.275)}]
    via1_pad $x $pad
    rect m2 [expr {$x - 0.14}] [expr {$channel - 0.2}] [expr {$x + 0.14}] [expr {$pad + 0.16}]
    via2 $x $channel
    via1_stripe [expr {$x + $drain}] $y
    rect m2 [expr {$x + $drain - 0.14}] [expr {$y - 0.16}] [expr {$x + $drain + 0.14}] [expr {$enable_rail + 0.185}]
    via2 [expr {$x + $drain}] $enable_rail
}
rect m3 [expr {$inv_p_x - 0.2}] [expr {$channel - 0.2}] [expr {$inv_n_x + 0.2}] [expr {$channel + 0.2}]
rect m3 [expr {$g_left - 0.15}] [expr {$enable_rail - 0.2}] [expr {$rail_end + 0.2}] [expr {$enable_rail + 0.2}]

# lanes
# en and gain rise on metal2 through the switches and under the enable rail, and go on up
# to the decode on metal3 beside enb and enable. vdd rises from the pmos ring on metal2.
set en_x [expr {($inv_p_x + $inv_n_x) / 2}]
set gain_x [expr {$inv_n_x + 1.8}]
set vdd_x [expr {$cas_x + 1.06}]
set enb_x [expr {$g_left + 1.5}]
set enable_x [expr {$g_left + 2.5}]
centred m3 $gain_x $channel 0.4 0.6
foreach x [list $en_x $gain_x] {
    via2 $x $channel
    rect m2 [expr {$x - 0.14}] [expr {$channel - 0.185}] [expr {$x + 0.14}] [expr {$lane_top + 0.185}]
}
via1 $vdd_x $pmos_ring_top
rect m2 [expr {$vdd_x - 0.14}] [expr {$pmos_ring_top - 0.185}] [expr {$vdd_x + 0.14}] [expr {$lane_top + 0.185}]
foreach x [list $en_x $gain_x] {
    via2 $x $lane_top
}
stack $enable_x $enable_line

# replica diodes
# MBC's and vcas's dividers end each on a one-finger diode with a dummy foot switch under
# it, the feet between the diodes. A diode's drain stripe is tied to its gate at the top,
# where it rises to its resistor, and its source stripe reaches the foot's drain on metal1.
set diode_y [expr {$aux_ring + 3.285}]
set foot_y [expr {$aux_ring + 1.785}]
set replica_x(mrepv) [expr {$gain_x + 1.8}]
set replica_x(mrepm) [expr {$replica_x(mrepv) + 7.5}]
foreach {diode foot side} {mrepv mfootv 1 mrepm mfootm -1} {
    set x $replica_x($diode)
    place $diode $x $diode_y sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 guard 1 viagb 100
    set foot_x [expr {$x + $side * 2.5}]
    guarded $foot $foot_x 2 $aux_ring $side
    set drain [expr {$x - $side * 0.22}]
    rect m1 [expr {$drain - 0.115}] [expr {$diode_y + 2.4}] [expr {$drain + 0.115}] [expr {$diode_y + 2.89}]
    centred m1 $x [expr {$diode_y + 2.775}] 0.34 0.26
    centred m1 $x [expr {$diode_y - 2.775}] 0.34 0.26
    rect m1 [expr {$x + $side * 0.22}] [expr {$foot_y - 0.15}] [expr {$foot_x - $side * 0.22}] [expr {$foot_y + 0.15}]
    set pad [expr {$foot_y + 1.275}]
    via1_pad $foot_x $pad
    rect m2 [expr {$foot_x - 0.14}] [expr {$pad - 0.16}] [expr {$foot_x + 0.14}] [expr {$enable_line + 0.16}]
    via1 $foot_x $enable_line
    via1 $x [expr {$diode_y + 2.775}]
}
rect m1 [expr {$enable_x - 0.2}] [expr {$enable_line - 0.15}] [expr {$replica_x(mrepm) - 2.3}] [expr {$enable_line + 0.15}]

# vss rail
rect m1 $g_left [expr {$aux_ring - 0.15}] $edge [expr {$aux_ring + 0.15}]
rect m1 $g_left $ring_top [expr {$g_left + 0.6}] $aux_ring
rect m1 [expr {$edge - 0.4}] [expr {$aux_ring - 0.15}] $edge $pmos_top

# divider resistors
# Each pair of dividers takes two rows: rtop and rtopv share one gencell, rcas and rcasv
# the one below, and the switched dividers' pairs lie above in the same way. All are
# turned to run along x and end at res_right, where the taps meet, and the heads of a
# resistor of length l lie l / 2 + 1 um either side of its centre.
set res_right 47.0
foreach {name l y} [list res_cas 20 $res_cas_y res_top 28 $res_top_y \
        res_switched_top 13.85 $switched_top_y res_switched_cas 9.75 $switched_cas_y] {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx 2
    select cell $name
    rotate 90
    centre $name [expr {$res_right - $l / 2.0 - 2.645}] $y
    set head($name) [expr {$res_right - $l - 3.645}]
    rect mcon [expr {$res_right - 0.085}] [expr {$y - 0.855}] [expr {$res_right + 0.085}] [expr {$y + 0.855}]
    rect m1 [expr {$res_right - 0.145}] [expr {$y - 0.9}] [expr {$res_right + 0.145}] [expr {$y + 0.9}]
    rect m1 $res_right [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
}
rect m1 [expr {$head(res_top) - 0.2}] [expr {$res_top_y - 0.54}] [expr {$head(res_top) + 0.2}] [expr {$res_top_y + 0.54}]

# resistor taps
# The lower row's upper resistor and the upper row's lower one meet on metal1 at the right
# heads, the other two on a metal2 riser, so that vcas and cascode, and vcash and vcasl,
# each take one pair.
set tap_right [expr {$res_right - 1.645}]
foreach {low riser} [list $res_cas_y $vcas_riser $switched_top_y $vcash_riser] {
    rect m1 [expr {$tap_right - 0.2}] [expr {$low + 0.29}] [expr {$tap_right + 0.2}] [expr {$low + 2.62}]
    rect m1 [expr {$tap_right - 0.2}] [expr {$low + 1.3}] [expr {$riser + 0.2}] [expr {$low + 1.6}]
    via1 $riser [expr {$low + 1.45}]
    centred m2 $riser [expr {$low + 1.45}] 0.28 0.37
    via2 $riser [expr {$low + 1.45}]
}
via1_pad $cascode_riser [expr {$res_cas_y - 0.415}]
via1_pad $cascode_riser [expr {$res_top_y + 0.415}]
rect m2 [expr {$cascode_riser - 0.14}] [expr {$channel - 0.2}] [expr {$cascode_riser + 0.14}] [expr {$res_top_y + 0.575}]
via1_pad $cascode_riser [expr {$switched_top_y - 0.415}]
via1_pad $cascode_riser [expr {$switched_cas_y + 0.415}]
rect m2 [expr {$cascode_riser - 0.14}] [expr {$switched_top_y - 0.575}] [expr {$cascode_riser + 0.14}] [expr {$switched_cas_y + 0.575}]
rect m2 [expr {$cascode_riser - 0.14}] [expr {$switched_cas_y + 0.275}] [expr {$vcasl_riser + 0.185}] [expr {$switched_cas_y + 0.555}]
via2 $vcasl_riser [expr {$switched_cas_y + 0.415}]

# replica risers
# Each diode's riser steps right over the enable rail, vcas's diode higher, and rises to its
# resistor's left head from below, the lower head's riser on the right.
foreach {diode level jog tap} [list \
        mrepv [expr {$res_cas_y + 0.415}] [expr {$enable_rail + 1.85}] [expr {$head(res_cas) - 0.655}] \
        mrepm [expr {$res_cas_y - 0.415}] [expr {$enable_rail + 1.35}] [expr {$head(res_cas) + 0.345}]] {
    set x $replica_x($diode)
    rect m2 [expr {$x - 0.14}] [expr {$diode_y + 2.6}] [expr {$x + 0.14}] [expr {$jog + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$jog - 0.14}] [expr {$tap + 0.14}] [expr {$jog + 0.14}]
    rect m2 [expr {$tap - 0.14}] [expr {$jog - 0.14}] [expr {$tap + 0.14}] [expr {$level + 0.16}]
    centred m1 $tap $level 0.26 0.32
    via1 $tap $level
}

# top riser
# mcas's drain crosses the lanes on metal1 and rises beside the left end of rtop's row, so
# that the lanes keep the room left of the resistors to themselves.
set top_x [expr {$cas_x + 0.395}]
set top_jog [expr {$pmos_ring_top + 0.65}]
set top_riser [expr {$gain_x + 1.0}]
via1_stripe $top_x $pmos_y
rect m2 [expr {$top_x - 0.14}] [expr {$pmos_y - 0.16}] [expr {$top_x + 0.14}] [expr {$top_jog + 0.16}]
foreach x [list $top_x $top_riser] {
    centred m1 $x $top_jog 0.32 0.3
    via1 $x $top_jog
}
rect m1 $top_x [expr {$top_jog - 0.15}] $top_riser [expr {$top_jog + 0.15}]
rect m2 [expr {$top_riser - 0.14}] [expr {$top_jog - 0.16}] [expr {$top_riser + 0.14}] [expr {$res_top_y + 0.14}]
rect m2 [expr {$top_riser - 0.14}] [expr {$res_top_y - 0.14}] [expr {$head(res_top) + 0.2}] [expr {$res_top_y + 0.14}]
via1 $head(res_top) $res_top_y

# vdd riser
# The riser runs on metal2, since metal3 this near the core's left edge would come within
# 1.34 um of Cblk's mim in the macro. It joins the vdd lane over the enable rail.
set vdd_riser [expr {$g_left - 0.55}]
set vdd_join [expr {$enable_rail + 0.5}]
via2 [expr {$g_left + 1.15}] $vdd_bus
rect m2 [expr {$vdd_riser - 0.3}] [expr {$vdd_bus - 0.3}] [expr {$g_left + 1.29}] [expr {$vdd_bus + 0.3}]
rect m2 [expr {$vdd_riser - 0.3}] [expr {$vdd_bus - 0.3}] [expr {$vdd_riser + 0.3}] [expr {$vdd_join + 0.15}]
rect m2 [expr {$vdd_riser - 0.3}] [expr {$vdd_join - 0.15}] [expr {$vdd_x + 0.14}] [expr {$vdd_join + 0.15}]

# risers
rect m3 [expr {$vcas_riser - 0.2}] [expr {$row2 + 3.7}] [expr {$vcas_riser + 0.2}] [expr {$res_cas_y + 1.65}]
rect m3 [expr {$vcash_riser - 0.2}] [expr {$row2 + 2.5}] [expr {$vcash_riser + 0.2}] [expr {$upper_rail + 1.47}]
rect m3 [expr {$vcasl_riser - 0.2}] [expr {$vcasl_line - 0.3}] [expr {$vcasl_riser + 0.2}] [expr {$upper_rail + 1.47}]

# upper vss rail
rect m1 [expr {$decode_left - 0.3}] [expr {$upper_rail - 0.15}] $edge [expr {$upper_rail + 0.15}]

# switched controls
# Each switched divider's head, foot and pull-down takes its gate from the decode's track
# named here, which runs on to the rightmost gate that it serves.
foreach {device net} {mheadh high_off mheadl low_off mfooth high_on mfootl low_on
        mpullh high_off mpulll low_off} {
    set control($device) $net
}
proc control_tap {device x pad} {
    set net $::control($device)
    rect m2 [expr {$x - 0.14}] [expr {$pad - 0.16}] [expr {$x + 0.14}] [expr {$::track($net) + 0.185}]
    via2 $x $::track($net)
    set ::reach($net) [expr {[info exists ::reach($net)] ? max($x, $::reach($net)) : $x}]
}

# upper tier
# The switched dividers' heads, diodes, feet and pull-downs stand on the upper vss rail
# above their resistors, and each reaches its resistor's left head from above.
set upper_pmos_y [expr {$upper_rail + 3.1}]
set upper_ring_left [expr {$head(res_switched_top) - 2.54}]
set low_head_x [expr {$upper_ring_left + 1.34}]
set high_head_x [expr {$low_head_x + 2.44}]
set upper_ring_right [expr {$high_head_x + 1.34}]
set upper_ring_top [expr {$upper_rail + 6.2}]
ring $upper_ring_left $upper_rail $upper_ring_right $upper_ring_top nwell_draw
rect m1 [expr {$upper_ring_left - 0.15}] [expr {$upper_ring_top - 0.15}] [expr {$upper_ring_right + 0.15}] [expr {$upper_ring_top + 0.15}]
rect mcon [expr {$upper_ring_left + 0.4}] [expr {$upper_ring_top - 0.085}] [expr {$upper_ring_right - 0.4}] [expr {$upper_ring_top + 0.085}]
place mheadl $low_head_x $upper_pmos_y sky130_fd_pr__pfet_01v8 w 4 l 0.5 nf 1 guard 0
place mheadh $high_head_x $upper_pmos_y sky130_fd_pr__pfet_01v8 w 4 l 0.5 nf 1 guard 0
rect li [expr {$upper_ring_left - 0.085}] [expr {$upper_pmos_y - 0.085}] [expr {$low_head_x - 0.31}] [expr {$upper_pmos_y + 0.085}]
rect li [expr {$high_head_x + 0.31}] [expr {$upper_pmos_y - 0.085}] [expr {$upper_ring_right + 0.085}] [expr {$upper_pmos_y + 0.085}]
foreach {x gate level device} [list \
        [expr {$low_head_x + 0.395}] $low_head_x [expr {$switched_top_y - 0.415}] mheadl \
        [expr {$high_head_x - 0.395}] $high_head_x [expr {$switched_top_y + 0.415}] mheadh] {
    via1_stripe $x $upper_pmos_y
    rect m2 [expr {$x - 0.14}] [expr {$level - 0.16}] [expr {$x + 0.14}] [expr {$upper_pmos_y + 0.16}]
    centred m1 $x $level 0.26 0.32
    via1 $x $level
    set pad [expr {$upper_pmos_y + 2.32}]
    centred m1 $gate $pad 0.52 0.26
    via1 $gate $pad
    control_tap $device $gate $pad
}

# switched diodes and feet
# Each two-finger diode has its gates joined by a bar at the bottom, where its drain meets
# them and drops to its resistor, and its sources meet the foot's drain on metal2 at the
# foot's height. The lower resistor's line passes over the upper one's head.
set upper_diode_y [expr {$upper_rail + 3.285}]
set upper_foot_y [expr {$upper_rail + 1.785}]
set diode_x [expr {$upper_ring_right + 1.915}]
foreach {diode foot x level target jog} [list \
        mreph mfooth $diode_x [expr {$switched_cas_y - 0.415}] [expr {$head(res_switched_cas) - 0.705}] \
            [expr {$upper_rail - 0.4}] \
        mrepl mfootl [expr {$diode_x + 5.96}] [expr {$switched_cas_y + 0.415}] [expr {$head(res_switched_cas) + 0.845}] \
            [expr {$upper_rail - 0.85}]] {
    place $diode $x $upper_diode_y sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 guard 1 viagb 100
    centred m1 [expr {$x + 0.24}] [expr {$upper_diode_y + 2.775}] 0.34 0.26
    bar_at [expr {$x - 0.24}] 2 $upper_diode_y -1 0.2 0
    rect m1 [expr {$x - 0.115}] [expr {$upper_diode_y - 2.7}] [expr {$x + 0.115}] [expr {$upper_diode_y - 2.4}]
    centred m1 $x [expr {$upper_diode_y - 2.775}] 0.32 0.26
    via1 $x [expr {$upper_diode_y - 2.775}]
    rect m2 [expr {$x - 0.14}] [expr {$jog - 0.14}] [expr {$x + 0.14}] [expr {$upper_diode_y - 2.615}]
    rect m2 [expr {$target - 0.14}] [expr {$jog - 0.14}] [expr {$x + 0.14}] [expr {$jog + 0.14}]
    rect m2 [expr {$target - 0.14}] [expr {$level - 0.16}] [expr {$target + 0.14}] [expr {$jog + 0.14}]
    centred m1 $target $level 0.26 0.32
    via1 $target $level
    set foot_x [expr {$x + 2.98}]
    place $foot $foot_x $upper_foot_y sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 2 guard 1 viagb 100
    foreach side {1 -1} {
        rect li [expr {$foot_x + $side * 1.135}] [expr {$upper_foot_y - 0.085}] \
            [expr {$foot_x + $side * 0.395}] [expr {$upper_foot_y + 0.085}]
    }
    bar_at [expr {$foot_x - 0.24}] 2 $upper_foot_y 1 0.2 0 1.0
    centred m1 [expr {$foot_x - 0.24}] [expr {$upper_foot_y - 1.275}] 0.34 0.26
    foreach stripe [list [expr {$x - 0.48}] [expr {$x + 0.48}] $foot_x] {
        via1_stripe $stripe $upper_foot_y
    }
    rect m2 [expr {$x - 0.64}] [expr {$upper_foot_y - 0.16}] [expr {$foot_x + 0.16}] [expr {$upper_foot_y + 0.16}]
    set pad [expr {$upper_foot_y + 1.275}]
    set gate [expr {$foot_x + 0.24}]
    centred m1 $gate $pad 0.34 0.26
    via1 $gate $pad
    control_tap $foot $gate $pad
}

# switched pull-downs
# Each stands left of its gate's riser and reaches it from its drain on metal2.
set pull_x [expr {$diode_x + 11.66}]
foreach {name x riser} [list mpullh $pull_x $vcash_riser mpulll [expr {$pull_x + 2.46}] $vcasl_riser] {
    set y [guarded $name $x 1 $upper_rail]
    via1_stripe [expr {$x + 0.22}] $y
    rect m2 [expr {min($x + 0.08, $riser - 0.185)}] [expr {$y - 0.185}] [expr {max($x + 0.36, $riser + 0.185)}] [expr {$y + 0.185}]
    via2 $riser $y
    set pad [expr {$y + 0.775}]
    via1_pad $x $pad
    control_tap $name $x $pad
}

# low-gain tie
# Both tie pmos are one two-finger device, turned to run along x, so that tie_mid is its
# middle stripe. It stands above the pull-downs with its low_off gate over mpulll's, in a
# ring of its own that takes vdd from the decode's line, run on along the top edge.
set tie_x [expr {$pull_x + 0.14}]
set tie_y [expr {$pmos_top - 1.05}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 mtie w 4 l 0.15 nf 2 guard 1 viagl 100
select cell mtie
rotate 90
centre mtie $tie_x $tie_y
rect m1 [expr {$decode_right + 1.2}] [expr {$pmos_top - 0.15}] [expr {$tie_x - 2.6}] [expr {$pmos_top + 0.15}]

# tie gates
# Each gate rises on metal2 from its track to its head, high_on's a step right of its head
# to clear mfootl's gate tap.
foreach {net head_x head_y x} [list \
        high_on [expr {$tie_x - 2.32}] [expr {$tie_y + 0.24}] [expr {$tie_x - 2.0}] \
        low_off [expr {$tie_x + 2.32}] [expr {$tie_y - 0.24}] [expr {$tie_x + 2.32}]] {
    via2 $x $track($net)
    rect m2 [expr {$x - 0.14}] [expr {$track($net) - 0.185}] [expr {$x + 0.14}] [expr {$head_y + 0.16}]
    rect m2 [expr {min($x, $head_x) - 0.14}] [expr {$head_y - 0.16}] [expr {max($x, $head_x) + 0.14}] [expr {$head_y + 0.16}]
    via1_stripe $head_x $head_y
    set reach($net) [expr {max($x, $reach($net))}]
}

# tie ends
# vcas and vcasl go on up their risers past the pull-downs and rise on metal2 to the outer
# stripes, vcas to the upper one, and vcasl to the lower one after a step left that clears
# mpulll's gate tap.
set tie_step [expr {$upper_rail + 2.35}]
set vcasl_drop [expr {$vcasl_riser - 0.7}]
rect m3 [expr {$vcas_riser - 0.2}] [expr {$res_cas_y + 1.65}] [expr {$vcas_riser + 0.2}] [expr {$tie_step + 0.2}]
rect m3 [expr {$vcasl_riser - 0.2}] [expr {$upper_rail + 1.47}] [expr {$vcasl_riser + 0.2}] [expr {$tie_step + 0.2}]
rect m3 [expr {$vcasl_drop - 0.2}] [expr {$tie_step - 0.2}] [expr {$vcasl_riser + 0.2}] [expr {$tie_step + 0.2}]
foreach {x y} [list $vcas_riser [expr {$tie_y + 0.48}] $vcasl_drop [expr {$tie_y - 0.48}]] {
    via2 $x $tie_step
    rect m2 [expr {$x - 0.14}] [expr {$tie_step - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    via1_pad $x $y
}

# control tracks
foreach net {high_on low_on high_off low_off} {
    rect m3 $decode_right [expr {$track($net) - 0.2}] [expr {$reach($net) + 0.2}] [expr {$track($net) + 0.2}]
}

# decode rows
ring $decode_left $nmos_bottom $decode_right $nmos_top subconn_guard_draw
ring $decode_left $pmos_bottom [expr {$decode_right + 1.2}] $pmos_top nwell_draw
rect m1 [expr {$decode_left - 0.15}] $upper_rail [expr {$decode_right + 0.15}] [expr {$nmos_bottom + 0.15}]
rect mcon [expr {$decode_left + 0.4}] [expr {$nmos_bottom - 0.085}] [expr {$decode_right - 0.4}] [expr {$nmos_bottom + 0.085}]
rect m1 [expr {$g_left - 0.7}] [expr {$pmos_top - 0.15}] [expr {$decode_right + 1.35}] [expr {$pmos_top + 0.15}]
rect mcon [expr {$decode_left + 0.4}] [expr {$pmos_top - 0.085}] [expr {$decode_right + 0.8}] [expr {$pmos_top + 0.085}]
# The upper pmos ring takes vdd from the decode's.
rect m1 [expr {$decode_right + 0.75}] [expr {$upper_ring_top - 0.15}] [expr {$decode_right + 1.15}] [expr {$pmos_bottom + 0.15}]
rect m1 [expr {$decode_right + 0.75}] [expr {$pmos_bottom - 0.15}] [expr {$decode_right + 1.35}] [expr {$pmos_bottom + 0.15}]
centred mcon [expr {$decode_right + 1.2}] $pmos_bottom 0.17 0.17

# decode columns
# Each column lists its nmos stripes, its pmos stripes, its gate net and the side of its
# gate line where that net's track is reached. A dash is a node joined on metal1 in the
# pmos row, and the slow entry keeps a wider column for mslowp.
proc column {name x nmos pmos input side} {
    set ny $::nmos_y
    set py $::decode_pmos_y
    place ${name}n $x $ny sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0
    place ${name}p $x $py sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 nf 1 guard 0
    rect m1 [expr {$x - 0.145}] [expr {$ny + 0.37}] [expr {$x + 0.145}] [expr {$py - 0.415}]
    # a bare gate pad is below the metal1 area rule
    centred m1 $x [expr {$ny - 0.485}] 0.34 0.26
    set pad [expr {$x + $side * 0.82}]
    set y $::track($input)
    rect m1 [expr {min($x, $pad - 0.16)}] [expr {$y - 0.15}] [expr {max($x, $pad + 0.16)}] [expr {$y + 0.15}]
    via1 $pad $y
    centred m2 $pad $y 0.28 0.37
    via2 $pad $y
    foreach n $nmos p $pmos sign {-1 1} {
        set nx [expr {$x + $sign * 0.22}]
        set px [expr {$x + $sign * 0.395}]
        if {$n eq "vss"} {
            via1_stripe $nx $ny
            rect m2 [expr {$nx - 0.14}] [expr {$::nmos_bottom - 0.16}] [expr {$nx + 0.14}] [expr {$ny + 0.16}]
            via1 $nx $::nmos_bottom
        }
        if {$p eq "vdd"} {
            via1_stripe $px $py
            rect m2 [expr {$px - 0.14}] [expr {$py - 0.16}] [expr {$px + 0.14}] [expr {$::pmos_top + 0.16}]
            via1 $px $::pmos_top
        }
        if {$n eq $p} {
            via1_stripe $nx $ny
            via1_stripe $px $py
            rect m2 [expr {min($nx, $px) - 0.14}] [expr {$ny - 0.16}] [expr {max($nx, $px) + 0.14}] [expr {$py + 0.16}]
            via2 [expr {($nx + $px) / 2}] $::track($n)
            continue
        }
        if {[info exists ::track($n)]} {
            via1_stripe $nx $ny
            rect m2 [expr {$nx - 0.14}] [expr {$ny - 0.16}] [expr {$nx + 0.14}] [expr {$::track($n) + 0.185}]
            via2 $nx $::track($n)
        }
        if {[info exists ::track($p)]} {
            via1_stripe $px $py
            rect m2 [expr {$px - 0.14}] [expr {$::track($p) - 0.185}] [expr {$px + 0.14}] [expr {$py + 0.16}]
            via2 $px $::track($p)
        }
    }
}
set column_x [expr {$decode_left + 1.0}]
foreach {name nmos pmos input side} {
        mi2 {vss enable} {vdd enable} enb -1
        mi5 {vss gain_b} {vdd gain_b} gain -1
        slow {} {} {} 0
        mi3 {vss late} {vdd late} slow 1
        mi4 {vss late_b} {vdd late_b} late 1
        mh1 {high_n high_off} {vdd high_off} en -1
        mh2 {high_n vss} {high_off -} gain -1
        mh3 {vss high_n} {- vdd} late -1
        mi6 {vss high_on} {vdd high_on} high_off -1
        ml1 {low_n low_off} {vdd low_off} en -1
        ml2 {low_n vss} {low_off -} gain_b -1
        ml3 {vss low_n} {- vdd} late_b -1
        mi7 {vss low_on} {vdd low_on} low_off -1} {
    if {$name eq "slow"} {
        set slow_column [expr {$column_x + 2.5 - 0.825}]
        set column_x [expr {$column_x + 5.0}]
        continue
    }
    set column_at($name) $column_x
    column $name $column_x $nmos $pmos $input $side
    set column_x [expr {$column_x + 1.65}]
}
foreach {left right} {mh2 mh3 ml2 ml3} {
    rect m1 [expr {$column_at($left) + 0.28}] [expr {$decode_pmos_y - 0.15}] [expr {$column_at($right) - 0.28}] [expr {$decode_pmos_y + 0.15}]
}

# mslowp
# The slow stage's pmos stands alone in its column: its source rises to the ring, its drain
# drops to slow, and its gate takes gain from its lower pads.
place mslowp $slow_column $decode_pmos_y sky130_fd_pr__pfet_01v8 w 0.42 l 4 nf 1 guard 0
set source [expr {$slow_column - 2.145}]
set drain [expr {$slow_column + 2.145}]
via1_stripe $source $decode_pmos_y
rect m2 [expr {$source - 0.14}] [expr {$decode_pmos_y - 0.16}] [expr {$source + 0.14}] [expr {$pmos_top + 0.16}]
via1 $source $pmos_top
via1_stripe $drain $decode_pmos_y
rect m2 [expr {$drain - 0.14}] [expr {$track(slow) - 0.185}] [expr {$drain + 0.14}] [expr {$decode_pmos_y + 0.16}]
via2 $drain $track(slow)
set gate [expr {$slow_column - 1.0}]
set pad [expr {$decode_pmos_y - 0.53}]
centred m1 $gate $pad 0.32 0.3
via1 $gate $pad
rect m2 [expr {$gate - 0.14}] [expr {$track(gain) - 0.185}] [expr {$gate + 0.14}] [expr {$pad + 0.16}]
via2 $gate $track(gain)

# slow stage
# mdelay, turned to run along x, and mslown share a p-tap ring below the decode, and slow
# joins mdelay's gate to mslown's drain on metal1 between them. slow and gain rise to the
# channel where mi3 and mh2 take them.
ring $decode_left $slow_bottom $decode_right $slow_top subconn_guard_draw
set slow_y [expr {($slow_bottom + $slow_top) / 2}]
set delay_x [expr {$decode_left + 5.14}]
set slown_x [expr {$delay_x + 11.33}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 mdelay w 8 l 4 nf 1 guard 0
select cell mdelay
rotate 90
centre mdelay $delay_x $slow_y
place mslown $slown_x $slow_y sky130_fd_pr__nfet_01v8 w 0.42 l 12 nf 1 guard 0
foreach side {1 -1} {
    rect li [expr {$delay_x - 3.9}] [expr {$slow_y + $side * 2.06}] [expr {$delay_x + 3.9}] \
        [expr {$slow_y + $side * ($slow_top - $slow_y)}]
}
rect li [expr {$slown_x + 6.06}] [expr {$slow_y - 0.085}] $decode_right [expr {$slow_y + 0.085}]
rect m1 [expr {$delay_x + 4.16}] [expr {$slow_y - 0.15}] [expr {$slown_x - 6.03}] [expr {$slow_y + 0.15}]
set slow_x [expr {$column_at(mi3) + 0.82}]
set gain_up [expr {$column_at(mh2) - 0.82}]
foreach {x y net} [list $slow_x $slow_y slow $gain_up [expr {$slow_y + 0.485}] gain] {
    centred m1 $x $y 0.32 0.32
    via1 $x $y
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$track($net) + 0.185}]
    via2 $x $track($net)
}
foreach y [list $slow_bottom $slow_top] {
    rect m1 [expr {$decode_left - 0.15}] [expr {$y - 0.15}] [expr {$decode_right + 0.15}] [expr {$y + 0.15}]
    rect mcon [expr {$decode_left + 0.4}] [expr {$y - 0.085}] [expr {$decode_right - 0.4}] [expr {$y + 0.085}]
}
rect m1 [expr {$decode_right - 0.3}] $slow_top [expr {$decode_right + 0.15}] $upper_rail

# tracks
# Each net's track runs from its first connection to its last, or to the left edge where it
# meets its line from below.
set edge_line(enb) [expr {$g_left + 0.2}]
set edge_line(enable) [expr {$g_left + 0.9}]
set edge_line(en) [expr {$g_left + 1.6}]
set edge_line(gain) [expr {$g_left + 2.3}]
foreach {net from to} [list \
        gain $edge_line(gain) $gain_up \
        low_n [expr {$column_at(ml1) - 0.22}] [expr {$column_at(ml3) + 0.22}] \
        slow [expr {$slow_column + 2.145}] $slow_x \
        high_n [expr {$column_at(mh1) - 0.22}] [expr {$column_at(mh3) + 0.22}] \
        high_on [expr {$column_at(mi6) + 0.3}] $decode_right \
        en $edge_line(en) [expr {$column_at(ml1) - 0.82}] \
        low_on [expr {$column_at(mi7) + 0.3}] $decode_right \
        enable $edge_line(enable) [expr {$column_at(mi2) + 0.3}] \
        late_b [expr {$column_at(mi4) + 0.3}] [expr {$column_at(ml3) - 0.82}] \
        high_off [expr {$column_at(mh1) + 0.3}] $decode_right \
        enb $edge_line(enb) [expr {$column_at(mi2) - 0.82}] \
        late [expr {$column_at(mi3) + 0.3}] [expr {$column_at(mh3) - 0.82}] \
        low_off [expr {$column_at(ml1) + 0.3}] $decode_right \
        gain_b [expr {$column_at(mi5) + 0.3}] [expr {$column_at(ml2) - 0.82}]] {
    rect m3 [expr {min($from, $to) - 0.2}] [expr {$track($net) - 0.2}] [expr {max($from, $to) + 0.2}] [expr {$track($net) + 0.2}]
}

# lines to the decode
# enb, enable, en and gain rise from the switches on metal3 and step left, each at a height
# of its own, to the decode's left edge, the one bound for the highest track outermost, and
# vdd rises on metal2 outside them to the pmos ring.
foreach {net x step} [list enb $enb_x 0.7 enable $enable_x 1.4 en $en_x 2.1 gain $gain_x 2.8] {
    set bottom [expr {$net eq "enb" ? $enable_rail : ($net eq "enable" ? $enable_line : $lane_top)}]
    set y [expr {$lane_top + $step}]
    rect m3 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$edge_line($net) - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$edge_line($net) - 0.2}] [expr {$y - 0.2}] [expr {$edge_line($net) + 0.2}] [expr {$track($net) + 0.2}]
}
set vdd_edge [expr {$g_left - 0.4}]
set vdd_step [expr {$slow_bottom - 0.6}]
rect m2 [expr {$vdd_x - 0.14}] [expr {$lane_top - 0.14}] [expr {$vdd_x + 0.14}] [expr {$vdd_step + 0.14}]
rect m2 [expr {$vdd_edge - 0.14}] [expr {$vdd_step - 0.14}] [expr {$vdd_x + 0.14}] [expr {$vdd_step + 0.14}]
rect m2 [expr {$vdd_edge - 0.14}] [expr {$vdd_step - 0.14}] [expr {$vdd_edge + 0.14}] [expr {$pmos_top + 0.16}]
via1 $vdd_edge $pmos_top

# ports
proc pin {name layer x y number use {width 0} {height 0}} {
    centred $layer $x $y $width $height
    label $name FreeSans 1 0 0 0 c $layer
    port make $number
    port use $use
    port class inout
}
pin g m3 [expr {$g_left + 0.3}] $row1 1 signal
pin s m3 [expr {($bus_left + $bus_right) / 2}] [expr {$ring_bottom - 1.3}] 2 signal
pin d m3 [expr {($bus_left + $bus_right) / 2}] [expr {$ring_top + 1.3}] 3 signal
# The macro reaches vcasl lowest, since its line runs left under the others.
pin vcas m3 $vcas_riser [expr {$channel + 7.0}] 4 signal
pin vcash m3 $vcash_riser [expr {$channel + 5.0}] 5 signal
pin vcasl m3 $vcasl_riser [expr {$channel + 1.9}] 6 signal
pin iref m2 $iref_x $channel 7 signal
pin en m3 $en_x $channel 8 signal
pin gain m3 $gain_x $channel 9 signal
# the supplies are labelled over whole metal1 straps, so that their pins in the LEF are not
# buried in the metal1 blockage
pin vdd m1 [expr {($pmos_ring_left + $pmos_ring_right) / 2}] $pmos_ring_top 10 power \
    [expr {$pmos_ring_right - $pmos_ring_left + 0.3}] 0.3
pin vss m1 [expr {($g_left + $edge) / 2}] $aux_ring 11 ground [expr {$edge - $g_left}] 0.3

gds write build/gds/lna_core.gds
lef write build/lef/lna_core.lef -hide
quit -noprompt
