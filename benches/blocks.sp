* blocks: supply current of each block with the patterns running, both ranges, schematic
.include cells/ota.sp
.include cells/tia_fb.sp
.include cells/comp.sp
.include benches/lib/pd.sp
.include benches/lib/diodes.sp

.param fast=0
.param rate={25k*(1 + 3*fast)}
.param ipk={0.8u*(1 + 3*fast)}
.param period={1/rate}
.param ramp=1u
.param lights_on=30u
.csparam lights_on={lights_on}
.csparam vddd={vddd}
.csparam a_m1={a_nearest}
.csparam a_m2={a_farthest}
.csparam a_inc={a_inc}

* CHANNEL ON SPLIT SUPPLIES
* The wiring of cells/channel.sp, with the OTA, the feedback with its range inverter, and
* the comparator each on a supply pin of its own, and the wire loads of the loop benches.
.subckt splitchannel VDDOTA VDDFB VDDCOMP VDDD VSS IN VREF VTH IB RANGE READY OUT
xnb IB IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xota VDDOTA VSS VREF IN TIAOUT IB ota
xfb IN TIAOUT RANGE RANGEB VDDFB VSS tia_fb
xcomp VDDCOMP VDDD VSS TIAOUT VTH IB READY OUT comp
xrip RANGEB RANGE VDDFB VDDFB sg13_hv_pmos w=1u l=0.5u ng=1
xrin RANGEB RANGE VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xwin IN VSS cparasitic c=150f
xwref VREF VSS cparasitic c=100f
xwth VTH VSS cparasitic c=100f
xwout OUT VSS cparasitic c=50f
.ends splitchannel

* SUPPLIES AND PINS
* Every source starts at zero and the run starts with every node at 0 V (uic), which is
* the unpowered circuit, so no operating point is solved. The sources then ramp up.
vbias vdd_bias 0 pwl(0 0 {ramp} {vdd})
vbuf vdd_buf 0 pwl(0 0 {ramp} {vdd})
vpgood vdd_pgood 0 pwl(0 0 {ramp} {vdd})
vota_m1 vdd_ota_m1 0 pwl(0 0 {ramp} {vdd})
vota_m2 vdd_ota_m2 0 pwl(0 0 {ramp} {vdd})
vota_inc vdd_ota_inc 0 pwl(0 0 {ramp} {vdd})
vfb_m1 vdd_fb_m1 0 pwl(0 0 {ramp} {vdd})
vfb_m2 vdd_fb_m2 0 pwl(0 0 {ramp} {vdd})
vfb_inc vdd_fb_inc 0 pwl(0 0 {ramp} {vdd})
vcomp_m1 vdd_comp_m1 0 pwl(0 0 {ramp} {vdd})
vcomp_m2 vdd_comp_m2 0 pwl(0 0 {ramp} {vdd})
vcomp_inc vdd_comp_inc 0 pwl(0 0 {ramp} {vdd})
vshift_m1 vddd_m1 0 pwl(0 0 {ramp} {vddd})
vshift_m2 vddd_m2 0 pwl(0 0 {ramp} {vddd})
vshift_inc vddd_inc 0 pwl(0 0 {ramp} {vddd})
vready vddd_ready 0 pwl(0 0 {ramp} {vddd})
vload vddd_load 0 pwl(0 0 {ramp} {vddd})
vbg bgsrc 0 pwl(0 0 {ramp} 1.2)
vrange rangesrc 0 pwl(0 0 {ramp} {vdd*fast})
bdark darkunit 0 v = dark(1)

* DIODES
xpattern p clockpattern rate={rate} delay={lights_on}
xpatinc pinc clockpattern rate={rate} delay={lights_on + period/4}
xd1 pd_m1 0 p pd a={a_nearest} k={k_nearest} ipk={ipk} light=1
xd2 pd_m2 0 p pd a={a_farthest} k={k_farthest} ipk={ipk} light=1
xd3 pd_inc 0 pinc pd a={a_inc} k={k_inc} ipk={ipk} light=1

* TOP
* The wiring of cells/cuatrack.sp and benches/lib/harness.sp. The ladder draws its current
* from VTH through a 0 V source that only reads it.
rbg bgsrc vbg 1k
rrange rangesrc range 1k
xbias vdd_bias 0 ib1 ib2 ib3 ib4 bias
xbuf vdd_buf 0 vbg fb vth ib4 refbuf
vladder vth ladder_top 0
xladder ladder_top fb vref 0 ladder
xcref vref 0 cap_cmim w=30u l=30u
xpgood vdd_pgood 0 vbg vth vref ib4 pgood pgood
xm1 vdd_ota_m1 vdd_fb_m1 vdd_comp_m1 vddd_m1 0 pd_m1 vref vth ib1 range ready out_m1 splitchannel
xm2 vdd_ota_m2 vdd_fb_m2 vdd_comp_m2 vddd_m2 0 pd_m2 vref vth ib2 range ready out_m2 splitchannel
xinc vdd_ota_inc vdd_fb_inc vdd_comp_inc vddd_inc 0 pd_inc vref vth ib3 range ready out_inc splitchannel
xrpd range ib4 0 0 sg13_hv_nmos w=0.5u l=2u ng=1
xwvth vth 0 cparasitic c=200f
xwvref vref 0 cparasitic c=200f
xwready ready 0 cparasitic c=200f
xrdp1 readyb pgood vddd_ready vddd_ready sg13_hv_pmos w=2u l=0.4u ng=1
xrdn1 readyb pgood 0 0 sg13_hv_nmos w=0.5u l=2u ng=1
xrdp2 ready readyb vddd_ready vddd_ready sg13_hv_pmos w=3u l=0.4u ng=1
xrdn2 ready readyb 0 0 sg13_hv_nmos w=1.5u l=0.45u ng=1
xload1 sink1 out_m1 vddd_load 0 sg13g2_inv_1
xload2 sink2 out_m2 vddd_load 0 sg13g2_inv_1
xload3 sink3 out_inc vddd_load 0 sg13g2_inv_1
xload4 sink4 ready vddd_load 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
shell mkdir -p std fast
save v(darkunit) v(ready) v(vref) v(vth) v(xm1.tiaout) v(xm2.tiaout) v(xinc.tiaout) v(p) v(pinc)
save @n.xbias.xo1.nsg13_hv_pmos[ids] @n.xbias.xo2.nsg13_hv_pmos[ids]
save @n.xbias.xo3.nsg13_hv_pmos[ids] @n.xbias.xo4.nsg13_hv_pmos[ids]
save i(vbias) i(vbuf) i(vpgood) i(vready) i(vladder) i(vload) i(vrange)
save i(vota_m1) i(vota_m2) i(vota_inc) i(vfb_m1) i(vfb_m2) i(vfb_inc)
save i(vcomp_m1) i(vcomp_m2) i(vcomp_inc) i(vshift_m1) i(vshift_m2) i(vshift_inc)

foreach fast 0 1
  alterparam fast = $fast
  reset
  destroy all
  if $fast = 0
    set range = std
    set waves = std/edges.txt
    set params = std/edges.params
  else
    set range = fast
    set waves = fast/edges.txt
    set params = fast/edges.params
  end
  let period = 40e-6/(1 + 3*$fast)
  let rf = 1e6/(1 + 3*$fast)

  let tstop = lights_on + 3*period
  let tmax = period/400
  tran $&tmax $&tstop 0 $&tmax uic

  * AVERAGES OVER THE LAST TWO PERIODS
  * Every measure has a name of its own, so one that fails cannot pass on an old value.
  * Their own printout goes to /dev/null, or signoff would read it as more figures.
  * The buffer also supplies the ladder, whose current is counted on its own.
  let t_start = lights_on + period
  foreach block bias pgood ready ota_m1 ota_m2 ota_inc fb_m1 fb_m2 fb_inc comp_m1 comp_m2 comp_inc shift_m1 shift_m2 shift_inc load range
    meas tran mean_{$block} avg i(v$block) from=$&t_start to=$&tstop > /dev/null
    let ua = -1e6*mean_{$block}
    echo "{$block}_{$range}_ua = $&ua"
  end
  meas tran supplied avg i(vbuf) from=$&t_start to=$&tstop > /dev/null
  meas tran through avg i(vladder) from=$&t_start to=$&tstop > /dev/null
  let ladder = 1e6*through
  let buffer = -1e6*supplied - ladder
  echo "buf_{$range}_ua = $&buffer"
  echo "ladder_{$range}_ua = $&ladder"

  * TOTAL AND THE STATE CHECK
  * The sum of every source is the idd bench's figure. benches/edges.py checks the
  * intended state and prints its own average of the sum.
  let isupply = -(i(vbias) + i(vbuf) + i(vpgood) + i(vready) + i(vota_m1) + i(vota_m2) + i(vota_inc) + i(vfb_m1) + i(vfb_m2) + i(vfb_inc) + i(vcomp_m1) + i(vcomp_m2) + i(vcomp_inc) + i(vshift_m1) + i(vshift_m2) + i(vshift_inc) + i(vload) + i(vrange))
  meas tran whole avg isupply from=$&t_start to=$&tstop > /dev/null
  let total = 1e6*whole
  echo "total_{$range}_ua = $&total"
  let light_m1 = v(p)
  let light_m2 = v(p)
  let light_inc = v(pinc)
  let vref = v(vref)
  let vth = v(vth)
  let tia_m1 = v(xm1.tiaout)
  let tia_m2 = v(xm2.tiaout)
  let tia_inc = v(xinc.tiaout)
  let ib1 = @n.xbias.xo1.nsg13_hv_pmos[ids]
  let ib2 = @n.xbias.xo2.nsg13_hv_pmos[ids]
  let ib3 = @n.xbias.xo3.nsg13_hv_pmos[ids]
  let ib4 = @n.xbias.xo4.nsg13_hv_pmos[ids]
  let ready = v(ready)
  let dark = v(darkunit)[0]
  wrdata $waves isupply light_m1 light_m2 light_inc vref vth tia_m1 tia_m2 tia_inc ib1 ib2 ib3 ib4 ready
  echo "vddd $&vddd" > $params
  echo "t_start $&t_start" >> $params
  echo "t_check $&lights_on" >> $params
  echo "dark $&dark" >> $params
  echo "rf $&rf" >> $params
  echo "a_m1 $&a_m1" >> $params
  echo "a_m2 $&a_m2" >> $params
  echo "a_inc $&a_inc" >> $params
end
.endc
.end
