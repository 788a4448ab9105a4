.subckt ota VDD VSS INP INN OUT NB

* BIAS
* Every current is a copy of the channel's NB diode (4u/2u, 5 uA). The cascode gates sit one
* rppd drop (about 0.4 V and 0.3 V) beyond a replica gate, so the drop tracks the bias
* block's own rppd and the mirrors keep their headroom over the resistor corner.
xmbn1 VBP NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ one NB unit, 5 uA for the PMOS bias
xmbp1 VBP VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 $ PMOS unit diode, copied by the tail
xmbp2 VBNC VBP VDD VDD sg13_hv_pmos w=4u l=2u ng=1 $ one PMOS unit, 5 uA for VBNC
xmbnc VBNC VBNC NRN VSS sg13_hv_nmos w=4u l=1u ng=1 $ half of xm5 at half its current
xrbn NRN VSS VSS rppd w=0.5u l=77u b=1 $ 80 kOhm, 0.4 V across the sinks
xmbn2 VBPC NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ one NB unit, 5 uA for VBPC
xmbpc VBPC VBPC NRP VDD sg13_hv_pmos w=4u l=0.5u ng=1 $ quarter of xm9 at half its current
xrbp VDD NRP VSS rppd w=0.5u l=56u b=1 $ 58 kOhm, 0.3 V across the PMOS mirror

* INPUT PAIR
xmt TAIL VBP VDD VDD sg13_hv_pmos w=16u l=2u ng=4 $ four PMOS units, 20 uA
xm1 F1 INP TAIL TAIL sg13_hv_pmos w=48u l=0.5u ng=8 $ gm/Id near 16 for GBW 10 to 20 MHz into 1.5 pF
xm2 F2 INN TAIL TAIL sg13_hv_pmos w=48u l=0.5u ng=8 $ matches xm1

* FOLDED CASCODE
xm3 F1 NB VSS VSS sg13_hv_nmos w=16u l=2u ng=4 $ four NB units, 20 uA
xm4 F2 NB VSS VSS sg13_hv_nmos w=16u l=2u ng=4 $ matches xm3
xm5 X VBNC F1 VSS sg13_hv_nmos w=8u l=1u ng=2 $ 10 uA, Vdsat 0.16 V sets the low swing
xm6 OUT VBNC F2 VSS sg13_hv_nmos w=8u l=1u ng=2 $ matches xm5
xm9 X VBPC P1 VDD sg13_hv_pmos w=16u l=0.5u ng=4 $ Vdsat 0.15 V sets the high swing
xm10 OUT VBPC P2 VDD sg13_hv_pmos w=16u l=0.5u ng=4 $ matches xm9
xm7 P1 X VDD VDD sg13_hv_pmos w=16u l=1u ng=4 $ mirror pole near 100 MHz, six times the GBW
xm8 P2 X VDD VDD sg13_hv_pmos w=16u l=1u ng=4 $ matches xm7
.ends ota
