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
     - Rows tia_bw_std and tia_bw_fast (schematic until the channel is drawn).
   * - R6
     - About 230 top-level transients did not fit CI on a small machine.
     - serious
     - Spread runs start from the operating point, settle one period and measure two,
       the mismatch row draws 20 samples, and the only planted fault aims at tia_ac.
       A spread run takes about 23 CPU seconds and a function run about 63, not the 15 and 60 planned, because the top
       needs a tighter truncation-error setting (``doc/failures.rst``).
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

Supply current by block
-----------------------

Typical corner, 3.3 V, 27 C. The block figures come from each block's own development
testbench with an ideal 5 uA into its bias diode (not committed); the total is row
supply_current from the idd bench.

=================  ============  ==================================
Block              Current (uA)  Note
=================  ============  ==================================
bias               30.3          20 uA of it leaves through IB1 to IB4
refbuf and ladder  20.1          includes the 5 uA ladder current
ota                54.7          per channel, bias diode excluded
comp               11.6 to 16.3  per channel, OUT high and OUT low
bias diode         5.0           per channel
top, standard      256.8         idd bench, patterns running
top, fast          265.5         idd bench, patterns running
=================  ============  ==================================
