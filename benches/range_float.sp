* a floating RANGE pin selects the standard range; the pull-down's current when driven
.include cells/channel.sp
.include cells/cuatrack.sp
.include benches/lib/harness.sp
.include benches/lib/pd.sp
.include benches/lib/diodes.sp

.param ramp=1u
.param settle=30u
.csparam settle={settle}

* SUPPLIES AND PINS
* RANGE has no driver in the first run: its source sits behind 1 TOhm, and 100 nA from VDD
* stands for board and pad leakage, far above what the pin's own devices leak. The second
* run drives the pin to VDD through 1 kOhm.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})
vbg bgsrc 0 pwl(0 0 {ramp} 1.2)
vrange drive 0 pwl(0 0 {ramp} {vdd})
rdrive drive rangesrc 1e12
ileak vdd rangesrc 100n

* DIODES, DARK
xd1 pd_m1 0 0 pd a={a_nearest} k={k_nearest}
xd2 pd_m2 0 0 pd a={a_farthest} k={k_farthest}
xd3 pd_inc 0 0 pd a={a_inc} k={k_inc}

xsystem vdd vddd bgsrc rangesrc pd_m1 pd_m2 pd_inc out_m1 out_m2 out_inc ready harness

.control
set num_threads=1
save v(xsystem.range) v(xsystem.xdut.xm1.rangeb) v(vdd) i(vrange)
tran 10n $&settle 0 100n uic

* FLOATING: PIN AND INVERTER AT THE END OF THE RUN
let last = length(time) - 1
let pin_mv = v(xsystem.range)[last]*1e3
let rangeb_pct = 100*v(xsystem.xdut.xm1.rangeb)[last]/v(vdd)[last]
echo "pin_mv = $&pin_mv"
echo "rangeb_pct = $&rangeb_pct"

* DRIVEN: PULL-DOWN CURRENT FROM THE DRIVER
alter ileak dc = 0
alter rdrive = 1k
destroy all
tran 10n $&settle 0 100n uic
let last = length(time) - 1
let pulldown_ua = -i(vrange)[last]*1e6
echo "pulldown_ua = $&pulldown_ua"
.endc
.end
