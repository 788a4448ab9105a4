* chatter: lowest pattern rate with seeded noise on every diode, transitions per light edge
.include cells/cuatrack.sp
.include benches/lib/harness.sp

.param rate={1k*(1 + 3*fastrange)}
.param ipk={0.8u*(1 + 3*fastrange)}
.param period={1/rate}
.csparam period={period}
.csparam lights_on={lights_on}
.csparam noise_step={noise_step}
.csparam vddd={vddd}
.csparam rf={1meg/(1 + 3*fastrange)}
.csparam a_m1={a_nearest}
.csparam a_m2={a_farthest}
.csparam a_inc={a_inc}

* SUPPLIES AND PINS
* The run starts from the operating point, powered and dark; benches/lib/nodesets.sp starts
* Newton near it. Power-up is the startup and supply_order benches' business.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbg bgsrc 0 1.2
vrange rangesrc 0 {vdd*fastrange}
bdark darkunit 0 v = dark(1)
.include benches/lib/nodesets.sp

* DIODES
* All three channels share one pattern, so their decisions fall together and each one's
* kickback on VTH and VREF reaches the others while they decide. The noise sources come
* from chatter_pwl.sp, written for this run.
xpattern p clockpattern rate={rate} delay={lights_on}
xd1 pd_m1 0 p pd a={a_nearest} k={k_nearest} ipk={ipk} light={light}
xd2 pd_m2 0 p pd a={a_farthest} k={k_farthest} ipk={ipk} light={light}
xd3 pd_inc 0 p pd a={a_inc} k={k_inc} ipk={ipk} light={light}
.include chatter_pwl.sp

xsystem vdd vddd bgsrc rangesrc pd_m1 pd_m2 pd_inc out_m1 out_m2 out_inc ready harness

.control
set num_threads=1
save v(p) v(out_m1) v(out_m2) v(out_inc) v(ready)
save v(darkunit) v(xsystem.xdut.vref) v(xsystem.xdut.vth)
save v(xsystem.xdut.xm1.tiaout) v(xsystem.xdut.xm2.tiaout) v(xsystem.xdut.xinc.tiaout)
save @n.xsystem.xdut.xbias.xo1.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo2.nsg13_hv_pmos[ids]
save @n.xsystem.xdut.xbias.xo3.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo4.nsg13_hv_pmos[ids]
* both edges of one period, and a little after the falling one
let tstop = lights_on + 0.75*period + 10u
let tmax = noise_step
tran $&tmax $&tstop 0 $&tmax

let light_m1 = v(p)
let light_m2 = v(p)
let light_inc = v(p)
let out_m1 = v(out_m1)
let out_m2 = v(out_m2)
let out_inc = v(out_inc)
let ready = v(ready)
let vref = v(xsystem.xdut.vref)
let vth = v(xsystem.xdut.vth)
let tia_m1 = v(xsystem.xdut.xm1.tiaout)
let tia_m2 = v(xsystem.xdut.xm2.tiaout)
let tia_inc = v(xsystem.xdut.xinc.tiaout)
let ib1 = @n.xsystem.xdut.xbias.xo1.nsg13_hv_pmos[ids]
let ib2 = @n.xsystem.xdut.xbias.xo2.nsg13_hv_pmos[ids]
let ib3 = @n.xsystem.xdut.xbias.xo3.nsg13_hv_pmos[ids]
let ib4 = @n.xsystem.xdut.xbias.xo4.nsg13_hv_pmos[ids]
let dark = v(darkunit)[0]
set wr_singlescale
set wr_vecnames
wrdata chatter.txt light_m1 out_m1 light_m2 out_m2 light_inc out_inc ready vref vth tia_m1 tia_m2 tia_inc ib1 ib2 ib3 ib4
echo "vddd $&vddd" > chatter.params
echo "period $&period" >> chatter.params
echo "t_check $&lights_on" >> chatter.params
echo "t_end $&tstop" >> chatter.params
echo "dark $&dark" >> chatter.params
echo "rf $&rf" >> chatter.params
echo "a_m1 $&a_m1" >> chatter.params
echo "a_m2 $&a_m2" >> chatter.params
echo "a_inc $&a_inc" >> chatter.params
.endc
