load ota -silent

# Clear what an earlier run saved, so that the cell is drawn afresh
box values -100.0 -100.0 200.0 200.0
select area
delete

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] ring.tcl]

# Via1 is a 0.3 um square with both metals 0.05 um beyond
proc via {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc track {y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc line {x y1 y2} {
    rect metal2 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
    via $x $y1
    via $x $y2
}

# a source or drain stripe carried on Metal2 from the device to a track
proc leg {x from to} {
    rect metal2 [expr {$x - 0.1}] [expr {min($from, $to)}] [expr {$x + 0.1}] [expr {max($from, $to)}]
    via $x $to
}

proc legs {centre nf l from to parity} {
    set pitch [expr {$l + 0.38}]
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == $parity} {
            leg [expr {$centre + ($i - $nf / 2.0) * $pitch}] $from $to
        }
    }
}

proc ntap {x1 x2 y} {
    rect hvnsd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect hvnsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

proc pin {name number x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    box values [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    label $name c metal2
    port make $number
}

set nmos sg13g2::sg13_hv_nmos
set pmos sg13g2::sg13_hv_pmos
set top {m 1 guard 0 viagate 0 topc 1 botc 0}
set bottom {m 1 guard 0 viagate 0 topc 0 botc 1}

# ROWS AND TRACKS
set rowA 0.0
set vss -3.0
set ab1 2.5
set ab2 3.3
set ab3 4.1
set rowB 6.6
set bc1 9.5
set bc2 10.3
set bc3 11.1
set bc4 11.9
set rowC 17.4
set cd1 21.2
set cd2 22.0
set rowD 27.0
set de1 29.5
set de2 30.3
set de3 31.1
set de4 31.9
set rowE 34.35
set ef1 37.15
set ef2 37.95
set rowF 40.85
set vdd 43.3
set outline 46.9

# right channel, one Metal2 line a net
set chX 16.6
set chVBP 17.4
set chVBNC 18.2
set chVBPC 19.0
set chOUT 19.8
set chVDD 20.6
set exit 21.6

# ROW A: NB sinks and bias units
# Dummy, xmbn1, sinks ABBA in two-finger units, xmbn2, dummy. F1 and VBPC share track ab1,
# F2 and NRN share ab3, each pair in two segments.
set unitsA {-15.36 D 1 -12.33 xmbn1 1 -8.11 xm3_0 2 -2.7 xm4_0 2 2.7 xm4_1 2 8.11 xm3_1 2 12.33 xmbn2 1 15.36 D 1}
foreach {x name nf} $unitsA {
    if {$name eq "D"} {set name "xmdn_[expr {$x < 0 ? 0 : 1}]"}
    eval place $name $nmos $x $rowA w 4.0 l 2.0 nf $nf $bottom
}
foreach {x nf} {-12.33 1 12.33 1} {
    legs $x $nf 2.0 $rowA $vss 1
}
foreach x {-8.11 -2.7 2.7 8.11} {
    legs $x 2 2.0 $rowA $vss 0
}
legs -8.11 2 2.0 $rowA $ab1 1
legs 8.11 2 2.0 $rowA $ab1 1
legs -2.7 2 2.0 $rowA $ab3 1
legs 2.7 2 2.0 $rowA $ab3 1
legs -12.33 1 2.0 $rowA $ab2 0
legs 12.33 1 2.0 $rowA $ab1 0

# dummies: gate, drain and source on VSS
foreach x {-15.36 15.36} {
    legs $x 1 2.0 $rowA $vss 0
    legs $x 1 2.0 $rowA $vss 1
    rect metal1 [expr {$x - 1.27}] [expr {$rowA - 2.345}] [expr {$x + 1.27}] [expr {$rowA - 1.6}]
}
rect metal1 -13.43 [expr {$rowA - 2.345}] 13.43 [expr {$rowA - 2.045}]
track $ab1 -9.33 8.31
track $ab1 10.94 [expr {$chVBPC + 0.2}]
track $ab2 -13.72 [expr {$chVBP + 0.2}]
track $ab3 -2.9 8.23

# ROW B: NMOS cascodes
eval place xm5 $nmos -5.6 $rowB w 4.0 l 1.0 nf 2 $top
eval place xm6 $nmos 5.6 $rowB w 4.0 l 1.0 nf 2 $top
eval place xmbnc $nmos 13.25 $rowB w 4.0 l 1.0 nf 1 $top
legs -5.6 2 1.0 $rowB $ab1 1
legs 5.6 2 1.0 $rowB $ab3 1
legs 13.25 1 1.0 $rowB $ab3 1
legs -5.6 2 1.0 $rowB $bc2 0
legs 5.6 2 1.0 $rowB $bc1 0
set gateB [expr {$rowB + 2.235}]
legs 13.25 1 1.0 $rowB $gateB 0
rect metal1 -6.72 [expr {$rowB + 2.045}] [expr {$chVBNC + 0.2}] [expr {$rowB + 2.345}]
track $ab3 13.74 [expr {$exit + 0.2}]
track $bc1 4.02 [expr {$chOUT + 0.2}]
track $bc2 -7.18 [expr {$chX + 0.2}]

# ROW C: input pair in its own well, dummies at both ends
set unit 2.86
set pattern {D A B B A A B B A D}
for {set k 0} {$k < 10} {incr k} {
    set x [expr {($k - 4.5) * $unit}]
    set kind [lindex $pattern $k]
    switch $kind {
        A {
            eval place xm1_$k $pmos $x $rowC w 6.0 l 0.5 nf 2 $top
            legs $x 2 0.5 $rowC $bc4 0
        }
        B {
            eval place xm2_$k $pmos $x [expr {$rowC - 0.19}] w 6.0 l 0.5 nf 2 $bottom
            legs $x 2 0.5 $rowC $bc3 0
        }
        D {
            eval place xmd_$k $pmos $x $rowC w 6.0 l 0.5 nf 2 $top
            legs $x 2 0.5 $rowC $cd1 0
            rect metal1 [expr {$x - 0.62}] [expr {$rowC + 3.045}] [expr {$x + 0.62}] $cd1
        }
    }
    legs $x 2 0.5 $rowC $cd1 1
}
rect metal1 -11.64 [expr {$rowC + 3.045}] 10.63 [expr {$rowC + 3.345}]
rect metal1 -16.2 [expr {$rowC - 3.535}] 7.77 [expr {$rowC - 3.235}]
track $bc4 -11.09 11.09
track $bc3 -8.23 8.23
line -9.13 $ab1 $bc4
line 8.03 $ab3 $bc3
track $cd1 -15.4 15.4
ntap -15.3 -14.5 $cd1
ntap 14.5 15.3 $cd1
rect nwell -16.2 13.6 16.2 22.15

# INP leaves the gate bar between the dummy and the first unit
rect metal2 -11.54 [expr {$rowC + 3.195}] -11.34 $cd2
via -11.44 [expr {$rowC + 3.195}]
via -11.44 $cd2
track $cd2 -16.2 -11.24
track $cd2 11.11 [expr {$chVBNC + 0.2}]

# ROW D: tail source and PMOS bias units
eval place xmbp1 $pmos -12.5 $rowD w 4.0 l 2.0 nf 1 $bottom
eval place xmt $pmos 0.0 $rowD w 4.0 l 2.0 nf 4 $bottom
eval place xmbp2 $pmos 12.5 $rowD w 4.0 l 2.0 nf 1 $bottom
set gateD [expr {$rowD - 2.235}]
legs -12.5 1 2.0 $rowD $gateD 0
legs 0.0 4 2.0 $rowD $cd1 0
legs 12.5 1 2.0 $rowD $cd2 0
foreach {x nf} {-12.5 1 0.0 4 12.5 1} {
    legs $x $nf 2.0 $rowD $de1 1
}
rect metal1 -13.89 [expr {$rowD - 2.345}] [expr {$chVBP + 0.2}] [expr {$rowD - 2.045}]
# Fill between the tail drain and pair source pads on one track, which lie closer than M2.b
rect metal2 -4.96 [expr {$cd1 - 0.2}] -4.09 [expr {$cd1 + 0.2}]
rect metal2 4.09 [expr {$cd1 - 0.2}] 4.96 [expr {$cd1 + 0.2}]

# ROW E: PMOS cascodes
eval place xm9 $pmos -5.6 $rowE w 4.0 l 0.5 nf 4 $top
eval place xm10 $pmos 5.6 $rowE w 4.0 l 0.5 nf 4 $top
eval place xmbpc $pmos 13.25 $rowE w 4.0 l 0.5 nf 1 $top
legs -5.6 4 0.5 $rowE $de3 0
legs 5.6 4 0.5 $rowE $de2 0
legs 13.25 1 0.5 $rowE $de4 1
legs -5.6 4 0.5 $rowE $ef1 1
legs 5.6 4 0.5 $rowE $ef2 1
set gateE [expr {$rowE + 2.235}]
legs 13.25 1 0.5 $rowE $gateE 0
rect metal1 -7.1 [expr {$rowE + 2.045}] [expr {$chVBPC + 0.2}] [expr {$rowE + 2.345}]
track $de2 3.64 [expr {$chOUT + 0.2}]
track $de3 -7.56 [expr {$chX + 0.2}]
track $de4 13.49 [expr {$exit + 0.2}]

# ROW F: PMOS mirror
# Two-finger units ABBA between dummies, P1 on ef1 and P2 on ef2. The gate bar stops short
# of the right dummy and X reaches the channel on Metal2.
set unitsF {-8.75 xmdp_0 -5.25 xm7_0 -1.75 xm8_0 1.75 xm8_1 5.25 xm7_1 8.75 xmdp_1}
foreach {x name} $unitsF {
    eval place $name $pmos $x $rowF w 4.0 l 1.0 nf 2 $bottom
    legs $x 2 1.0 $rowF $vdd 0
}
legs -5.25 2 1.0 $rowF $ef1 1
legs 5.25 2 1.0 $rowF $ef1 1
legs -1.75 2 1.0 $rowF $ef2 1
legs 1.75 2 1.0 $rowF $ef2 1
foreach x {-8.75 8.75} {
    legs $x 2 1.0 $rowF $vdd 1
    rect metal1 [expr {$x - 1.45}] [expr {$rowF - 2.345}] [expr {$x + 1.45}] [expr {$rowF - 1.7}]
}
rect metal1 -6.1 [expr {$rowF - 2.345}] 6.1 [expr {$rowF - 2.045}]
via 5.9 [expr {$rowF - 2.195}]
rect metal2 5.9 [expr {$rowF - 2.395}] [expr {$chX + 0.2}] [expr {$rowF - 2.095}]
track $ef1 -6.68 5.45
rect metal2 -5.45 [expr {$ef1 - 0.2}] -4.52 [expr {$ef1 + 0.2}]
track $ef2 -1.95 6.68

# VDD well with its ties
track $de1 -15.4 [expr {$chVDD + 0.2}]
track $vdd -15.4 [expr {$chVDD + 0.2}]
foreach y [list $de1 $vdd] {
    ntap -15.3 -14.5 $y
    ntap 14.5 15.3 $y
}
rect nwell -16.2 24.4 16.2 44.1

# CHANNEL
line $chX $bc2 [expr {$rowF - 2.195}]
via $chX $de3
line $chVBP $ab2 $gateD
line $chVBNC $gateB $cd2
line $chVBPC $ab1 $gateE
rect metal2 [expr {$chOUT - 0.2}] [expr {$bc1 - 0.2}] [expr {$chOUT + 0.2}] [expr {$outline + 0.2}]
via $chOUT $bc1
via $chOUT $de2
line $chVDD $de1 $vdd

# PAIR RING
# The right side stops its contacts where VBNC leaves on Metal1.
ring -17.5 12.75 17.05 23.0
ring_gap 16.83 [expr {$cd2 - 0.45}] 17.27 [expr {$cd2 + 0.45}] [expr {$cd2 - 0.2}] [expr {$cd2 + 0.2}]

# SUBSTRATE TIES
box values -17.65 [expr {$vss - 0.15}] 30.4 [expr {$vss + 0.15}]
sg13g2::hvsubconn_draw
track $vss -17.7 30.45
box values -17.65 [expr {$vss - 0.15}] -17.35 44.1
sg13g2::hvsubconn_draw
box values 23.85 [expr {$vss - 0.15}] 24.15 44.1
sg13g2::hvsubconn_draw

# BIAS RESISTORS
# Draw each b=1 resistor as four straight segments in series, since Magic's bent rppd fails DRC
set nrn_pad $ab3
set nrn_centre [expr {$nrn_pad + 19.25 + 0.28}]
set nrn_top [expr {$nrn_centre + 19.25 + 0.28}]
set nrp_pad $de4
set nrp_centre [expr {$nrp_pad - 14.0 - 0.28}]
set nrp_bottom [expr {$nrp_centre - 14.0 - 0.28}]
foreach {k x} {0 25.5 1 27.0 2 28.5 3 30.0} {
    place xrbn_$k sg13g2::rppd $x $nrn_centre w 0.5 l 38.5 bar 0 guard 0
}
foreach {k x} {0 31.5 1 33.0 2 34.5 3 36.0} {
    place xrbp_$k sg13g2::rppd $x $nrp_centre w 0.5 l 28.0 bar 0 guard 0
}
foreach {x1 x2 y} [list 25.5 27.0 $nrn_top 27.0 28.5 $nrn_pad 28.5 30.0 $nrn_top \
        31.5 33.0 $nrp_bottom 33.0 34.5 $nrp_pad 34.5 36.0 $nrp_bottom] {
    rect metal2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}
rect metal2 $exit [expr {$nrn_pad - 0.2}] 25.7 [expr {$nrn_pad + 0.2}]
rect metal2 $exit [expr {$nrp_pad - 0.2}] 31.7 [expr {$nrp_pad + 0.2}]
via $exit $nrn_pad
via $exit $nrp_pad
rect metal2 29.8 [expr {$vss - 0.2}] 30.2 [expr {$nrn_pad + 0.2}]
via 30.0 $vss
rect metal2 [expr {$chVDD - 0.2}] 33.3 36.2 33.7
rect metal2 35.8 [expr {$nrp_pad - 0.2}] 36.2 33.7

# PORTS
# NB leaves the sink gate bar on Metal3, over the source legs of xmbn2 and the dummy.
via -16.0 [expr {$rowC - 3.385}]
rect metal2 -18.5 [expr {$rowC - 3.585}] -15.8 [expr {$rowC - 3.185}]
via -16.0 $cd2
rect metal2 -18.5 [expr {$cd2 - 0.2}] -15.8 [expr {$cd2 + 0.2}]
set gateA [expr {$rowA - 2.195}]
via 12.0 $gateA
rect metal2 11.8 [expr {$gateA - 0.2}] 13.0 [expr {$gateA + 0.2}]
rect via2 12.65 [expr {$gateA - 0.15}] 12.95 [expr {$gateA + 0.15}]
rect metal3 12.6 [expr {$gateA - 0.2}] 23.0 [expr {$gateA + 0.2}]
rect metal2 -0.2 $vdd 0.2 [expr {$outline + 0.3}]
rect metal2 $chOUT [expr {$outline - 0.2}] 37.0 [expr {$outline + 0.2}]
pin VDD 1 0.0 $outline
pin VSS 2 0.0 $vss
pin INP 3 -18.2 $cd2
pin INN 4 -18.2 [expr {$rowC - 3.385}]
pin OUT 5 36.7 $outline
rect metal3 22.4 [expr {$gateA - 0.3}] 23.0 [expr {$gateA + 0.3}]
box values 22.4 [expr {$gateA - 0.3}] 23.0 [expr {$gateA + 0.3}]
label NB c metal3
port make 6

save ota

set pins(ota,VDD) [list 0.0 $outline]
set pins(ota,VSS) [list 0.0 $vss]
set pins(ota,INP) [list -18.2 $cd2]
set pins(ota,INN) [list -18.2 [expr {$rowC - 3.385}]]
set pins(ota,OUT) [list 36.7 $outline]
set pins(ota,NB) [list 22.7 $gateA]
set bbox(ota) [list -18.5 -3.5 37.0 [expr {$outline + 0.3}]]
