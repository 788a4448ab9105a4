* tia_ac: TIA transimpedance bandwidth with the farthest diode, standard then fast range
.include cells/channel.sp
.include cells/cuatrack.sp
.include benches/lib/harness.sp
.include benches/lib/pd.sp
.include benches/lib/diodes.sp

.param fast=0
.param ramp=1u
.param t_step=10u
.param step={40n*(1 + 3*fast)}
.csparam t_step={t_step}
.csparam a_m1={a_farthest}
.csparam a_m2={a_nearest}
.csparam a_inc={a_farthest}

* SUPPLIES AND PINS
* Every source starts at zero and the run starts with every node at 0 V (uic), which is
* the unpowered circuit, so no operating point is solved. The sources then ramp up.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})
vbg bgsrc 0 pwl(0 0 {ramp} 1.2)
vrange rangesrc 0 pwl(0 0 {ramp} {vdd*fast})
bdark darkunit 0 v = dark(1)

* DIODES, DARK
* The diode under test is on M1. A step of 5 % of the range's peak current, with a 10 ns
* edge, gives the small-signal step response from which benches/bandwidth.py takes the
* transimpedance.
xd1 pd_m1 0 0 pd a={a_farthest} k={k_farthest}
xd2 pd_m2 0 0 pd a={a_nearest} k={k_nearest}
xd3 pd_inc 0 0 pd a={a_farthest} k={k_farthest}
istep pd_m1 0 pwl(0 0 {t_step} 0 {t_step + 10n} {step})

xsystem vdd vddd bgsrc rangesrc pd_m1 pd_m2 pd_inc out_m1 out_m2 out_inc ready harness

.control
set num_threads=1
save v(darkunit) v(xsystem.xdut.vref) v(xsystem.xdut.vth)
save v(xsystem.xdut.xm1.tiaout) v(xsystem.xdut.xm2.tiaout) v(xsystem.xdut.xinc.tiaout)
save @n.xsystem.xdut.xbias.xo1.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo2.nsg13_hv_pmos[ids]
save @n.xsystem.xdut.xbias.xo3.nsg13_hv_pmos[ids] @n.xsystem.xdut.xbias.xo4.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames

foreach fast 0 1
  alterparam fast = $fast
  reset
  * A failed analysis leaves the last plot current, so clear it first.
  destroy all
  let tstop = t_step + 25u/(1 + 3*$fast)
  tran 10n $&tstop 0 10n uic

  * WAVEFORMS FOR THE STATE CHECK AND THE STEP RESPONSE
  let light_m1 = 0*time
  let light_m2 = 0*time
  let light_inc = 0*time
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
  let rf = 1e6/(1 + 3*$fast)
  let t_check = t_step - 10n
  if $fast = 0
    set waves = step_std.txt
    set params = step_std.params
  else
    set waves = step_fast.txt
    set params = step_fast.params
  end
  wrdata $waves light_m1 light_m2 light_inc vref vth tia_m1 tia_m2 tia_inc ib1 ib2 ib3 ib4
  echo "t_step $&t_step" > $params
  echo "t_check $&t_check" >> $params
  echo "dark $&dark" >> $params
  echo "rf $&rf" >> $params
  echo "a_m1 $&a_m1" >> $params
  echo "a_m2 $&a_m2" >> $params
  echo "a_inc $&a_inc" >> $params
end
.endc
.end
