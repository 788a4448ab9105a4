* loop probe against a two-pole loop with a known phase margin
* Transconductor gm = 100 uS into ro = 1 MOhm and co = 10 pF, loaded through the break by
* r2 = 50 kOhm and c2 = 2 pF, fed back from c2 with inversion. With
* za = ro || 1/(s co) || (r2 + 1/(s c2)), the loop gain is gm za / (1 + s r2 c2). It
* crosses unity at 1.138 MHz with 59.91 degrees of phase margin, and the voltage ratio
* alone would read 61.3 degrees.
.include ../../benches/lib/probe.sp

gdrive drive 0 sense 0 100u
ro drive 0 1meg
co drive 0 10p
xprobe drive load loopprobe
r2 load sense 50k
c2 sense 0 2p

.control
set num_threads=1

ac dec 50 1k 100meg
alter @v.xprobe.vinj[acmag] = 0
alter @i.xprobe.iinj[acmag] = 1
ac dec 50 1k 100meg

let gain = loop_gain(ac1.v(drive), ac1.v(load), -i(v.xprobe.vinj))
let gain_mag = mag(gain)
let gain_phase = loop_phase(gain)
let fc = -1
let phase_c = -1e9
meas ac fc when gain_mag=1 fall=1
meas ac phase_c find gain_phase when gain_mag=1 fall=1
if phase_c > -1e8
  let pm = 180 + phase_c
  let fc_mhz = fc/1e6
  echo "fc_mhz = $&fc_mhz"
  echo "pm_deg = $&pm"
end

.endc
.end
