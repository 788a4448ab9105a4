* characterise_ac: transimpedance of one channel with the farthest diode, one range

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vbg bgsrc 0 1.2
vrange rangesrc 0 {vdd*fastrange}

* CHANNEL, FARTHEST DIODE
* READY is tied to VDDD: the channel is characterised here, not the power-up sequence.
* The AC source draws current from IN as the photocurrent does, so the low-frequency
* transimpedance is positive.
xch vdd vddd 0 in vref vth ib1 range vddd out channel
xpd in 0 0 pd a={a_farthest} k={k_farthest}
iac in 0 dc 0 ac 1
xload sink out vddd 0 sg13g2_inv_1

* BIAS OUTPUTS WITH NO CHANNEL
xnb2 ib2 ib2 0 0 sg13_hv_nmos w=4u l=2u ng=1
xnb3 ib3 ib3 0 0 sg13_hv_nmos w=4u l=2u ng=1

* The operating point starts from nodesets of every net of the channel, bias and buffer,
* which the bench takes from the dark state of characterise_tran.
.control
set num_threads=1
op
let op_tia = v(xch.tiaout)
let op_vref = v(vref)
let op_vth = v(vth)
let op_out = v(out)
echo "op_tia $&op_tia" > $ac_params
echo "op_vref $&op_vref" >> $ac_params
echo "op_vth $&op_vth" >> $ac_params
echo "op_out $&op_out" >> $ac_params

ac dec 40 1k 100meg
let magnitude = mag(v(xch.tiaout))
let phase = 180/pi*cph(v(xch.tiaout))
set wr_singlescale
set wr_vecnames
wrdata $ac_waves magnitude phase
.endc
