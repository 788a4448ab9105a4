* whole circuit reads 16 M-code elements and their incremental edges
.include cells/channel.sp
.include cells/cuatrack.sp
.include benches/lib/harness.sp
.include benches/lib/pd.sp
.include benches/lib/diodes.sp

.param rate={25k*(1 + 3*fast)}
.param ipk={0.8u*(1 + 3*fast)}
.param element={1/rate}
.csparam element={element}
.csparam vddd={vddd}

* 16 ELEMENTS OF THE 9-BIT LFSR
* x^9 + x^5 + 1 from state 1, elements 24 to 39: 1001110010101011 in time order.
.param code=54585

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbg bgsrc 0 1.2
vrange rangesrc 0 {vdd*fast}

* DIODES
* M2 runs half an element behind M1. INC rises at the centre of each M1 element and
* falls at the centre of each M2 element.
xpatm1 pm1 codepattern rate={rate} delay=0 code={code}
xpatm2 pm2 codepattern rate={rate} delay={element/2} code={code}
xpatinc pinc clockpattern rate={rate} delay={0.375*element}
xd1 pd_m1 0 pm1 pd a={a_nearest} k={k_nearest} ipk={ipk} light=1
xd2 pd_m2 0 pm2 pd a={a_farthest} k={k_farthest} ipk={ipk} light=1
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
save v(pm1) v(pm2) v(pinc) v(out_m1) v(out_m2) v(out_inc)
let tstop = 18*element
let tmax = element/400
tran $&tmax $&tstop 0 $&tmax

* WAVEFORMS FOR THE EDGE CHECK
* benches/edges.py matches every output edge with a pattern edge.
let light_m1 = v(pm1)
let light_m2 = v(pm2)
let light_inc = v(pinc)
let out_m1 = v(out_m1)
let out_m2 = v(out_m2)
let out_inc = v(out_inc)
set wr_singlescale
set wr_vecnames
wrdata edges.txt light_m1 out_m1 light_m2 out_m2 light_inc out_inc
let t_start = element/4
let t_end = tstop - element/4
echo "vddd $&vddd" > edges.params
echo "period $&element" >> edges.params
echo "t_start $&t_start" >> edges.params
echo "t_end $&t_end" >> edges.params
.endc
.end
