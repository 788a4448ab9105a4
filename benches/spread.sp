* duty-cycle spread, nearest against farthest diode, top rate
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
.csparam vddd={vddd}
.csparam light={light}
.csparam rf={1meg/(1 + 3*fast)}
.csparam a_m1={a_nearest}
.csparam a_m2={a_farthest}
.csparam a_inc={a_inc}

* SUPPLIES AND PINS
* The run starts from the operating point, powered and dark; benches/lib/nodesets.sp starts
* Newton near it. Power-up is the startup and supply_order benches' business.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbg bgsrc 0 1.2
vrange rangesrc 0 {vdd*fast}
.include benches/lib/nodesets.sp
bdark darkunit 0 v = dark(1)

* DIODES
* M1 sits at the nearest position and M2 at the farthest, on the same pattern. From the
* operating point READY is high at once; the lights stay off for 30 us all the same, so that
* a run whose operating point fell back to ngspice's transient start (READY low, the timer
* empty) still sees READY by then. The dark wait costs a few hundred steps.
xpattern p clockpattern rate={rate} delay={lights_on}
xpatinc pinc clockpattern rate={rate} delay={lights_on + period/4}
xd1 pd_m1 0 p pd a={a_nearest} k={k_nearest} ipk={ipk} light={light}
xd2 pd_m2 0 p pd a={a_farthest} k={k_farthest} ipk={ipk} light={light}
xd3 pd_inc 0 pinc pd a={a_inc} k={k_inc} ipk={ipk} light={light}

xsystem vdd vddd bgsrc rangesrc pd_m1 pd_m2 pd_inc out_m1 out_m2 out_inc ready harness

.control
set num_threads=1
save v(p) v(pinc) v(out_m1) v(out_m2) v(out_inc) v(ready) v(darkunit)
save v(xsystem.xdut.vref) v(xsystem.xdut.vth)
save v(xsystem.xdut.xm1.tiaout) v(xsystem.xdut.xm2.tiaout) v(xsystem.xdut.xinc.tiaout)
save @n.xsystem.xdut.xbias.xo1.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo2.nsg13_hv_pmos[ids]
save @n.xsystem.xdut.xbias.xo3.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo4.nsg13_hv_pmos[ids]
* The step limit only matters between edges, where the truncation error already keeps the
* TIA outputs close. Each output edge sets its own picosecond steps. The record ends once
* INC, a quarter period behind, has risen a second time: its light crosses half height
* 1.375 periods after lights_on, and the output follows within 0.2 periods at every corner.
let tstop = lights_on + 1.6*period
let tmax = period/100
tran $&tmax $&tstop 0 $&tmax

* WAVEFORMS FOR THE STATE CHECK AND THE DUTY MEASUREMENT
* benches/edges.py checks the state as the lights come on, then measures the first lit
* period from rising edge to rising edge, with READY high throughout. The run starts from
* the settled dark state, so no lit period is spent on settling, and the pattern has no
* noise, so a second period would give the same duty cycle.
let light_m1 = v(p)*light
let light_m2 = v(p)*light
let light_inc = v(pinc)*light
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
let t_start = lights_on
set wr_singlescale
set wr_vecnames
wrdata edges.txt light_m1 out_m1 light_m2 out_m2 light_inc out_inc vref vth tia_m1 tia_m2 tia_inc ib1 ib2 ib3 ib4 ready
echo "vddd $&vddd" > edges.params
echo "period $&period" >> edges.params
echo "t_start $&t_start" >> edges.params
echo "periods 1" >> edges.params
echo "t_check $&lights_on" >> edges.params
echo "dark $&dark" >> edges.params
echo "rf $&rf" >> edges.params
echo "a_m1 $&a_m1" >> edges.params
echo "a_m2 $&a_m2" >> edges.params
echo "a_inc $&a_inc" >> edges.params
.endc
.end
