load parts -silent
# Clear what an earlier run saved, so that the cell is drawn afresh
box -100.0 -100.0 200.0 200.0
select area
delete

# PLACEMENT AND WIRING HELPERS
proc place {name type w l nf x y side} {
    global dev
    if {$side eq "up"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    select clear
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf m 1 guard 0 {*}$contacts
    select cell $name
    set def [lindex [lindex [what -list] 2] 0 1]
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent $x $y
    identify $name
    select clear
    set dev($name) [list $x $y $w $l $side]
}

proc vwire {x y1 y2} {
    box [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
    paint metal2
}

proc track {y x1 x2} {
    box [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
    paint metal1
}

proc via {x y} {
    box [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint metal1
    paint metal2
    box [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint via1
}

proc drop {x y level} {
    vwire $x $y $level
    via $x $level
}

# Terminal of a one-finger device: D left, S right, G on the gate contact
proc term {name pin level} {
    global dev
    lassign $dev($name) x y w l side
    set sign [expr {$side eq "up" ? 1.0 : -1.0}]
    set dx [expr {$l / 2.0 + 0.19}]
    switch $pin {
        D {drop [expr {$x - $dx}] [expr {$y - 0.095 * $sign}] $level}
        S {drop [expr {$x + $dx}] [expr {$y - 0.095 * $sign}] $level}
        G {drop $x [expr {$y + ($w / 2.0 + 0.125) * $sign}] $level}
    }
}

proc pin {cell name number x y} {
    global pins
    box [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint metal2
    label $name c metal2
    findlabel $name
    port make $number
    set pins($cell,$name) [list $x $y]
}

proc subtie {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    sg13g2::hvsubconn_draw
}

proc welltie {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint hvnsc
    box [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    paint hvnsd
}

# DEVICES
set yn 4.6
set yp 9.0
place xnb nmos 4.0 2.0 1 2.5 $yn up
place xrin nmos 0.5 0.5 1 6.0 $yn up
place xrip pmos 1.0 0.5 1 6.0 $yp down

# RAILS AND TIES
set rail 0.6
set vdd 11.3
box 0.2 0.3 8.8 0.9
paint metal1
subtie 0.4 0.45 8.6 0.75
box 0.3 11.0 8.8 11.6
paint metal1
welltie 3.7 11.2 8.1 11.4
box 3.0 7.95 8.8 12.1
paint nwell

# WIRING
set lower 1.7
set middle 7.5
set upper 10.3
term xnb D $lower
term xnb S $rail
term xnb G $middle
term xrin D $lower
term xrin S $rail
term xrin G $middle
term xrip G $middle
term xrip D $upper
term xrip S $vdd
track $lower 0.4 1.31
track $middle 0.4 2.5
drop 0.4 $lower $middle
via 0.4 $lower
track $lower 5.56 8.7
track $middle 6.0 8.7
track $upper 5.56 7.6
drop 7.6 $lower $upper
via 7.6 $lower

# PORTS
pin parts IB 1 0.4 $yn
pin parts RANGE 2 8.7 $middle
pin parts RANGEB 3 8.7 $lower
pin parts VDD 4 4.5 $vdd
pin parts VSS 5 4.5 $rail
via 8.7 $middle
via 8.7 $lower
via 4.5 $vdd
via 4.5 $rail
set bbox(parts) {0.0 0.0 9.0 12.4}
save parts
