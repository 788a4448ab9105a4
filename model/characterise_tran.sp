* characterise_tran: comparator thresholds, delays and dark levels of one channel, both ranges

* TIMING
* Standard range first, then RANGE goes to VDD and the fast range is measured after it has
* settled. In each range two slow ramps pass the TIA output through both thresholds, then one
* raised-cosine light period at the top rate and nominal light gives the delays.
.param ramp=1u
.param ipk_std=0.8u ipk_fast=3.2u
.param period_std=40u period_fast=10u
.param level_low=0.3125 level_high=0.6875
.param approach=2u slow=15u hold=1u
.param t_std=10u
.param t_pulse_std={t_std + 2*approach + 2*slow + hold + 5u}
.param t_switch={t_pulse_std + period_std + 5u}
.param t_fast={t_switch + 20u}
.param t_pulse_fast={t_fast + 2*approach + 2*slow + hold + 5u}
.param t_stop={t_pulse_fast + 0.9*period_fast}
.csparam t_std={t_std}
.csparam t_fast={t_fast}
.csparam t_switch={t_switch}
.csparam t_pulse_std={t_pulse_std}
.csparam t_pulse_fast={t_pulse_fast}
.csparam period_std={period_std}
.csparam period_fast={period_fast}
.csparam approach={approach}
.csparam slow={slow}
.csparam hold={hold}
.csparam t_stop={t_stop}
.csparam vddd={vddd}
.csparam a_m1={a_farthest}

* SUPPLIES AND PINS
* Every source starts at zero and the run starts with every node at 0 V (uic), which is
* the unpowered circuit, so no operating point is solved.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})
vbg bgsrc 0 pwl(0 0 {ramp} 1.2)
vrange rangesrc 0 pwl(0 0 {t_switch} 0 {t_switch + 10n} {vdd})
bdark darkunit 0 v = dark(1)

* DRIVE
* v(drive) is the photocurrent in amperes. The ramps run between 0.25 V and 0.55 V above
* VREF at nominal Rf, at 20 mV/us.
vramp ramp 0 pwl(0 0
+ {t_std} 0 {t_std + approach} {level_low*ipk_std} {t_std + approach + slow} {level_high*ipk_std}
+ {t_std + approach + slow + hold} {level_high*ipk_std} {t_std + approach + 2*slow + hold} {level_low*ipk_std}
+ {t_std + 2*approach + 2*slow + hold} 0
+ {t_fast} 0 {t_fast + approach} {level_low*ipk_fast} {t_fast + approach + slow} {level_high*ipk_fast}
+ {t_fast + approach + slow + hold} {level_high*ipk_fast} {t_fast + approach + 2*slow + hold} {level_low*ipk_fast}
+ {t_fast + 2*approach + 2*slow + hold} 0)
xpstd pstd clockpattern rate={1/period_std} delay={t_pulse_std}
xpfast pfast clockpattern rate={1/period_fast} delay={t_pulse_fast}
bdrive drive 0 v = v(ramp)
+ + (time < t_pulse_std + period_std ? ipk_std*v(pstd) : 0)
+ + (time < t_pulse_fast + period_fast ? ipk_fast*v(pfast) : 0)

* CHANNEL, FARTHEST DIODE
* READY is tied to VDDD: the channel is characterised here, not the power-up sequence.
xch vdd vddd 0 in vref vth ib1 range vddd out channel
xpd in 0 0 pd a={a_farthest} k={k_farthest}
bphoto in 0 i = v(drive)
xload sink out vddd 0 sg13g2_inv_1

* BIAS OUTPUTS WITH NO CHANNEL
xnb2 ib2 ib2 0 0 sg13_hv_nmos w=4u l=2u ng=1
xnb3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=2u ng=1

.control
set num_threads=1
save v(drive) v(out) v(xch.tiaout) v(vref) v(vth) v(darkunit)
save @n.xbias.xo1.nsg13_hv_pmos[ids] @n.xbias.xo2.nsg13_hv_pmos[ids]
save @n.xbias.xo3.nsg13_hv_pmos[ids] @n.xbias.xo4.nsg13_hv_pmos[ids]
foreach node $state_nodes
  save v($node)
end
tran 50n $&t_stop 0 50n uic

* STATE FOR THE AC OPERATING POINTS
* Every net of the blocks at the end of each dark stretch, as nodesets for the AC decks,
* written by print because echo keeps only six digits. This comes before the
* waveforms below, whose names would hide the nets vref, vth and ib1 to ib4.
set numdgt=10
echo "" > state_std.txt
echo "" > state_fast.txt
foreach node $state_nodes
  meas tran level find v($node) at=$&t_std
  echo -n "$node " >> state_std.txt
  print level >> state_std.txt
  meas tran level find v($node) at=$&t_fast
  echo -n "$node " >> state_fast.txt
  print level >> state_fast.txt
end

* WAVEFORMS
let light_m1 = v(drive)
let out_m1 = v(out)
let tia_m1 = v(xch.tiaout)
let vref = v(vref)
let vth = v(vth)
let ib1 = @n.xbias.xo1.nsg13_hv_pmos[ids]
let ib2 = @n.xbias.xo2.nsg13_hv_pmos[ids]
let ib3 = @n.xbias.xo3.nsg13_hv_pmos[ids]
let ib4 = @n.xbias.xo4.nsg13_hv_pmos[ids]
let dark = v(darkunit)[0]
set wr_singlescale
set wr_vecnames
wrdata characterise.txt light_m1 out_m1 tia_m1 vref vth ib1 ib2 ib3 ib4
echo "vddd $&vddd" > characterise.params
echo "dark $&dark" >> characterise.params
echo "a_m1 $&a_m1" >> characterise.params
echo "t_std $&t_std" >> characterise.params
echo "t_fast $&t_fast" >> characterise.params
echo "t_switch $&t_switch" >> characterise.params
echo "t_pulse_std $&t_pulse_std" >> characterise.params
echo "t_pulse_fast $&t_pulse_fast" >> characterise.params
echo "period_std $&period_std" >> characterise.params
echo "period_fast $&period_fast" >> characterise.params
echo "approach $&approach" >> characterise.params
echo "slow $&slow" >> characterise.params
echo "hold $&hold" >> characterise.params
.endc
