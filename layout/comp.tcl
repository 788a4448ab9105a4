load comp -silent
# Clear what an earlier run saved, so that the cell is drawn afresh
box -100.0 -100.0 200.0 200.0
select area
delete

# PLACEMENT AND WIRING HELPERS
source [file join [file dirname [info script]] rows.tcl]
source [file join [file dirname [info script]] ring.tcl]

# ROWS
# Rows, bottom up: input pair and tail, cascodes and the NMOS of the later stages, all PMOS.
# Metal1 runs across the channels between rows, Metal2 runs up and down.
set yn1 6.1
set yn2 15.6
set yp 24.2

# INPUT PAIR
# Common centroid ABBAABBA, one finger each, with a dummy at each end.
set order {dummy xinp xinn xinn xinp xinp xinn xinn xinp dummy}
set fingers {}
set index 0
foreach role $order {
    set x [expr {3.6 + 2.6 * $index}]
    set name [expr {$role eq "dummy" ? "xdum$index" : "${role}_$index"}]
    place $name nmos 5.0 1.5 1 $x $yn1 down
    lappend fingers $name $role
    incr index
}
# The generator takes w per finger: two fingers of 4 um
place xtail nmos 4.0 2.0 2 32.5 $yn1 up

# CASCODES AND LATER NMOS
place xcasp nmos 4.0 1.0 1 11.0 $yn2 up
place xcasn nmos 4.0 1.0 1 13.0 $yn2 up
place xvcn nmos 1.0 2.0 1 24.5 $yn2 down
place xmird nmos 2.0 1.0 1 28.0 $yn2 down
place xmiro nmos 2.0 1.0 1 30.0 $yn2 down
place xinvn nmos 0.5 0.45 1 32.5 $yn2 down
place xlitn nmos 0.5 0.45 1 35.0 $yn2 down

# PMOS
place xvcp pmos 1.0 2.0 1 2.5 $yp down
place xdiop pmos 2.0 1.5 1 6.9 $yp down
place xdion pmos 2.0 1.5 1 9.5 $yp down
place xcrossp pmos 2.55 1.5 1 14.1 $yp down
place xcrossn pmos 2.55 1.5 1 16.7 $yp down
place xupp pmos 1.0 1.5 1 19.3 $yp down
place xupn pmos 1.0 1.5 1 21.9 $yp down
place xinvp pmos 1.0 0.4 1 26.0 $yp down
place xlitp pmos 1.0 0.4 1 30.8 $yp down

# RAILS AND TIES
box 0.2 0.3 37.8 0.9
paint metal1
subtie 0.4 0.45 37.6 0.75
subtie 1.15 3.5 1.45 8.5
subtie 36.25 3.5 36.55 8.5
subtie 36.25 13.8 36.55 17.0
box 0.3 28.0 33.4 28.6
paint metal1
welltie 1.0 28.2 27.0 28.4
welltie 30.3 28.2 32.7 28.4
box 0.3 22.1 33.4 29.1
paint nwell

# CHANNEL BELOW THE PAIR
set inp 2.5
set inn 1.7
set rail 0.6
foreach {name role} $fingers {
    lassign $dev($name) x
    switch $role {
        xinp {term $name G $inp}
        xinn {term $name G $inn}
        dummy {
            # Short gate, drain and source under one Metal2 sheet, so that LVS drops the dummy
            box [expr {$x - 1.04}] [expr {$yn1 - 2.77}] [expr {$x + 1.04}] [expr {$yn1 + 2.56}]
            paint metal2
            drop $x [expr {$yn1 - 2.77}] $rail
        }
    }
}
track $inp 0.3 24.4
track $inn 0.3 21.8
track $inn 29.0 34.88
drop 30.12 [expr {$yn1 - 0.095}] $inn
drop 34.88 [expr {$yn1 - 0.095}] $inn
drop 32.5 [expr {$yn1 - 0.095}] $rail
vwire 29.0 $inn 9.5
via 29.0 $inn
drop 1.3 6.0 $rail
via 1.3 6.0

# CHANNEL ABOVE THE PAIR
set tail 9.5
set casp 10.3
set casn 11.1
foreach {name role} $fingers {
    switch $role {
        xinp {term $name D $casp; term $name S $tail}
        xinn {term $name D $casn; term $name S $tail}
    }
}
track $tail 7.14 29.0
via 29.0 $tail
track $casp 5.26 23.46
track $casn 7.86 20.86
term xcasp S $casp
term xcasn S $casn
term xcasp D 11.9
track 11.9 9.4 10.31
term xcasn D 12.7
track 12.7 12.31 14.6
drop 31.31 [expr {$yn1 + 2.125}] $tail
drop 33.69 [expr {$yn1 + 2.125}] $tail
track $tail 31.31 37.3
term xvcn G 12.7
track 12.7 24.5 37.3
drop 37.3 $rail 12.7
via 37.3 $tail
term xmird G $casp
term xmiro G $casp
track $casp 26.6 30.0
term xinvn G $casn
track $casn 31.35 32.5
term xlitn G 11.9
track 11.9 33.75 35.0

# CHANNEL BELOW THE PMOS
set level0 18.5
set level1 19.3
set level2 20.1
set level3 20.9
set level4 21.7
drop 9.4 11.9 $level1
drop 14.6 12.7 $level2
drop 26.6 $casp $level1
drop 31.35 $casn $level2
drop 33.75 11.9 $level3
via 9.4 11.9
via 14.6 12.7
via 26.6 $casp
via 31.35 $casn
via 33.75 11.9
drop 36.4 $rail $level0
via 36.4 $rail
via 36.4 6.0
via 36.4 15.4
term xcasp G $level0
term xcasn G $level0
term xvcn D $level0
term xvcn S $level0
term xmird D $level1
term xmird S $level0
term xmiro D $level2
term xmiro S $level0
term xinvn D $level3
term xinvn S $level0
term xlitn D $level4
term xlitn S $level0
term xvcp G $level0
term xdiop G $level1
term xdion G $level2
term xcrossp G $level2
box 14.1 19.9 14.6 20.3
paint metal2
term xcrossn G $level1
term xupp G $level1
term xupn G $level2
term xinvp G $level2
term xlitp G $level3
drop 4.7 26.5 $level0
drop 11.4 26.5 $level1
drop 12.2 27.3 $level2
drop 23.8 26.5 $level2
drop 24.6 27.3 $level1
drop 27.3 26.5 $level3
drop 32.2 26.5 $level4
track $level0 2.5 23.31
track $level0 25.69 36.4
track $level1 6.9 19.3
track $level1 24.6 27.31
track $level2 9.5 21.9
track $level2 23.8 31.35
track $level3 27.3 33.75
track $level4 32.2 37.7

# CHANNEL ABOVE THE PMOS
set upper1 26.5
set upper2 27.3
set vdd 28.3
term xvcp D $upper1
term xdiop D $upper1
term xdion D $upper2
term xcrossp D $upper1
term xcrossn D $upper2
term xupp D $upper1
term xupn D $upper2
term xinvp D $upper1
term xlitp D $upper1
foreach name {xvcp xdiop xdion xcrossp xcrossn xupp xupn xinvp xlitp} {
    term $name S $vdd
}
via 4.7 $upper1
via 11.4 $upper1
via 12.2 $upper2
via 23.8 $upper1
via 24.6 $upper2
via 27.3 $upper1
via 32.2 $upper1
track $upper1 1.31 4.7
track $upper1 5.96 13.16
track $upper2 8.56 15.76
track $upper1 18.36 23.8
track $upper2 20.96 24.6
track $upper1 25.61 27.3
track $upper1 30.41 32.2

# GATED OUTPUT ON VDDD
# NAND of LIT and READY, then the output inverter, in a substrate ring of their own with
# their own VSS track, which the channel takes to its VSS rail apart from the rest.
set ynd 7.0
set ypd 16.0
place xnandnb nmos 2.0 0.45 1 41.8 $ynd up
place xnandna nmos 2.0 0.45 1 44.2 $ynd up
place xoutn nmos 1.5 0.45 1 46.6 $ynd up
place xnandpb pmos 3.0 0.4 1 41.8 $ypd down
place xnandpa pmos 3.0 0.4 1 44.2 $ypd down
place xoutp pmos 3.0 0.4 1 46.6 $ypd down

set quiet 3.2
set stack 4.0
set low 4.8
set lit 9.6
set ready 10.4
set gate 11.2
set high 19.0
set vddd 19.8
set top 20.6
set column 45.4
set output 48.0
term xnandnb D $quiet
term xnandnb S $stack
term xnandna D $stack
term xnandna S $low
term xoutn D $quiet
term xoutn S $low
term xnandpb D $vddd
term xnandpb S $high
term xnandpa D $high
term xnandpa S $vddd
term xoutp D $vddd
term xoutp S $top
foreach name {xnandnb xnandpb} {term $name G $ready}
foreach name {xnandna xnandpa} {term $name G $lit}
foreach name {xoutn xoutp} {term $name G $gate}
track $quiet 40.5 46.185
track $stack 42.215 43.785
track $low 44.615 $column
track $low 47.015 $output
track $gate $column 46.6
track $high 42.19 $column
track $vddd 41.41 46.21
track $top 46.99 $output
vwire $column $low $high
foreach y [list $low $gate $high] {via $column $y}
vwire $output $low $top
via $output $low
via $output $top

# LIT from the VDD stage on Metal2, over the ring
box 37.5 [expr {$level4 - 0.2}] 40.35 [expr {$level4 + 0.2}]
paint metal2
vwire 40.2 $lit $level4
via 40.2 $lit
track $lit 40.2 44.2
track $ready 40.9 41.8

# VDDD well, its tie and the ring
box 40.4 13.7 48.0 22.2
paint nwell
welltie 41.4 21.32 46.2 21.48
box 41.3 $vddd 41.5 21.55
paint metal1
ring 39.5 1.2 48.9 23.4
box 40.5 1.2 40.9 $quiet
paint metal1

# PORTS
pin comp VDD 1 14.0 $vdd
pin comp VDDD 2 43.5 $vddd
pin comp VSS 3 18.3 $rail
pin comp INP 4 0.3 $inp
pin comp INN 5 0.3 $inn
pin comp NB 6 37.3 $rail
pin comp READY 7 40.9 $ready
pin comp OUT 8 $output $top
via 14.0 $vdd
via 18.3 $rail
via 0.3 $inp
via 0.3 $inn
via 37.7 $level4
via 43.5 $vddd
via 40.9 $ready
set pins(comp,VSSO) {46.0 23.4}
via 46.0 23.4
set bbox(comp) {0.0 0.0 49.1 29.4}
save comp
