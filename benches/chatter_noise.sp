* chatter_noise: TIA output noise at the comparator's decision, farthest diode, one range
.include cells/ota.sp
.include cells/tia_fb.sp

.csparam fastrange={fastrange}

* SUPPLIES AND INPUTS
vdd VDD 0 {vdd}
vbgsrc VBGSRC 0 1.2
rvbg VBGSRC VBG 1k
vrange RANGESRC 0 {vdd*fastrange}
rrange RANGESRC RANGE 1k

* SHARED BLOCKS
xbias VDD 0 IB IB2 IB3 IB4 bias
xbuf VDD 0 VBG FB VTH IB4 refbuf
xladder VTH FB VREF 0 ladder
xcref VREF 0 cap_cmim w=30u l=30u
xnb2 IB2 IB2 0 0 sg13_hv_nmos w=4u l=2u ng=1
xnb3 IB3 IB3 0 0 sg13_hv_nmos w=4u l=2u ng=1

* TIA
xnb IB IB 0 0 sg13_hv_nmos w=4u l=2u ng=1
xota VDD 0 VREF IN TIAOUT IB ota
xfb IN TIAOUT RANGE RANGEB VDD 0 tia_fb
xrip RANGEB RANGE VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xrin RANGEB RANGE 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1

.nodeset v(VREF)=0.9 v(VTH)=1.3 v(FB)=1.2

* FARTHEST DIODE AT THE DECISION
* Half the nominal peak puts the TIA output at VTH at any light, because the threshold sits
* at mid-swing of the nominal pattern.
vlight P 0 0.5
xpd IN 0 P pd a={a_farthest} k={k_farthest} ipk={0.8u*(1 + 3*fastrange)}
inoise IN 0 dc 0 ac 1

* KLU breaks .noise, so this deck overrides the solver that the configuration sets.
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "tiaout $&v(TIAOUT)" > chatter_noise.params
echo "vth $&v(VTH)" >> chatter_noise.params
noise v(TIAOUT) inoise dec 40 10 10meg 1
setplot previous
let zt = onoise_spectrum/inoise_spectrum
let density = onoise_spectrum
wrdata chatter_noise.txt density zt
setplot next
echo "total $&onoise_total" >> chatter_noise.params
.endc
