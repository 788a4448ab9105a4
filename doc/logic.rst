Track selection logic
=====================

``logic/track_select.sv`` turns the three comparator outputs into a checked 9-bit window
of the M-code. It runs on a 20 MHz clock in the 1.2 V core. The incremental track has one
light-dark pair per code element and rises at the centre of each M1 element and falls at
the centre of each M2 element, because M2 runs half an element behind M1. So the logic
reads M1 at every rising INC edge and M2 at every falling one, and each track is read
where it is centred.

Design
------

Each of OUT_M1, OUT_M2 and OUT_INC passes a two-flop synchroniser and one more flop for
edge detection. The three paths are equal, so the synchronisers keep the order in which
the channel edges arrive, within one clock (50 ns).

At a rising INC edge the synchronised M1 level is shifted into the window, and at the
following falling edge the M2 level is compared with it. The flag ``disagree`` holds the
result of the latest comparison until the next falling edge. It does not clear
``valid``, because the window holds the M1 reads only. A wrong M1 read is caught by the
recurrence check below.

A 16-bit counter measures the INC half period as the number of clocks between two INC
edges of either sense. At the top rate of the fast range (100 kHz elements) the half
period is 100 clocks, and 400 clocks at the top rate of the standard range (25 kHz).

Every new M1 bit is checked against the recurrence of the M-code, x^9 + x^5 + 1, which
gives b[n] = b[n-9] ^ b[n-5], or ``window[8] ^ window[4]`` before the shift. A new
window of nine zeros also fails, because the all-zero state is not part of the code
(a dark M1 track would otherwise be accepted after nine zeros). ``valid`` is asserted once nine consecutive new
bits have passed the check after the latest clearing event. Nine passes cannot follow a
wrong window, because the nine bits before them fix the next nine. After nine passes
the last eighteen reads therefore form a piece of the code.

Reset is asserted low at ``rst_n``. It clears every flop at once, without a clock, and it
is released through a two-flop synchroniser. After release no edge is taken until the
synchronisers hold three real samples, so a reset value never reads as an edge. The first
nine M1 reads after reset fill the window and the next nine are checked, so ``valid`` is
first asserted at the eighteenth M1 read.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Port
     - Dir
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - 20 MHz clock
   * - ``rst_n``
     - in
     - 1
     - Reset, active low, asserted asynchronously and released on the clock
   * - ``out_m1``, ``out_m2``, ``out_inc``
     - in
     - 1
     - Channel outputs at VDDD level, asynchronous to ``clk``
   * - ``window``
     - out
     - 9
     - The last nine M1 reads, ``window[0]`` the newest. With ``valid`` asserted it
       holds b[n] down to b[n-8], where n is the element whose centre the shaft passed
       last
   * - ``valid``
     - out
     - 1
     - The window has followed the code for nine elements since the last clearing event
   * - ``disagree``
     - out
     - 1
     - The M1 and M2 reads of the latest element differ
   * - ``half_period``
     - out
     - 16
     - Clocks between the last two INC edges, 0 after reset

Every output changes two to three clocks (100 to 150 ns) after the channel edge that
causes it.

Clearing rules
--------------

``valid`` is cleared at once, and nine new bits must pass the recurrence check before it
is asserted again, in each of these cases:

* reset;
* an M1 edge within the guard of a rising INC edge, before or after it, or an M2 edge
  within the guard of a falling INC edge. In forward motion M1 edges fall on INC falls
  and M2 edges on INC rises. An M edge at the INC edge where that track is read means the
  track sits at its own boundary, which a reversal or a dither over an INC edge causes;
* a half period more than twice, or less than half, the one before it;
* no INC edge for four half periods (a stall), or for 65535 clocks (3.3 ms);
* a new M1 bit that breaks the recurrence, or a window of nine zeros.

The half-period check compares the high and the low half of INC at constant speed as
well, so the INC duty cycle must stay within 33 to 67 %. The specification's 44 to 56 %
leaves room for that.

One incremental track gives no direction. Rotation is taken as forward, and a reversal
only clears ``valid``.

Guard and timeout
-----------------

The guard is a quarter of the last measured half period, 25 clocks (1.25 us) at the top
rate of the fast range and 100 clocks (5 us) at that of the standard range. In forward
motion the nearest legal M edge lies a whole half period from the INC edge where its
track is read, and still half a half period after a 2:1 speed-up. A quarter therefore
leaves a quarter of a half period on both sides for the delay difference between an M
channel and the INC channel, 1.25 us at the fast top rate against the few hundred
nanoseconds by which the channels differ.

The stall timeout of four half periods (20 us at the fast top rate) lies beyond the
longest half period that the speed check lets through, two half periods. The 16-bit age
counter saturates at 65535 clocks and then reads as a stall too, so ``valid`` needs an
element rate of at least 153 Hz.

Ambiguity within a run of equal bits
------------------------------------

A back-and-forth that stays inside a run of equal bits is seen by no check. Neither
track changes at the INC edges crossed, so no M edge meets an INC edge, a smooth motion
keeps the half periods within 2:1, and every extra read equals the bits around it and
passes the recurrence. Each extra pair of INC edges shifts one more copy of the run's bit
into the window, so the window runs whole elements ahead of the shaft with ``valid``
asserted.

The recurrence catches the error once the window's own position leaves the run. With d
extra reads and L the last element of the run, it fails at the read of element L - d + 1,
or at an extra read itself when fewer than d equal bits follow the repeated one. We
worked this out for every element of the 511-element code and d from 1 to 4 with a short
script that is not part of the project. The longest runs are nine ones and eight zeros,
so the window can be off for at most eight elements of travel.

Case S1 of the design review (second review) is the one that the recurrence closes at
once. On 0 1 1 0, with INC rising in the second 1, the repeated 1 predicts a 0 and fails
at the repeated read.

Testbench
---------

``logic/tb_track_select.sv`` drives three ``channel_model`` instances with the model's
default parameters, which are those of the standard range at the typical corner. In the
fast range the transimpedance is set to its nominal 250 kOhm and the other parameters
keep their defaults. The photocurrents come from ``model/photodiode.sv``, fed by
``model/encoder.sv`` at a shaft position that the testbench moves in steps of 1/500
element. M1 uses the nearest diode position and M2 the farthest, with the area and
current shares of the area table, which ``logic/run.py`` reads and passes on. The peak
current is 3.2 uA in the fast range and 0.8 uA in the standard range. To stand for
channels of unequal delay, M1 reaches the logic 0.8 us later than INC and M2 0.8 us
earlier. The whole set of cases runs at the top rate of each range.

At every quarter point n + 0.25 and n + 0.75 crossed in forward motion, far from every INC
edge, the testbench checks that:

* the window equals the code at the position whenever ``valid`` is asserted;
* ``valid`` is asserted after eighteen reads of undisturbed forward motion, and is not
  asserted before the eighteenth read after reset;
* ``disagree`` matches the two tracks' light at the element last compared;
* ``half_period`` is within 10 % of its nominal value in the forward case.

Where a case makes a fault that must clear ``valid``, the testbench checks that ``valid``
is low 0.3 element after the shaft made it and at each of the next eight INC rises.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Case
     - Motion and what it must give
   * - forward
     - 70 elements at the top rate
   * - acceleration
     - 0.4 of the top rate, ramps to 1.0 and to 0.5 over 40 element times, a 1.9:1 step
       up on an M1 edge (``valid`` holds), then a 2.4:1 step down (``valid`` clears)
   * - reversal_m2
     - Reversal inside element 30, back over its rise, where M2 changes
   * - reversal_m1
     - Reversal after the fall of element 31, back over the edge where M1 changes
   * - dither_rise
     - Dither of 0.06 element at a fifth of the element rate over the rise of element 30
   * - dither_fall
     - Dither of 0.06 element at the element rate over the fall of element 31
   * - s1_repeat
     - 0 1 1 0 at elements 37 to 40, back over the rise of element 39 and over it again
   * - run_ambiguity
     - The same move in the middle of the run 0 0 0 0 at elements 40 to 43. ``valid``
       must stay asserted with the window one element ahead, and clear at the read of
       element 43
   * - stall
     - Stop inside element 40. ``valid`` holds three half periods after the last INC
       edge and is low after five
   * - reset
     - Reset for 0.1 element in the middle of element 40 with the shaft moving
   * - disagree_m2
     - M2 element 32 dark. ``disagree`` is set for that element alone and ``valid``
       holds
   * - disagree_m1
     - M1 element 32 dark. ``disagree`` is set and ``valid`` clears
   * - dark_m1
     - M1 dark over elements 30 to 54. ``valid`` clears at element 32, the first 1,
       stays low while the track is dark and returns within eighteen elements of light

``logic/tb_reset.sv`` starts the logic with its reset and inputs unknown, checks that the
outputs then read as unknown (otherwise it stops with an error, because it could not
detect one), asserts reset between clock edges and counts the outputs that are still
unknown at six moments: at assertion, four clocks later, at release, ten clocks after
release, after the inputs have toggled, and at a second assertion. It uses ``$isunknown``
on each named output. Icarus leaves the exit status at 0 after ``$error``, so the
testbenches stop with ``$fatal(1, ...)`` when the simulation itself breaks.

Results
-------

The figures below come from ``python3 logic/run.py`` of 2026-12-24, which ran both
ranges and the reset test in 60 s wall (84 s CPU). Both ranges made the same checks,
because the checks follow the shaft position and not the time.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Case
     - Checks
     - Failed, fast range
     - Failed, standard range
   * - forward
     - 519
     - 0
     - 0
   * - acceleration
     - 594
     - 0
     - 0
   * - reversal_m2
     - 274
     - 0
     - 0
   * - reversal_m1
     - 277
     - 0
     - 0
   * - dither_rise
     - 257
     - 0
     - 0
   * - dither_fall
     - 264
     - 0
     - 0
   * - s1_repeat
     - 313
     - 0
     - 0
   * - run_ambiguity
     - 325
     - 0
     - 0
   * - stall
     - 328
     - 0
     - 0
   * - reset
     - 349
     - 0
     - 0
   * - disagree_m2
     - 334
     - 0
     - 0
   * - disagree_m1
     - 270
     - 0
     - 0
   * - dark_m1
     - 364
     - 0
     - 0

The reset test found no unknown output at any of its six moments (``reset_unknown = 0``).

To see that each rule is needed, we made each change below alone in a scratch copy of
the design and ran the fast range on it. The table gives the failures it raised.

.. list-table::
   :header-rows: 1
   :widths: 44 12 44

   * - Change to the design
     - Failures
     - Cases that failed
   * - No M1 edge check at rising INC edges
     - 4
     - reversal_m1, dither_fall
   * - No M2 edge check at falling INC edges
     - 2
     - reversal_m2
   * - No speed check
     - 9
     - acceleration
   * - No stall timeout
     - 2
     - stall
   * - Stall after two or after eight half periods
     - 1
     - stall
   * - No recurrence check
     - 101
     - reversal_m2, s1_repeat, run_ambiguity, disagree_m1, dark_m1
   * - Second tap at b[n-4] or at b[n-6]
     - 939
     - every case
   * - A window of zeros accepted
     - 31
     - dark_m1
   * - ``disagree`` never set
     - 28
     - disagree_m2, disagree_m1, dark_m1
   * - Guard of half a half period
     - 5
     - acceleration
   * - Guard of an eighth of a half period
     - 9
     - reversal_m2, reversal_m1, dither_fall
   * - ``valid`` after eight passes
     - 28
     - every case
   * - M2 compared at rising INC edges
     - 898
     - every case
   * - Edges taken straight after reset
     - 26
     - every case

The speed check with >= in place of > differs only at a ratio of exactly 2:1, which no
case makes, and it raised no failure.

The planted fault ``tests/faults/recurrence_tap.patch`` moves the second tap of the
recurrence from b[n-5] to b[n-4]. Applied to a copy of the project, it gave
``failures = 1878`` (939 in each range), because ``valid`` then stays low in forward
motion.

Flow
----

``flow/run.py`` runs the stock OpenROAD flow of the kit on ``flow/config.mk`` with two
cores, then times the routed block at the slow (1.08 V, 125 C) and the fast (1.32 V,
-40 C) Liberty corner one at a time, on the routed database and its extracted
parasitics, with the 5 % early and late derates of ``flow/track_select.sdc``. The core
is sized for 40 % utilisation, and the routing tracks are placed on the cells' own grid,
which cut the flow from 5 minutes to a little over 3. The asynchronous inputs are not timed, because
each enters a synchroniser. Outputs are given 20 % of the 50 ns period.

From ``python3 flow/run.py`` of 2026-12-24 (190 s wall for the flow):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Fast
     - Worst
   * - Setup slack (ns)
     - 38.489
     - 39.364
     - 38.489
   * - Hold slack (ns)
     - 0.262
     - 0.110
     - 0.110
   * - Violations after detailed routing
     -
     -
     - 0
   * - Block area (um2)
     -
     -
     - 39361 (198.4 um square)
   * - Cell area (um2)
     -
     -
     - 11503

The cell area holds 93 flip-flops, 4556 um2 of it. The hold slack at the fast corner is
the 0.1 ns margin to which the flow repairs hold, and the setup slack leaves the logic
about four times faster than it needs to be.
