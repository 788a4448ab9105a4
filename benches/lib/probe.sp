* Break a loop with xNAME DRIVER LOAD loopprobe and run ac twice: once as built (voltage
* injection), then after alter @v.xNAME.vinj[acmag]=0 and @i.xNAME.iinj[acmag]=1 (current
* injection). loop_gain(ac1 v(DRIVER), ac1 v(LOAD), -i(v.xNAME.vinj) of run 2) is the loop gain.

.subckt loopprobe DRIVER LOAD
vinj LOAD DRIVER dc 0 ac 1
iinj 0 LOAD dc 0 ac 0
.ends loopprobe

* LOOP GAIN FROM THE TWO RUNS
* Tian's combination of the voltage ratio tv = -v(DRIVER)/v(LOAD) and the current ratio
* ti = -i/(i + 1), with i the current from DRIVER to LOAD under a 1 A injection.
.control
define loop_gain(vdrv, vload, idrv) ((vdrv/vload)*(idrv/(idrv + 1)) - 1)/(2 - vdrv/vload - idrv/(idrv + 1))
define loop_phase(t) 180/pi*cph(t)
.endc
