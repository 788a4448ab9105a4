# cuatrack

cuatrack is a three-channel readout IP on IHP SG13G2 for the absolute tracks of a
reflective hybrid optical encoder. It turns the photocurrents of two M-code tracks (M1
and M2, half a bit apart) and one incremental track (INC) into 1.2 V logic levels under
one common threshold. Every photodiode is sized by area compensation from the Lambertian
irradiance of the LED, so all channels see the same peak photocurrent and none has its
own gain or threshold. The main figure is the channel-to-channel duty-cycle agreement.

All devices are sg13_hv, VDD is 2.7 to 3.6 V, VDDD 1.08 to 1.32 V, -40 to 125 C. A pin
selects the standard range (1 MOhm, 0.8 uA peak, patterns to 25 kHz) or the fast range
(250 kOhm, 3.2 uA, to 100 kHz); floating, it selects the standard range.

```
 PD_M1  ->[ channel: TIA -> hysteresis comparator -> VDDD inverter ]-> OUT_M1
 PD_M2  ->[ channel ]-> OUT_M2                       RANGE -> every channel
 PD_INC ->[ channel ]-> OUT_INC
              ^ VREF 0.9 V      ^ VTH 1.3 V      ^ IB 5 uA each
 VBG 1.2 V ->[ refbuf, two-stage Miller ]->[ ladder, 13 rhigh units ]
             [ bias, constant-gm with start-up ]-> IB1..IB4
```

| Block | File | Job |
|---|---|---|
| top | cells/cuatrack.sp | three channels, shared bias and references, RANGE pull-down |
| channel | cells/channel.sp | OTA, feedback, comparator, range inverter, bias diode |
| ota | cells/ota.sp | folded cascode, PMOS input |
| tia_fb | cells/tia_fb.sp | switched rppd feedback, MIM feedback and load capacitors |
| comp | cells/comp.sp | latch-load hysteresis comparator, VDD and VDDD inverters |
| bias | cells/bias.sp | beta multiplier with rppd and start-up |
| refbuf | cells/refbuf.sp | two-stage Miller buffer for VTH |
| ladder | cells/ladder.sp | 1 : 3 : 9 rhigh ladder for FB and VREF |

photodiodes/areas.py turns photodiodes/geometry.toml into photodiodes/areas.csv and
benches/lib/diodes.sp (both generated). The geometry reproduces the compensated heights
of Table 1 of "An Optical Encoder Chip with Area Compensation" (section 3.2) within
0.02 %. The nearest diode (m1_06) has an area share of 0.716 of the farthest (m2_01).

## Results

RESULTS_TABLE

## Commands

The whole circuit at the typical corner, with its duty-cycle table:

    make setup main

The tests (what CI runs):

    make check

`make check` runs the Python tests, then `signoff run` on every configuration in
signoff/, and prints signoff/pending. `make times` runs each bench at tt alone and prints
its CPU time. `make areas` regenerates the diode table.

## Tools

The project needs ngspice (45), the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy,
scipy and pytest (requirements.txt), and `signoff`, the project's sign-off command. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. Until every row is met
and every part is built, the run ends `SIGNOFF OPEN`, with the open items in
signoff/pending.
