Supply and temperature crossings
================================

The locked corners pair the low supply with slow devices (ss_cold, ss_hot) and the high
supply with fast devices and hot silicon (ff_hot). The specification allows every
combination of 2.7 to 3.6 V and -40 to 125 C, so we also ran the crossings below, once
each, with fixed seeds and no mismatch. They are kept out of CI in their own
configuration (``benches/crossings.toml``) with the same cells, spice options and
benches as the sign-off configuration, and with the specification's limits unchanged.
The top benches (spread, tia_ac, function) simulate the drawn channel's C-only
extraction. The loop and bias benches simulate schematics, as they do in sign-off.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - VDD (V)
     - VDDD (V)
     - Temperature (C)
     - rppd, MIM, HBT
   * - ff_2v7_hot
     - ff
     - 2.7
     - 1.08
     - 125
     - typical
   * - ss_3v6_cold
     - ss
     - 3.6
     - 1.32
     - -40
     - typical
   * - ss_bcs_2v7_hot
     - ss
     - 2.7
     - 1.08
     - 125
     - bcs, bcs, typical
   * - ff_wcs_3v6_cold
     - ff
     - 3.6
     - 1.32
     - -40
     - wcs, wcs, typical
   * - sf_2v7_hot, fs_2v7_hot
     - sf, fs
     - 2.7
     - 1.08
     - 125
     - typical
   * - sf_3v6_cold, fs_3v6_cold
     - sf, fs
     - 3.6
     - 1.32
     - -40
     - typical

Runs
----

The whole set is one command, which needs the drawn channel (``make layout``) first::

    make crossings

It runs ``signoff sim benches/crossings.toml tia_ac tia_loop buf_loop bias_start spread
--samples 0 -j 5`` and then the function bench at the worst crossing, ss_bcs_2v7_hot.
The run of 2026-12-25 that made every figure below took 453 s wall and 1723 s of CPU,
on the circuit with the power-good detector, READY and the gated output stage, and the
channel as drawn for the row of three. The spread and function benches start from the
operating point with the hints of ``benches/lib/nodesets.sp``, as in sign-off. Those
hints are fitted at the four locked corners; at the 3.6 V cold crossings and at
ss_bcs_2v7_hot, Newton, gmin stepping and source stepping all failed and ngspice's
transient fallback found the operating point (READY low, the timer empty). READY then
rose before the lights came on at 30 us, and each run's state check passed. The
2026-12-24 run on the circuit before the detector (429 s wall, 1823 s of CPU, every top
bench starting unpowered) gave the same bandwidths within 1 kHz, phase margins within 0.1 degree, spreads within
0.003 points and bias errors under 0.002 % in both, and is not used here.

Results
-------

The TIA phase margins are in the order standard nearest, standard farthest, fast
nearest, fast farthest. The bias error is the same to two digits after a 1 us and a
1 ms ramp, and IB is the bias output current 20 us after the 1 us ramp. The spread bench
prints each channel's duty cycle and the spread between the nearest (M1) and farthest
(M2) diodes. ``make crossings`` ends by writing these tables from the run's folders
(doc/scripts/tables.py).

.. include:: generated/crossings.rst

Every row carried at the crossings is met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Crossing and condition
     - Margin
   * - duty_spread
     - at most 2 points
     - 0.679
     - ss_bcs_2v7_hot, standard, 0.8 light
     - 1.32 points
   * - tia_bw_std
     - at least 150 kHz
     - 281.3
     - ff_wcs_3v6_cold
     - 131.3 kHz
   * - tia_bw_fast
     - at least 400 kHz
     - 494.2
     - ff_wcs_3v6_cold
     - 94.2 kHz
   * - tia_pm
     - at least 55 deg
     - 73.0
     - ss_bcs_2v7_hot, standard, farthest diode
     - 18.0 deg
   * - buf_pm
     - at least 55 deg
     - 66.0
     - ss_bcs_2v7_hot
     - 11.0 deg
   * - bias_startup
     - at most 5 %
     - 0.0013
     - fs_3v6_cold
     - 5.0 %
   * - function
     - 0 errors
     - 0
     - ss_bcs_2v7_hot, both ranges
     - met

The top benches simulate the extracted channel; signoff labels their rows "met on the
schematic" because bias, refbuf, ladder and pgood are not drawn. The buffer's 66.0 degrees
at ss_bcs_2v7_hot is below the worst of the locked corners (68.1 degrees at ff_hot), and
the TIA's 73.0 degrees is just below its 73.2. Both loop benches simulate schematics.

We ran the function bench at ss_bcs_2v7_hot because that crossing has the largest spread
(0.68 points), the lowest duty cycles, the least TIA and buffer phase margins, and the
comparator input pair in triode at its decision. The lowest bandwidth is at
ff_wcs_3v6_cold, but 281 kHz is still eleven times the 25 kHz pattern rate and its spread
is 0.03 points at most. In both ranges the whole circuit read every edge with no missed
and no extra edge, so the figure is 0 errors.

The sf and fs crossings give nearly the figures of ff and ss at the same supply and
temperature (within 0.1 duty points, 1.5 kHz and 1.1 degrees), because the duty cycle and
bandwidth follow the feedback resistor, the dark current and the references rather than
the device skew. The spread is largest hot and at 0.8 light in the standard range, where
the farthest diode's dark current is largest against the photocurrent. The passives set
the spread of bandwidth, from 281 kHz with wcs rppd and MIM to 413 kHz with bcs. The duty
cycles at 0.8 light fall to 43.1 % at ss_bcs_2v7_hot in the fast range. The 44 to 56 %
row is stated at nominal light only, and light 1.0 was not run at the crossings, so
duty_nominal is not judged here.

The power-up rows (supply_order), chatter and the model were not run at the crossings.

Operating point at the low-supply hot crossings
------------------------------------------------

We read the operating point of the comparator's tail and input pair and of the OTA's
PMOS cascodes and mirror at ff_2v7_hot and ss_bcs_2v7_hot, and at the locked ss_hot and
ss_cold corners for reference. The deck is the tia_loop run deck of each corner (same
models, schematics and wire loads) with the loop closed and a DC current source on IN.
We swept that current from zero to 1.2 times the peak photocurrent (0.96 uA standard,
3.84 uA fast) and back, so the comparator passes its threshold in both directions with
its latch state carried along. ngspice prints PSP's ``vds`` and ``vdss`` for
``@n.xcomp.xinp.nsg13_hv_nmos`` and the like (``vdsat`` does not exist in this model).
The margin below is vds - vdss, taken at the sweep points on either side of each
decision, where both inputs sit near VTH.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCAS (V)
     - Rising trip (mV from VTH)
     - Falling trip (mV from VTH)
     - Tail margin (mV)
     - xinp margin at decision (mV)
     - xinn margin at decision (mV)
   * - ff_2v7_hot
     - 1.679
     - +16.3
     - -16.2
     - +313
     - +21 rising, +56 falling
     - +46 rising, +35 falling
   * - ss_bcs_2v7_hot
     - 1.486
     - +55.3
     - -38.0
     - +157
     - -164 rising, -96 falling
     - -119 rising, -130 falling
   * - ss_hot (locked)
     - 1.585
     - +19.8
     - -20.4
     - +237
     - -58 rising, -19 falling
     - -32 rising, -43 falling
   * - ss_cold (locked)
     - 1.585
     - +11.4
     - -12.5
     - +258
     - +54 rising, +79 falling
     - +72 rising, +63 falling

The standard range is shown. The fast range gives the same figures within 2 mV. The tail
device keeps at least 82 mV at ss_bcs_2v7_hot over the whole sweep (dark, where the
tail runs 15 uA) and 269 mV at ff_2v7_hot. Away from the threshold the conducting input
device goes into triode (down to -459 mV at peak light), which is expected once the
comparator has decided.

At ff_2v7_hot the input pair is saturated when it decides, with 21 mV of headroom on the
side that takes the current, and the trips sit at plus and minus 16 mV as designed. At
ss_bcs_2v7_hot both input devices are in triode at the decision, by 96 to 164 mV. The
cascode bias VCAS is VDD less the Vsg of the small PMOS diode, which is 1.21 V here, so
it sits at only 1.49 V at 2.7 V. The bcs rppd raises the bias current to 7.7 uA (5 uA
nominal), so the cascodes need 0.95 V of Vgs and leave the input drains at 0.53 to
0.55 V, while the common source sits at VTH less the input Vgs, 0.48 V.

The decision is affected. The trips move to +55 and -38 mV, a hysteresis of 93 mV instead
of about 32 mV, with its centre 8.6 mV above VTH. In the spread transients at 0.8 light
the delay from the TIA output crossing VTH to the output edge is 789 ns rising and 535 ns
falling in the standard range (271 and 179 ns fast), against 255 and 251 ns (100 and
97 ns) at ff_2v7_hot. The later rising edge shortens the high time by about 0.6 points
(standard) and 0.9 points (fast). Most of the low duty cycle at this crossing comes from
the bcs feedback resistor, which gives 10 % less swing for the same light. A static
estimate from the DC trips and the measured transimpedance gives 45.8 % (standard) and
43.9 % (fast) at 0.8 light, and with trips of plus and minus 16 mV it would give 46.3 %
and 44.4 %. The locked ss_hot corner already shows the pair slightly in triode at the
decision (19 to 58 mV), so the 2.7 V hot end with slow devices is where this comparator
runs out of input headroom. The channel still reads every edge at ss_bcs_2v7_hot and the
spread stays under 0.7 points, so no row is missed.

.. list-table::
   :header-rows: 1

   * - Corner
     - xm9 (mV)
     - xm10 (mV)
     - xm7 (mV)
     - xm8 (mV)
   * - ff_2v7_hot
     - +84
     - +163
     - +186
     - +188
   * - ss_bcs_2v7_hot
     - +169
     - +199
     - +220
     - +220
   * - ss_hot (locked)
     - +188
     - +70
     - +181
     - +181

These are the least vds - vdss of the OTA's PMOS devices over the sweep in both ranges.
All four stay saturated. xm10 is least at peak light, where the TIA output reaches
1.92 V (ff_2v7_hot) or 1.82 V (ss_bcs_2v7_hot). The least margin of all is xm9's 84 mV at
ff_2v7_hot, which does not depend on the light.

The deck generator, the decks, their logs and the sweep data are in
``build/crossings/op``.

Not run
-------

We did not run startup, idd, range_switch or range_float at the crossings, nor the spread
bench at nominal light, nor function at any crossing but ss_bcs_2v7_hot.

Mismatch
--------

The sign-off's mismatch row draws 20 samples at each light and range. On the first
drawing its worst sample came at the typical corner in the fast range at 0.8 light, so
``make mismatch`` runs that condition over 100 fixed-seed samples on the extracted
channel::

    make mismatch

which runs ``signoff sim signoff/cuatrack.toml spread --corner tt --samples 100
--at light=0.8 --at fast=1`` and summarises the row with ``benches/mismatch.py``. The run
of 2026-12-25, on the present circuit (detector, READY, gated output, the channel drawn
for the row of three) and with the spread bench starting from the operating point, took
289 s wall and 2098 s of CPU on eight cores. In 6 of the 100 samples Newton needed gmin
or source stepping, which converged; no run fell back to the transient start.

==================  ==========
Figure              Points
==================  ==========
worst (sample 76)   0.699
mean                0.197
sigma               0.152
samples             100
==================  ==========

The limit is 3 points in the worst sample, so the worst of 100 leaves 2.30 points. The
same condition without mismatch gives 0.033 points, so the spread here is almost all
offset of the OTA and comparator pairs. The run of 2026-12-24 on the first drawing gave
0.731 (sample 31), mean 0.193 and sigma 0.153. In the last sign-off the worst of the
20-sample row came in the standard range at 0.8 light (0.592 points, sample 10), which
``make mismatch MISMATCH_FAST=0`` would run; it has not been run over 100 samples.
