* supply_order: outputs and READY while the supplies come up in either order, slowly, or dip
.include cells/channel.sp
.include cells/cuatrack.sp
.include benches/lib/harness.sp
.include benches/lib/pd.sp
.include benches/lib/diodes.sp

* CASES
* 1: VDDD 20 us before VDD, 2: VDD 20 us before VDDD, 3: both on a 1 ms ramp, 4: VDD dips
* to 2.0 V for 20 us, 5: VDD dips to 0.5 V for 20 us. Each supply ramps in 10 us except in
* case 3. A dip starts 70 us after the supplies are up, once READY has risen and every
* channel has toggled at least twice even with a 25 us PGOOD delay.
.param case=1
.param rate=25k
.param ipk=0.8u
.param period={1/rate}
.param ramp={case == 3 ? 1m : 10u}
.param vdd_start={case == 1 ? 20u : 0}
.param vddd_start={case == 2 ? 20u : 0}
.param t_up={max(vdd_start, vddd_start) + ramp}
.param vdip={case == 4 ? 2.0 : (case == 5 ? 0.5 : vdd)}
.param tdip={t_up + 70u}
.param t_ref={case >= 4 ? tdip + 22u : t_up}
* The record runs 90 us past t_ref, which leaves two edges of every channel even if READY
* comes 25 us late. The slow ramp takes a 5 us step limit because the diodes stay dark, and
* the PWL corner at its end restarts the small steps when the pattern begins.
.param tstop={t_ref + 90u}
.param lights_on={case == 3 ? ramp : 0}
.param tmax={case == 3 ? period/8 : period/40}
.csparam period={period}
.csparam t_ref={t_ref}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam vddd={vddd}
.csparam rf=1meg
.csparam a_m1={a_nearest}
.csparam a_m2={a_farthest}
.csparam a_inc={a_inc}

* SUPPLIES AND PINS
* The chip's bandgap runs on VDD: VBG follows 0.6 VDD until it reaches 1.2 V at VDD = 2 V,
* so it collapses with VDD in a deep dip. RANGE is held low (standard range). A dip falls
* and recovers in 1 us, and its end (t_ref) is VDD back at its level.
vdd vdd 0 pwl(0 0 {vdd_start + 1n} 0 {vdd_start + ramp} {vdd} {tdip} {vdd} {tdip + 1u} {vdip}
+ {tdip + 21u} {vdip} {tdip + 22u} {vdd})
vddd vddd 0 pwl(0 0 {vddd_start + 1n} 0 {vddd_start + ramp} {vddd})
bvbg bgsrc 0 v = min(1.2, 0.6*max(v(vdd), 0))
vrange rangesrc 0 0
bdark darkunit 0 v = dark(1)

* DIODES
* The diodes stay dark during the slow ramp, where the step limit is relaxed.
xpattern p clockpattern rate={rate} delay={lights_on}
xpatinc pinc clockpattern rate={rate} delay={lights_on + period/4}
xd1 pd_m1 0 p pd a={a_nearest} k={k_nearest} ipk={ipk} light=1
xd2 pd_m2 0 p pd a={a_farthest} k={k_farthest} ipk={ipk} light=1
xd3 pd_inc 0 pinc pd a={a_inc} k={k_inc} ipk={ipk} light=1

xsystem vdd vddd bgsrc rangesrc pd_m1 pd_m2 pd_inc out_m1 out_m2 out_inc ready harness

.control
set num_threads=1
save v(p) v(pinc) v(out_m1) v(out_m2) v(out_inc) v(ready)
save v(darkunit) v(xsystem.xdut.vref) v(xsystem.xdut.vth)
save v(xsystem.xdut.xm1.tiaout) v(xsystem.xdut.xm2.tiaout) v(xsystem.xdut.xinc.tiaout)
save @n.xsystem.xdut.xbias.xo1.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo2.nsg13_hv_pmos[ids]
save @n.xsystem.xdut.xbias.xo3.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo4.nsg13_hv_pmos[ids]
tran $&tmax $&tstop 0 $&tmax uic

* WAVEFORMS FOR THE POWER-UP CHECK
let light_m1 = v(p)
let light_m2 = v(p)
let light_inc = v(pinc)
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
wrdata edges.txt light_m1 out_m1 light_m2 out_m2 light_inc out_inc ready vref vth tia_m1 tia_m2 tia_inc ib1 ib2 ib3 ib4
let t_end = tstop - period/8
echo "vddd $&vddd" > edges.params
echo "period $&period" >> edges.params
echo "t_ref $&t_ref" >> edges.params
echo "t_end $&t_end" >> edges.params
echo "t_check $&tstop" >> edges.params
echo "dark $&dark" >> edges.params
echo "rf $&rf" >> edges.params
echo "a_m1 $&a_m1" >> edges.params
echo "a_m2 $&a_m2" >> edges.params
echo "a_inc $&a_inc" >> edges.params
.endc
.end
