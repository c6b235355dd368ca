gds read build/gds/lna_clamp.gds
gds read build/gds/lna_core.gds
load lna
units microns

source layout/drawing.tcl

# mirrored left to right, so that a mim's bottom plate contact faces left
proc place_mirrored {name x y device args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    sideways
    select clear
    centre $name $x $y
}

# A resistor turned to run along x keeps its heads l / 2 + 1 um either side of its centre.
proc place_along {name x y device args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    rotate 90
    select clear
    centre $name $x $y
}

# first metal up to fourth over one area, with each pad 0.15 um wider than its via
proc stack {x0 y0 x1 y1 {from m1} {to m4}} {
    set layers {m1 via1 m2 via2 m3 via3 m4}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set i $first} {$i <= $last} {incr i} {
        set layer [lindex $layers $i]
        if {[string match via* $layer]} {
            rect $layer $x0 $y0 $x1 $y1
        } else {
            rect $layer [expr {$x0 - 0.15}] [expr {$y0 - 0.15}] [expr {$x1 + 0.15}] [expr {$y1 + 0.15}]
        }
    }
}

# a point stack of minimum vias on a head or strap
proc point {x y {from m1} {to m4}} {
    stack [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] $from $to
}

# a stack over the 2.1 um first metal head of a resistor standing along y
proc head {x y width {to m4}} {
    stack [expr {$x - $width / 2.0}] [expr {$y - 0.8}] [expr {$x + $width / 2.0}] [expr {$y + 0.8}] m1 $to
}

# mim geometry
# A cap_mim_m3_1 unit of side a has its metal3 plate a + 1.86 um wide and a + 0.4 um tall,
# units 1.2 um apart. The top plate is metal4 from 0.395 um inside the plate's left edge to
# 1.855 um inside its right edge, where a 0.52 um metal4 strip contacts the bottom plate. In a
# column that strip runs on 0.6 um past the end plates, and the top plates join only through a
# 0.52 um strip at their middle that does the same, so every line to a top plate is drawn on
# into the plate itself.
proc plate_width {side} { return [expr {$side + 1.86}] }
proc column_height {side units} { return [expr {$units * ($side + 0.4) + ($units - 1) * 1.2}] }

# floor plan
# The RF path runs left to right along the bottom: rfin, the clamp and lg at the left edge,
# Cblk, the core with ls, en, gain and iref below it, then Cout, Rd and Rbl with ld and rfout
# at the right edge. Cbias, Ccas and Ccash sit on the core, Ccasl above Cblk, and the supply
# band and the decoupling above.
set core_x 50.5
set core_y 10.1
set rb_length 9.1
set rb_y 1.4

# Four columns of 30 um decoupling units set the width.
set unit 30
set units 11
set column [plate_width $unit]
set width [expr {4 * $column + 3 * 1.2}]

# core pins and straps, from the core's own script
set g_x [expr {$core_x - 1.2}]
set g_bottom [expr {$core_y - 3.4}]
set g_top [expr {$core_y + 3.4}]
set bus_left [expr {$core_x + 0.9}]
set bus_right [expr {$core_x + 45.66}]
set s_bottom [expr {$core_y - 6.8}]
set s_top [expr {$core_y - 3.8}]
set d_bottom [expr {$core_y + 18.6}]
set d_top [expr {$core_y + 21.4}]
set en_x [expr {$core_x + 6.74}]
set en_y [expr {$core_y + 22.0}]
set gain_x [expr {$core_x + 10.3}]
set gain_y $en_y
set iref_x [expr {$core_x + 25.2}]
set iref_y [expr {$core_y + 24.9}]
set vcas_x [expr {$core_x + 46.2}]
set vcas_y [expr {$core_y + 29.0}]
set vcash_x [expr {$core_x + 47.0}]
set vcash_y [expr {$core_y + 27.0}]
set vcasl_x [expr {$core_x + 47.8}]
set vcasl_y [expr {$core_y + 23.9}]
set vdd_y [expr {$core_y + 29.5}]
set vss_rail_bottom [expr {$core_y + 23.15}]
set vss_rail_top [expr {$core_y + 23.45}]
set vss_riser_x [expr {$core_x + 49.5}]
set vss_riser_top [expr {$core_y + 55.0}]
set core_top [expr {$core_y + 55.265}]

# clamp landing and vss plate, from the clamp's own script
# The clamp is mirrored, so that its pad landing meets rfin at the left edge.
set clamp_x 0.5
set clamp_y 80.0
set landing_bottom [expr {$clamp_y + 2.585}]
set landing_top [expr {$clamp_y + 8.985}]
set landing_right [expr {$clamp_x + 4.0}]
set plate_left [expr {$clamp_x + 4.4}]
set clamp_right [expr {$clamp_x + 17.34}]

# leaves
# The wiring below is placed from the numbers above, so stop before drawing anything if a
# leaf has another outline.
box 0 0 0 0
getcell lna_core child 0 0 parent $core_x $core_y
identify core
box 0 0 0 0
getcell lna_clamp h child 15.74 0 parent $clamp_x $clamp_y
identify clamp
foreach {name expected} [list core [list [expr {$core_x - 2.425}] [expr {$core_y - 6.8}] \
        [expr {$core_x + 49.7}] $core_top] \
        clamp [list $clamp_x [expr {$clamp_y - 1.6}] $clamp_right [expr {$clamp_y + 15.785}]]] {
    select cell $name
    foreach value [box values] reference $expected {
        if {abs($value - $reference) > 0.001} {
            puts stderr "lna: the leaf $name has the outline [box values]"
            quit -noprompt
        }
    }
    select clear
}

# esd loop
# The discharge enters on 6.4 um of metal4 at rfin, drops to the clamp's landing and returns
# from the clamp's vss plate on 6.4 um of metal4 to the vss pin just above rfin, and on
# metal3 to the supply band.
set return_bottom [expr {$landing_top + 0.4}]
set return_top [expr {$return_bottom + 6.4}]
rect m4 0 $landing_bottom $landing_right $landing_top
rect via3 [expr {$clamp_x + 0.2}] [expr {$landing_bottom + 0.2}] [expr {$landing_right - 0.3}] [expr {$landing_top - 0.2}]
rect m4 0 $return_bottom $plate_left $return_top
rect via3 0.2 [expr {$return_bottom + 0.2}] [expr {$plate_left - 0.2}] [expr {$return_top - 0.2}]

# Cblk
# The bottom plate's contact strip faces lg and the top plate reaches the core's g strap.
set cblk_side 27.3
set cblk_right [expr {$core_x - 3.1}]
set cblk_x [expr {$cblk_right - [plate_width $cblk_side] / 2}]
set cblk_y 32.5
place_mirrored cblk $cblk_x $cblk_y sky130_fd_pr__cap_mim_m3_1 w $cblk_side l $cblk_side ny 2
set cblk_strip [expr {$cblk_x - [plate_width $cblk_side] / 2 + 0.52}]
set cblk_top_plate [expr {$cblk_right - 0.395}]

# lg
set lg_y 32.5
rect m4 0 [expr {$lg_y - 2.0}] $cblk_strip [expr {$lg_y + 2.0}]

# gate link
rect m4 $cblk_top_plate $g_bottom [expr {$g_x + 0.3}] $g_top
rect via3 [expr {$g_x - 0.16}] [expr {$g_bottom + 0.1}] [expr {$g_x + 0.16}] [expr {$g_top - 0.1}]

# Rb
# Rb runs along the bottom edge from g to the right, so that a longer body only grows the
# strip. Its g head rises to the foot of the core's g strap on metal3, and its iref head
# reaches the iref line on metal2.
set rb_centre [expr {$g_x + $rb_length / 2 + 1.0}]
set rb_iref [expr {$g_x + $rb_length + 2.0}]
place_along rb $rb_centre $rb_y sky130_fd_pr__res_high_po_0p35 l $rb_length
foreach x [list $g_x $rb_iref] {
    centred m1 $x $rb_y 1.08 0.4
}
point $g_x $rb_y m1 m3
rect m3 [expr {$g_x - 0.3}] [expr {$rb_y - 0.31}] [expr {$g_x + 0.3}] $g_bottom
point $rb_iref $rb_y m1 m2
rect m2 $rb_iref [expr {$rb_y - 0.2}] $iref_x [expr {$rb_y + 0.2}]
point $iref_x $rb_y m2 m4

# Cbias and the cascode gates' mims
# The cascode gates' units fill the rest of the width in two columns of two, as tall as the
# space below the vdd bus allows. Ccas is the left column's lower unit and Ccash the other
# three. The left column is mirrored, so that its upper unit's top plate faces the right
# column's across the gap between them and joins it there, and its contact strip, 0.22 um
# from Cbias's, is joined to it. One metal3 sheet joins all bottom plates to each other and
# to Cbias's.
set cbias_side 27.3
set ccas_width 22.67
set ccas_height 27.6
set cap_bottom [expr {$core_top + 0.5}]
set cbias_x 66.0
set cbias_right [expr {$cbias_x + [plate_width $cbias_side] / 2}]
set cbias_top [expr {$cap_bottom + [column_height $cbias_side 2]}]
place cbias $cbias_x [expr {($cap_bottom + $cbias_top) / 2}] \
    sky130_fd_pr__cap_mim_m3_1 w $cbias_side l $cbias_side ny 2
set column_width [plate_width $ccas_width]
set left_column [expr {$cbias_right + 0.2}]
set right_column [expr {$left_column + $column_width + 1.2}]
set ccas_right [expr {$right_column + $column_width}]
set ccas_top [expr {$cap_bottom + [column_height $ccas_height 2]}]
set unit_height [column_height $ccas_height 1]
set upper_unit_y [expr {$ccas_top - $unit_height / 2}]
place_mirrored ccas [expr {$left_column + $column_width / 2}] [expr {$cap_bottom + $unit_height / 2}] \
    sky130_fd_pr__cap_mim_m3_1 w $ccas_width l $ccas_height
place_mirrored ccash_upper [expr {$left_column + $column_width / 2}] $upper_unit_y \
    sky130_fd_pr__cap_mim_m3_1 w $ccas_width l $ccas_height
place ccash [expr {$right_column + $column_width / 2}] [expr {($cap_bottom + $ccas_top) / 2}] \
    sky130_fd_pr__cap_mim_m3_1 w $ccas_width l $ccas_height ny 2
rect m3 $cbias_right $cap_bottom $ccas_right $ccas_top
rect m4 [expr {$cbias_right - 0.5}] $cap_bottom [expr {$left_column + 0.5}] $ccas_top
rect m4 [expr {$right_column - 1.6}] [expr {$upper_unit_y - 1.0}] [expr {$right_column + 1.0}] [expr {$upper_unit_y + 1.0}]

# Ccasl
# Ccasl is the one 30 um unit that fits above Cblk, between the clamp and the vdd line. It is
# mirrored, so that its top plate lies on the right and its bottom plate and contact strip
# meet the clamp's own vss metal at the clamp's edge.
set ccasl_left [expr {$clamp_right - 0.02}]
set ccasl_top [expr {$cap_bottom + [column_height $unit 1]}]
place_mirrored ccasl [expr {$ccasl_left + [plate_width $unit] / 2}] [expr {($cap_bottom + $ccasl_top) / 2}] \
    sky130_fd_pr__cap_mim_m3_1 w $unit l $unit

# iref, en and gain
# The en strap is too narrow for a metal3 pad, so its via3 stands alone, like gain's.
point $iref_x $iref_y m2 m4
rect m4 [expr {$iref_x - 0.25}] 0 [expr {$iref_x + 0.25}] [expr {$cap_bottom + 1.0}]
foreach {x y} [list $en_x $en_y $gain_x $gain_y] {
    centred via3 $x $y 0.32 0.32
    rect m4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# cascode gates
# vcas rises straight into Ccas. vcash turns right below the plates to rise into the right
# column. vcasl runs left under both, crosses iref on metal3, and rises between Cblk and the
# core into Ccasl.
foreach {x y} [list $vcas_x $vcas_y $vcash_x $vcash_y $vcasl_x $vcasl_y] {
    centred via3 $x $y 0.32 0.32
}
rect m4 [expr {$vcas_x - 0.25}] [expr {$vcas_y - 0.25}] [expr {$vcas_x + 0.25}] [expr {$cap_bottom + 1.0}]
set vcash_right [expr {$right_column + 1.0}]
rect m4 [expr {$vcash_x - 0.25}] [expr {$vcash_y - 0.25}] [expr {$vcash_x + 0.25}] [expr {$cap_bottom - 1.0}]
rect m4 [expr {$vcash_x - 0.25}] [expr {$cap_bottom - 1.5}] [expr {$vcash_right + 0.25}] [expr {$cap_bottom - 1.0}]
rect m4 [expr {$vcash_right - 0.25}] [expr {$cap_bottom - 1.5}] [expr {$vcash_right + 0.25}] [expr {$cap_bottom + 1.0}]
set vcasl_riser [expr {$cblk_right + 0.35}]
rect m4 [expr {$iref_x + 0.8}] [expr {$vcasl_y - 0.25}] [expr {$vcasl_x + 0.25}] [expr {$vcasl_y + 0.25}]
rect m4 [expr {$vcasl_riser - 0.25}] [expr {$vcasl_y - 0.25}] [expr {$iref_x - 0.8}] [expr {$vcasl_y + 0.25}]
foreach x [list [expr {$iref_x - 0.95}] [expr {$iref_x + 0.95}]] {
    point $x $vcasl_y m3 m4
}
rect m3 [expr {$iref_x - 1.11}] [expr {$vcasl_y - 0.31}] [expr {$iref_x + 1.11}] [expr {$vcasl_y + 0.31}]
rect m4 [expr {$vcasl_riser - 0.25}] [expr {$vcasl_y - 0.25}] [expr {$vcasl_riser + 0.25}] [expr {$cap_bottom + 1.0}]

# ls
# ls leaves the whole right part of the s bus straight down to its pin.
set ls_left [expr {$core_x + 28.0}]
rect m4 $ls_left 0 $bus_right $s_top
rect via3 [expr {$ls_left + 0.2}] [expr {$s_bottom + 0.2}] [expr {$bus_right - 0.2}] [expr {$s_top - 0.2}]

# ld
set ld_left [expr {$core_x + 30.4}]
set ld_top [expr {$d_top - 0.4}]
rect m4 $ld_left $d_bottom $width $ld_top
rect via3 [expr {$ld_left + 0.2}] [expr {$d_bottom + 0.2}] [expr {$bus_right - 0.2}] [expr {$ld_top - 0.2}]

# Cout
# Cout sits below the ld line with its bottom plate's strip on ld and its top plate on rfout.
set cout_side 14.85
set cout_x 109.0
set cout_y 12.5
place_mirrored cout $cout_x $cout_y sky130_fd_pr__cap_mim_m3_1 w $cout_side l $cout_side
set cout_strip [expr {$cout_x - [plate_width $cout_side] / 2}]
rect m4 [expr {$cout_strip + 0.02}] $cout_y [expr {$cout_strip + 0.5}] $d_bottom
set rfout_y $cout_y
rect m4 [expr {$cout_x + [plate_width $cout_side] / 2 - 0.5}] [expr {$rfout_y - 1.0}] $width [expr {$rfout_y + 1.0}]

# Rbl
# Rbl hangs from the rfout line to the core's vss rail, drawn out on first metal under ld.
set rbl_x 124.0
set rbl_length 3.2
set rbl_y [expr {$rfout_y + $rbl_length / 2 + 1.0}]
place rbl $rbl_x $rbl_y sky130_fd_pr__res_high_po_0p69 l $rbl_length
head $rbl_x $rfout_y 0.4
set rbl_vss [expr {$rbl_y + $rbl_length / 2 + 1.0}]
rect m1 [expr {$core_x + 49.7}] $vss_rail_bottom [expr {$rbl_x + 0.25}] $vss_rail_top
rect m1 [expr {$rbl_x - 0.25}] $rbl_vss [expr {$rbl_x + 0.25}] $vss_rail_top

# Rd
set rd_x 128.0
set rd_length 4.9
set ld_y [expr {($d_bottom + $ld_top) / 2}]
set rd_y [expr {$ld_y + $rd_length / 2 + 1.0}]
set rd_vdd [expr {$rd_y + $rd_length / 2 + 1.0}]
place rd $rd_x $rd_y sky130_fd_pr__res_high_po_1p41 l $rd_length
head $rd_x $ld_y 0.9
head $rd_x $rd_vdd 0.9 m2

# supply band
# vdd runs on a metal4 bus along the band and vss on metal3 under it, so that the bus also
# couples vdd to vss.
set band_bottom [expr {$ccas_top + 1.3}]
set vdd_bus_top [expr {$band_bottom + 4.0}]
set damp_bus_bottom [expr {$band_bottom + 5.1}]
set damp_bus_top [expr {$band_bottom + 8.0}]
set decoupling_bottom [expr {$band_bottom + 9.0}]
set damp_x 120.0
set damp_y [expr {$band_bottom + 3.8}]
rect m4 0 $band_bottom $width $vdd_bus_top

# vdd lines
set vdd_line 50.0
stack [expr {$core_x + 5.1}] [expr {$vdd_y - 0.16}] [expr {$core_x + 6.2}] [expr {$vdd_y + 0.16}]
rect m4 $vdd_line [expr {$vdd_y - 0.35}] [expr {$core_x + 6.35}] [expr {$vdd_y + 0.35}]
rect m4 $vdd_line [expr {$vdd_y - 0.35}] [expr {$vdd_line + 1.0}] $band_bottom

# Rd's line runs on metal2 under Ccash to the foot of Rdamp's lower stack, which stands on
# the vdd bus, because Ccash covers metal3 and metal4 up to the right edge.
rect m2 [expr {$rd_x - 0.6}] $rd_vdd [expr {$rd_x + 0.6}] [expr {$damp_y - 2.5}]

# vss
# The clamp's return on metal3 and the core's vss riser join the band's metal3, the latter
# through Ccas's bottom plate over the core's top right corner.
set vss_right [expr {$damp_x - 10.6}]
rect m3 0 $cbias_top $vss_right $decoupling_bottom
rect m3 0 $return_bottom $clamp_right $cbias_top
rect m1 [expr {$vss_riser_x - 0.2}] $vss_riser_top [expr {$vss_riser_x + 0.2}] [expr {$cap_bottom - 0.2}]
point $vss_riser_x [expr {$cap_bottom - 0.5}] m1 m3
rect m3 [expr {$vss_riser_x - 0.31}] [expr {$cap_bottom - 0.81}] [expr {$vss_riser_x + 0.31}] [expr {$cap_bottom + 0.5}]

# Rdamp, from the vdd bus below to the damp bus above
place rdamp $damp_x $damp_y sky130_fd_pr__res_generic_po w 20 l 3.1
stack [expr {$damp_x - 9.8}] [expr {$damp_y - 3.45}] [expr {$damp_x + 9.8}] [expr {$damp_y - 1.8}]
stack [expr {$damp_x - 9.8}] [expr {$damp_y + 1.8}] [expr {$damp_x + 9.8}] [expr {$damp_y + 3.45}]
set damp_left [expr {$column + 1.2}]
rect m4 $damp_left $damp_bus_bottom $width $damp_bus_top

# decoupling
# Csup is the left column and Cdamp the other three, eleven units of 30 um each. Their
# bottom plates join in one metal3 sheet on vss. Csup's top plate reaches down to the vdd bus
# and Cdamp's to the damp bus, past the ends of the bottom plate strips.
set decoupling_top [expr {$decoupling_bottom + [column_height $unit $units]}]
set decoupling_y [expr {($decoupling_bottom + $decoupling_top) / 2}]
place csup [expr {$column / 2}] $decoupling_y sky130_fd_pr__cap_mim_m3_1 w $unit l $unit ny $units
place cdamp [expr {($damp_left + $width) / 2}] $decoupling_y sky130_fd_pr__cap_mim_m3_1 \
    w $unit l $unit nx 3 ny $units
rect m3 0 $decoupling_bottom $width $decoupling_top
rect m4 0.395 $vdd_bus_top [expr {$column - 1.855}] [expr {$decoupling_bottom + 1.0}]
for {set i 1} {$i < 4} {incr i} {
    set left [expr {$i * ($column + 1.2)}]
    rect m4 [expr {$left + 0.395}] $damp_bus_top [expr {$left + $column - 1.855}] [expr {$decoupling_bottom + 1.0}]
}

# pins
proc pin {name layer x0 y0 x1 y1 number use class} {
    box $x0 $y0 $x1 $y1
    label $name FreeSans 1 0 0 0 c $layer
    port make $number
    port use $use
    port class $class
}
pin rfin m4 0 $landing_bottom $landing_right $landing_top 1 signal input
pin lg m4 0 [expr {$lg_y - 2.0}] 2.0 [expr {$lg_y + 2.0}] 2 signal input
pin ls m4 $ls_left 0 $bus_right 1.0 3 signal inout
pin ld m4 [expr {$width - 2.0}] $d_bottom $width $ld_top 4 signal inout
pin rfout m4 [expr {$width - 2.0}] [expr {$rfout_y - 1.0}] $width [expr {$rfout_y + 1.0}] 5 signal output
pin en m4 [expr {$en_x - 0.25}] 0 [expr {$en_x + 0.25}] 1.0 6 signal input
pin gain m4 [expr {$gain_x - 0.25}] 0 [expr {$gain_x + 0.25}] 1.0 7 signal input
pin iref m4 [expr {$iref_x - 0.25}] 0 [expr {$iref_x + 0.25}] 1.0 8 signal input
pin vdd m4 0 $band_bottom 2.0 $vdd_bus_top 9 power inout
pin vss m4 0 $return_bottom $plate_left $return_top 10 ground inout

gds write build/gds/lna.gds
lef write build/lef/lna.lef -hide
quit -noprompt
