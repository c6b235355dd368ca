load lna_clamp
units microns

proc rect {layer left bottom right top} {
    box $left $bottom $right $top
    paint $layer
}

# device
# Sources, not drains, take the two outer diffusion stripes, so each of the ten drain
# stripes is shared by two fingers and the pad sees the least junction. The guard ring's
# side contacts stop at 90% because full coverage sets them too close to the corner ones.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 clamp_device w 10 l 0.18 nf 20 \
    guard 1 viagate 0 viagb 100 viagt 100 viagl 90 viagr 90
select clear

# generator geometry for these sizes, from the guard ring's lower-left contact centre
set ring_right 10.74
set ring_top 11.57
set stripe_first 0.57
set stripe_pitch 0.48
set stripe_count 21
set diffusion_bottom 0.785
set diffusion_top 10.785
set gate_row_bottom 0.595
set gate_row_top 10.975
set metal_half 0.115

# The straps below are placed from these numbers, so stop before drawing anything if the
# generator has drawn a guard ring of another size.
set ring [cellname list property [instance list celldef clamp_device] FIXED_BBOX]
if {abs([lindex $ring 2] - [lindex $ring 0] - $ring_right) > 0.001
        || abs([lindex $ring 3] - [lindex $ring 1] - $ring_top) > 0.001} {
    puts stderr "lna_clamp: the generator drew a guard ring of $ring"
    quit -noprompt
}

# gate strap
# l = 0.18 um puts the gate contacts on alternate ends, so a local interconnect plate at
# each end joins them to the guard ring.
rect li 0 0 $ring_right $gate_row_bottom
rect li 0 $gate_row_top $ring_right $ring_top

# source strap
for {set stripe 0} {$stripe < $stripe_count} {incr stripe 2} {
    set x [expr {$stripe_first + $stripe * $stripe_pitch}]
    rect m1 [expr {$x - $metal_half}] 0 [expr {$x + $metal_half}] $ring_top
}

# drain strap
# The bar and the pad landing are 6.4 um of metal3, one current density with the macro's
# rfin route for the 1.33 A peak of a 2 kV human-body discharge.
set strap_bottom 2.585
set strap_top 8.985
for {set stripe 1} {$stripe < $stripe_count} {incr stripe 2} {
    set x [expr {$stripe_first + $stripe * $stripe_pitch}]
    rect m2 [expr {$x - 0.15}] $diffusion_bottom [expr {$x + 0.15}] $diffusion_top
    rect via1 [expr {$x - 0.13}] [expr {$diffusion_bottom + 0.03}] [expr {$x + 0.13}] [expr {$diffusion_top - 0.03}]
    rect via2 [expr {$x - 0.14}] [expr {$strap_bottom + 0.1}] [expr {$x + 0.14}] [expr {$strap_top - 0.1}]
}

# pad landing
set first_drain [expr {$stripe_first + $stripe_pitch}]
set landing_left [expr {$ring_right + 1.0}]
set landing_right [expr {$landing_left + 4.0}]
rect m3 [expr {$first_drain - 0.3}] $strap_bottom $landing_right $strap_top

# vss strap
# The ring's first metal is widened outwards and stacked up to a metal4 plate over the whole
# ring, with the second and third metal bands kept clear of the drain stripes and the bar.
# Above the landing the plate runs on to the landing's outer edge, 6.4 um wide, where the
# macro returns the discharge to the vss pin beside rfin.
set band 1.6
set plate_top [expr {$strap_top + 0.4 + 6.4}]
set ring_edge [expr {$ring_right + $metal_half}]
foreach {layer left bottom right top} [list \
        m1 -$band -$band $ring_edge $metal_half \
        m1 -$band [expr {$ring_top - $metal_half}] $ring_edge [expr {$ring_top + $band}] \
        m1 -$band -$band $metal_half [expr {$ring_top + $band}] \
        m2 -$band -$band $ring_edge 0.6 \
        m2 -$band 11.0 $ring_edge [expr {$ring_top + $band}] \
        m2 -$band -$band 0.7 [expr {$ring_top + $band}] \
        m3 -$band -$band $ring_edge [expr {$strap_bottom - 0.4}] \
        m3 -$band [expr {$strap_top + 0.4}] $ring_edge [expr {$ring_top + $band}] \
        m3 -$band -$band -0.1 [expr {$ring_top + $band}]] {
    rect $layer $left $bottom $right $top
}
set via_bottom [expr {-$band + 0.1}]
set via_top [expr {$ring_top + $band - 0.1}]
rect via1 $via_bottom $via_bottom [expr {$ring_edge - 0.1}] -0.35
rect via1 $via_bottom [expr {$ring_top + 0.35}] [expr {$ring_edge - 0.1}] $via_top
rect via1 $via_bottom -0.35 -0.35 [expr {$ring_top + 0.35}]
rect via2 $via_bottom $via_bottom [expr {$ring_edge - 0.1}] 0.4
rect via2 $via_bottom 11.2 [expr {$ring_edge - 0.1}] $via_top
rect via2 $via_bottom 0.4 -0.2 11.2
rect via3 $via_bottom $via_bottom [expr {$ring_edge - 0.1}] [expr {$strap_bottom - 0.5}]
rect via3 $via_bottom [expr {$strap_top + 0.5}] [expr {$ring_edge - 0.1}] $via_top
rect via3 $via_bottom [expr {$strap_bottom - 0.5}] -0.2 [expr {$strap_top + 0.5}]
rect m4 -$band -$band [expr {$landing_left - 0.4}] $plate_top
rect m4 [expr {$landing_left - 0.4}] [expr {$strap_top + 0.4}] $landing_right $plate_top

# ports
box $landing_left $strap_bottom $landing_right $strap_top
label pad FreeSans 1 0 0 0 c m3
port make 1
port use signal
port class inout

box -$band -$band [expr {$landing_left - 0.4}] $plate_top
label vss FreeSans 1 0 0 0 c m4
port make 2
port use ground
port class inout

gds write build/gds/lna_clamp.gds
lef write build/lef/lna_clamp.lef -hide
quit -noprompt
