* whole circuit reads 16 M-code elements and their incremental edges
.include cells/channel.sp
.include cells/cuatrack.sp
.include benches/lib/harness.sp
.include benches/lib/pd.sp
.include benches/lib/diodes.sp

.param rate={25k*(1 + 3*fast)}
.param ipk={0.8u*(1 + 3*fast)}
.param element={1/rate}
.param lights_on=30u
.csparam element={element}
.csparam lights_on={lights_on}
.csparam rf={1meg/(1 + 3*fast)}
.csparam a_m1={a_nearest}
.csparam a_m2={a_farthest}
.csparam a_inc={a_inc}
.csparam vddd={vddd}

* 16 ELEMENTS OF THE 9-BIT LFSR
* x^9 + x^5 + 1 from state 1, elements 24 to 39: 1001110010101011 in time order.
.param code=54585

* SUPPLIES AND PINS
* The run starts from the operating point, powered and dark; benches/lib/nodesets.sp starts
* Newton near it. Power-up is the startup and supply_order benches' business.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbg bgsrc 0 1.2
vrange rangesrc 0 {vdd*fast}
bdark darkunit 0 v = dark(1)
.include benches/lib/nodesets.sp

* DIODES
* M2 runs half an element behind M1. INC rises at the centre of each M1 element and
* falls at the centre of each M2 element. The patterns start at 30 us: READY is high from
* the operating point, and the wait still leaves room for a READY of 25 us should the
* operating point fall back to ngspice's transient start with the timer empty.
xpatm1 pm1 codepattern rate={rate} delay={lights_on} code={code}
xpatm2 pm2 codepattern rate={rate} delay={lights_on + element/2} code={code}
xpatinc pinc clockpattern rate={rate} delay={lights_on + 0.375*element}
xd1 pd_m1 0 pm1 pd a={a_nearest} k={k_nearest} ipk={ipk} light=1
xd2 pd_m2 0 pm2 pd a={a_farthest} k={k_farthest} ipk={ipk} light=1
xd3 pd_inc 0 pinc pd a={a_inc} k={k_inc} ipk={ipk} light=1

xsystem vdd vddd bgsrc rangesrc pd_m1 pd_m2 pd_inc out_m1 out_m2 out_inc ready harness

.control
set num_threads=1
save v(darkunit) v(xsystem.xdut.vref) v(xsystem.xdut.vth) v(ready)
save v(xsystem.xdut.xm1.tiaout) v(xsystem.xdut.xm2.tiaout) v(xsystem.xdut.xinc.tiaout)
save @n.xsystem.xdut.xbias.xo1.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo2.nsg13_hv_pmos[ids]
save @n.xsystem.xdut.xbias.xo3.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo4.nsg13_hv_pmos[ids]
save v(pm1) v(pm2) v(pinc) v(out_m1) v(out_m2) v(out_inc)
let tstop = lights_on + 18*element
let tmax = element/400
tran $&tmax $&tstop 0 $&tmax

* WAVEFORMS FOR THE EDGE CHECK
* benches/edges.py checks the state before the lights come on, then matches every
* output edge with a pattern edge, with READY high throughout.
let light_m1 = v(pm1)
let light_m2 = v(pm2)
let light_inc = v(pinc)
let out_m1 = v(out_m1)
let out_m2 = v(out_m2)
let out_inc = v(out_inc)
let vref = v(xsystem.xdut.vref)
let vth = v(xsystem.xdut.vth)
let tia_m1 = v(xsystem.xdut.xm1.tiaout)
let tia_m2 = v(xsystem.xdut.xm2.tiaout)
let tia_inc = v(xsystem.xdut.xinc.tiaout)
let ib1 = @n.xsystem.xdut.xbias.xo1.nsg13_hv_pmos[ids]
let ib2 = @n.xsystem.xdut.xbias.xo2.nsg13_hv_pmos[ids]
let ib3 = @n.xsystem.xdut.xbias.xo3.nsg13_hv_pmos[ids]
let ib4 = @n.xsystem.xdut.xbias.xo4.nsg13_hv_pmos[ids]
let ready = v(ready)
let dark = v(darkunit)[0]
set wr_singlescale
set wr_vecnames
wrdata edges.txt light_m1 out_m1 light_m2 out_m2 light_inc out_inc vref vth tia_m1 tia_m2 tia_inc ib1 ib2 ib3 ib4 ready
let t_start = lights_on + element/4
let t_end = tstop - element/4
echo "vddd $&vddd" > edges.params
echo "period $&element" >> edges.params
echo "t_start $&t_start" >> edges.params
echo "t_end $&t_end" >> edges.params
echo "t_check $&lights_on" >> edges.params
echo "dark $&dark" >> edges.params
echo "rf $&rf" >> edges.params
echo "a_m1 $&a_m1" >> edges.params
echo "a_m2 $&a_m2" >> edges.params
echo "a_inc $&a_inc" >> edges.params
.endc
.end
