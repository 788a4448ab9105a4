* duty-cycle spread, nearest against farthest diode, top rate
.include cells/channel.sp
.include cells/cuatrack.sp
.include benches/lib/harness.sp
.include benches/lib/pd.sp
.include benches/lib/diodes.sp

.param rate={25k*(1 + 3*fast)}
.param ipk={0.8u*(1 + 3*fast)}
.param period={1/rate}
.csparam period={period}
.csparam vddd={vddd}
.csparam light={light}

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbg bgsrc 0 1.2
vrange rangesrc 0 {vdd*fast}

* DIODES
* M1 sits at the nearest position and M2 at the farthest, on the same pattern.
xpattern p clockpattern rate={rate} delay=0
xpatinc pinc clockpattern rate={rate} delay={period/4}
xd1 pd_m1 0 p pd a={a_nearest} k={k_nearest} ipk={ipk} light={light}
xd2 pd_m2 0 p pd a={a_farthest} k={k_farthest} ipk={ipk} light={light}
xd3 pd_inc 0 pinc pd a={a_inc} k={k_inc} ipk={ipk} light={light}

xsystem vdd vddd bgsrc rangesrc pd_m1 pd_m2 pd_inc out_m1 out_m2 out_inc harness

* Starting point for the operating point search on the shared references
.nodeset v(xsystem.xdut.vref)=0.9 v(xsystem.xdut.vth)=1.3 v(xsystem.xdut.fb)=1.2

.control
set num_threads=1
* Newton, gmin and source stepping fail once the comparators share the real references, so
* the operating point comes from ngspice's transient fallback, made reliable by a 10 us
* supply ramp over 50 us.
optran 0 1 1 100n 50u 10u
save v(p) v(pinc) v(out_m1) v(out_m2) v(out_inc)
let tstop = 3.5*period
let tmax = period/400
tran $&tmax $&tstop 0 $&tmax

* WAVEFORMS FOR THE DUTY MEASUREMENT
* The first period settles, and benches/edges.py measures the next two from rising edge to rising edge.
let light_m1 = v(p)*light
let light_m2 = v(p)*light
let light_inc = v(pinc)*light
let out_m1 = v(out_m1)
let out_m2 = v(out_m2)
let out_inc = v(out_inc)
set wr_singlescale
set wr_vecnames
wrdata edges.txt light_m1 out_m1 light_m2 out_m2 light_inc out_inc
echo "vddd $&vddd" > edges.params
echo "period $&period" >> edges.params
echo "t_start $&period" >> edges.params
echo "periods 2" >> edges.params
.endc
.end
