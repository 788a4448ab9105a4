* outputs settle after RANGE and the light switch together
.include cells/channel.sp
.include cells/cuatrack.sp
.include benches/lib/harness.sp
.include benches/lib/pd.sp
.include benches/lib/diodes.sp

.param rate=25k
.param period={1/rate}
.param lights_on=10u
.param switch={lights_on + 1.3*period}
.csparam period={period}
.csparam switch={switch}
.csparam lights_on={lights_on}
.csparam rf=1meg
.csparam a_m1={a_nearest}
.csparam a_m2={a_farthest}
.csparam a_inc={a_inc}
.csparam vddd={vddd}

* SUPPLIES AND PINS
* RANGE moves to the fast range while the lit pattern runs, and the LED current rises
* fourfold with it, so the swing stays 0.8 V.
* The run starts from the operating point, powered and dark; benches/lib/nodesets.sp starts
* Newton near it. Power-up is the startup and supply_order benches' business.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbg bgsrc 0 1.2
bdark darkunit 0 v = dark(1)
.include benches/lib/nodesets.sp
vrange rangesrc 0 pwl(0 0 {switch} 0 {switch + 10n} {vdd})
vlight scale 0 pwl(0 1 {switch} 1 {switch + 10n} 4)

* DIODES
xpattern p clockpattern rate={rate} delay={lights_on}
xpatinc pinc clockpattern rate={rate} delay={lights_on + period/4}
bscaled ps 0 v = v(p)*v(scale)
bscaledinc pincs 0 v = v(pinc)*v(scale)
xd1 pd_m1 0 ps pd a={a_nearest} k={k_nearest} ipk=0.8u light=1
xd2 pd_m2 0 ps pd a={a_farthest} k={k_farthest} ipk=0.8u light=1
xd3 pd_inc 0 pincs pd a={a_inc} k={k_inc} ipk=0.8u light=1

xsystem vdd vddd bgsrc rangesrc pd_m1 pd_m2 pd_inc out_m1 out_m2 out_inc ready harness

.control
set num_threads=1
save v(darkunit) v(xsystem.xdut.vref) v(xsystem.xdut.vth) v(ready)
save v(xsystem.xdut.xm1.tiaout) v(xsystem.xdut.xm2.tiaout) v(xsystem.xdut.xinc.tiaout)
save @n.xsystem.xdut.xbias.xo1.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo2.nsg13_hv_pmos[ids]
save @n.xsystem.xdut.xbias.xo3.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo4.nsg13_hv_pmos[ids]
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
let t_end = tstop - period/4
echo "vddd $&vddd" > edges.params
echo "period $&period" >> edges.params
echo "t_ref $&switch" >> edges.params
echo "t_end $&t_end" >> edges.params
echo "t_check $&lights_on" >> edges.params
echo "dark $&dark" >> edges.params
echo "rf $&rf" >> edges.params
echo "a_m1 $&a_m1" >> edges.params
echo "a_m2 $&a_m2" >> edges.params
echo "a_inc $&a_inc" >> edges.params
.endc
.end
