Design failures
===============

Each failure met while building the design, with its cause and the fix.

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
  again. First fix: each bench set VREF, VTH and FB with ``.nodeset``, ran the transient
  fallback with a 10 us supply ramp over 50 us (``optran``), and cleared its plots before
  each analysis so that a failed one printed nothing. Skipping gmin stepping, tried
  first, made the fallback fail more often and was dropped.
* **RANGE pull-down five times its comment.** The 0.3u/20u NMOS with its gate on VDD drew
  about 5 uA from a RANGE driven to 3.3 V. Fix: a 0.5u/2u NMOS mirrored from the buffer's
  bias diode, 0.98 uA at tt and 1.20 uA at ff_hot.
* **The ramped fallback broke under small changes.** With the fast_switch_tap fault, or a
  0 V sense source on the bias outputs, the ramped fallback stopped with "timestep too
  small" at tt, at every step and ramp setting we tried, and the fallback without a ramp
  settled in a dead state whose fast-range bandwidth read 0.14 kHz. Nodesets on the OTA
  mirror node and the comparator latch let Newton converge at three corners but not at
  ss_cold. The same circuit ran without trouble in a plain transient from unpowered
  supplies. Fix: every top bench starts unpowered, ramps its sources in 1 us, checks the
  state before the lights come on, and takes the bandwidth from a step response instead
  of an AC analysis.
* **Timestep too small at each comparator decision.** With the real buffer on VTH and
  VREF the transient stopped at the first comparator edge, while the same channel with
  ideal references ran. Replacing the buffer's MIM Miller capacitor by an ideal one
  cleared one case but not all, so we treat it as the truncation-error control and set
  ``trtol=1``. A spread run costs about 20 CPU seconds instead of 15.

* **The extracted top was ten times slower.** With the drawn channel in every top bench a
  spread run at ss_cold took 1033 s, 812 of them in ngspice's default sparse solver
  factoring a matrix that the extraction's coupling capacitors had filled in. Fix: KLU
  (``klu`` in the spice options), 92 s for the same deck with the same duty cycles to
  1e-4 points. Starting the transient with ``uic`` from the unpowered circuit, instead of
  solving an operating point at zero supply, took it to 36 s.
* **KLU broke the loop benches.** With KLU the ramped transient fallback of tia_loop
  stopped with "timestep too small" at tt and ss_cold. Fix: the loop benches keep the
  default solver with ``.option sparse``; they simulate schematics, so it costs little.

Benches
-------

* **State check read a TIA output that was still falling.** In the startup bench the
  fast range's INC light went dark exactly at the end of the record, and the check read
  that channel 57 mV above its dark level. Fix: each TIA output is read at the end of its
  latest dark stretch, not at its latest dark sample.
* **A flat record gave a bandwidth.** A step response with no step read 24 MHz, because
  the tail's mean differed from the start value by one rounding step and only an exactly
  zero step was refused. Fix: ``bandwidth.py`` refuses steps under 1 mV.

* **False extra edge in the function bench.** An INC edge fell exactly on the start of
  the check window, so its output edge was counted as extra. Fix: edges are matched over
  the whole record and only faults inside the window count, and the window opens a
  quarter element in.
* **Spread window too short.** The INC pattern runs a quarter period later, so three
  periods held only two of its rising edges after the settling period. Fix: 3.5 periods.

Channel layout
--------------

* **Generator widths are per finger.** ``magic::gencell`` takes ``w`` as the width of one
  finger, so asking for the total (w 16 with nf 4) drew 64 um devices and failed the gate
  rules. Fix: w is the schematic's w divided by ng.
* **A new device redrew the last one.** A gencell call while an earlier instance was still
  selected replaced that instance. Fix: ``select clear`` before each call.
* **Metal2 beside the gate contact.** A device's source and drain Metal2 can only leave on
  the side away from its gate contact, which sits 0.15 to 0.2 um from the strip (M2.b
  needs 0.21 um). Fix: route sources and drains to the channel on the other side.
* **Notches between same-net pads.** Two via pads of one net 0.07 to 0.15 um apart failed
  M2.b as a notch, and 0.6 um pin pads on tracks 0.8 um apart left 0.2 um. Fix: fill such
  gaps with Metal2 and draw pins as 0.5 um pads.
* **Diode via near its own drain stripe.** A via where a drain crosses its gate bar sat
  0.16 um from the Metal1 end and failed M1.b. Fix: the via moves 0.04 um away.
* **Well tie too close to a row-end device.** An n-tap 0.25 um from the p+ of the last
  device failed pSD.e and Cnt.g1. Fix: about 0.6 um.
* **MIM top-plate connection.** A TopMetal1 tab overlapping the top plate by less than
  1.64 um both ways failed TM1.a, and a TopVia1 needs its own Metal5 island at least
  0.21 um from the bottom plate. Fix: overlap by more than 1.7 um and draw the island.
* **Stacked vias.** Magic keeps one contact type in a tile, so Via2, Via3 and Via4 on one
  spot do not stack. Fix: each via of a stack steps 0.6 um aside.
* **Input-pair dummies in their own well.** The OTA's PMOS dummies sit in the pair's TAIL
  well, and tying them to VDD would forward-bias their p+ into that well. Fix: every
  terminal of those dummies on TAIL.
* **Missing via split the latch.** A Metal2 column that joins two Metal1 tracks lacked its
  bottom via, which split LATP and LATN. LVS caught it, and the via was added.
* **A procedure hid a Magic command.** The channel script's own ``port`` procedure
  replaced Magic's ``port make``, and the script stopped. Fix: the procedure is called
  ``terminal``.
* **NB shorted to VSS in the redrawn OTA.** The NB via stair crossed the Metal2 source leg
  of xmbn2, and LVS reported VSS and IB shorted. Fix: the stair sits between the drain and
  source legs and NB leaves on Metal3.
* **A ring gap cut VBNC.** Clearing contacts for a gap in a guard ring also erased the
  Metal1 wire that crossed it. Fix: ``ring_gap`` redraws the crossing wire.
* **The kit's guard-ring generator failed TGO.f.** ``sg13g2::hvsubconn_guard_draw`` with
  its 0.16 um contacts left thick-oxide shapes 0.85 um wide against a 0.86 um minimum.
  Fix: rings are built from 0.3 um ``hvsubconn_draw`` strips (layout/ring.tcl).
* **Dummy tie sheets left notches.** Metal1 sheets that tie the dummies stopped 0.015 um
  short of the contact Metal1 (M1.b). Fix: the sheets overlap it.
* **Same-net via pads 0.13 um apart** on one track failed M2.b. Fix: Metal2 fill between
  them.

Power-up detector
-----------------

* **Comparator outputs fed the logic directly.** A detector comparator's pair output falls
  only to its tail voltage, about 0.5 V, so the NAND of all checks stayed partly on and a
  low VDD was flagged 15 us late. Fix: a second stage inside each comparator (xip, xin in
  ``pgcompare``).
* **Six PMOS in series stalled ngspice.** A six-input NOR with a series PMOS stack took
  about 40 Newton iterations a step, and one run went from 6 s to over 10 minutes. Fix: a
  pull-up from a copy of the timer current against six parallel NMOS.
* **Hysteresis through pass switches at the 1.2 V taps.** The NMOS switch turned off by
  body effect as the comparator began to switch, so the comparator hung half switched
  for 8 us and the rising threshold read 2.47 to 2.52 V. Fix: one NMOS at VSS that shorts
  the divider's bottom unit with full gate drive; the pgood bench now reads 2.448 to
  2.450 V rising and 2.298 to 2.299 V falling over the four corners.
* **Outputs float below about 0.63 V of VDDD.** At ss_cold no hv device on VDDD conducts
  until VDDD reaches about 0.63 V, and OUT and READY float at about 0.6 VDDD. Measured
  against the instantaneous VDDD this read as up to 0.72 us of false light; the
  supply_order bench reads every output against half of VDDD's final level, as the other
  edge measures do, where the floating level stays below it. Logic on such a low VDDD is
  outside the IP's operating range, and the datasheet says so.
* **The pgood bench timed a glitch.** PGOOD and the internal OK node rise to about 0.23 V
  for a moment while VDD passes 0.5 V, so a measure at half of VDD fired at the VDD step
  and the delay read near zero. Fix: the bench times OK and PGOOD at a fixed 1.2 V.
* **Sixteen Newton iterations a step at ff_hot.** The supply_order runs took 12 to over 22
  minutes of CPU each at ff_hot against about 100 s at tt. The internal noise node of the
  PSP model in one comparator transistor (xinvp of M1) rang by 1 uV to 0.2 mV from step to
  step, so Newton ran to its limit and the step was cut. It came only with the extracted
  channel, only at ff and 125 C, and came and went with any small change to the netlist.
  A voltage tolerance of 100 uV (``vntol=1e-4``) took case 1 from about 750 to 150 CPU
  seconds, but the 1 ms ramp still took over 12 minutes, because at low VDD the node rang
  by 0.2 mV. Fix: ``rshunt=1e12`` in the top configuration's options, 1 TOhm from every
  node, internal ones too, to ground. In reruns of the sign-off's decks on 2026-12-25, case
  1 at ff_hot took 42 s and the first 200 us of the slow ramp 6 s instead of 51 s, at 3.1 to 3.3 iterations a step as at tt. The duty
  cycles of spread runs moved by 0.003 points at most (tt and ff_hot), and the
  supply_order figures of case 1 at ff_hot not at all.
* **vntol=1e-4 stopped the chatter bench.** With the looser voltage tolerance, the chatter
  run at tt in the standard range stopped with "timestep too small" at 210 us, with the
  trouble on the M1 diode node, as in the review's slow-edge stop. The same deck with
  ``rshunt=1e12`` and the default tolerance ran through (92 s), and all eight chatter runs
  gave 0 extra transitions. vntol is back at its default.
* **The READY wait doubled the spread bench's start.** With every output held low until
  READY, the lights come on at 30 us instead of 10 us. The unpowered start (about 1100
  steps in the first 6 us: the detector's window comparators crossing during the 1 us
  ramp, then each TIA leaving the rail) costs about 19 s of a run. ``trtol=7`` and
  ``trtol=3`` still stop with "timestep too small" at the first comparator edge, and
  ``trtol=2`` saves only about a tenth. Fix: the bench measures
  the first lit period only (the pattern carries no noise) and ends 1.6 periods after the
  lights come on, about 30 s a run at tt in either range.

* **The unpowered start was half of every powered run.** After the cure above, the
  spread bench at tt still spent 14 of its 25 CPU seconds before the lights (the first
  29 us; ngspice's rusage on the tt deck run alone, 2026-12-25), and CI took 197.3
  CPU-minutes against its 180. The operating point from 0 V
  still failed as in "No operating point for the top", and ngspice's transient fallback
  left the timer empty, so READY came 20 us later. Hints from the dark state of an
  unpowered start at tt alone let Newton converge in 37 to 160 iterations at tt but not
  at ss_cold; fitted as a + b*VDD over the four corners they still failed at ss_cold
  until the bias loop's own nodes (IB1 to IB4, VN, SR, SX, which drift 40 to 90 mV with
  temperature) were left without a hint. Fix: benches/lib/nodesets.sp, generated by
  benches/nodesets.py from benches/start_state.sp; the powered benches start from the
  operating point and keep the 30 us dark wait, so a run whose operating point falls
  back to the transient start still sees READY before its lights. In ``signoff sim`` of
  the spread bench at light 1.0 in both ranges at the four corners (2026-12-25, eight
  runs at once), the eight runs took 136 CPU-s instead of 274 with the same duty cycles
  to 1e-4 points. In a ``signoff sim`` of 8 mismatch samples at tt and 0.8 light, sample
  4 needed source stepping in both ranges (2 of 18 runs), which converged.
* **Every detector check is referred to VBG.** The supply check compares 0.49 VDD with
  VBG, and the windows compare VREF and VTH with fractions of VBG; nothing checks VBG's
  own level. In transients of the whole top with VBG ramped with VDD on a slow ramp, or
  rising after VDD, PGOOD rose with VDD or the references far below their values and
  READY was high while outputs were wrong. Those runs are not among the project's
  benches: the pgood bench holds VBG at 1.2 V, and the supply_order bench drives
  min(1.2 V, 0.6 VDD), which never falls below 0.49 VDD. Fix: none in the circuit, since
  no row binds below 2.7 V of VDD; the datasheet and README state that VBG must stay at
  or above 0.49 VDD until it reaches 1.2 V.

Slow edges
----------

* **Slow edges with noise stopped at ss_cold.** A review run at 1 kHz in the standard
  range with 2 nA rms of seeded noise stopped with "timestep too small" at a comparator
  decision at ss_cold. The chatter bench did not reproduce it. It ran the extracted channel
  of the previous layout at ss_cold three ways: linearly interpolated noise sized from
  .noise at a 0.5 us step, 2 nA rms at a 0.1 us step, and 2 nA rms as 1 ps jumps at a
  0.5 us step. Each run had 0 extra transitions and no step failure, and so did the
  redrawn channel with the gated output at all four corners in both ranges. The bench
  keeps the interpolated PWL, which holds dI/dt finite between samples, and the same max
  step as the noise step. The cause of the review's stop is not known, so this note stays
  open.

Channel model
-------------

* **AC operating point under KLU.** With KLU, gmin stepping, source stepping and the
  transient fallback all stopped with "timestep too small" at tt in the fast range, at
  ss_cold in the standard range and at ff_hot in both. Fix: nodesets on every net of the
  channel, bias and buffer, taken from the dark state at the end of the characterisation
  transient. Newton then converges at once at every corner and range.
* **Nodesets on the ladder taps.** A nodeset on a ladder tap stopped ngspice with
  "doAnalyses: out of memory" under KLU. Fix: the ladder's nets get none.
* **Six digits.** ``meas`` keeps seven digits and ``echo $&x`` six, too few for the
  nodesets. Fix: the state is written with ``print`` under ``set numdgt=10``.
* **A vector hid a net.** After ``let ib1 = @n...[ids]``, ``v(ib1)`` returned the current,
  and the nodesets were wrong. Fix: the state is read before the waveform vectors exist.
* **Start-up dominated the run.** The unpowered start costs about 7.7 s of CPU in each
  transient. Fix: one transient serves both ranges (RANGE switched through 1 kOhm), and
  the transistor half runs two channels instead of the top's three.
* **A moved reference stopped the bench.** The top benches' state check refuses a VREF more
  than 2 % off, so the ladder-tap fault stopped the model bench before any figure. Fix: the
  model bench measures the blocks as they are and accepts a reference up to 20 % off; the
  rows judge the result.

Track-selection logic and flow
------------------------------

* **Phantom read after reset.** With the shaft at rest while INC was high, the
  synchroniser's reset value followed by the real 1 looked like a rising INC edge, so
  ``valid`` came up one read early. Fix: no edge is taken until the synchronisers hold
  three real samples.
* **A rule that no case reached.** With identical channel models, the M1 and INC edges at
  a boundary landed in the same clock, the recurrence check always cleared ``valid``
  first, and deleting the M1 boundary rule still passed. Fix in the bench: a 0.8 us skew
  between the channels, a 1.9:1 speed step on an M1 edge and a dark M1 track.
* **Placement at 197 % utilisation.** The 80 um core from the first flow trial is too small
  for this logic (10.7k um2 of cells). Fix: ``CORE_UTILIZATION = 40``.
* **Five minutes of flow.** The platform's routing tracks miss the cells' grid, and pin
  access took 68 s in global routing alone. Fix: tracks at 0.48 and 0.42 um on Metal1 to
  Metal5 (flow/tracks.tcl), 3 min 11 s in all on two cores.

Datasheet benches
-----------------

* **Delay in the hysteresis.** At a 1 mV/us ramp the comparator's delay added 0.4 mV to the
  measured hysteresis. Fix: ramps at 2 and 1 mV/us, with the delay extrapolated out.
* **Time that did not increase.** Two time points less than 1e-15 s apart printed as equal
  with wrdata's default digits, and edges.py refused the record. Fix: ``set numdgt=15``.
* **Variables in file names.** In ``wrdata tia_$range.txt`` ngspice read the variable as
  ``range.txt``. Fix: the whole name is set in each branch.
* **The block-current bench had no READY.** After the outputs were gated by READY, its
  post refused the record (no READY column), and with the lights on at 10 us the fast
  range's averaging window would have started before READY. Fix: READY is written with
  the waveforms, VDDD goes to the parameters, and the lights come on at 30 us as in the
  idd bench.
* **meas lines read as figures.** signoff reads every ``name = number`` line of a deck's
  output. Fix: meas printouts go to /dev/null, each under a name of its own.
