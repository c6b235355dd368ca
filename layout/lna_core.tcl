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
proc gate_bar {first count yc side {margin 0.2} {second_row 1}} {
    set left [expr {[gate $first] - 0.165}]
    set right [expr {[gate [expr {$first + $count - 1}]] + 0.165}]
    set outer [expr {$second_row ? 3.30 : 2.94}]
    rect poly $left [expr {$yc + $side * 2.61}] $right [expr {$yc + $side * $outer}]
    if {$second_row} {
        rect li $left [expr {$yc + $side * 2.69}] $right [expr {$yc + $side * 3.205}]
        for {set i [expr {$side > 0 ? 0 : 1}]} {$i < $count} {incr i 2} {
            centred pc [gate [expr {$first + $i}]] [expr {$yc + $side * 3.12}] 0.17 0.17
            centred mcon [gate [expr {$first + $i}]] [expr {$yc + $side * 3.12}] 0.17 0.17
        }
    }
    rect m1 [expr {[gate $first] - $margin}] [expr {$yc + $side * 2.66}] \
        [expr {[gate [expr {$first + $count - 1}]] + $margin}] \
        [expr {$yc + $side * ($second_row ? 3.26 : 2.89)}]
}

# floor plan
set row1 0.0
set row2 6.8
set active 2.45
set split 0.25
set m1_first 3
set mb_first 45
set m1_second 55
set dummy_right 97
set fingers 40
set mirror_fingers 8
set ring_left -1.2
set ring_right [expr {[gate $dummy_right] + 1.2}]
set ring_bottom [expr {$row1 - 4.0}]
set ring_top [expr {$row2 + 4.0}]
set g_left -1.5
set g_right [expr {$ring_right + 0.3}]
set vcas_right 48.8
set channel 14.2
set aux_ring 15.5
set enable_rail 22.7
set edge 49.7

# input pair and mirror rows
# M1's halves keep MB between them, and M2 and MBC sit above in the same columns.
# M1's mcons cover the half of each stripe that its strap leaves from, s below and x
# above, and M2's likewise, so that the metal of neighbouring stripes does not run
# side by side.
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
    gate_bar $first $fingers $row2 1
    gate_bar $first $fingers $row2 -1 0.2 0
}
gate_bar $mb_first $mirror_fingers $row1 1 0.44
gate_bar $mb_first $mirror_fingers $row1 -1 0.2 0
gate_bar $mb_first $mirror_fingers $row2 1
gate_bar $mb_first $mirror_fingers $row2 -1 0.2 0

# s and d buses
set bus_left [expr {[stripe $m1_first 0] - 0.3}]
set bus_right [expr {[stripe $m1_second $fingers] + 0.3}]
set s_bus_bottom [expr {$ring_bottom - 2.8}]
set d_bus_top [expr {$ring_top + 2.8}]
rect m3 $bus_left $s_bus_bottom $bus_right [expr {$ring_bottom + 0.2}]
rect m3 $bus_left [expr {$ring_top - 0.2}] $bus_right $d_bus_top

# input pair straps
# M1's outer stripes are sources, so x sits only on stripes shared by two fingers.
# Even stripes carry s down into its bus and d up into its own, odd ones x from row to
# row, and the gate stacks sit between the straps that cross each gate bar.
foreach first [list $m1_first $m1_second] {
    for {set j 0} {$j <= $fingers} {incr j} {
        set x [stripe $first $j]
        if {$j % 2 == 0} {
            strap $x [expr {$s_bus_bottom + 0.2}] [expr {$row1 - $split}] \
                [expr {$row1 - $active}] [expr {$row1 - $split - 0.03}]
            rect via2 [expr {$x - 0.14}] [expr {$s_bus_bottom + 0.3}] [expr {$x + 0.14}] [expr {$ring_bottom - 0.5}]
            strap $x [expr {$row2 + $split}] [expr {$d_bus_top - 0.2}] \
                [expr {$row2 + $split + 0.03}] [expr {$row2 + $active}]
            rect via2 [expr {$x - 0.14}] [expr {$ring_top + 0.1}] [expr {$x + 0.14}] [expr {$d_bus_top - 0.3}]
            if {$j > 0 && $j < $fingers} {
                stack $x [expr {$row1 + 2.96}]
            }
        } else {
            strap $x [expr {$row1 + $split}] [expr {$row2 - $split}] \
                [expr {$row1 + $split + 0.03}] [expr {$row1 + $active}] \
                [expr {$row2 - $active}] [expr {$row2 - $split - 0.03}]
            stack $x [expr {$row1 - 2.96}]
            stack $x [expr {$row2 + 2.96}]
        }
    }
}

# x
# The straps of each half join on metal2 between the rows, and the halves join on
# metal3 over the lower half of M2's row, where only x straps lie.
set x_bridge [expr {$row2 - 1.8}]
foreach first [list $m1_first $m1_second] {
    rect m2 [expr {[stripe $first 1] - 0.14}] [expr {$row1 + 3.3}] \
        [expr {[stripe $first [expr {$fingers - 1}]] + 0.14}] [expr {$row2 - 2.64}]
    for {set j 1} {$j < $fingers} {incr j 2} {
        via2 [stripe $first $j] $x_bridge
    }
}
rect m3 [expr {[stripe $m1_first 1] - 0.2}] [expr {$x_bridge - 0.4}] \
    [expr {[stripe $m1_second [expr {$fingers - 1}]] + 0.2}] [expr {$x_bridge + 0.4}]

# g
rect m3 $g_left [expr {$row1 + 2.5}] $g_right [expr {$row1 + 3.4}]
rect m3 $g_left [expr {$row1 - 3.4}] $g_right [expr {$row1 - 2.5}]
rect m3 [expr {$g_right - 0.6}] [expr {$row1 - 3.4}] $g_right [expr {$row1 + 3.4}]
rect m3 $g_left [expr {$row1 - 3.4}] [expr {$g_left + 0.6}] [expr {$channel + 0.2}]

# vcas
rect m3 [expr {$bus_left + 0.1}] [expr {$row2 + 2.5}] $vcas_right [expr {$row2 + 3.4}]
rect m3 [expr {$vcas_right - 0.6}] [expr {$row2 + 2.5}] $vcas_right [expr {$channel + 0.2}]

# mirror straps
# MB's even stripes are vss and MBC's are iref, which lands on MB's gate bar. The odd
# stripes of both are the mirror node, which crosses the iref straps and joins on metal3.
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
        via2 $x [expr {$row1 + 4.0}]
    }
}
rect m3 [expr {[stripe $mb_first 1] - 0.2}] [expr {$row1 + 3.75}] \
    [expr {[stripe $mb_first [expr {$mirror_fingers - 1}]] + 0.2}] [expr {$row1 + 4.25}]

# cascode gate
set cascode_x [stripe $mb_first 2]
strap $cascode_x [expr {$row2 + 2.8}] [expr {$channel + 0.2}] [expr {$row2 + 2.83}] [expr {$row2 + 3.09}]

# switches
# Each nmos switch has a guard ring of its own, tied to its source on local
# interconnect. The pull-downs take the drain down to the channel and the gate up to
# the enable rail.
proc guarded {name x w} {
    set y [expr {$::aux_ring + $w / 2.0 + 0.785}]
    place $name $x $y sky130_fd_pr__nfet_01v8 w $w l 0.15 nf 1 guard 1 viagb 100
    rect li [expr {$x - 0.875}] [expr {$y - 0.085}] [expr {$x - 0.135}] [expr {$y + 0.085}]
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

set vcas_switch 47.0
pull_down mgate [expr {$g_left + 0.08}] 0.42
pull_down mcascode [expr {$cascode_x - 0.22}] 0.42
pull_down mdiv [expr {$iref_x - 0.22}] 2
pull_down mvcas $vcas_switch 0.42

# channel
set cascode_riser 44.64
set vcas_riser 48.5
via2 [expr {$g_left + 0.3}] $channel
rect m3 [expr {$cascode_x - 0.2}] [expr {$channel - 0.2}] [expr {$cascode_riser + 0.2}] [expr {$channel + 0.2}]
via2 $cascode_x $channel
via2 $cascode_riser $channel
via2 $vcas_riser $channel
rect m2 [expr {$vcas_switch + 0.08}] [expr {$channel - 0.2}] [expr {$vcas_riser + 0.14}] [expr {$channel + 0.08}]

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
rect m3 [expr {$g_left - 0.3}] [expr {$enable_rail - 0.2}] [expr {$vcas_switch + 0.2}] [expr {$enable_rail + 0.2}]

# replica diode
# Its shared middle stripe is the drain, tied up to the gate bar.
set rep_x 19.5
set rep_y [expr {$aux_ring + 3.285}]
place mrep $rep_x $rep_y sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 guard 1 viagb 100
foreach side {1 -1} {
    rect li [expr {$rep_x + $side * 1.135}] [expr {$rep_y - 0.085}] [expr {$rep_x + $side * 0.395}] [expr {$rep_y + 0.085}]
}
rect poly [expr {$rep_x - 0.405}] [expr {$rep_y + 2.61}] [expr {$rep_x + 0.405}] [expr {$rep_y + 2.94}]
rect m1 [expr {$rep_x - 0.385}] [expr {$rep_y + 2.66}] [expr {$rep_x + 0.385}] [expr {$rep_y + 2.89}]
rect m1 [expr {$rep_x - 0.115}] [expr {$rep_y + 2.4}] [expr {$rep_x + 0.115}] [expr {$rep_y + 2.7}]
centred m1 [expr {$rep_x - 0.24}] [expr {$rep_y - 2.775}] 0.34 0.26
via1_pad $rep_x [expr {$rep_y + 2.775}]

# vss rail
rect m1 $g_left [expr {$aux_ring - 0.15}] $edge [expr {$aux_ring + 0.15}]
rect m1 $g_left $ring_top [expr {$g_left + 0.6}] $aux_ring
rect m1 [expr {$edge - 0.4}] [expr {$aux_ring - 0.15}] $edge 28.0

# divider resistors
# rtop and rtopv share the upper gencell, rcas and rcasv the lower one. Both are turned
# to run along x and end at res_right, where the cascode and vcas taps meet, and the
# heads of a resistor of length l lie l / 2 + 1 um either side of its centre.
set res_right 47.0
set res_cas_y 24.6
set res_top_y [expr {$res_cas_y + 2.91}]
foreach {name l y} [list res_top 28 $res_top_y res_cas 20 $res_cas_y] {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx 2
    select cell $name
    rotate 90
    centre $name [expr {$res_right - $l / 2.0 - 2.645}] $y
    set head($name) [expr {$res_right - $l - 3.645}]
    rect mcon [expr {$res_right - 0.085}] [expr {$y - 0.855}] [expr {$res_right + 0.085}] [expr {$y + 0.855}]
    rect m1 [expr {$res_right - 0.145}] [expr {$y - 0.9}] [expr {$res_right + 0.145}] [expr {$y + 0.9}]
    rect m1 $res_right [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
    rect m1 [expr {$head($name) - 0.2}] [expr {$y - 0.54}] [expr {$head($name) + 0.2}] [expr {$y + 0.54}]
}

# resistor taps
set tap_right [expr {$res_right - 1.645}]
rect m1 [expr {$tap_right - 0.2}] [expr {$res_cas_y + 0.29}] [expr {$tap_right + 0.2}] [expr {$res_top_y - 0.29}]
rect m1 [expr {$tap_right - 0.2}] [expr {$res_cas_y + 1.3}] [expr {$vcas_riser + 0.2}] [expr {$res_cas_y + 1.6}]
via1 $vcas_riser [expr {$res_cas_y + 1.45}]
rect m2 [expr {$vcas_riser - 0.14}] [expr {$channel - 0.2}] [expr {$vcas_riser + 0.14}] [expr {$res_cas_y + 1.61}]
via1_pad $cascode_riser [expr {$res_cas_y - 0.415}]
via1_pad $cascode_riser [expr {$res_top_y + 0.415}]
rect m2 [expr {$cascode_riser - 0.14}] [expr {$channel - 0.2}] [expr {$cascode_riser + 0.14}] [expr {$res_top_y + 0.575}]

# top and replica risers
set top_x [expr {$cas_x + 0.395}]
via1_stripe $top_x $pmos_y
rect m2 [expr {$top_x - 0.14}] [expr {$pmos_y - 0.16}] [expr {$top_x + 0.14}] [expr {$res_top_y + 0.14}]
rect m2 [expr {$top_x - 0.14}] [expr {$res_top_y - 0.14}] [expr {$head(res_top) + 0.2}] [expr {$res_top_y + 0.14}]
via1 $head(res_top) $res_top_y
rect m2 [expr {$rep_x - 0.14}] [expr {$rep_y + 2.6}] [expr {$rep_x + 0.14}] [expr {$res_cas_y + 0.14}]
rect m2 [expr {$rep_x - 0.14}] [expr {$res_cas_y - 0.14}] [expr {$head(res_cas) + 0.2}] [expr {$res_cas_y + 0.14}]
via1 $head(res_cas) $res_cas_y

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
pin vcas m3 [expr {$vcas_right - 0.3}] [expr {$row2 + 2.95}] 4 signal
pin iref m2 $iref_x $channel 5 signal
pin en m3 [expr {($inv_p_x + $inv_n_x) / 2}] $channel 6 signal
# the supplies are labelled over whole metal1 straps, so that their pins in the LEF are not
# buried in the metal1 blockage
pin vdd m1 [expr {($pmos_ring_left + $pmos_ring_right) / 2}] $pmos_ring_top 7 power \
    [expr {$pmos_ring_right - $pmos_ring_left + 0.3}] 0.3
pin vss m1 [expr {($g_left + $edge) / 2}] $aux_ring 8 ground [expr {$edge - $g_left}] 0.3

gds write build/gds/lna_core.gds
lef write build/lef/lna_core.lef -hide
quit -noprompt
