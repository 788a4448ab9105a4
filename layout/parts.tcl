load parts -silent
# Clear what an earlier run saved, so that the cell is drawn afresh
box -100.0 -100.0 200.0 200.0
select area
delete

# PLACEMENT AND WIRING HELPERS
source [file join [file dirname [info script]] rows.tcl]

# BIAS DIODE
set yn 4.6
place xnb nmos 4.0 2.0 1 2.5 $yn up

# RAIL AND TIE
set rail 0.6
box 0.2 0.3 4.8 0.9
paint metal1
subtie 0.4 0.45 4.6 0.75

# WIRING
set lower 1.7
set middle 7.5
term xnb D $lower
term xnb S $rail
term xnb G $middle
track $lower 0.4 1.31
track $middle 0.4 2.5
drop 0.4 $lower $middle
via 0.4 $lower

# PORTS
pin parts IB 1 0.4 $yn
pin parts VSS 2 4.5 $rail
via 4.5 $rail
set bbox(parts) {0.0 0.0 5.0 8.2}
save parts
