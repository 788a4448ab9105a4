* supply current with the patterns running
.include cells/channel.sp
.include cells/cuatrack.sp
.include benches/lib/harness.sp
.include benches/lib/pd.sp
.include benches/lib/diodes.sp

.param rate={25k*(1 + 3*fast)}
.param ipk={0.8u*(1 + 3*fast)}
.param period={1/rate}
.param lights_on=30u
.csparam period={period}
.csparam lights_on={lights_on}
.csparam rf={1meg/(1 + 3*fast)}
.csparam a_m1={a_nearest}
.csparam a_m2={a_farthest}
.csparam a_inc={a_inc}
.csparam vddd={vddd}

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
* The lights come on at 30 us, which leaves room for a READY of 25 us should the operating
* point fall back to ngspice's transient start, so that every output toggles over the
* average.
xpattern p clockpattern rate={rate} delay={lights_on}
xpatinc pinc clockpattern rate={rate} delay={lights_on + period/4}
xd1 pd_m1 0 p pd a={a_nearest} k={k_nearest} ipk={ipk} light=1
xd2 pd_m2 0 p pd a={a_farthest} k={k_farthest} ipk={ipk} light=1
xd3 pd_inc 0 pinc pd a={a_inc} k={k_inc} ipk={ipk} light=1

xsystem vdd vddd bgsrc rangesrc pd_m1 pd_m2 pd_inc out_m1 out_m2 out_inc ready harness

.control
set num_threads=1
save v(darkunit) v(xsystem.xdut.vref) v(xsystem.xdut.vth) v(ready)
save v(xsystem.xdut.xm1.tiaout) v(xsystem.xdut.xm2.tiaout) v(xsystem.xdut.xinc.tiaout)
save @n.xsystem.xdut.xbias.xo1.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo2.nsg13_hv_pmos[ids]
save @n.xsystem.xdut.xbias.xo3.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo4.nsg13_hv_pmos[ids]
save i(vdd) i(vddd) i(vrange) v(p) v(pinc)
let tstop = lights_on + 3*period
let tmax = period/400
tran $&tmax $&tstop 0 $&tmax

* WAVEFORMS FOR THE STATE CHECK AND THE AVERAGE
* benches/edges.py averages over the last two periods. The RANGE driver's current feeds
* the pull-down, so it counts with the supplies.
let isupply = -(i(vdd) + i(vddd) + i(vrange))
let light_m1 = v(p)
let light_m2 = v(p)
let light_inc = v(pinc)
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
let t_start = lights_on + period
set wr_singlescale
set wr_vecnames
wrdata edges.txt isupply light_m1 light_m2 light_inc vref vth tia_m1 tia_m2 tia_inc ib1 ib2 ib3 ib4 ready
echo "vddd $&vddd" > edges.params
echo "t_start $&t_start" >> edges.params
echo "t_check $&lights_on" >> edges.params
echo "dark $&dark" >> edges.params
echo "rf $&rf" >> edges.params
echo "a_m1 $&a_m1" >> edges.params
echo "a_m2 $&a_m2" >> edges.params
echo "a_inc $&a_inc" >> edges.params
.endc
.end
