cuatrack datasheet
==================

cuatrack is a three-channel photocurrent readout for the absolute tracks of a reflective
hybrid optical encoder, on IHP SG13G2 with sg13_hv devices. It reads two M-code tracks
(M1 and M2, half a code element apart) and one incremental track (INC), and gives 1.2 V
logic levels to the track-selection logic in the core. Every channel sees the same peak
photocurrent because each photodiode is sized from the Lambertian irradiance at its
position, so one common threshold serves all three channels and no channel has its own
gain, offset or trim. The main figure is the channel-to-channel agreement of the duty
cycle.

Each channel is a shunt-feedback TIA (folded-cascode OTA, switched rppd feedback and a
MIM feedback capacitor) followed by a continuous-time comparator with cross-coupled
hysteresis and an output gate on VDDD. A constant-gm bias with start-up, a VBG-driven
rhigh ladder with a two-stage Miller buffer and a power-up detector are shared. The ladder sets the TIA reference
VREF (0.9 V) and the common threshold VTH (1.3 V), which sits at mid-swing for the
nominal 0.8 V signal in either range.

Block diagram
-------------

::

    PD_M1  ->[ TIA ]->[ comparator ]->[ VDDD gate ]-> OUT_M1 --+
    PD_M2  ->[ TIA ]->[ comparator ]->[ VDDD gate ]-> OUT_M2 --+-> track_select (core)
    PD_INC ->[ TIA ]->[ comparator ]->[ VDDD gate ]-> OUT_INC -+      -> 9-bit window
               ^ VREF 0.9 V     ^ VTH 1.3 V     ^ READY     ^ IB 5 uA each
    VBG 1.2 V ->[ buffer ]->[ ladder, 13 rhigh units ]    [ constant-gm bias ]-> IB1..IB4
    VDD, bias, VREF, VTH ->[ power-up detector, timer ]-> PGOOD ->[ VDDD ]-> READY
    RANGE ----> every channel's feedback switch (pull-down: floating selects standard)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - Analog supply, 2.7 to 3.6 V
   * - VDDD
     - supply
     - Logic supply of the output shifters, 1.08 to 1.32 V
   * - VSS
     - ground
     - Common ground and substrate
   * - VBG
     - analog in
     - 1.2 V reference from the chip's bandgap (the benches drive it through 1 kOhm).
       While below 1.2 V it must stay at or above 0.49 VDD (see Power-up)
   * - RANGE
     - digital in, VDD level
     - Low or floating: standard range. High (VDD): fast range. 1 uA pull-down to VSS
   * - PD_M1, PD_M2, PD_INC
     - analog in
     - Photodiode cathodes (anodes on VSS); photocurrent flows out of the pin into the TIA
   * - OUT_M1, OUT_M2, OUT_INC
     - digital out, VDDD level
     - High while the track is lit above the common threshold and READY is high; low
       while READY is low or VDD is absent
   * - READY
     - digital out, VDDD level
     - High once VDD, the bias and both references are good and the channels have
       recovered, with VBG at 1.2 V (see Power-up); the outputs are valid only while it is
       high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDD
     - 2.7 to 3.6 V
   * - VDDD
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 125 C
   * - Photodiode capacitance
     - up to 10 pF (largest diode), scaled with area
   * - Dark current
     - 0.05 nA at 27 C in the largest diode, doubling every 10 C, scaled with area
   * - Light pattern
     - raised-cosine edges a quarter period long, 0.8 to 1.2 of nominal light

Ranges
------

.. list-table::
   :header-rows: 1

   * - Range
     - RANGE
     - Transimpedance
     - Nominal peak current
     - Swing at nominal light
     - Top pattern rate
     - Lowest pattern rate
   * - standard
     - low or open
     - 1 MOhm
     - 0.8 uA
     - 0.8 V
     - 25 kHz
     - 1 kHz
   * - fast
     - VDD
     - 250 kOhm
     - 3.2 uA
     - 0.8 V
     - 100 kHz
     - 4 kHz

The lowest rates are the slowest edges simulated with noise: at 1 kHz (standard) and 4 kHz
(fast), with seeded noise on every diode sized from the channel's own output noise, each
light edge gave exactly one output transition at every corner (row chatter, chatter bench).

Power-up
--------

The power-up detector (VDD domain) watches VDD, the bias current and the two references.
Once VDD is above its rising threshold, the bias current has arrived and VREF and VTH lie
within 5 % of their targets, a timer runs, and only then does PGOOD rise. READY follows
PGOOD on VDDD. Any failed check empties the timer and drops READY at once. Each output is
the AND of its comparator and READY on VDDD, so every output is low while READY is low,
while VDD is absent and while VDDD comes up before VDD.

Every check is referred to VBG: VDD is compared with VBG/0.49 (VBG/0.522 once good), and
VREF and VTH with fractions of VBG. Nothing checks VBG against a level of its own, so the
thresholds and windows below hold only with VBG at 1.2 V. While VBG is below 1.2 V, at
power-up and on recovery from a VDD dip, it must stay at or above 0.49 VDD; then the
supply check reads bad until VBG has reached 1.2 V. A VBG that rises after VDD, or more
slowly than 0.49 VDD, breaks this. Two cases fail: VBG ramped from 0 V in step with VDD
on a slow ramp, and VBG rising only once VDD is up. In both the supply check reads good
while VBG is below 0.49 VDD, the windows pass on the low references, and PGOOD rises far
below 2.45 V of VDD or with VREF and VTH far below their targets. READY can then be high
while the outputs are wrong.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Four corners, VBG at 1.2 V
   * - VDD rising threshold
     - 2.448 to 2.450 V
   * - VDD falling threshold
     - 2.298 to 2.299 V
   * - Reference window edges
     - 4.94 to 5.11 % from target
   * - Timer after the last check passes
     - 15.2 (ss_cold) to 22.9 us (ss_hot)
   * - READY after VDDD 20 us before VDD (from the last supply at its level)
     - 13.0 (ff_hot) to 20.3 us (ss_hot)
   * - READY after VDD 20 us before VDDD
     - 0 to 0.3 us (the timer has already run on VDD)
   * - READY on a 1 ms ramp of both supplies
     - high before the ramp ends
   * - READY after a dip of VDD to 2.0 V or to 0.5 V (20 us, from the dip's end)
     - 15.4 (ff_hot) to 22.0 us (ss_hot)
   * - Time any output is high while its diode is dark or READY is low
     - 0 in all five sequences at every corner

The figures come from the pgood bench (detector alone) and the supply_order bench (whole
IP, extracted channel, five sequences) at the four corners, in the signoff run of cuatrack
of 2026-12-25. The pgood bench holds VBG at 1.2 V; the supply_order bench drives it as
min(1.2 V, 0.6 VDD), which reaches 1.2 V at 2 V of VDD, below both VDD thresholds. Neither
bench drives VBG below 0.49 VDD, so no figure here covers the failing cases.
Below about 0.63 V of VDDD no hv device on VDDD conducts, and OUT and READY float at about
0.6 VDDD; logic on such a low VDDD is outside the operating range.

Compensated photodiode areas
----------------------------

The LED lights the disc from one side, so the irradiance at each photodiode position
falls with distance as E = z^(m+1) I0 / ((x-X)^2 + (y-Y)^2 + z^2)^((m+3)/2) with
m = 0.9009. photodiodes/areas.py integrates this over each of the eleven positions of
each M-code track and over the incremental diode, and sets each diode's height so that
every one gives the same 0.8 uA peak photocurrent at nominal light. The area share sets
each diode's capacitance (10 pF at share 1) and dark current. The nearest diode (m1_06)
has 0.716 of the farthest's area (m2_01).

.. include:: generated/areas.rst

Specification
-------------

Each row below is held at the four locked corners (tt; ss_cold: ss, 2.7 V, -40 C;
ss_hot: ss, 2.7 V, 125 C; ff_hot: ff, 3.6 V, 125 C; resistors, capacitors and bipolars
at their worst case with ss and best case with ff). Rows with a light or range list are
held at every combination. The source says what was simulated: the extraction (the
drawn channel's C-only extraction with the bias, buffer and ladder as schematics), the
schematic, the model, or the routed logic.

.. include:: generated/spec.rst

The main figure is met with more than half its margin left. The duty-cycle spread between
the nearest and the farthest diode is at most 0.662 points on the extracted channel (ff_hot,
standard range, 0.8 light), and 0.592 points in the worst of 20 fixed-seed mismatch
samples, with no trim. Each channel's duty cycle at nominal light lies between 48.48 and
53.38 %. The figures come from the signoff run of cuatrack of 2026-12-25 (SIGNOFF PASS) and the signoff run of
channel of the same day (SIGNOFF PASS), both in ``.ci/run`` on a clean clone.

Crossings and mismatch
----------------------

The locked corners pair the low supply with slow devices and the high supply with fast
ones. ``make crossings`` of 2026-12-25 ran the eight other crossings of process, supply,
temperature and passives on the present circuit (doc/crossings.rst), with fixed seeds and
the specification's limits. Every row they carry was met. The worst spread was 0.679
points (ss devices, bcs passives, 2.7 V, 125 C), the least fast-range bandwidth 494.2 kHz
(ff devices, wcs passives, 3.6 V, -40 C), and the least buffer phase margin 66.0 degrees.
At the slow, low-supply, hot crossing the comparator's input pair leaves saturation at its
decision, so its hysteresis grows to about 93 mV, which moves every channel's duty cycle
alike. The power-up, chatter and model benches were not run at the crossings. ``make
mismatch`` of the same day ran 100 fixed-seed samples of the spread bench on the
extraction in the fast range at 0.8 light: worst 0.699 points (sample 76), mean 0.197,
sigma 0.152, against the 3-point limit.

Channel model
-------------

model/channel.sv is a real-number model of one channel for system simulation. It takes
the diode's whole current (photocurrent plus dark current at the area share and
temperature), passes it through the transimpedance RT with the pole pair F0 and ZETA,
and decides with rising and falling thresholds on the TIA output, each followed by its
own delay. The parameters come from the model bench at each corner, which simulates the
extracted channel with the shared blocks: the AC response of each range with the
farthest diode, slow ramps both ways for the thresholds, and an edge of the top-rate
pattern for the delays. The model then runs in Icarus on the spread bench's pattern
beside the transistors, and row model_duty holds their duty cycles within 1 point.
The model runs in Icarus 13 and in Verilator 5.

.. include:: generated/model.rst

.. figure:: tia_ac.png

   Transimpedance of the extracted channel with the farthest diode, both ranges, at every
   corner (AC analysis of the model bench, signoff run of cuatrack of 2026-12-25).

Noise and hysteresis margin
---------------------------

ngspice has no periodic noise analysis and its devices make no noise in a transient, so
the figures below are an estimate from ``.noise`` on the schematic (benches/noise.sp),
with the farthest diode at half its peak light, which puts the TIA output at VTH, where
the comparator decides. The bench diode is behavioural and makes no shot noise, so
benches/noise.py adds 2q(I_photo + I_dark) times the transimpedance squared. The
comparator's own input noise is not included, because its latch is decided at the
operating point. The margin is the hysteresis over the rms noise at the comparator's
input. The rppd feedback units do make noise in ``.noise``: at 10 kHz their part of the
output density is 1.003 to 1.012 times sqrt(4kT/Rf) times the transimpedance at every
corner.

.. include:: generated/noise.rst

Supply current by block
-----------------------

Taken from a transient with the patterns running, each block on its own supply source,
on the schematic at 3.3 V and 27 C (benches/blocks.sp). The sum of every source lies
0.05 uA (standard) and 0.11 uA (fast) below row supply_current, whose idd bench runs the
same patterns on the extracted channel. The power-up detector draws 6.3 uA from VDD.

.. include:: generated/blocks.rst

Track-selection logic
---------------------

logic/track_select.sv runs on a 20 MHz clock in the 1.2 V core. It reads M1 at every
rising INC edge and M2 at every falling one, where each is centred, shifts one bit per
element into a 9-bit window, and flags a disagreement between the two reads. ``valid`` is
cleared at reset, when an M edge meets the INC edge at which its track is read, when the
INC half period changes by more than 2:1, after four half periods with no INC edge, and
when a new bit breaks the M-code's recurrence; it is set again after nine bits that
follow the recurrence. A back-and-forth inside a run of equal bits leaves the window
whole elements ahead with ``valid`` high, for at most eight elements, and no check can
see it. doc/logic.rst gives the ports, the rules and this case in full.

In the signoff run of cuatrack of 2026-12-25 the self-checking bench
(logic/tb_track_select.sv: three channel models at the model's typical standard-range
parameters, with the fast range's 250 kOhm in the fast range; 13 cases in each range: forward motion,
acceleration, reversal on either track, dither over a rising and a falling INC edge, the
back-and-forth of review S1, the run ambiguity, a stall, reset in mid-element, a
disagreement on either track and a dark M1 track) gave no failed check, and the Icarus
reset test found no unknown output. Model and logic read all 511 elements of the M-code
with no bit error at 0.8 and 1.2 light, in both ranges, at every corner, each run with the
model characterised at its own corner (lfsr bench, a stretch row).

The kit's stock OpenROAD flow routes the logic with no violation. The worst setup slack is
38.49 ns (slow corner) and the worst hold slack 0.110 ns (fast corner), with 5 % early and
late derates on the 50 ns clock. The routed block is 39361 um2 (a 198 um square die at
40 % core utilisation) with 11503 um2 of cells, 93 of them flip-flops.

Channel layout
--------------

The channel (TIA, comparator with its gated output, range inverter and bias diode) is
drawn in Magic from the kit's generators for a row of three abutted channels: IN on the
south edge, OUT and IB on the north edge, and every shared net as a full-width Metal3 rail
with a pin at each end. The input pairs, OTA sinks and mirror are interdigitated rows with
end dummies, the four 250 kOhm feedback units are 32 straight rppd segments with end
dummies under the MIM capacitors, substrate rings enclose the IN-side switches, the OTA
pair and the VDDD stage, and a slotted VSS TopMetal2 cover lies over IN. It measures 63.2 x
168.2 um (10,630 um2) and passes the kit's DRC and LVS (signoff/channel.toml).

.. figure:: channel_layout.png

   The drawn channel.

.. figure:: duty_light.png

   Duty cycle of the nearest and farthest channel against light at the top rate, every
   corner, extracted channel (spread bench, signoff run of cuatrack of 2026-12-25).

.. figure:: function_tt.png

   Light, TIA outputs and outputs over 16 elements of the M-code in the standard range at
   tt, extracted channel (function bench, signoff run of cuatrack of 2026-12-25).

Integration notes
-----------------

* RANGE is a VDD-level input. Drive it to VSS or leave it open for the standard range
  and to VDD for the fast range. Its pull-down draws 0.98 uA at tt and 1.20 uA at ff_hot
  when driven high, and holds an open pin at 11 to 17 mV against 100 nA of leakage.
* VDDD must be the 1.2 V core supply of the logic that reads OUT_M1, OUT_M2 and OUT_INC.
  Each output was simulated driving one kit inverter input.
* VBG is the chip's 1.2 V reference. VREF and VTH follow it as 9/12 and 13/12 of VBG.
  The chip's bandgap must keep VBG at or above 0.49 VDD while VBG is below 1.2 V, or
  READY can rise with VDD or the references far below their values (see Power-up).
* In a larger deck, start the IP unpowered: VDD, VDDD and RANGE as PWL sources from 0 V at
  time zero to their values in 1 us or more, and VBG as a source that stays at or above
  0.49 VDD until it reaches 1.2 V, such as the supply_order bench's B source
  ``v = min(1.2, 0.6*max(v(vdd), 0))``, never a ramp in step with VDD; a transient with
  ``uic``, and the options ``method=gear reltol=1e-4 trtol=1 rshunt=1e12 klu``. From
  0 V ngspice finds no DC operating point of the whole IP, because each comparator's
  hysteresis latch sits on its TIA output; with the hints of ``benches/lib/nodesets.sp``
  (our harness's node names, each as a + b*VDD) Newton finds it, as the project's powered
  benches do. Use an output only once READY is high (up to 23 us after the ramp). KLU is
  not for ``.noise``.
* Wait for READY after power-up and after any VDD dip; the outputs are held low before.
* For small-signal figures, use a small current step on the diode node and the step
  response, or nodesets from the dark state of a transient, as the model bench does.
