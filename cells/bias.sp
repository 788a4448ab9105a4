.subckt bias VDD VSS IB1 IB2 IB3 IB4

* CORE
* Beta multiplier with K = 4. Its gm is set by the rppd resistor, so the channel OTAs
* track their rppd feedback over the resistor corner. The output follows 1/(mu R^2) and
* runs from about 3.8 uA (ss_cold) to 7.3 uA (ff_hot).
xn1 VN VN VSS VSS sg13_hv_nmos w=8u l=8u ng=1      ; long l halves the supply sensitivity
xn2a VPD VN SR VSS sg13_hv_nmos w=8u l=8u ng=1     ; four unit copies of xn1 make K = 4
xn2b VPD VN SR VSS sg13_hv_nmos w=8u l=8u ng=1
xn2c VPD VN SR VSS sg13_hv_nmos w=8u l=8u ng=1
xn2d VPD VN SR VSS sg13_hv_nmos w=8u l=8u ng=1
xrs SR VSS VSS rppd w=1u l=110u b=0                ; 28.6 kOhm for 5 uA at typical
xp1 VPD VPD VDD VDD sg13_hv_pmos w=16u l=5u ng=2   ; 1 V source-gate at 5 uA leaves headroom at 2.7 V
xp2 VN VPD VDD VDD sg13_hv_pmos w=16u l=5u ng=2    ; copy of xp1

* OUTPUTS
* Long PMOS copies of xp1. Each feeds a 4u/2u NMOS diode whose gate sits near 0.8 V, so
* the drain moves with VDD and l = 5u keeps the current within 1.2 % from 2.7 to 3.6 V.
xo1 IB1 VPD VDD VDD sg13_hv_pmos w=16u l=5u ng=2
xo2 IB2 VPD VDD VDD sg13_hv_pmos w=16u l=5u ng=2
xo3 IB3 VPD VDD VDD sg13_hv_pmos w=16u l=5u ng=2
xo4 IB4 VPD VDD VDD sg13_hv_pmos w=16u l=5u ng=2

* START-UP
* SX is pulled high while the core is off, and xs3 then pulls VPD down. Once the core runs,
* xs2 holds SX near VSS and only the trickle through xs1 remains.
xs1 SX VSS VDD VDD sg13_hv_pmos w=0.3u l=80u ng=1  ; under 0.6 uA at 3.6 V, every corner
xs2 SX VN VSS VSS sg13_hv_nmos w=8u l=8u ng=1      ; copy of xn1 sinks 5 uA, well above xs1
xs3 VPD SX VSS VSS sg13_hv_nmos w=1u l=1u ng=1     ; small, only needs to start the PMOS diode
.ends bias
