* spread_pair: nearest and farthest diode on the same top-rate pattern, extracted channel twice

* The spread bench's pattern, timing and loads with two channels instead of three: the INC
* channel more than doubles the CPU time of a run and adds nothing to this comparison.
.param rate={25k*(1 + 3*fastrange)}
.param ipk={0.8u*(1 + 3*fastrange)}
.param period={1/rate}
.param ramp=1u
.param lights_on=10u
.csparam period={period}
.csparam lights_on={lights_on}
.csparam vddd={vddd}
.csparam light={pattern_light}
.csparam rf={1meg/(1 + 3*fastrange)}
.csparam a_m1={a_nearest}
.csparam a_m2={a_farthest}

* SUPPLIES AND PINS
* Every source starts at zero and the run starts with every node at 0 V (uic), which is
* the unpowered circuit, so no operating point is solved. The sources then ramp up.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})
vbg bgsrc 0 pwl(0 0 {ramp} 1.2)
vrange rangesrc 0 pwl(0 0 {ramp} {vdd*fastrange})
bdark darkunit 0 v = dark(1)

* DIODES
xpattern p clockpattern rate={rate} delay={lights_on}
xd1 pd_m1 0 p pd a={a_nearest} k={k_nearest} ipk={ipk} light={pattern_light}
xd2 pd_m2 0 p pd a={a_farthest} k={k_farthest} ipk={ipk} light={pattern_light}

* CHANNELS
* READY is tied to VDDD: the channel is characterised here, not the power-up sequence.
xm1 vdd vddd 0 pd_m1 vref vth ib1 range vddd out_m1 channel
xm2 vdd vddd 0 pd_m2 vref vth ib2 range vddd out_m2 channel
xload1 sink1 out_m1 vddd 0 sg13g2_inv_1
xload2 sink2 out_m2 vddd 0 sg13g2_inv_1

* BIAS OUTPUT WITH NO CHANNEL
xnb3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=2u ng=1

.control
set num_threads=1
save v(p) v(out_m1) v(out_m2) v(darkunit) v(vref) v(vth)
save v(xm1.tiaout) v(xm2.tiaout)
save @n.xbias.xo1.nsg13_hv_pmos[ids] @n.xbias.xo2.nsg13_hv_pmos[ids]
save @n.xbias.xo3.nsg13_hv_pmos[ids] @n.xbias.xo4.nsg13_hv_pmos[ids]
let tstop = lights_on + 3.5*period
let tmax = period/400
tran $&tmax $&tstop 0 $&tmax uic

* WAVEFORMS FOR THE STATE CHECK AND THE DUTY MEASUREMENT
let light_m1 = v(p)*light
let light_m2 = v(p)*light
let out_m1 = v(out_m1)
let out_m2 = v(out_m2)
let vref = v(vref)
let vth = v(vth)
let tia_m1 = v(xm1.tiaout)
let tia_m2 = v(xm2.tiaout)
let ib1 = @n.xbias.xo1.nsg13_hv_pmos[ids]
let ib2 = @n.xbias.xo2.nsg13_hv_pmos[ids]
let ib3 = @n.xbias.xo3.nsg13_hv_pmos[ids]
let ib4 = @n.xbias.xo4.nsg13_hv_pmos[ids]
let dark = v(darkunit)[0]
let t_start = lights_on + period
set wr_singlescale
set wr_vecnames
wrdata spread_pair.txt light_m1 out_m1 light_m2 out_m2 vref vth tia_m1 tia_m2 ib1 ib2 ib3 ib4
echo "vddd $&vddd" > spread_pair.params
echo "period $&period" >> spread_pair.params
echo "t_start $&t_start" >> spread_pair.params
echo "periods 2" >> spread_pair.params
echo "t_check $&lights_on" >> spread_pair.params
echo "dark $&dark" >> spread_pair.params
echo "rf $&rf" >> spread_pair.params
echo "a_m1 $&a_m1" >> spread_pair.params
echo "a_m2 $&a_m2" >> spread_pair.params
.endc
