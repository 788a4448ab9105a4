* supply current with the patterns running
.include cells/channel.sp
.include cells/cuatrack.sp
.include benches/lib/harness.sp
.include benches/lib/pd.sp
.include benches/lib/diodes.sp

.param rate={25k*(1 + 3*fast)}
.param ipk={0.8u*(1 + 3*fast)}
.param period={1/rate}
.csparam period={period}

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbg bgsrc 0 1.2
vrange rangesrc 0 {vdd*fast}

* DIODES
xpattern p clockpattern rate={rate} delay=0
xpatinc pinc clockpattern rate={rate} delay={period/4}
xd1 pd_m1 0 p pd a={a_nearest} k={k_nearest} ipk={ipk} light=1
xd2 pd_m2 0 p pd a={a_farthest} k={k_farthest} ipk={ipk} light=1
xd3 pd_inc 0 pinc pd a={a_inc} k={k_inc} ipk={ipk} light=1

xsystem vdd vddd bgsrc rangesrc pd_m1 pd_m2 pd_inc out_m1 out_m2 out_inc harness

* Starting point for the operating point search on the shared references
.nodeset v(xsystem.xdut.vref)=0.9 v(xsystem.xdut.vth)=1.3 v(xsystem.xdut.fb)=1.2

.control
set num_threads=1
* Newton, gmin and source stepping fail once the comparators share the real references, so
* the operating point comes from ngspice's transient fallback, made reliable by a 10 us
* supply ramp over 50 us.
optran 0 1 1 100n 50u 10u
save i(vdd) i(vddd) i(vrange)
let tstop = 3*period
let tmax = period/400
tran $&tmax $&tstop 0 $&tmax

* AVERAGE OVER THE LAST TWO PERIODS
* The RANGE driver's current feeds the pull-down, so it counts with the supplies.
let isupply = -(i(vdd) + i(vddd) + i(vrange))
let idd = -1
meas tran idd avg isupply from=$&period to=$&tstop
if idd gt 0
  let idd_ua = idd*1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
