* every channel toggles correctly after a 10 us supply ramp
.include cells/channel.sp
.include cells/cuatrack.sp
.include benches/lib/harness.sp
.include benches/lib/pd.sp
.include benches/lib/diodes.sp

.param rate={25k*(1 + 3*fast)}
.param ipk={0.8u*(1 + 3*fast)}
.param period={1/rate}
.param ramp=10u
.csparam period={period}
.csparam ramp={ramp}
.csparam vddd={vddd}
.csparam rf={1meg/(1 + 3*fast)}
.csparam a_m1={a_nearest}
.csparam a_m2={a_farthest}
.csparam a_inc={a_inc}

* SUPPLIES AND PINS
* Both supplies, the reference and RANGE ramp together from zero, with the patterns running.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})
vbg bgsrc 0 pwl(0 0 {ramp} 1.2)
vrange rangesrc 0 pwl(0 0 {ramp} {vdd*fast})
bdark darkunit 0 v = dark(1)

* DIODES
xpattern p clockpattern rate={rate} delay=0
xpatinc pinc clockpattern rate={rate} delay={period/4}
xd1 pd_m1 0 p pd a={a_nearest} k={k_nearest} ipk={ipk} light=1
xd2 pd_m2 0 p pd a={a_farthest} k={k_farthest} ipk={ipk} light=1
xd3 pd_inc 0 pinc pd a={a_inc} k={k_inc} ipk={ipk} light=1

xsystem vdd vddd bgsrc rangesrc pd_m1 pd_m2 pd_inc out_m1 out_m2 out_inc ready harness

.control
set num_threads=1
save v(p) v(pinc) v(out_m1) v(out_m2) v(out_inc)
save v(darkunit) v(xsystem.xdut.vref) v(xsystem.xdut.vth) v(ready)
save v(xsystem.xdut.xm1.tiaout) v(xsystem.xdut.xm2.tiaout) v(xsystem.xdut.xinc.tiaout)
save @n.xsystem.xdut.xbias.xo1.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo2.nsg13_hv_pmos[ids]
save @n.xsystem.xdut.xbias.xo3.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo4.nsg13_hv_pmos[ids]
* 100 us after the ramp confirms the edges that follow a 50 us start
let tstop = ramp + 100u
let tmax = period/400
tran $&tmax $&tstop 0 $&tmax uic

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
echo "t_ref $&ramp" >> edges.params
echo "t_end $&t_end" >> edges.params
echo "t_check $&tstop" >> edges.params
echo "dark $&dark" >> edges.params
echo "rf $&rf" >> edges.params
echo "a_m1 $&a_m1" >> edges.params
echo "a_m2 $&a_m2" >> edges.params
echo "a_inc $&a_inc" >> edges.params
.endc
.end
