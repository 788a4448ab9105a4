.subckt cuatrack VDD VDDD VSS VBG RANGE PD_M1 PD_M2 PD_INC OUT_M1 OUT_M2 OUT_INC READY

* SHARED BIAS
xbias VDD VSS IB1 IB2 IB3 IB4 bias

* THRESHOLD AND REFERENCE
* The buffer holds the ladder tap FB at VBG, so VTH = 13/12 VBG and VREF = 9/12 VBG.
xbuf VDD VSS VBG FB VTH IB4 refbuf
xladder VTH FB VREF VSS ladder
xcref VREF VSS cap_cmim w=30u l=30u

* POWER GOOD
* PGOOD rises a delay after VDD, the bias, VTH and VREF are all right.
xpgood VDD VSS VBG VTH VREF IB4 PGOOD pgood

* CHANNELS
xm1 VDD VDDD VSS PD_M1 VREF VTH IB1 RANGE READY OUT_M1 channel
xm2 VDD VDDD VSS PD_M2 VREF VTH IB2 RANGE READY OUT_M2 channel
xinc VDD VDDD VSS PD_INC VREF VTH IB3 RANGE READY OUT_INC channel

* READY ON VDDD
* READY gates every channel's output stage, so no output is high while READY is low. The
* first inverter's threshold sits high, so PGOOD at 0.5 V during a VDD dip still reads low.
xrdp1 READYB PGOOD VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1 $ strong against xrdn1
xrdn1 READYB PGOOD VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 $ weak, its gate swings to full VDD
xrdp2 READY READYB VDDD VDDD sg13_hv_pmos w=3u l=0.4u ng=1 $ as the channel outputs
xrdn2 READY READYB VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ as the channel outputs

* RANGE PULL-DOWN
* An eighth of the buffer's 5 uA bias diode: 1.0 uA at typical and 1.2 uA at ff_hot, where
* a gate on VDD drew 5 uA. It still holds a floating pin near VSS against far
* more leakage than the pad has, so the pin selects the standard range.
xrpd RANGE IB4 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1

* WIRE LOADS
* The shared references and READY run to all three channels.
xwvth VTH VSS cparasitic c=200f
xwvref VREF VSS cparasitic c=200f
xwready READY VSS cparasitic c=200f
.ends cuatrack
