# Channels side by side at the channel's own width, rails joined by abutment
proc channel_row {name count} {
    load channel -silent
    select top cell
    set pitch [lindex [box values] 2]
    load $name -silent
    box values -10.0 -10.0 [expr {$pitch * $count + 10.0}] 200.0
    select area
    delete
    for {set k 0} {$k < $count} {incr k} {
        box values 0.0 0.0 0.0 0.0
        getcell channel child 0 0 parent [expr {$k * $pitch}] 0.0
        identify xchannel$k
    }
    save $name
}
