Design failures
===============

Each failure met while building the first cut, with its cause and the fix.

Photodiodes
-----------

* **Incremental diode below the area-share floor.** The first placement put the INC
  diode next to the LED, where it needed only 0.37 to 0.47 of the largest area, under
  the 0.6 floor. We moved it eight elements along the track with two stripes one element
  apart, which gives 0.919.

OTA and feedback
----------------

* **Fold node and PMOS mirror in triode.** A 35 kOhm level shift left 0.21 V across the
  sinks and the mirror. Fix: 80 kOhm and 58 kOhm rppd shifts with wider mirror and
  cascode devices.
* **GBW of 9.4 MHz at tt.** The 20u/1u input pair reached a gm/Id of only 9.4. Fix: a
  48u/0.5u pair.
* **Fast range 2 % over its limit at ss_hot.** The OTA drives only about 0.3 pF inside
  the TIA, so the loop crossed over at gm/Cin and the response sat just under
  1/(2 pi Rf Cf). Fix: a 1.5 pF MIM load on the TIA output, which gives 465 kHz at ss_hot
  with 73 degrees or more of phase margin.

Comparator
----------

* **Slow latch.** With 3 um latch loads and second stage the delay was 102 ns at tt and
  128 ns at ss_hot. Fix: l = 1.5 um loads and a 1 um second stage, 66 ns and 83 ns.

Bias
----

* **Bias current 70 % high.** An 80-square rppd gave 8.5 uA. Fix: 110 squares.
* **Output current moved 2 % from 2.7 to 3.6 V.** Channel-length modulation of the core
  at l = 4 um. Fix: an 8u/8u core, 1.2 %.

Whole circuit
-------------

* **No operating point for the top.** Every block converges alone, but once the
  comparators share the real VTH and VREF, Newton, gmin stepping and source stepping all
  fail, and ngspice's transient fallback failed too at some corners (tia_ac at tt, and at
  ss_cold with the fast range). A bench then printed the previous range's bandwidth
  again. Fix: each bench sets VREF, VTH and FB with ``.nodeset``, runs the transient
  fallback with a 10 us supply ramp over 50 us (``optran``), and clears its plots before
  each analysis so that a failed one prints nothing. Skipping gmin stepping, tried
  first, made the fallback fail more often and was dropped.
* **Timestep too small at each comparator decision.** With the real buffer on VTH and
  VREF the transient stopped at the first comparator edge, while the same channel with
  ideal references ran. Replacing the buffer's MIM Miller capacitor by an ideal one
  cleared one case but not all, so we treat it as the truncation-error control and set
  ``trtol=1``. A spread run costs about 20 CPU seconds instead of 15.

Benches
-------

* **False extra edge in the function bench.** An INC edge fell exactly on the start of
  the check window, so its output edge was counted as extra. Fix: edges are matched over
  the whole record and only faults inside the window count, and the window opens a
  quarter element in.
* **Spread window too short.** The INC pattern runs a quarter period later, so three
  periods held only two of its rising edges after the settling period. Fix: 3.5 periods.
