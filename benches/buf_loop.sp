* refbuf and ladder with a loop probe, real comparator load

.include cells/comp.sp
.include benches/lib/probe.sp

* OUTSIDE WORLD
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vbg BGSRC 0 1.2
rbg BGSRC VBG 1k

* SHARED BLOCKS
xbias VDD 0 IB1 IB2 IB3 IB4 bias
xbuf VDD 0 VBG FB DRIVE IB4 refbuf
xprobe DRIVE VTH loopprobe
xladder VTH FB VREF 0 ladder
xcref VREF 0 cap_cmim w=30u l=30u
xwvth VTH 0 cparasitic c=200f
xwvref VREF 0 cparasitic c=200f

* COMPARATOR LOADS
* Each channel's comparator sees VTH on INN. INP sits at VREF, where a dark TIA output rests.
xnb1 IB1 IB1 0 0 sg13_hv_nmos w=4u l=2u ng=1
xnb2 IB2 IB2 0 0 sg13_hv_nmos w=4u l=2u ng=1
xnb3 IB3 IB3 0 0 sg13_hv_nmos w=4u l=2u ng=1
xcomp1 VDD VDDD 0 VREF VTH IB1 VDDD OUT1 comp
xcomp2 VDD VDDD 0 VREF VTH IB2 VDDD OUT2 comp
xcomp3 VDD VDDD 0 VREF VTH IB3 VDDD OUT3 comp
xwth1 VTH 0 cparasitic c=100f
xwth2 VTH 0 cparasitic c=100f
xwth3 VTH 0 cparasitic c=100f
xwref1 VREF 0 cparasitic c=100f
xwref2 VREF 0 cparasitic c=100f
xwref3 VREF 0 cparasitic c=100f

* The loop benches keep ngspice's default solver: with KLU the ramped fallback below
* stopped with "timestep too small" at tt and ss_cold.
.option sparse

.control
set num_threads=1
* Newton, gmin and source stepping fail once the comparators share the real references, so
* the operating point comes from ngspice's transient fallback, made reliable by a 10 us
* supply ramp over 50 us.
optran 0 1 1 100n 50u 10u
save DRIVE VTH v.xprobe.vinj#branch

* VOLTAGE AND CURRENT INJECTION
ac dec 20 10 1g
alter @v.xprobe.vinj[acmag]=0
alter @i.xprobe.iinj[acmag]=1
ac dec 20 10 1g

* PHASE MARGIN
let gain = loop_gain(ac1.v(DRIVE), ac1.v(VTH), -ac2.v.xprobe.vinj#branch)
let mag = abs(gain)
let phase = loop_phase(gain)
let crossing = -1
meas ac crossing when mag=1 fall=1
if crossing gt 0
  meas ac phase_at find phase at=$&crossing
  let pm = 180 + phase_at
  echo "pm_deg = $&pm"
end
.endc
.end
