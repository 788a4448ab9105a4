* pgood: VDD thresholds, timer delay and reference windows of the power-good detector

* SOURCES
* VDD runs a slow triangle between 2.0 and 2.8 V, then steps to the corner's supply, dips to
* 2.0 V for 2 us, and holds while VREF and VTH are each ramped out of their windows in turn.
* The triangle moves 0.2 mV/us, so the timer adds under 10 mV to the rising threshold.
.param tstep=8200u
.param tdip=8600u
.param twin=9000u
.param tgap=400u
.param tslope=200u
.param tstop={twin + 4*tgap}

vdd vdd 0 pwl(0 0 10u 2.0 4010u 2.8 4110u 2.8 8110u 2.0 8120u 0 {tstep} 0 {tstep + 1u} {vdd}
+ {tdip} {vdd} {tdip + 0.1u} 2.0 {tdip + 2.1u} 2.0 {tdip + 2.2u} {vdd})
vbg bgsrc 0 1.2
rbg bgsrc vbg 1k
vref vref 0 pwl(0 0.9 {twin} 0.9 {twin + tslope} 0.96 {twin + tslope + 1u} 0.9
+ {twin + tgap} 0.9 {twin + tgap + tslope} 0.84 {twin + tgap + tslope + 1u} 0.9)
vth vth 0 pwl(0 1.3 {twin + 2*tgap} 1.3 {twin + 2*tgap + tslope} 1.39 {twin + 2*tgap + tslope + 1u} 1.3
+ {twin + 3*tgap} 1.3 {twin + 3*tgap + tslope} 1.21 {twin + 3*tgap + tslope + 1u} 1.3)
bhalf half 0 v = 0.5*v(vdd)

* BIAS
* As IB4 in the top: 5 uA into the buffer's bias diode.
iib vdd ib 5u
xib ib ib 0 0 sg13_hv_nmos w=4u l=2u ng=1

xdut vdd 0 vbg vth vref ib pgood pgood

.csparam tstep={tstep}
.csparam tdip={tdip}
.csparam twin={twin}
.csparam tgap={tgap}
.csparam tslope={tslope}
.csparam tstop={tstop}

.control
set num_threads=1
save v(vdd) v(half) v(vref) v(vth) v(pgood) v(xdut.ok) v(xdut.ct)
tran 0.2u $&tstop 0 0.5u uic

* Every event time starts at -1, so a measure that misses its event leaves a negative time.
let t_on = -1
let t_off = -1
let t_ok = -1
let t_good = -1
let t_dipfall = -1
let t_dipgood = -1
let t_vrefhigh = -1
let t_vreflow = -1
let t_vthhigh = -1
let t_vthlow = -1

* THRESHOLDS
meas tran t_on when v(pgood)=v(half) rise=1 from=10u to=4110u
meas tran t_off when v(pgood)=v(half) fall=1 from=4110u to=8110u

* DELAY AFTER A STEP AND A DIP
let from_step = tstep
let to_step = tdip
let from_dip = tdip
let from_dipend = tdip + 2.2u
let to_dip = twin
* At 1.2 V, above the glitch of a few hundred mV that OK and PGOOD make while VDD passes 0.5 V
meas tran t_ok when v(xdut.ok)=1.2 rise=1 from=$&from_step to=$&to_step
meas tran t_good when v(pgood)=1.2 rise=1 from=$&from_step to=$&to_step
meas tran t_dipfall when v(pgood)=v(half) fall=1 from=$&from_dip to=$&from_dipend
meas tran t_dipgood when v(pgood)=v(half) rise=1 from=$&from_dipend to=$&to_dip

* WINDOWS
let w1 = twin
let w2 = twin + tgap
let w3 = twin + 2*tgap
let w4 = twin + 3*tgap
let w5 = twin + 4*tgap
meas tran t_vrefhigh when v(pgood)=v(half) fall=1 from=$&w1 to=$&w2
meas tran t_vreflow when v(pgood)=v(half) fall=1 from=$&w2 to=$&w3
meas tran t_vthhigh when v(pgood)=v(half) fall=1 from=$&w3 to=$&w4
meas tran t_vthlow when v(pgood)=v(half) fall=1 from=$&w4 to=$&w5

* PGOOD must be high as each window ramp starts, or its edge would be missed.
meas tran pg_w1 find v(pgood) at=$&w1
meas tran pg_w2 find v(pgood) at=$&w2
meas tran pg_w3 find v(pgood) at=$&w3
meas tran pg_w4 find v(pgood) at=$&w4
let vhalf = 0.5*v(vdd)[length(time) - 1]
let high_before = pg_w1 gt vhalf and pg_w2 gt vhalf and pg_w3 gt vhalf and pg_w4 gt vhalf

let found_thresholds = t_on gt 0 and t_off gt 0
let found_delay = t_ok gt 0 and t_good gt 0 and t_dipfall gt 0 and t_dipgood gt 0
let found_windows = t_vrefhigh gt 0 and t_vreflow gt 0 and t_vthhigh gt 0 and t_vthlow gt 0

* FIGURES
if found_thresholds
  meas tran vdd_on_v find v(vdd) at=$&t_on
  meas tran vdd_off_v find v(vdd) at=$&t_off
  let vdd_hysteresis_mv = 1000*(vdd_on_v - vdd_off_v)
  echo "vdd_on_v = $&vdd_on_v"
  echo "vdd_off_v = $&vdd_off_v"
  echo "vdd_hysteresis_mv = $&vdd_hysteresis_mv"
end
if found_delay
  let delay_us = 1e6*(t_good - t_ok)
  let start_us = 1e6*(t_good - from_step)
  let dip_fall_us = 1e6*(t_dipfall - from_dip)
  let dip_delay_us = 1e6*(t_dipgood - from_dipend)
  echo "delay_us = $&delay_us"
  echo "start_us = $&start_us"
  echo "dip_fall_us = $&dip_fall_us"
  echo "dip_delay_us = $&dip_delay_us"
end
if found_windows and high_before
  meas tran vref_high find v(vref) at=$&t_vrefhigh
  meas tran vref_low find v(vref) at=$&t_vreflow
  meas tran vth_high find v(vth) at=$&t_vthhigh
  meas tran vth_low find v(vth) at=$&t_vthlow
  let vref_high_pct = 100*(vref_high/0.9 - 1)
  let vref_low_pct = 100*(vref_low/0.9 - 1)
  let vth_high_pct = 100*(vth_high/1.3 - 1)
  let vth_low_pct = 100*(vth_low/1.3 - 1)
  echo "vref_high_pct = $&vref_high_pct"
  echo "vref_low_pct = $&vref_low_pct"
  echo "vth_high_pct = $&vth_high_pct"
  echo "vth_low_pct = $&vth_low_pct"
  * each edge's distance from the target, printed once an edge
  let edge = abs(vref_high_pct)
  echo "window_pct = $&edge"
  let edge = abs(vref_low_pct)
  echo "window_pct = $&edge"
  let edge = abs(vth_high_pct)
  echo "window_pct = $&edge"
  let edge = abs(vth_low_pct)
  echo "window_pct = $&edge"
end
.endc
.end
