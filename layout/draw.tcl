# Make a generated device at the origin, then place it by its own origin at x y
proc place {name generator x y args} {
    box values 0.0 0.0 0.0 0.0
    eval magic::gencell $generator $name $args
    select cell $name
    set master [lindex [lindex [what -list] 2] 0 1]
    delete
    getcell $master child 0 0 parent $x $y
    identify $name
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}
