.subckt refbuf VDD VSS INP INN OUT IB

* BIAS
xnb IB IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1          ; same diode as the channels
xtail TAIL IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1      ; 1:1 copy, 5 uA tail

* INPUT PAIR
* Wide pair in weak inversion keeps the tail above 0.4 V at ss_cold with the input at 1.2 V.
xinp LOAD INP TAIL VSS sg13_hv_nmos w=20u l=1u ng=2
xinn MIRROR INN TAIL VSS sg13_hv_nmos w=20u l=1u ng=2

* MIRROR LOAD
xlm MIRROR MIRROR VDD VDD sg13_hv_pmos w=4u l=1u ng=1  ; 2.5 uA each side
xlo LOAD MIRROR VDD VDD sg13_hv_pmos w=4u l=1u ng=1

* SECOND STAGE
xdrv OUT LOAD VDD VDD sg13_hv_pmos w=24u l=1u ng=6     ; six mirror units, 15 uA with no systematic offset
xsink OUT IB VSS VSS sg13_hv_nmos w=8u l=2u ng=2       ; 10 uA, the ladder takes the other 5 uA

* COMPENSATION
xrz LOAD COMP VSS rppd w=1u l=20u b=0                  ; 5.2 kOhm near 1/gm of xdrv
xcc COMP OUT cap_cmim w=36u l=36u                      ; 1.9 pF, crossover near 3 MHz
.ends refbuf
