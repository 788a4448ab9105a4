* bias, ramp of {ramp_us}

.param tramp = {ramp_us*1u}
.param tmeas = {ramp_us*1u + 20u}
.param tstop = {ramp_us*1u + 21u}
.param tstep = {max(ramp_us*1u/200, 20n)}

* SUPPLY
* The DC value serves the reference operating point and the PWL the ramped transient.
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

xbias vdd 0 ib1 ib2 ib3 ib4 bias

* LOADS
v1 ib1 d1 0
v2 ib2 d2 0
v3 ib3 d3 0
v4 ib4 d4 0
xd1 d1 d1 0 0 sg13_hv_nmos w=4u l=2u ng=1
xd2 d2 d2 0 0 sg13_hv_nmos w=4u l=2u ng=1
xd3 d3 d3 0 0 sg13_hv_nmos w=4u l=2u ng=1
xd4 d4 d4 0 0 sg13_hv_nmos w=4u l=2u ng=1

* Starts the reference operating point in the conducting state. At t = 0 the supply is
* at 0 V, so the ramped run has only the zero state to start from.
.nodeset v(xbias.vn)=0.9 v(d1)=0.8 v(d2)=0.8 v(d3)=0.8 v(d4)=0.8

.csparam tmeas = {tmeas}
.csparam tstop = {tstop}
.csparam tstep = {tstep}

.control
set num_threads=1
save i(v1) i(v2) i(v3) i(v4)

* REFERENCE
op
let ref1 = i(v1)
let ref2 = i(v2)
let ref3 = i(v3)
let ref4 = i(v4)
set ref1 = $&ref1
set ref2 = $&ref2
set ref3 = $&ref3
set ref4 = $&ref4

* RAMP
* Each measure starts from -1, so one that misses its event is caught below.
tran $&tstep $&tstop
let ramp1 = -1
let ramp2 = -1
let ramp3 = -1
let ramp4 = -1
meas tran ramp1 find i(v1) at=$&tmeas
meas tran ramp2 find i(v2) at=$&tmeas
meas tran ramp3 find i(v3) at=$&tmeas
meas tran ramp4 find i(v4) at=$&tmeas

* ERROR
* A reference under half the 5 uA design value means that the core never conducted, so
* no figure is printed and the row fails.
let live = $ref1 gt 2.5e-6 and $ref2 gt 2.5e-6 and $ref3 gt 2.5e-6 and $ref4 gt 2.5e-6
let found = ramp1 ge 0 and ramp2 ge 0 and ramp3 ge 0 and ramp4 ge 0
if live and found
  let err = vector(4)
  let err[0] = abs(ramp1/$ref1 - 1)
  let err[1] = abs(ramp2/$ref2 - 1)
  let err[2] = abs(ramp3/$ref3 - 1)
  let err[3] = abs(ramp4/$ref4 - 1)
  let worst = 100*vecmax(err)
  echo "err_pct = $&worst"
end
.endc
.end
