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
set strap_bottom 4.285
set strap_top 7.285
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
set landing_bottom [expr {($strap_bottom + $strap_top) / 2 - 2.0}]
set landing_top [expr {$landing_bottom + 4.0}]
rect m3 [expr {$first_drain - 0.3}] $strap_bottom $landing_right $strap_top
rect m3 $landing_left $landing_bottom $landing_right $landing_top

# ports
label pad FreeSans 1 0 0 0 c m3
port make 1
port use signal
port class inout

rect m1 -$metal_half -$metal_half $metal_half [expr {$ring_top + $metal_half}]
label vss FreeSans 1 0 0 0 c m1
port make 2
port use ground
port class inout

gds write build/gds/lna_clamp.gds
lef write build/lef/lna_clamp.lef -hide
quit -noprompt
