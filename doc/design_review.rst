Design review
=============

The plan was reviewed once before any circuit existed, and a second set of cases was
raised later by reading the plan and the specification. Each finding below keeps its
failing case, its severity, the fix and the test or run that now covers it. Where the
part that a finding concerns is not built yet, we say so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - Dark current differs between diodes at equal photocurrent. At ff_hot, standard
       range and 0.8 light the farthest diode's 41 mV dark baseline moves its duty by
       2.3 points against a diode of no area, so a small nearest diode alone breaks the
       2-point spread.
     - serious
     - The geometry keeps the nearest area share at or above 0.6 and ``areas.py``
       refuses any geometry below it. Our geometry gives 0.716 (m1_06 against m2_01).
     - ``tests/test_areas.py`` (low-share geometry exits with a message); spread bench,
       row duty_spread at every corner.
   * - R2
     - A channel model driven by photocurrent alone misses the dark baseline by 2.2
       points at ss_hot.
     - serious
     - The model takes the bench diode's whole current. The model is not built yet.
     - Row model_duty, pending until the model exists.
   * - R3
     - Track selection that accepts every INC edge fills its window with a wrong code
       under dither, reversal, reset in mid-element or missing edges.
     - serious
     - Valid output with the clearing rules of the plan. The logic is not built yet.
     - Row logic_failures, pending until the logic exists.
   * - R4
     - ``ota`` and ``comp`` each had their own 5 uA bias diode, so a channel would have
       run both at half current.
     - minor
     - One NMOS diode (w=4u l=2u) in ``channel.sp`` takes the channel's IB, and its gate
       biases the OTA and the comparator.
     - Supply current table below; row supply_current.
   * - R5
     - The bandwidth targets pointed the wrong way: the fast range falls as the OTA
       gets faster and with OUT to IN coupling.
     - minor
     - GBW window and ss_hot targets kept. The OTA sees far less than 1.5 pF inside the
       TIA, so ``tia_fb`` now carries a 1.5 pF MIM load on the TIA output (see below).
     - Rows tia_bw_std and tia_bw_fast on the extracted channel, and channel_bw_fast on
       the extracted channel alone.
   * - R6
     - About 230 top-level transients did not fit CI on a small machine.
     - serious
     - Spread runs start unpowered, check the state, settle one lit period and measure
       two, the mismatch row draws 20 samples, and the circuit faults aim at tia_ac and
       bias_start. On the extracted channel a spread run takes about 40 CPU seconds and a
       function run about 100, against the 15 and 60 planned, because the top needs a
       tighter truncation-error setting and the extraction triples the devices
       (``doc/failures.rst``). KLU keeps the extracted top affordable.
     - CPU time per bench in the README.
   * - R7
     - A bias that starts late pushes a slow-corner start-up past 50 us.
     - minor
     - The bias is within 5 % in under 0.05 us after the ramp at every corner.
     - Rows startup and bias_startup.
   * - R8
     - RANGE driven from the 1.2 V core never turns the IN-side switch on.
     - minor
     - RANGE is a VDD-level input with a 0.3u/20u NMOS pull-down in the top.
     - Every fast-range row, bench range_switch.
   * - R9
     - The flow bench's figure names did not match the lock.
     - minor
     - The flow bench must print flow.setup_slack_ns, flow.hold_slack_ns and
       flow.route_violations. The flow is not built yet.
     - Rows flow_setup_slack, flow_hold_slack, flow_route_violations, pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - Valid is set on 0 1 1 0. INC rises in the second 1, the shaft backs over that
       edge and crosses it again, and M1 is shifted in twice. The 2:1 half-period check
       passes, no M edge appears, and valid marks a wrong code.
     - serious
     - The logic must check each new bit against the nine-bit recurrence of the M-code,
       clear valid on a mismatch and set it only after nine matching bits, and the
       datasheet must state the ambiguity left within a run of equal bits. The logic is
       not built yet.
     - The sequence joins the logic bench when it is written; row logic_failures,
       pending.
   * - S2
     - A bias that never starts reads about 0 % in bias_start, because the error was
       taken against the bias's own final current.
     - serious
     - ``bias_start.sp`` takes its reference from a second run of the same corner
       started in the conducting state, prints the magnitude of the error against it
       and prints no figure when the reference is under 2.5 uA. With the start-up device
       removed the bench reads 100 % at tt (1 us ramp) and ss_cold (1 ms ramp).
     - Row bias_startup at both ramps and every corner, and the planted fault
       ``startup_gate_vdd`` (start-up device gated off), which must fail that row.

Review of the first cut
-----------------------

The first cut was reviewed against the specification once it stood at the typical corner.
Each case below was measured on the circuit or on the project's own measurement code.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - The top's DC operating point fails Newton, gmin and source stepping, and every top
       bench leaned on ngspice's ramped transient fallback. The fallback stopped with
       "timestep too small" under small changes (a 0 V sense source in series with the bias
       outputs, or the planted fault fast_switch_tap), and the fallback without its ramp
       found a dead state (a fast-range bandwidth of 0.14 kHz). Nodesets on the OTA mirror
       node and the comparator latch made Newton converge at tt, ss_hot and ff_hot but not
       at ss_cold, and no optran setting we tried (steps of 10 ns to 1 us, ramps of 2 to
       20 us, with and without the DC stepping) survived the fault at tt.
     - serious
     - Every top bench now starts unpowered. VDD, VDDD, VBG and RANGE ramp from zero in
       1 us (10 us in the startup bench) and the transient starts with every node at 0 V
       (uic), so no operating point is solved and the working state is reached as on the
       chip. The lights
       come on at 10 us. Just before that, ``benches/edges.py`` checks VREF and VTH within
       2 %, each TIA output within 20 mV of VREF plus area share times dark current times
       Rf (read at the end of the channel's latest dark stretch), and the four bias
       currents within 2.5 to 10 uA, and prints no figure when any is off. The TIA
       bandwidth comes from a small-signal step response (5 % of the peak current, 10 ns
       edge) through ``benches/bandwidth.py``, which read 336.25 and 578.79 kHz at tt
       where the AC analysis of the same schematic gave 335.69 and 577.46 kHz.
     - Every top bench at every corner, with the extracted channel. fast_switch_tap, now
       planted in the schematic and the drawing alike, is caught by tia_bw_fast at every
       corner (295.6 kHz at tt, 245.0 at ss_cold, 237.9 at ss_hot, 359.4 at ff_hot, in the
       sign-off of 2026-12-24).
       Known-answer tests of the state check and the bandwidth in ``tests/``.
   * - C2
     - Mutations of the project's measurement code passed every test: settle() taking the
       first wrong edge, the edge-matching window 2 times later or 10 times earlier,
       read_waveforms accepting a truncated row, the area-share floor at 0.5 or with >
       for >=, the missing-reference and no-height guards removed, and (caught only by the
       comparison with committed tables) the current scale inverted, the area doubled and
       nearest and farthest swapped.
     - serious
     - Known-answer cases for each, listed in the next column. Each mutant was made in a
       scratch copy and the new tests were run against it; every one was caught. The
       floor's > for >= differs only at a share of exactly 0.6, so that case sets the floor
       to the share it computes for the 0.61 geometry. One new case found a fault in
       ``bandwidth.py`` (a flat record read 24 MHz, because only an exactly zero step was
       refused); steps under 1 mV are now refused.
     - ``tests/test_edges.py``: a glitch after a good edge (125 us, not 85 us); edges just
       inside and just outside each matching window on both sides; truncated rows, also
       the last. ``tests/test_areas.py``: geometries at nearest share 0.59 (refused) and
       0.61 (accepted) in ``tests/cases/``; missing reference, reference off its track and
       no height, each checked by its message and for the absence of a traceback; the
       nearest and farthest diodes' areas and currents against an integration of the
       Lambertian irradiance written in the test itself. ``tests/test_bandwidth.py``:
       first and second order known answers, a factor of 2, unsettled and flat records.
   * - C3
     - The RANGE pull-down (0.3u/20u NMOS, gate on VDD) drew about 5 uA at 3.3 V and 27 C
       in the fast range, not the 1 uA of its comment, and that current sat in the supply
       row.
     - minor
     - The pull-down is now a 0.5u/2u NMOS mirrored from the buffer's bias diode (IB4), an
       eighth of its 5 uA. It draws 0.98 uA at tt and 1.20 uA at ff_hot with the pin driven
       to VDD, and holds a floating pin at 11 to 17 mV against 100 nA of leakage, so RANGEB
       stays at VDD and every channel is in the standard range.
     - Bench ``range_float`` with the project's rows range_floating_pin (at most 100 mV),
       range_floating_select (RANGEB at least 95 % of VDD) and range_pulldown (at most
       1.5 uA) at every corner; supply_current in the fast range fell from 265.5 to
       261.8 uA at tt.

Review of the built IP
----------------------

The built IP was reviewed once every row of the specification was met. The cases below are
the review's own measurements on the extracted channel and the project's code; the fixes
for the logic, the channel drawing and the shared blocks follow as their own lines when
they are built.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - Outputs read "lit" with VDD absent: with VDDD up 20 us before VDD every output sat
       at 1.2 V from 5 to 40.5 us whatever the light, and during a VDD dip to 0.5 V every
       output was high for 20 us, because the VDDD inverter's PMOS was on while its
       VDD-domain gate sat at 0 V.
     - serious
     - cells/pgood.sp (VDD domain) gives PGOOD when VDD is above 2.448 to 2.450 V (falling
       2.298 to 2.299 V), the bias current arrives and VREF and VTH lie within 5 % of their
       targets (window edges 4.94 to 5.11 %), and then waits 15 to 23 us on a 2.4 pF timer.
       READY is a new VDDD pin, two VDDD inverters from PGOOD. Each channel's VDDD output
       is the AND of its comparator and READY's own node (a NAND and an inverter on
       VDDD), so OUT is low whenever READY is low or VDD is absent: with VDD at 0 V both
       NAND inputs sit near 0 V, its PMOS pull NOUT to VDDD and the output NMOS holds OUT
       low. The gate's devices are in the channel drawing.
     - Bench supply_order, five sequences at every corner: rows power_up_outputs_vddd_first
       and power_up_outputs (0 us of false light everywhere) and power_up_ready (READY 0
       to 22.0 us after the last supply or the dip's end, against 50 us); bench pgood,
       rows pgood_vdd_on, pgood_vdd_off, pgood_hysteresis and pgood_window; the planted
       fault m1_gate_on_vddd (one channel's gate input on VDDD instead of READY), which
       power_up_outputs_vddd_first must catch (2.7 to 8.7 us of false light). Figures
       from the signoff run of cuatrack of 2026-12-25.
   * - Q1
     - PGOOD alone still let "lit" through: at tt in the standard range after a 1 us ramp
       the references are within 5 % from 1.0 us, yet every TIA output sat at 3.28 V and
       the outputs read lit with dark diodes until 3.8 to 4.75 us.
     - serious
     - READY also waits for the channels: the PGOOD timer starts only once every check
       passes and runs 15 us at ss_cold to 23 us at ss_hot, against TIAs that left the
       rail 3.8 to 4.75 us after the ramp at tt. Each output gate takes READY's own node.
       The top benches that count edges (spread, function, idd, startup, chatter) start
       counting once READY is high, and benches/edges.py refuses a record in which READY
       is low inside the counted window.
     - supply_order allows 20 ns of skew at READY's edges and counts any output high
       while READY is low; the startup row (at most 50 us) runs from the ramp to the
       first correct edges, which now come after READY.
   * - H2
     - A slow pattern with noise (1 kHz, standard range, 2 nA rms seeded noise) gave one
       transition per edge at tt, but stopped with "timestep too small" at a comparator
       decision at ss_cold.
     - serious
     - The chatter bench runs the lowest pattern rates (1 kHz standard, 4 kHz fast) at
       every corner with seeded noise sized from the channel's own ``.noise`` output
       noise, on the extracted channel with the gated output. The stop did not recur
       (doc/failures.rst).
     - Row chatter (extra transitions at most 0) at every corner in both ranges: 0 in all
       eight runs of the signoff run of cuatrack of 2026-12-25.
   * - Q3
     - The power-up bench and its fault did not fit the CI budget: five sequences with
       1.5 ms of top transient per corner, about 800 CPU s for four corners and the same
       again for the fault's rerun.
     - serious
     - One run per sequence (a swept parameter), dark diodes and a 5 us step limit during
       the 1 ms ramp, and the fault caught by a row on the short VDDD-first sequence
       alone (about 140 us). The spread bench measures one lit period instead of two,
       and the top configuration takes ``rshunt=1e12``, which removed a Newton stall at
       ff_hot (doc/failures.rst). That still left CI at 197.3 CPU-minutes, so the benches
       that judge the powered IP (spread, function, idd, range_switch, chatter) now start
       from the operating point, which Newton finds from the fitted hints of
       ``benches/lib/nodesets.sp``; a spread run costs half as much (doc/failures.rst).
     - The CI budget table in the README and the last clean-clone ``.ci/run`` it names.
   * - H3
     - READY rises early when VBG lags VDD: every check is referred to VBG.
     - moderate
     - None in the circuit; the datasheet requires VBG at or above 0.49 VDD below 1.2 V.
     - None: no bench drives VBG below 0.49 VDD.

Plan numbers that changed
-------------------------

* The OTA alone sees about 0.3 pF inside the TIA (comparator input, rppd parasitics,
  wiring), so a folded cascode sized for 10 to 20 MHz into 1.5 pF would run about four
  times faster in place. The loop gain is then near gm/(s Cin) and the fast range sits at
  the 1/(2 pi Rf Cf) ceiling, which left only 2 % over the 400 kHz limit at ss_hot. We
  placed a 1.5 pF MIM capacitor on the TIA output inside ``tia_fb`` so the GBW target
  describes the real load. The TIA phase margin is then 73 to 79 degrees, not 60.
* The constant-gm bias holds gm, not current. The 5 uA outputs run from 3.8 uA at
  ss_cold to 7.3 uA at ff_hot, so every mirror in the channels scales by 0.76 to 1.46.
* The comparator's hysteresis is +-14.8 mV at ss_cold and +-20.1 mV at ss_hot, not
  +-15 mV everywhere, because the input pair runs in moderate inversion. The shift is
  symmetric and does not move the duty cycle, but the channel model must take
  hysteresis per corner.
* Block currents come out below the plan (bias 30 uA, buffer 20 uA, OTA 55 uA,
  comparator 12 to 16 uA), and the whole top draws 257 uA (standard) and 266 uA (fast)
  at tt against the planned 325 uA.
* The incremental diode is ours. It sits just outside m2, eight elements along the track
  from position 6, with two stripes one element apart, so its area share (0.919) lies
  between those of the M-code diodes.

* The channel is drawn (16189 um2). The extraction puts 24 fF on IN instead of the 150 fF
  estimated, 2.6 fF between IN and the TIA output and 1.1 fF between IN and the fast-range
  capacitor node, well under the 10 fF allowed for OUT-to-IN coupling. The drawn feedback
  units are eight straight 61 um rppd segments each and read about 0.6 % below the
  schematic's bent units, which LVS accepts.
* The channel was drawn again for a row of three, with the output gate added: 63.2 x
  168.2 um (10,630 um2), 34.9 fF on IN, 3.2 fF from IN to the TIA output
  (doc/channel_layout.rst).
* PGOOD's VDD thresholds sit at 2.448 to 2.450 V rising and 2.298 to 2.299 V falling, a
  little above the plan's "about 2.4 V", so that VDD at 2.7 V keeps 250 mV of margin at
  every corner. READY's delay comes from a timer (15 to 23 us) rather than a check of the
  TIA loops, because a timer needs no connection into the channels. It is several times
  the TIAs' recovery at tt (3.8 to 4.75 us), and READY still meets the 50 us start-up row with 23 us to
  spare (26.7 us at ss_hot in the standard range).
* The top has no DC operating point that ngspice finds, so every top bench starts
  unpowered and the TIA bandwidth comes from a step response (C1 above).
* The RANGE pull-down is a mirror of the buffer's bias, 0.87 to 1.20 uA (C3 above).
* At the crossing of slow devices, best-case resistors and 2.7 V at 125 C the comparator's
  input pair leaves saturation at its decision, because VCAS sits a PMOS diode drop below
  VDD. Its hysteresis grows to about 93 mV and its rising and falling delays part by about
  250 ns, which moves every channel's duty cycle alike and no row is missed
  (``doc/crossings.rst``). We left the comparator as drawn; a VCAS referred to VSS is the
  fix if the low-supply margin must grow.

* The channel model takes the TIA as a pole pair (F0 and ZETA), fitted to the extracted
  channel's AC response up to twice its -3 dB frequency. No response showed peaking, and
  the fitted damping is 0.80 to 0.88 at every corner. The comparator's delays are taken
  from an edge of the top-rate pattern, with the slope that the pattern gives at the
  threshold, because the delay depends on the overdrive.
* The plan's clearing rule "a run of more than nine equal bits" gave way to a check of
  every new bit against the recurrence b[n] = b[n-9] ^ b[n-5] (S1 above), plus a refusal
  of the all-zero window, so that a dark M1 track can't be accepted. A back-and-forth
  inside a run of equal bits is still not seen; doc/logic.rst states the case and how far
  it can carry the window.
* The logic's flow needed a larger core than the first trial's 80 um square (10.7k um2 of
  cells at 40 % utilisation, a 198 um die) and routing tracks on the cells' grid.

Supply current by block
-----------------------

Typical corner, 3.3 V, 27 C. The block figures come from each block's own development
testbench with an ideal 5 uA into its bias diode (not committed); the total is row
supply_current from the idd bench (the last signoff run of cuatrack of 2026-12-25, with the
power-up detector; 256.8 and 261.6 uA before it).

=================  ============  ==================================
Block              Current (uA)  Note
=================  ============  ==================================
bias               30.3          20 uA of it leaves through IB1 to IB4
refbuf and ladder  20.1          includes the 5 uA ladder current
ota                54.7          per channel, bias diode excluded
comp               11.6 to 16.3  per channel, OUT high and OUT low
bias diode         5.0           per channel
RANGE pull-down    1.0           fast range only, range_float bench
power-up detector  6.3           blocks bench, schematic
top, standard      263.6         idd bench, patterns running
top, fast          268.4         idd bench, patterns running
=================  ============  ==================================
