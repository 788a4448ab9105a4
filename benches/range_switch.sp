* outputs settle after RANGE and the light switch together
.include cells/channel.sp
.include cells/cuatrack.sp
.include benches/lib/harness.sp
.include benches/lib/pd.sp
.include benches/lib/diodes.sp

.param rate=25k
.param period={1/rate}
.param switch={1.3*period}
.csparam period={period}
.csparam switch={switch}
.csparam vddd={vddd}

* SUPPLIES AND PINS
* RANGE moves to the fast range while the lit pattern runs, and the LED current rises
* fourfold with it, so the swing stays 0.8 V.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbg bgsrc 0 1.2
vrange rangesrc 0 pwl(0 0 {switch} 0 {switch + 10n} {vdd})
vlight scale 0 pwl(0 1 {switch} 1 {switch + 10n} 4)

* DIODES
xpattern p clockpattern rate={rate} delay=0
xpatinc pinc clockpattern rate={rate} delay={period/4}
bscaled ps 0 v = v(p)*v(scale)
bscaledinc pincs 0 v = v(pinc)*v(scale)
xd1 pd_m1 0 ps pd a={a_nearest} k={k_nearest} ipk=0.8u light=1
xd2 pd_m2 0 ps pd a={a_farthest} k={k_farthest} ipk=0.8u light=1
xd3 pd_inc 0 pincs pd a={a_inc} k={k_inc} ipk=0.8u light=1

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
let tstop = switch + 2.5*period
let tmax = period/400
tran $&tmax $&tstop 0 $&tmax

* WAVEFORMS FOR THE EDGE CHECK
let light_m1 = v(p)
let light_m2 = v(p)
let light_inc = v(pinc)
let out_m1 = v(out_m1)
let out_m2 = v(out_m2)
let out_inc = v(out_inc)
set wr_singlescale
set wr_vecnames
wrdata edges.txt light_m1 out_m1 light_m2 out_m2 light_inc out_inc
let t_end = tstop - period/4
echo "vddd $&vddd" > edges.params
echo "period $&period" >> edges.params
echo "t_ref $&switch" >> edges.params
echo "t_end $&t_end" >> edges.params
.endc
.end
