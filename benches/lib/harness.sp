* TOP IN ITS SYSTEM
* VBG and RANGE arrive through 1 kOhm, and every output and READY drive one kit logic input
* on VDDD.
.subckt harness VDD VDDD BGSRC RANGESRC PD_M1 PD_M2 PD_INC OUT_M1 OUT_M2 OUT_INC READY
rbg BGSRC vbg 1k
rrange RANGESRC range 1k
xdut VDD VDDD 0 vbg range PD_M1 PD_M2 PD_INC OUT_M1 OUT_M2 OUT_INC READY cuatrack
xload1 sink1 OUT_M1 VDDD 0 sg13g2_inv_1
xload2 sink2 OUT_M2 VDDD 0 sg13g2_inv_1
xload3 sink3 OUT_INC VDDD 0 sg13g2_inv_1
xload4 sink4 READY VDDD 0 sg13g2_inv_1
.ends harness
