* tia_ac: TIA transimpedance bandwidth with the farthest diode, standard then fast range
.include benches/lib/diodes.sp
.include benches/lib/pd.sp
.include cells/channel.sp
.include cells/cuatrack.sp

* SUPPLIES AND INPUTS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vbgsrc VBGSRC 0 1.2
rvbg VBGSRC VBG 1k
vrange RANGESRC 0 0
rrange RANGESRC RANGE 1k

.csparam vsupply = {vdd}

xdut VDD VDDD 0 VBG RANGE PD_M1 PD_M2 PD_INC OUT_M1 OUT_M2 OUT_INC cuatrack

* DIODES, DARK
* The diode under test is on M1, with the ac stimulus beside it.
xpd1 PD_M1 0 0 pd a={a_farthest} k={k_farthest}
xpd2 PD_M2 0 0 pd a={a_nearest} k={k_nearest}
xpd3 PD_INC 0 0 pd a={a_farthest} k={k_farthest}
iac PD_M1 0 dc 0 ac 1

* Starting point for the operating point search on the shared references
.nodeset v(xdut.VREF)=0.9 v(xdut.VTH)=1.3 v(xdut.FB)=1.2

* LOGIC LOADS
xload1 Y1 OUT_M1 VDDD 0 sg13g2_inv_1
xload2 Y2 OUT_M2 VDDD 0 sg13g2_inv_1
xload3 Y3 OUT_INC VDDD 0 sg13g2_inv_1

.control
set num_threads=1
* Newton, gmin and source stepping fail once the comparators share the real references, so
* the operating point comes from ngspice's transient fallback, made reliable by a 10 us
* supply ramp over 50 us.
optran 0 1 1 100n 50u 10u
save xdut.xm1.tiaout

foreach fast 0 1
  if $fast = 1
    alter vrange dc = $&vsupply
  end
  * A failed analysis leaves the last plot current, so clear it first.
  destroy all
  ac dec 40 100 100meg
  let zt = db(v(xdut.xm1.tiaout))
  let zt_low = zt[0]
  let f3db = -1
  meas ac f3db when zt=zt_low-3 fall=1
  if f3db > 0
    let bw_khz = f3db/1e3
    if $fast = 0
      echo "bw_std_khz = $&bw_khz"
    else
      echo "bw_fast_khz = $&bw_khz"
    end
  end
end
.endc
.end
