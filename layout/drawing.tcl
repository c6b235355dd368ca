proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Generated devices are symmetric about their centre, so each is placed by its centre.
proc centre {name x y} {
    select cell $name
    lassign [box values] left bottom right top
    move to [expr {$x - ($right - $left) / 2.0}] [expr {$y - ($top - $bottom) / 2.0}]
    select clear
}

proc place {name x y device args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    centre $name $x $y
}
