load parts -silent
# Clear what an earlier run saved, so that the cell is drawn afresh
box -100.0 -100.0 200.0 200.0
select area
delete

# PLACEMENT AND WIRING HELPERS
source [file join [file dirname [info script]] rows.tcl]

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
