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
