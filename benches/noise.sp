* noise: TIA output noise from .noise in both ranges with the farthest diode, and the comparator's hysteresis
.include cells/ota.sp
.include cells/tia_fb.sp
.include cells/comp.sp
.include benches/lib/diodes.sp
.include benches/lib/pd.sp

.param level=0.5
.csparam ipk=0.8u
.csparam share={a_farthest}
.csparam k={k_farthest}
.csparam vdd={vdd}
.csparam vddd={vddd}
.csparam level={level}

* SUPPLIES AND INPUTS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vbgsrc VBGSRC 0 1.2
rvbg VBGSRC VBG 1k
vrange RANGESRC 0 0
rrange RANGESRC RANGE 1k
btemp TEMPC 0 v = temper
bdark DARKUNIT 0 v = dark(1)

* SHARED BLOCKS
xbias VDD 0 IB IB2 IB3 IB4 bias
xbuf VDD 0 VBG FB VTH IB4 refbuf
xladder VTH FB VREF 0 ladder
xcref VREF 0 cap_cmim w=30u l=30u
xwvth VTH 0 cparasitic c=200f
xwvref VREF 0 cparasitic c=200f
xnb2 IB2 IB2 0 0 sg13_hv_nmos w=4u l=2u ng=1
xnb3 IB3 IB3 0 0 sg13_hv_nmos w=4u l=2u ng=1

* CHANNEL
xnb IB IB 0 0 sg13_hv_nmos w=4u l=2u ng=1
xota VDD 0 VREF IN TIAOUT IB ota
xfb IN TIAOUT RANGE RANGEB VDD 0 tia_fb
xcomp VDD VDDD 0 TIAOUT VTH IB VDDD OUT comp
xrip RANGEB RANGE VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xrin RANGEB RANGE 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1
xwin IN 0 cparasitic c=150f
xwref VREF 0 cparasitic c=100f
xwth VTH 0 cparasitic c=100f
xwout OUT 0 cparasitic c=50f
xload LOADY OUT VDDD 0 sg13g2_inv_1

.nodeset v(VREF)=0.9 v(VTH)=1.3 v(FB)=1.2

* FARTHEST DIODE AT THE DECISION
* Half the peak light puts the TIA output near VTH, where the comparator decides. The
* fast range's fourfold current comes from the light source, so the two ranges need no
* reset between them. The bench diode is a behavioural source and makes no shot noise,
* so benches/noise.py adds it from the transimpedance.
vlight P 0 {level}
xpd IN 0 P pd a={a_farthest} k={k_farthest} ipk=0.8u
inoise IN 0 dc 0 ac 1

* HYSTERESIS
* A second comparator on IB2 sees a ramp that rides on VTH, first at 2 mV/us up and down,
* then at 1 mV/us. benches/noise.py takes out the comparator's delay from the two rates.
vramp RAMP 0 pwl(0 -50m 10u -50m 60u 50m 110u -50m 210u 50m 310u -50m)
ehyst HYDRIVE RAMP VTH 0 1
rhyst HYDRIVE HYIN 1k
xhyst VDD VDDD 0 HYIN VTH IB2 VDDD HYOUT comp
xwhyst HYOUT 0 cparasitic c=50f
xloadhyst LOADHYST HYOUT VDDD 0 sg13g2_inv_1

* KLU breaks .noise, so this deck overrides the solver that the configuration sets.
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "vddd $&vddd" > noise.params
echo "share $&share" >> noise.params
echo "k $&k" >> noise.params
echo "level $&level" >> noise.params

foreach fast 0 1
  if $fast = 0
    set range = std
    set tiafile = tia_std.txt
    set compfile = comparator_std.txt
    set sharefile = shares_std.txt
  else
    set range = fast
    set tiafile = tia_fast.txt
    set compfile = comparator_fast.txt
    set sharefile = shares_fast.txt
  end
  let ipk_now = ipk*(1 + 3*$fast)
  let light_now = level*(1 + 3*$fast)
  let range_now = vdd*$fast
  alter vlight dc = $&light_now
  alter vrange dc = $&range_now
  echo "ipk_$range $&ipk_now" >> noise.params

  op
  let tempc = v(TEMPC)
  let dark = v(DARKUNIT)
  echo "temp_$range $&tempc" >> noise.params
  echo "dark_$range $&dark" >> noise.params
  echo "vref_$range $&v(VREF)" >> noise.params
  echo "vth_$range $&v(VTH)" >> noise.params
  echo "tiaout_$range $&v(TIAOUT)" >> noise.params

  * TIA OUTPUT, WITH THE FEEDBACK RESISTORS' OWN SHARE
  noise v(TIAOUT) inoise dec 40 10 10meg 1
  setplot previous
  let zt = onoise_spectrum/inoise_spectrum
  let rppd = sqrt(onoise_n.xfb.xr1.nr1^2 + onoise_n.xfb.xr2.nr1^2 + onoise_n.xfb.xr3.nr1^2 + onoise_n.xfb.xr4.nr1^2)
  let density = onoise_spectrum
  wrdata $tiafile density zt rppd
  setplot next
  echo "total_$range $&onoise_total" >> noise.params
  print all > $sharefile

  * COMPARATOR INPUT
  noise v(TIAOUT,VTH) inoise dec 40 10 10meg
  setplot previous
  let density = onoise_spectrum
  wrdata $compfile density
end

tran 100n 310u 0 1u
let ramp = v(HYIN) - v(VTH)
let out = v(HYOUT)
wrdata hysteresis.txt ramp out
.endc
.end
