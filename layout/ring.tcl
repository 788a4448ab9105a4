# Substrate ring in VSS, 0.3 um contacts centred on the edges of the box
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        box values [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
        sg13g2::hvsubconn_draw
    }
}

# Keep the ring's diffusion but drop its contacts and Metal1 where a Metal1 wire crosses,
# then draw the crossing wire again from y1 to y2
proc ring_gap {x1 y1 x2 y2 wire1 wire2} {
    box values $x1 $y1 $x2 $y2
    erase metal1
    erase hvpsc
    paint hvpsd
    box values $x1 $wire1 $x2 $wire2
    paint metal1
}
