load tia_fb -silent

# Clear what an earlier run saved, so that the cell is drawn afresh
box values -100.0 -100.0 200.0 200.0
select area
delete

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] ring.tcl]

# Via1 to Via4 are 0.3 um squares with both metals 0.05 um beyond
proc via {level x y} {
    set lower "metal$level"
    set upper "metal[expr {$level + 1}]"
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc topvia {x y} {
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect metal6 [expr {$x - 0.63}] [expr {$y - 0.63}] [expr {$x + 0.63}] [expr {$y + 0.63}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Step each via of a stack 0.6 um aside, from the top level down: Magic keeps one contact type a tile
proc stair {x y dx dy levels} {
    foreach level $levels {
        via $level $x $y
        set next_x [expr {$x + $dx}]
        set next_y [expr {$y + $dy}]
        if {$level != [lindex $levels end]} {
            rect metal$level [expr {min($x, $next_x) - 0.2}] [expr {min($y, $next_y) - 0.2}] \
                [expr {max($x, $next_x) + 0.2}] [expr {max($y, $next_y) + 0.2}]
        }
        set x $next_x
        set y $next_y
    }
}

proc pin {name number x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c metal2
    port make $number
}

# CAPACITORS
# The plates lie over the resistor array, which has no metal there
place xcf sg13g2::cap_cmim 16.6 52.1 w 20.0 l 20.0
place xcfast sg13g2::cap_cmim 40.1 52.1 w 20.0 l 20.0
place xcl sg13g2::cap_cmim 22.35 81.35 w 31.5 l 31.5 wmax 31.5 lmax 31.5

# bottom plates of xcf and xcfast are OUT, and so is the top plate of xcl
rect metal5 27.2 49.0 29.5 55.0
rect metal5 40.0 62.7 42.0 65.0
topvia 41.0 64.2
rect metal6 36.0 63.56 41.7 68.0

# IN from the top plate of xcf
rect metal6 4.2 41.4 8.6 44.0
topvia 5.0 42.3
rect metal5 4.59 41.0 5.41 42.71
stair 5.0 41.2 0.0 -0.6 {4 3 2}

# FAST from the top plate of xcfast
rect metal6 28.87 38.67 32.2 44.0
topvia 29.5 39.3
rect metal5 29.09 38.0 29.91 39.71
stair 29.5 38.2 0.0 -0.6 {4 3 2}

# OUT from the bottom plate of xcfast
rect metal5 47.85 39.8 48.65 41.6
stair 48.25 40.2 0.0 -0.6 {4 3 2}

# VSS from the bottom plate of xcl onto the dummy rail
rect metal5 2.9 80.6 6.0 81.4
stair 3.2 81.0 -0.6 0.0 {4 3 2}

# FEEDBACK RESISTOR
set pitch 1.5
set centre 72.0
set bottom_pad [expr {$centre - 30.78}]
set top_pad [expr {$centre + 30.78}]
for {set k -1} {$k <= 32} {incr k} {
    set x [expr {4.0 + ($k + 1) * $pitch}]
    if {$k < 0 || $k > 31} {
        set name [expr {$k < 0 ? "xrdl" : "xrdr"}]
    } else {
        set name "xr[expr {$k / 8 + 1}]_[expr {$k % 8}]"
    }
    place $name sg13g2::rppd $x $centre w 0.5 l 61.0 bar 0 guard 0
    rect metal2 [expr {$x - 0.2}] [expr {$bottom_pad - 0.2}] [expr {$x + 0.2}] [expr {$bottom_pad + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$top_pad - 0.2}] [expr {$x + 0.2}] [expr {$top_pad + 0.2}]
    if {$k >= 0 && $k < 31} {
        set pad [expr {$k % 2 == 0 ? $top_pad : $bottom_pad}]
        rect metal2 [expr {$x - 0.2}] [expr {$pad - 0.2}] [expr {$x + $pitch + 0.2}] [expr {$pad + 0.2}]
    }
}

# dummy segments tied to VSS
foreach {x side} {4.0 -1 53.5 1} {
    set rail [expr {$x + 2.0 * $side}]
    rect metal2 [expr {min($x, $rail) - 0.2}] [expr {$bottom_pad - 0.2}] [expr {max($x, $rail) + 0.2}] [expr {$bottom_pad + 0.2}]
    rect metal2 [expr {min($x, $rail) - 0.2}] [expr {$top_pad - 0.2}] [expr {max($x, $rail) + 0.2}] [expr {$top_pad + 0.2}]
    rect metal2 [expr {$rail - 0.2}] [expr {$bottom_pad - 0.2}] [expr {$rail + 0.2}] [expr {$top_pad + 0.2}]
    via 1 $rail $bottom_pad
    rect metal1 [expr {$rail - 0.2}] 27.0 [expr {$rail + 0.2}] $bottom_pad
}

# SWITCHES
place xsr sg13g2::sg13_hv_nmos 10.0 33.0 w 2.0 l 0.5 nf 1 m 1 guard 0 viagate 0 botc 0
place xsc sg13g2::sg13_hv_nmos 13.0 33.0 w 2.0 l 0.5 nf 1 m 1 guard 0 viagate 0 botc 0
place xkp sg13g2::sg13_hv_pmos 45.0 33.0 w 0.5 l 0.5 nf 1 m 1 guard 0 viagate 0 botc 0
place xkn sg13g2::sg13_hv_nmos 51.0 33.0 w 0.5 l 0.5 nf 1 m 1 guard 0 viagate 0 botc 0
place xrip sg13g2::sg13_hv_pmos 43.0 33.0 w 1.0 l 0.5 nf 1 m 1 guard 0 viagate 0 botc 0
place xrin sg13g2::sg13_hv_nmos 38.3 33.0 w 0.5 l 0.5 nf 1 m 1 guard 0 viagate 0 botc 0

# well tie of xkp and xrip
rect nwell 41.79 31.55 47.5 34.45
rect hvnsd 46.53 32.53 46.83 33.27
rect hvnsc 46.6 32.6 46.76 33.2
rect metal1 46.6 31.6 46.76 33.25
rect metal1 46.6 31.6 48.3 32.0

# substrate ties
box values 7.0 31.9 7.3 33.9
sg13g2::hvsubconn_draw
rect metal1 7.0 27.0 7.3 33.9
box values 40.0 31.9 40.3 33.9
sg13g2::hvsubconn_draw
rect metal1 40.0 27.0 40.3 33.9

# ring around the IN switches, the left side on the tie above
# The RANGE bar crosses the right side, which keeps only its diffusion there.
ring 7.15 29.0 15.3 35.75
ring_gap 15.08 34.6 15.52 35.5 35.0 35.3

# IN
rect metal2 10.34 29.8 10.54 32.0
rect metal2 13.34 29.8 13.54 32.0
rect metal2 4.8 29.8 13.54 30.2
rect metal2 4.8 29.8 5.2 41.42
rect metal2 4.8 41.02 5.7 41.42
rect metal2 0.0 29.8 5.2 30.2

# MID
rect metal2 9.46 33.8 9.66 38.6
rect metal2 9.46 38.2 40.2 38.6
rect metal2 39.8 38.2 40.2 41.42

# FAST
rect metal2 12.46 33.8 12.66 37.2
rect metal2 44.46 32.5 44.66 37.2
rect metal2 50.46 32.5 50.66 37.2
rect metal2 12.46 36.8 50.66 37.2

# OUT
rect metal2 45.34 30.8 45.54 32.7
rect metal2 51.34 30.8 51.54 32.7
rect metal2 45.34 30.8 54.2 31.2
rect metal2 53.8 30.8 54.2 39.5
rect metal2 48.05 39.1 56.5 39.5
rect metal2 51.8 39.1 52.2 41.42

# RANGE and RANGEB
rect metal1 9.82 34.045 10.18 35.3
rect metal1 12.82 34.045 13.18 35.3
rect metal1 44.82 33.295 45.18 35.3
rect metal1 9.82 35.0 49.2 35.3
rect metal1 48.8 28.0 49.2 35.3
rect metal1 50.82 33.295 51.18 34.3
rect metal1 49.7 33.9 51.18 34.3
rect metal1 49.7 28.0 50.1 34.3

# VDD
rect metal1 47.9 28.0 48.3 32.0

# RANGE INVERTER
# RANGEB runs on Metal2 below the keepers to their RANGEB column, VDD above it.
rect metal1 38.12 33.295 38.48 35.3
rect metal1 42.82 33.545 43.18 35.3
rect metal2 37.76 27.3 37.96 32.9
via 1 37.86 27.3
rect metal2 38.64 28.9 50.1 29.3
rect metal2 38.64 28.9 38.84 32.9
rect metal2 42.46 28.9 42.66 32.9
via 1 49.9 29.1
rect metal2 43.34 30.1 48.3 30.5
rect metal2 43.34 30.1 43.54 32.9
via 1 48.1 30.3

# VSS
rect metal1 1.8 27.0 55.7 27.6
via 1 30.0 27.3

# PORTS
via 1 48.1 28.25
via 1 49.0 28.25
via 1 49.9 28.25
pin IN 1 0.0 29.7 0.6 30.3
pin OUT 2 55.9 39.0 56.5 39.6
pin RANGE 3 48.75 28.0 49.25 28.6
pin RANGEB 4 49.65 28.0 50.15 28.6
pin VDD 5 47.85 28.0 48.35 28.6
pin VSS 6 29.7 27.0 30.3 27.6

save tia_fb

set pins(tia_fb,IN) {0.3 30.0}
set pins(tia_fb,OUT) {56.2 39.3}
set pins(tia_fb,RANGE) {49.0 28.3}
set pins(tia_fb,RANGEB) {49.9 28.3}
set pins(tia_fb,VDD) {48.1 28.3}
set pins(tia_fb,VSS) {30.0 27.3}
set bbox(tia_fb) {0.0 27.0 56.5 103.11}
