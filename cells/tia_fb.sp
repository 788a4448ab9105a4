.subckt tia_fb IN OUT RANGE RANGEB VDD VSS

* FEEDBACK RESISTOR
* Four equal 250 kOhm units. The fast range shorts the three on the IN side.
xr1 IN N1 VSS rppd w=0.5u l=61u b=7 $ 250 kOhm, eight legs of 61 um
xr2 N1 N2 VSS rppd w=0.5u l=61u b=7 $ copy of xr1
xr3 N2 MID VSS rppd w=0.5u l=61u b=7 $ copy of xr1
xr4 MID OUT VSS rppd w=0.5u l=61u b=7 $ copy of xr1, the fast range's Rf

* FEEDBACK CAPACITORS
xcf IN OUT cap_cmim w=20u l=20u $ 0.6 pF, both ranges
xcfast FAST OUT cap_cmim w=20u l=20u $ 0.6 pF more in the fast range

* OUTPUT LOAD
* The OTA is a transconductor, so without this capacitor the loop crosses over near
* gm/Cin, far above the Rf Cf corner, and the response rolls off just below that corner.
* With it the loop gets the gentle peaking that lifts the fast range's bandwidth at ss_hot.
xcl OUT VSS cap_cmim w=31.5u l=31.5u $ 1.5 pF

* FAST RANGE SWITCHES
* Both sources sit at VREF, so the gate has 1.8 V of drive even at VDD = 2.7 V.
xsr MID RANGE IN VSS sg13_hv_nmos w=2u l=0.5u ng=1 $ 1.2 kOhm, under 0.5 % of 250 kOhm
xsc FAST RANGE IN VSS sg13_hv_nmos w=2u l=0.5u ng=1 $ under 1 ns with 0.6 pF, a few fF of its own

* FAST CAPACITOR KEEPER
* In the standard range FAST would float, so it is tied to OUT. The extra capacitor then
* holds no charge, and entering the fast range in the dark kicks IN very little.
xkn FAST RANGEB OUT VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 $ minimum, conducts at low OUT
xkp FAST RANGE OUT VDD sg13_hv_pmos w=0.5u l=0.5u ng=1 $ minimum, conducts at high OUT
.ends tia_fb
