.subckt pgcompare VDD VSS INP INN IB LOW

* LOW is high while INP is below INN. The second stage is two load units against a tail
* copy, so it switches where the pair balances, at any supply and corner.
xtail TAIL IB VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1      ; 0.9 uA at tt, narrow width gives 1.5 times an eighth
xinp MIRROR INP TAIL VSS sg13_hv_nmos w=4u l=1u ng=1     ; weak inversion keeps the tail up with inputs at 0.85 V
xinn HIGH INN TAIL VSS sg13_hv_nmos w=4u l=1u ng=1       ; matches xinp
xlm MIRROR MIRROR VDD VDD sg13_hv_pmos w=1u l=2u ng=1    ; long, 1 V source-gate at ss_cold
xlo HIGH MIRROR VDD VDD sg13_hv_pmos w=1u l=2u ng=1      ; matches xlm
xip LOW HIGH VDD VDD sg13_hv_pmos w=2u l=2u ng=2         ; two xlm units carry the whole tail current at balance
xin LOW IB VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1         ; matches xtail
.ends pgcompare

.subckt pgood VDD VSS VBG VTH VREF IB PGOOD

* SUPPLY DIVIDER
* While VDD is bad, xswitch shorts the bottom unit and SENSE is 0.490 VDD. Once VDD is good
* it opens and SENSE steps up to 0.522 VDD, so VDD must pass about 2.44 V to read good and fall
* under 2.29 V to read bad. The switch sits at VSS so that its gate always has full drive.
xrst VDD SENSE VSS rhigh w=0.5u l=527u b=0                ; 1.1 uA at 3.3 V
xrsm SENSE BOTTOM VSS rhigh w=0.5u l=506.3u b=0           ; 506.3/(527 + 506.3) = 0.490
xrsb BOTTOM VSS VSS rhigh w=0.5u l=68.7u b=0              ; 150 mV of hysteresis on VDD
xswitch BOTTOM SUPPLYLOW VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1   ; a few kOhm against 187 kOhm
xcsupply VDD VSS SENSE VBG IB SUPPLYLOW pgcompare

* REFERENCE WINDOWS
* VREF is held between 0.7125 and 0.7875 VBG, VTH between 1.029 and 1.1375 VBG (5 % about
* 9/12 and 13/12 VBG). The VTH divider hangs on the buffer output, never on the ladder taps.
xrbt VBG BGHIGH VSS rhigh w=0.5u l=170u b=0               ; 0.55 uA from VBG, 0.55 mV on its 1 kOhm source
xrbm BGHIGH BGLOW VSS rhigh w=0.5u l=60u b=0              ; BGHIGH = 0.7875 VBG
xrbb BGLOW VSS VSS rhigh w=0.5u l=570u b=0                ; BGLOW = 0.7125 VBG
xrtt VTH THHIGH VSS rhigh w=0.5u l=22.67u b=0             ; THHIGH = 0.9717 VTH, equals VBG at 0.95 x 13/12 VBG
xrtm THHIGH THLOW VSS rhigh w=0.5u l=74.03u b=0           ; THLOW = 0.8791 VTH, equals VBG at 1.05 x 13/12 VBG
xrtb THLOW VSS VSS rhigh w=0.5u l=703.3u b=0              ; 0.6 uA more on the buffer, which sinks 10 uA
xcvreflow VDD VSS VREF BGLOW IB VREFLOW pgcompare
xcvrefhigh VDD VSS BGHIGH VREF IB VREFHIGH pgcompare
xcvthlow VDD VSS THHIGH VBG IB VTHLOW pgcompare
xcvthhigh VDD VSS VBG THLOW IB VTHHIGH pgcompare

* BIAS CHECK
* BIASOFF is pulled to VDD until the bias current arrives on IB, so it also resets the
* timer while VDD is too low for the comparators to work.
xbiasp BIASOFF VSS VDD VDD sg13_hv_pmos w=0.3u l=80u ng=1  ; under 0.6 uA at 3.6 V, like the bias start-up
xbiasn BIASOFF IB VSS VSS sg13_hv_nmos w=2u l=2u ng=1      ; half an NB unit, 2.5 uA overrides xbiasp

* ALL CHECKS
* OK is high only while no check fails. A copy of the timer current pulls it up, so it also
* stays low while no bias arrives.
xokp OK TIMERDIODE VDD VDD sg13_hv_pmos w=1u l=4u ng=1             ; as xtimerc, 0.15 uA
xokn1 OK SUPPLYLOW VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1       ; minimum, each sinks far more than xokp
xokn2 OK VREFLOW VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xokn3 OK VREFHIGH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xokn4 OK VTHLOW VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xokn5 OK VTHHIGH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xokn6 OK BIASOFF VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xnotp NOTOK OK VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1               ; drives two reset gates and the output
xnotn NOTOK OK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* TIMER
* A sixth of the IB copy charges CT, and PGOOD waits until CT passes the threshold of
* xctp and xctn, about 0.4 VDD. That is 20 us at tt, at least 8 us more than the TIAs take
* to leave the rail after the bias starts. Any failed check empties CT at once.
xtimern TIMERDIODE IB VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1        ; 0.9 uA at tt, as xtail in pgcompare
xtimerd TIMERDIODE TIMERDIODE VDD VDD sg13_hv_pmos w=6u l=4u ng=6  ; six fingers of the xtimerc unit
xtimerc CT TIMERDIODE VDD VDD sg13_hv_pmos w=1u l=4u ng=1          ; a sixth, about 0.15 uA
xct CT VSS cap_cmim w=40u l=40u                                    ; 2.4 pF
xresetok CT NOTOK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1           ; empties 2.4 pF in about 0.1 us
xresetbias CT BIASOFF VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1       ; matches xresetok
xctp CTB CT VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1                  ; long pair limits the current while CT passes slowly
xctn CTB CT VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1

* OUTPUT
* PGOOD = not CTB and not NOTOK. It drives the first READY inverter on VDDD.
xoutpa PGOOD NOTOK SERIESOUT VDD sg13_hv_pmos w=2u l=0.4u ng=1     ; two in series, wide for a fast edge
xoutpb SERIESOUT CTB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1         ; matches xoutpa
xoutna PGOOD NOTOK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1          ; holds PGOOD near VSS at low VDD
xoutnb PGOOD CTB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1            ; matches xoutna
.ends pgood
