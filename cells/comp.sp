.subckt comp VDD VDDD VSS INP INN NB READY OUT

* TAIL
xtail TAIL NB VSS VSS sg13_hv_nmos w=8u l=2u ng=2 $ two NB units, 10 uA

* INPUT PAIR
xinp CASP INP TAIL VSS sg13_hv_nmos w=20u l=1.5u ng=4 $ 30 um2 for 1.8 mV offset sigma
xinn CASN INN TAIL VSS sg13_hv_nmos w=20u l=1.5u ng=4 $ matches xinp

* CASCODES
* The latch nodes swing by about a volt when the comparator decides. The cascodes keep that
* swing off the input drains, so almost no charge couples back into the shared threshold.
xcasp LATP VCAS CASP VSS sg13_hv_nmos w=4u l=1u ng=1 $ input drains 0.5 to 0.8 V at VDD 2.7 V
xcasn LATN VCAS CASN VSS sg13_hv_nmos w=4u l=1u ng=1 $ matches xcasp
xvcn VCAS NB VSS VSS sg13_hv_nmos w=1u l=2u ng=1 $ quarter NB unit, 1.5 uA
xvcp VCAS VCAS VDD VDD sg13_hv_pmos w=1u l=2u ng=1 $ VCAS 1.1 V below VDD

* LATCHING LOAD
xdiop LATP LATP VDD VDD sg13_hv_pmos w=2u l=1.5u ng=1 $ small gates for fast regeneration
xdion LATN LATN VDD VDD sg13_hv_pmos w=2u l=1.5u ng=1 $ matches xdiop
xcrossp LATP LATN VDD VDD sg13_hv_pmos w=2.55u l=1.5u ng=1 $ 1.275 x diode, 15 mV hysteresis
xcrossn LATN LATP VDD VDD sg13_hv_pmos w=2.55u l=1.5u ng=1 $ matches xcrossp

* SECOND STAGE
xupp SECOND LATP VDD VDD sg13_hv_pmos w=1u l=1.5u ng=1 $ half the diode, 5 uA
xupn MIRROR LATN VDD VDD sg13_hv_pmos w=1u l=1.5u ng=1 $ matches xupp
xmird MIRROR MIRROR VSS VSS sg13_hv_nmos w=2u l=1u ng=1 $ Vgs under 1 V at 5 uA
xmiro SECOND MIRROR VSS VSS sg13_hv_nmos w=2u l=1u ng=1 $ matches xmird

* INVERTER ON VDD
xinvp DRIVE SECOND VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ minimum, light load on SECOND
xinvn DRIVE SECOND VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum

* SECOND INVERTER ON VDD
xlitp LIT DRIVE VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 $ minimum
xlitn LIT DRIVE VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum

* GATED OUTPUT ON VDDD
* OUT = LIT and READY. With VDD absent LIT and READY both sit near 0 V, so the PMOS pull
* NOUT to VDDD and OUT stays low, whatever the comparator did.
xnandpa NOUT LIT VDDD VDDD sg13_hv_pmos w=3u l=0.4u ng=1 $ wide, Vsg is only 1.08 V at ss_cold
xnandpb NOUT READY VDDD VDDD sg13_hv_pmos w=3u l=0.4u ng=1 $ matches xnandpa
xnandna NOUT LIT STACK VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ two in series, gate at full VDD
xnandnb STACK READY VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ at VSS, where READY's VDDD swing drives it best
xoutp OUT NOUT VDDD VDDD sg13_hv_pmos w=3u l=0.4u ng=1 $ Vsg is only 1.08 V at ss_cold
xoutn OUT NOUT VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 $ gate swings to VDDD only
.ends comp
