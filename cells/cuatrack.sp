.subckt cuatrack VDD VDDD VSS VBG RANGE PD_M1 PD_M2 PD_INC OUT_M1 OUT_M2 OUT_INC

* SHARED BIAS
xbias VDD VSS IB1 IB2 IB3 IB4 bias

* THRESHOLD AND REFERENCE
* The buffer holds the ladder tap FB at VBG, so VTH = 13/12 VBG and VREF = 9/12 VBG.
xbuf VDD VSS VBG FB VTH IB4 refbuf
xladder VTH FB VREF VSS ladder
xcref VREF VSS cap_cmim w=30u l=30u

* CHANNELS
xm1 VDD VDDD VSS PD_M1 VREF VTH IB1 RANGE OUT_M1 channel
xm2 VDD VDDD VSS PD_M2 VREF VTH IB2 RANGE OUT_M2 channel
xinc VDD VDDD VSS PD_INC VREF VTH IB3 RANGE OUT_INC channel

* RANGE PULL-DOWN
* An eighth of the buffer's 5 uA bias diode: 1.0 uA at typical and 1.2 uA at ff_hot, where
* a gate on VDD drew 5 uA. It still holds a floating pin near VSS against far
* more leakage than the pad has, so the pin selects the standard range.
xrpd RANGE IB4 VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1

* WIRE LOADS
* The shared references run to all three channels.
xwvth VTH VSS cparasitic c=200f
xwvref VREF VSS cparasitic c=200f
.ends cuatrack
