set here [file dirname [info script]]
foreach block {ota tia_fb comp parts} {
    source [file join $here $block.tcl]
}
source [file join $here draw.tcl]

load channel -silent
box values -100.0 -100.0 300.0 300.0
select area
delete

# FLOORPLAN
# The OTA sits under the feedback network, so IN runs up the left edge and the TIA output
# up the right, with the width of both blocks between them. The comparator and the small
# parts sit right of the TIA output.
array set origin {
    ota    {18.5 3.5}
    tia_fb {0.0 38.3}
    comp   {64.0 14.0}
    parts  {64.0 46.0}
}
foreach block {ota tia_fb comp parts} {
    lassign $origin($block) x y
    box values 0.0 0.0 0.0 0.0
    getcell $block child 0 0 parent $x $y
    identify x$block
}

proc at {block port} {
    global pins origin
    lassign $pins($block,$port) x y
    lassign $origin($block) dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}


# Metal3 runs across and Metal4 up and down, both 0.4 um wide
proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc via {level x y} {
    rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# A block's Metal2 pin up to Metal3
proc tap {block port} {
    lassign [at $block $port] x y
    via 2 $x $y
    return [list $x $y]
}

# Metal3 from a pin to a Metal4 column at x, then along it to y
proc column {block port x y} {
    lassign [tap $block $port] px py
    wire metal3 $px $py $x $py
    via 3 $x $py
    wire metal4 $x $py $x $y
    via 3 $x $y
}

proc terminal {name number x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    box values [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    label $name c metal3
    port make $number
}

set left -5.0
set right 104.0

# IN
# The diode's node climbs the left edge, well away from the TIA output.
lassign [tap tia_fb IN] x y
wire metal3 $left $y $x $y
column ota INN -2.0 $y
terminal IN 4 $left $y

# VREF
lassign [tap ota INP] x y
wire metal3 $left $y $x $y
terminal VREF 5 $left $y

# TIA OUTPUT
set tiaout 59.0
lassign [tap ota OUT] x y
wire metal3 $x $y $tiaout $y
via 3 $tiaout $y
lassign [tap tia_fb OUT] x top
wire metal3 $x $top $tiaout $top
via 3 $tiaout $top
lassign [tap comp INP] x bottom
wire metal3 $x $bottom $tiaout $bottom
via 3 $tiaout $bottom
wire metal4 $tiaout $bottom $tiaout $top
box values $tiaout 40.0 $tiaout 40.0
label TIAOUT c metal4

# VTH
column comp INN 61.0 -4.0
wire metal3 $left -4.0 61.0 -4.0
terminal VTH 6 $left -4.0

# BIAS
lassign [tap ota NB] x y
wire metal3 $x $y $x -2.0
lassign [tap comp NB] x y
wire metal3 $x $y $x -2.0
column parts IB 62.0 -2.0
wire metal3 $left -2.0 [lindex [at comp NB] 0] -2.0
terminal IB 7 $left -2.0

# RANGE
# The inverter's pins face right, the switches' pins face down, so both nets go round
# the parts on Metal4 and reach the switches from below.
lassign [at tia_fb RANGE] rx ry
lassign [at tia_fb RANGEB] bx by
column parts RANGE 75.0 63.0
wire metal3 75.0 63.0 $rx 63.0
wire metal3 $rx 63.0 $rx $ry
via 2 $rx $ry
column parts RANGEB 76.5 64.0
wire metal3 76.5 64.0 $bx 64.0
wire metal3 $bx 64.0 $bx $by
via 2 $bx $by
lassign [at parts RANGE] x y
wire metal3 75.0 $y $right $y
terminal RANGE 8 $right $y

# SUPPLIES
set vdd 49.6
set vss -6.0
foreach block {ota comp parts} {
    lassign [tap $block VDD] x y
    wire metal3 $x $y $x $vdd
}
lassign [tap tia_fb VDD] x y
wire metal3 $x $y $x $vdd
wire metal3 $left $vdd [lindex [at comp VDD] 0] $vdd
terminal VDD 1 $left $vdd

foreach block {ota tia_fb comp parts} {
    lassign [tap $block VSS] x y
    set x [expr {$x + 0.6}]
    wire metal3 [expr {$x - 0.6}] $y $x $y
    via 3 $x $y
    wire metal4 $x $y $x $vss
    via 3 $x $vss
}
wire metal3 $left $vss [expr {[lindex [at comp VSS] 0] + 0.6}] $vss
terminal VSS 3 $left $vss

lassign [tap comp VDDD] x y
wire metal3 $x $y $x 45.0
wire metal3 $x 45.0 $right 45.0
terminal VDDD 2 $right 45.0

# OUTPUT
lassign [tap comp OUT] x y
wire metal3 $x $y $right $y
terminal OUT 9 $right $y

save channel
