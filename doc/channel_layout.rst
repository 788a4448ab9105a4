Channel layout
==============

The channel is drawn for a row of three identical cells that abut at one pitch in one
orientation. The cell is 63.2 um wide and 168.2 um tall (10630 um2, down from 16189 um2).
IN enters on the south edge, which faces the diode array, and OUT leaves on the north edge,
which faces the logic. Every shared net runs as a Metal3 rail across the full width with a
pin at each end, so the rails of neighbouring channels join by abutment.

Floorplan
---------

From south to north the cell holds:

* the OTA, with the bias resistors on its east side,
* the feedback network (32 rppd segments between end dummies, the Cf, fast Cf and load MIM
  capacitors above them, the range switches, the keeper and the range inverter along its
  south side),
* the comparator, mirrored so that its inputs face the TIA output lane on the east edge
  and its VDDD stage faces west, and the bias diode west of it.

IN climbs the west edge on Metal4 between two VSS tracks, from the south edge to the OTA's
inverting input and on to the feedback network. The TIA output climbs the east edge on
Metal4 from the OTA's output past the feedback network to the comparator. NB runs down the
middle to the OTA's sinks. RANGE reaches the switches on its own lane east of the
feedback network.

Neither OUT, VDDD nor RANGE crosses IN, VTH or VREF. The RANGE rail lies north of the
highest IN shape (the Cf top plate), and the VTH rail south of the comparator, below the
VDDD stage and OUT. The TIA output lane crosses the VTH rail once, where it turns into the
comparator's input.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Position (um)
   * - IN
     - south
     - Metal4
     - x = 2.2
   * - OUT
     - north
     - Metal4
     - x = 12.9
   * - IB
     - north
     - Metal4
     - x = 3.6
   * - VSS
     - west and east, two rails
     - Metal3
     - y = 2.5 and 165.0
   * - VREF
     - west and east
     - Metal3
     - y = 29.0
   * - VDD
     - west and east, two rails
     - Metal3
     - y = 54.75 and 163.8
   * - RANGE
     - west and east
     - Metal3
     - y = 132.6
   * - VTH
     - west and east
     - Metal3
     - y = 135.7
   * - VDDD
     - west and east
     - Metal3
     - y = 166.2
   * - READY
     - west and east
     - Metal3
     - y = 167.4

The two VSS rails are joined inside the cell by a Metal4 strap, and so are the two VDD
rails. The TIA output carries the label TIAOUT on its lane.

Matching
--------

* The OTA's NB sinks form one row: dummy, xmbn1, xm3, xm4, xm4, xm3 (two-finger units),
  xmbn2, dummy. The dummies have gate, drain and source on VSS.
* The PMOS mirror forms one row: dummy, xm7, xm8, xm8, xm7, dummy, with the dummies on VDD.
  P1 and P2 now need a track each, so the mirror row sits 0.8 um higher than before.
* The OTA and comparator input pairs keep their common-centroid rows with end dummies.

Rings and wells
---------------

* A p+ substrate ring on VSS surrounds the OTA input pair's well, and another surrounds
  the two IN-side range switches. Where a Metal1 wire must leave a ring (VBNC at the
  pair, RANGE at the switches) the ring keeps its diffusion and drops its contacts and
  Metal1 for 0.9 um.
* The VDDD stage (the NAND of LIT and READY and the output inverter) sits in a ring of its
  own. Its VSS track runs through the ring to a Metal4 lane of its own and on to the north
  VSS rail, apart from the comparator's and the OTA's VSS.
* The VDDD well is tied to VDDD by its own strip and lies 7.0 um from the comparator's VDD
  well, with the ring between them (the kit's NW.b1 asks for 1.8 um).

Cover
-----

A TopMetal2 cover on VSS lies over IN, the OTA and the whole feedback network, where the Cf
top plate is IN. It is a comb of ten strips, 4 um wide with 2.2 um slots, joined by 4 um
bars at both ends, from x = 0.4 to 60.2 um and y = 4.0 to 131.5 um. No part is wider than
5 um, so the wide-line spacing of TM2.bR never applies, and the metal covers about 65 % of
the area under it, below the kit's 70 % TopMetal2 density limit. A via stack ties it to the VSS
strap beside the load capacitor.

Extracted capacitance
---------------------

We extracted the cell and a row of three abutted cells (``channel_row`` in
layout/array.tcl) with Magic, capacitance only (``extract all``, ``ext2spice cthresh 0``),
on 2026-12-24, and summed the coupling capacitors of each net. The figures are wiring
capacitance. Device capacitance and the MIM capacitors themselves are not included.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - How it was obtained
   * - IN, total
     - 34.9 fF (21.1 fF of it to VSS)
     - channel alone
   * - TIAOUT, total
     - 87.8 fF (46.7 fF to VSS, 8.4 fF to VDD, 3.1 fF to VTH)
     - channel alone
   * - IN to TIAOUT, beside Cf
     - 3.2 fF
     - channel alone
   * - IN to OUT
     - none extracted
     - channel alone
   * - IN to VDDD
     - none extracted
     - channel alone
   * - IN of the middle channel to any net of its neighbours other than the shared rails
     - 0.004 fF (west neighbour only)
     - row of three
   * - TIA output of the middle channel to its neighbours' nets
     - 0.04 fF
     - row of three

The coupling from IN to the TIA output adds 0.5 % to the 0.6 pF Cf, well under the
0.1 pF that the bandwidth budget allows. The row of three passes the kit's DRC decks and
layout/rules.py with no violation.

Sign-off
--------

``signoff run signoff/channel.toml`` (2026-12-24) passed DRC, LVS and the planted fault
comparator_inputs_swapped, which LVS catches. The extracted channel alone, with the
farthest diode, gave the following fast-range bandwidth (row channel_bw_fast, at least
400 kHz).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth (kHz)
   * - tt
     - 586.1
   * - ss_cold
     - 492.0
   * - ss_hot
     - 472.1
   * - ff_hot
     - 701.4

With the fast_switch_tap fault applied to a copy, the same row read 238 to 360 kHz and
failed at every corner. The whole circuit's configuration (signoff/cuatrack.toml) was not
run on this layout.

.. figure:: channel_layout.png

   The drawn channel, south edge at the bottom (make layout, 2026-12-24).
