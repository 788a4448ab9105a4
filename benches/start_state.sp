* powered dark state of the top, from an unpowered start, for benches/lib/nodesets.sp
.include cells/channel.sp
.include cells/cuatrack.sp
.include benches/lib/harness.sp
.include benches/lib/pd.sp
.include benches/lib/diodes.sp

* The unpowered start of the startup bench: every source ramps from zero in 1 us and the run
* starts with every node at 0 V (uic). 29 us later READY is high at every corner and every
* node has settled, and the run writes every node voltage of that last point.
.param ramp=1u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})
vbg bgsrc 0 pwl(0 0 {ramp} 1.2)
vrange rangesrc 0 pwl(0 0 {ramp} {vdd*fast})
vdark p 0 0
xd1 pd_m1 0 p pd a={a_nearest} k={k_nearest} light=0
xd2 pd_m2 0 p pd a={a_farthest} k={k_farthest} light=0
xd3 pd_inc 0 p pd a={a_inc} k={k_inc} light=0

xsystem vdd vddd bgsrc rangesrc pd_m1 pd_m2 pd_inc out_m1 out_m2 out_inc ready harness

.control
set num_threads=1
* Only the points after 28.9 us are kept.
tran 0.1u 29u 28.9u 0.1u uic
set wr_singlescale
set wr_vecnames
wrdata state.txt all
* READY at the last point, the bench's one figure.
let ready_v = v(ready)[length(time) - 1]
print ready_v
.endc
.end
