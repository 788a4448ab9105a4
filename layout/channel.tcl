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
# IN enters on the south edge and climbs the west edge between two VSS tracks to the OTA
# and the feedback network. The TIA output climbs the east edge to the comparator, which
# is mirrored so that its inputs face it and its VDDD stage faces west. OUT, IB, VDDD and
# READY meet the north edge. Rails run the full width, so channels abut at one pitch.
set width 63.2
set height 168.2
array set origin {
    ota    {22.5 7.0 0}
    tia_fb {4.0 28.6 0}
    comp   {61.5 134.0 h}
    parts  {4.0 138.0 0}
}
foreach block {ota tia_fb comp parts} {
    lassign $origin($block) x y orientation
    box values 0.0 0.0 0.0 0.0
    if {$orientation eq "h"} {
        getcell $block h child 0 0 parent $x $y
    } else {
        getcell $block child 0 0 parent $x $y
    }
    identify x$block
}

proc at {block port} {
    global pins origin
    lassign $pins($block,$port) x y
    lassign $origin($block) dx dy orientation
    set sign [expr {$orientation eq "h" ? -1.0 : 1.0}]
    return [list [expr {$dx + $sign * $x}] [expr {$y + $dy}]]
}

# Metal3 runs across and Metal4 up and down
proc wire {layer x1 y1 x2 y2 {half 0.2}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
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

# A block's pin onto a Metal4 lane at x, from its own y to y2
proc lane {block port x y2} {
    lassign [tap $block $port] px py
    wire metal3 $px $py $x $py
    via 3 $x $py
    wire metal4 $x $py $x $y2
}

# Full-width Metal3 rail with a pin at each end
proc rail {name number y {half 0.4}} {
    global width
    rect metal3 0.0 [expr {$y - $half}] $width [expr {$y + $half}]
    foreach x [list 0.0 [expr {$width - 0.6}]] {
        box values $x [expr {$y - $half}] [expr {$x + 0.6}] [expr {$y + $half}]
        label $name c metal3
        port make $number
    }
}

proc edge_pin {name number x y layer} {
    box values [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    label $name c $layer
    port make $number
}

# RAILS
set vss_low 2.5
set vref [lindex [at ota INP] 1]
set vdd_mid 54.75
set range_y 132.6
set nb_y 133.6
set vth [lindex [at comp INN] 1]
set vdd_top 163.8
set vss_top 165.0
set vddd_y 166.2
set ready_y 167.4
rail VSS 3 $vss_low
rail VREF 5 $vref
rail VDD 1 $vdd_mid
rail RANGE 8 $range_y
rail VTH 6 $vth 0.3
rail VDD 1 $vdd_top
rail VSS 3 $vss_top
rail VDDD 2 $vddd_y
rail READY 9 $ready_y

# IN BETWEEN VSS TRACKS
set in_x 2.2
foreach x {1.0 3.4} {
    wire metal4 $x 0.2 $x 60.0
    via 3 $x $vss_low
}
wire metal4 $in_x 0.2 $in_x [lindex [at tia_fb IN] 1] 0.2
foreach {block port} {ota INN tia_fb IN} {
    lassign [tap $block $port] x y
    wire metal3 $in_x $y $x $y
    via 3 $in_x $y
}
edge_pin IN 4 $in_x 0.3 metal4

# VREF AND VTH
tap ota INP
tap comp INN

# TIA OUTPUT
set tiaout 62.3
lane ota OUT $tiaout [lindex [at comp INP] 1]
lane tia_fb OUT $tiaout [lindex [at tia_fb OUT] 1]
lassign [tap comp INP] x y
wire metal3 $x $y $tiaout $y
via 3 $tiaout $y
box values $tiaout 100.0 $tiaout 100.0
label TIAOUT c metal4

# BIAS
# IB comes down from the north edge to the diode, and NB runs on to the comparator and
# down the middle to the OTA's sinks.
set nb_x 45.2
lassign [at ota NB] x y
via 3 $nb_x $y
wire metal4 $nb_x $y $nb_x $nb_y
via 3 $nb_x $nb_y
set ib_x 3.6
wire metal3 $ib_x $nb_y $nb_x $nb_y
via 3 $ib_x $nb_y
lane parts IB $ib_x [expr {$height - 0.2}]
wire metal4 $ib_x $nb_y $ib_x [lindex [at parts IB] 1]
lassign [tap comp NB] x y
wire metal3 $x $y $x $nb_y
edge_pin IB 7 $ib_x [expr {$height - 0.3}] metal4

# RANGE
lane tia_fb RANGE 57.5 $range_y
via 3 57.5 $range_y

# SUPPLIES
# VSS and VDD each join their two rails through a strap. The VDDD stage's VSS goes to
# the north VSS rail on its own lane, apart from the comparator's.
foreach {block port} {ota VDD tia_fb VDD} {
    lassign [tap $block $port] x y
    wire metal3 $x $y $x $vdd_mid
}
lassign [tap comp VDD] x y
wire metal3 $x $y $x $vdd_top
lassign [tap ota VSS] x y
wire metal3 $x $y $x $vss_low

set vss_strap 50.0
wire metal4 $vss_strap $vss_low $vss_strap $vss_top
via 3 $vss_strap $vss_low
via 3 $vss_strap $vss_top
set vdd_strap 40.0
wire metal4 $vdd_strap $vdd_mid $vdd_strap $vdd_top
via 3 $vdd_strap $vdd_mid
via 3 $vdd_strap $vdd_top
lassign [tap tia_fb VSS] x y
wire metal3 $x $y $vss_strap $y
via 3 $vss_strap $y

lane comp VSS 43.8 $vss_top
via 3 43.8 $vss_top
lane comp VSSO 16.1 $vss_top
via 3 16.1 $vss_top
lane parts VSS 9.1 $vss_top
via 3 9.1 $vss_top
lane comp VDDD 18.6 $vddd_y
via 3 18.6 $vddd_y
lane comp READY 21.2 $ready_y
via 3 21.2 $ready_y

# OUTPUT
lane comp OUT 12.9 [expr {$height - 0.2}]
edge_pin OUT 10 12.9 [expr {$height - 0.3}] metal4

# COVER
# TopMetal2 strips on VSS over IN, the OTA and the feedback network. Strips of 4 um with
# 2.2 um slots stay below the 5 um width of TM2.bR and the kit's density limit.
set cover_x 52.0
set cover_y 113.6
for {set k -8} {$k <= 1} {incr k} {
    set x [expr {$cover_x + 6.2 * $k}]
    rect metal7 [expr {$x - 2.0}] 4.0 [expr {$x + 2.0}] 131.5
}
rect metal7 0.4 4.0 60.2 8.0
rect metal7 0.4 127.5 60.2 131.5
rect metal7 [expr {$cover_x - 1.5}] [expr {$cover_y - 1.5}] [expr {$cover_x + 1.5}] [expr {$cover_y + 1.5}]
rect via6 [expr {$cover_x - 0.95}] [expr {$cover_y - 0.95}] [expr {$cover_x + 0.95}] [expr {$cover_y + 0.95}]
rect metal6 [expr {$cover_x - 1.5}] [expr {$cover_y - 1.5}] [expr {$cover_x + 1.5}] [expr {$cover_y + 3.0}]
set y5 [expr {$cover_y + 2.2}]
rect via5 [expr {$cover_x - 0.31}] [expr {$y5 - 0.31}] [expr {$cover_x + 0.31}] [expr {$y5 + 0.31}]
set y4 [expr {$y5 + 0.8}]
rect metal5 [expr {$cover_x - 0.41}] [expr {$y5 - 0.41}] [expr {$cover_x + 0.41}] [expr {$y4 + 0.2}]
rect metal4 [expr {$cover_x - 0.2}] [expr {$y4 - 0.2}] [expr {$cover_x + 0.2}] [expr {$y4 + 0.2}]
rect via4 [expr {$cover_x - 0.15}] [expr {$y4 - 0.15}] [expr {$cover_x + 0.15}] [expr {$y4 + 0.15}]
wire metal4 $vss_strap $y4 $cover_x $y4

save channel
