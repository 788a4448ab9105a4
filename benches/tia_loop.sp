* tia_loop: TIA loop gain with a probe at the OTA output, both ranges, nearest and farthest diode
.include cells/ota.sp
.include cells/tia_fb.sp
.include cells/comp.sp
.include benches/lib/diodes.sp
.include benches/lib/pd.sp
.include benches/lib/probe.sp

.param share=1 rangelvl=0
.csparam share_near = {a_nearest}
.csparam share_far = {a_farthest}

* SUPPLIES AND INPUTS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vbgsrc VBGSRC 0 1.2
rvbg VBGSRC VBG 1k
vrange RANGESRC 0 {rangelvl*vdd}
rrange RANGESRC RANGE 1k

* SHARED BLOCKS
xbias VDD 0 IB IB2 IB3 IB4 bias
xbuf VDD 0 VBG FB VTH IB4 refbuf
xladder VTH FB VREF 0 ladder
xcref VREF 0 cap_cmim w=30u l=30u
xwvth VTH 0 cparasitic c=200f
xwvref VREF 0 cparasitic c=200f
xnb2 IB2 IB2 0 0 sg13_hv_nmos w=4u l=2u ng=1
xnb3 IB3 IB3 0 0 sg13_hv_nmos w=4u l=2u ng=1

* CHANNEL WITH THE LOOP BROKEN AT THE OTA OUTPUT
xnb IB IB 0 0 sg13_hv_nmos w=4u l=2u ng=1
xota VDD 0 VREF IN OTAOUT IB ota
xprobe OTAOUT TIAOUT loopprobe
xfb IN TIAOUT RANGE RANGEB VDD 0 tia_fb
xcomp VDD VDDD 0 TIAOUT VTH IB VDDD OUT comp
xrip RANGEB RANGE VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xrin RANGEB RANGE 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1
xwin IN 0 cparasitic c=150f
xwref VREF 0 cparasitic c=100f
xwth VTH 0 cparasitic c=100f
xwout OUT 0 cparasitic c=50f
xload LOADY OUT VDDD 0 sg13g2_inv_1

* Starting point for the operating point search on the shared references
.nodeset v(VREF)=0.9 v(VTH)=1.3 v(FB)=1.2

* DIODE, DARK
xpd IN 0 0 pd a={share}

* The loop benches keep ngspice's default solver: with KLU the ramped fallback below
* stopped with "timestep too small" at tt and ss_cold.
.option sparse

.control
set num_threads=1
* Newton, gmin and source stepping fail once the comparators share the real references, so
* the operating point comes from ngspice's transient fallback, made reliable by a 10 us
* supply ramp over 50 us.
optran 0 1 1 100n 50u 10u
save OTAOUT TIAOUT v.xprobe.vinj#branch

foreach fast 0 1
  foreach far 0 1
    let share_now = share_near + $far*(share_far - share_near)
    alterparam share = $&share_now
    alterparam rangelvl = $fast
    reset
    * A failed analysis leaves the last plot current, so clear it first.
    destroy all

    * voltage injection, then current injection
    ac dec 20 100 100meg
    let vdrive = v(OTAOUT)
    let vload = v(TIAOUT)
    set vplot = $curplot
    alter @v.xprobe.vinj[acmag] = 0
    alter @i.xprobe.iinj[acmag] = 1
    ac dec 20 100 100meg

    let gain = loop_gain({$vplot}.vdrive, {$vplot}.vload, -i(v.xprobe.vinj))
    let gain_mag = mag(gain)
    let gain_phase = loop_phase(gain)
    let phase_c = -1e9
    meas ac phase_c find gain_phase when gain_mag=1 fall=1
    if phase_c > -1e8
      let pm = 180 + phase_c
      echo "pm_deg = $&pm"
    end
  end
end
.endc
.end
