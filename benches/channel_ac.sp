* channel_ac: bandwidth of the drawn channel alone with the farthest diode, both ranges
.include cells/bias.sp
.include cells/refbuf.sp
.include cells/ladder.sp
.include benches/lib/pd.sp
.include benches/lib/diodes.sp

.param fast=0
.param ramp=1u
.param t_step=10u
.param step={40n*(1 + 3*fast)}
.csparam t_step={t_step}
.csparam a_m1={a_farthest}

* SUPPLIES AND PINS
* Every source starts at zero and the run starts with every node at 0 V (uic), which is
* the unpowered circuit, so no operating point is solved. The sources then ramp up.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})
vbg bgsrc 0 pwl(0 0 {ramp} 1.2)
vrange rangesrc 0 pwl(0 0 {ramp} {vdd*fast})
rbg bgsrc vbg 1k
rrange rangesrc range 1k
bdark darkunit 0 v = dark(1)

* SHARED BLOCKS, SCHEMATIC
* The bias's other outputs feed the diodes that the two other channels would be.
xbias vdd 0 ib ib2 ib3 ib4 bias
xbuf vdd 0 vbg fb vth ib4 refbuf
xladder vth fb vref 0 ladder
xcref vref 0 cap_cmim w=30u l=30u
xnb2 ib2 ib2 0 0 sg13_hv_nmos w=4u l=2u ng=1
xnb3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=2u ng=1

* CHANNEL UNDER TEST
* A step of 5 % of the range's peak current on the dark farthest diode gives the
* small-signal step response from which benches/bandwidth.py takes the transimpedance.
xdut vdd vddd 0 in vref vth ib range vddd out channel
xpd in 0 0 pd a={a_farthest} k={k_farthest}
istep in 0 pwl(0 0 {t_step} 0 {t_step + 10n} {step})
xload sink out vddd 0 sg13g2_inv_1

.control
set num_threads=1
save v(darkunit) v(vref) v(vth) v(xdut.tiaout)
save @n.xbias.xo1.nsg13_hv_pmos[ids] @n.xbias.xo2.nsg13_hv_pmos[ids]
save @n.xbias.xo3.nsg13_hv_pmos[ids] @n.xbias.xo4.nsg13_hv_pmos[ids]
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
  let vref = v(vref)
  let vth = v(vth)
  let tia_m1 = v(xdut.tiaout)
  let ib1 = @n.xbias.xo1.nsg13_hv_pmos[ids]
  let ib2 = @n.xbias.xo2.nsg13_hv_pmos[ids]
  let ib3 = @n.xbias.xo3.nsg13_hv_pmos[ids]
  let ib4 = @n.xbias.xo4.nsg13_hv_pmos[ids]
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
  wrdata $waves light_m1 vref vth tia_m1 ib1 ib2 ib3 ib4
  echo "t_step $&t_step" > $params
  echo "t_check $&t_check" >> $params
  echo "dark $&dark" >> $params
  echo "rf $&rf" >> $params
  echo "a_m1 $&a_m1" >> $params
end
.endc
.end
