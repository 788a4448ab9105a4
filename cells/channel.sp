.include ota.sp
.include tia_fb.sp
.include comp.sp

.subckt channel VDD VDDD VSS IN VREF VTH IB RANGE READY OUT

* BIAS DIODE
* The channel's 5 uA from the bias block lands here, and its gate biases both the OTA
* and the comparator. Long channel for matching between the mirrors that copy it.
xnb IB IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1

* TIA
xota VDD VSS VREF IN TIAOUT IB ota
xfb IN TIAOUT RANGE RANGEB VDD VSS tia_fb

* COMPARATOR
* The TIA output rises with light, so OUT is high while the diode is lit and READY is high.
xcomp VDD VDDD VSS TIAOUT VTH IB READY OUT comp

* RANGE INVERTER
xrip RANGEB RANGE VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
xrin RANGEB RANGE VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
.ends channel
