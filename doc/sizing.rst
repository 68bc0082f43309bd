Sizing of regcells_mxdfr_1
==========================

The flip-flop is sized on the netlist that ``signoff extract`` writes from its
layout, at the corners of the specification. Every device uses
``sg13_lv_nmos`` or ``sg13_lv_pmos``. The row gives NMOS up to 0.74 um and PMOS up
to 0.78 um in one finger, so the wider PMOS are drawn as two fingers, which LVS
merges. The cell is 39 sites wide (18.72 um, 62.90 um2), which leaves no room for
longer channels than the ones below.

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 18 18 10 10 44

   * - Group
     - Device (gate, output)
     - W (um)
     - L (um)
     - Reason
   * - Clock buffer
     - MN1, MP1 (CLK, CKN)
     - 0.42, 0.64
     - 0.13
     - Small, to keep the CLK pin capacitance low
   * -
     - MN2, MP2 (CKN, CKP)
     - 0.74, 1.04
     - 0.13
     - Drives the precharge, both CKP stacks and the delay chain, and restores a
       slow CLK edge
   * - Clock delay
     - MN3, MP4, MN5 (CKP, CKD1, CKD2 to CLKB on a rising CLK)
     - 0.32, 0.64, 0.32
     - 0.35
     - Set the evaluation window, see the delay sweep. MP4 is wider because
       CKD2 also drives the X2 pull-down and its wire.
   * -
     - MP3, MN4 (CKP, CKD1 to CKD2 on a falling CLK)
     - 0.64, 0.42
     - 0.13
     - Short, so CKD2 falls soon after CKP and closes the X2 pull-down before
       the precharge lifts X1, see the held-one race
   * -
     - MP5 (CKD2, CLKB)
     - 0.38
     - 0.35
     - The narrowest width that takes one contact
   * - Select
     - MN6, MP6 (S, SB)
     - 0.42, 0.64
     - 0.13
     - Drives one gate of the evaluation stack
   * - Precharge
     - MP7 (CKP, X1)
     - 0.64
     - 0.13
     - Restores X1 against the weak X1 hold pull-down before the next edge
   * - Evaluation
     - MN7 to MN12 (CKP, CLKB, S, D1, SB, D0)
     - 0.74
     - 0.13
     - Widest NMOS of the row, because four devices discharge X1 in series
   * - X1 hold
     - MN13, MP8 (X1, X1B)
     - 0.42, 0.78
     - 0.13
     - The PMOS sets the X1B rise after a captured one, see the X1B sweep
   * -
     - MP9, MN14 (X1B, X1)
     - 0.42, 0.42
     - 0.30
     - Weak, so the evaluation stack and the precharge overwrite the loop
   * -
     - MP10, MN15 (RESET_B, X1)
     - 0.42, 0.42
     - 0.13
     - Reset pull-up and series device of the loop
   * - X2 stage
     - MP11 (X1, X2)
     - 0.64
     - 0.13
     - Holds X2 high for the rest of a cycle that captured a one
   * -
     - MN16, MN17 (CKD2, X1, X2)
     - 0.74
     - 0.13
     - Pulls X2 low through the keeper when a zero is captured, and opens
       only after the evaluation, see the held-one race
   * - X2 keeper
     - MP12 (QB, X2)
     - 0.42
     - 0.50
     - Weak and long, see the ``x2_hold`` figures
   * - Output stage
     - MP13 (X2, QB)
     - 1.00
     - 0.13
     - Overwrites the QB hold loop when a zero is captured
   * -
     - MN18, MN19 (X1B, RESET_B, QB)
     - 0.74
     - 0.13
     - Pulls QB low when a one is captured
   * - QB hold
     - MN20, MP14 (QB, QI)
     - 0.42, 0.64
     - 0.13
     - Inverter of the loop
   * -
     - MP15, MN21 (QI, QB)
     - 0.42, 0.42
     - 0.30
     - Weak, so the output stage overwrites the loop
   * -
     - MP16, MN22 (RESET_B, QB)
     - 0.42, 0.42
     - 0.13
     - Reset pull-up and series device of the loop
   * - Output driver
     - MN23, MP17 (QB, Q)
     - 0.74, 1.12
     - 0.13
     - As ``regcells_inv_1``, for 0 fF to 300 fF on Q

Sweeps
------

``tclsh benches/sizing.tcl`` changes device sizes in a copy of the extracted
netlist and captures ones and zeros through D0 and D1, with a 50 ps CLK edge and
23.4 fF on Q. It reports wrong captures and, for the first captured one, the
times from the CLK edge to X1, X1B, QB and Q crossing half VDD. The figures
below come from its run on the first drawn layout, before the held-one race was
removed.

.. list-table:: Delay chain length
   :header-rows: 1

   * - Delay L (um)
     - tt
     - ss
     - ff
   * - 0.30
     - 8 of 8 captured, Q after 711 ps
     - 4 of 8 wrong
     - 8 of 8 captured, Q after 487 ps
   * - 0.35 (drawn)
     - 8 of 8 captured, Q after 597 ps
     - 8 of 8 captured, Q after 1020 ps
     - 8 of 8 captured, Q after 400 ps
   * - 0.50
     - 8 of 8 captured, Q after 590 ps
     - 8 of 8 captured, Q after 979 ps
     - 8 of 8 captured, Q after 395 ps

With 0.30 um channels, X1 bottoms out near 0.45 V at ss before CLKB closes the
window, and the hold loop restores it. 0.35 um is the longest channel that the
39-site width allows.

.. list-table:: X1B inverter PMOS
   :header-rows: 1

   * - MP8 W (um)
     - X1B at tt
     - Q at tt
     - Q at ss
   * - 0.64
     - 363 ps
     - 626 ps
     - 1092 ps
   * - 0.78 (drawn)
     - 348 ps
     - 597 ps
     - 1020 ps

The wiring of X1 and X1B runs on Metal3 across half the cell, and the slow X1B
rise is the largest single step from CLK to Q.

The held-one race
-----------------

In a storage bit, S is low and D0 is tied to Q, so every CLK edge of a held one
discharges X1 again. In the first drawn cell the X2 pull-down (MN16 on CKP, MN17
on X1) opened on the same edge as the four-high evaluation stack, and X2 fell
before X1 did. QB then rose through MP13 until X1B pulled it down again, and Q
followed. The revised cell gates MN16 with CKD2, two inverters after CKP, so the
pull-down opens only after the evaluation has had its time.

CKD2 alone moved the race to the falling clock edge. There the precharge lifts
X1 while CKD2 is still high, which turns MN17 on, and X2 fell to 35.9% of VDD at
sf on the drawn trial. QB reached 20.2%, and in one of 30 mismatch samples at sf
Q was low before the second edge. The delay chain was therefore made fast
on the falling clock only. MP3, which lifts CKD1, and MN4, which pulls CKD2 down,
have short channels, while MN3, MP4 and MN5 keep 0.35 um and still set the
evaluation window on the rising edge. MP4 is 0.64 um wide, because CKD2 now
also drives MN16 and a wire across the cell. No device was added, and the cell
keeps its 39 sites.

The other candidates were run as edits of the first drawn cell's extracted
netlist, at sf with 1 fF on Q. The CLK-to-Q column is the fall into 1 fF at tt,
from the ``d0_hold`` bench.

.. list-table:: Candidates at sf
   :header-rows: 1

   * - Change
     - Lowest X2
     - Highest QB
     - Lowest Q
     - CLK-to-Q fall, tt
     - Result
   * - None (first drawn cell)
     - 19.4%
     - 60.0%
     - 57.4%
     - 262 ps
     - fails ``held_one`` and ``held_one_qb``
   * - MN16 on CKD2, drawn
     - 35.9%
     - 20.2%
     - 99.8%
     - 526 ps
     - fails ``held_one_qb`` and one mismatch sample
   * - A third series NMOS on CKD2 in the X2 pull-down
     - 90.0%
     - 1.4%
     - 99.9%
     - 556 ps
     - the device does not fit the 39 sites
   * - Source of MN17 on CKD1
     - 96.8%
     - 1.3%
     - 99.9%
     - 552 ps
     - CKD1 has no free track to the X2 stack
   * - Source of MN17 on CLKB
     - 96.8%
     - 1.2%
     - 99.9%
     - 746 ps
     - the fall becomes the slower edge
   * - MN16 on CKD2 with the fast falling path, drawn
     - 95.4%
     - 1.3%
     - 99.9%
     - 520 ps
     - the revised cell

``tclsh benches/race.tcl NETLIST`` runs the ``held_one`` sequence at the five
corners with 1 fF on Q and prints the lowest X2, the highest QB and the lowest Q
after the second edge, each with its time after the CLK edge before it (r for a
rising, f for a falling edge). The first drawn netlist was extracted from the
layout before this change with ``make extract``.

.. list-table:: Held one at 1 fF, first drawn cell against the revised cell
   :header-rows: 1

   * - Corner
     - X2, first
     - QB, first
     - Q, first
     - X2, revised
     - QB, revised
     - Q, revised
   * - tt
     - 16.4% at r+200 ps
     - 40.9% at r+261 ps
     - 98.4% at r+300 ps
     - 96.5% at f+390 ps
     - 1.2%
     - 99.9%
   * - ss
     - 18.8% at r+320 ps
     - 37.0% at r+420 ps
     - 99.0% at r+520 ps
     - 96.3% at f+581 ps
     - 1.2%
     - 99.9%
   * - ff
     - 14.7% at r+141 ps
     - 52.6% at r+180 ps
     - 77.2% at r+210 ps
     - 96.3% at f+240 ps
     - 1.3%
     - 99.9%
   * - sf
     - 19.4% at r+270 ps
     - 60.0% at r+381 ps
     - 57.4% at r+461 ps
     - 95.4% at f+401 ps
     - 1.3%
     - 99.9%
   * - fs
     - 14.0% at r+160 ps
     - 37.2% at r+200 ps
     - 98.7% at r+241 ps
     - 97.1% at f+361 ps
     - 1.2%
     - 99.9%

In the revised cell the lowest X2 comes a few hundred ps after the falling
edge, where CKD2 and the precharge still overlap briefly, and QB stays within
1.3% of VSS. The sign-off run on the drawn cell gave the same rows at 23.4 fF,
and at least 99.89% for Q in each of the 30 mismatch samples at sf.

The same race set the hold time of D0. The ``d0_hold`` bench searches the
latest D0 fall after the CLK edge that is still stored as a zero, with S low
after a stored one, and takes it from CLK-to-Q fall into 1 fF. The margin must
be at least 50 ps, so a Q-to-D0 loop needs no hold buffer.

.. list-table:: D0 hold margin (ps), ``signoff sim signoff/regcells.toml d0_hold``
   :header-rows: 1

   * - Corner
     - CLK-to-Q fall, first
     - Latest zero, first
     - Margin, first
     - CLK-to-Q fall, revised
     - Latest zero, revised
     - Margin, revised
   * - tt
     - 261.6
     - 258
     - 3.6
     - 519.9
     - 246
     - 273.9
   * - ss
     - 413.8
     - 431
     - -17.2
     - 830.7
     - 414
     - 416.7
   * - ff
     - 171.5
     - 173
     - -1.5
     - 341.9
     - 166
     - 175.9
   * - sf
     - 310.8
     - 348
     - -37.2
     - 658.4
     - 341
     - 317.4
   * - fs
     - 219.7
     - 204
     - 15.7
     - 413.1
     - 193
     - 220.1

The fall path pays for the change. At 0.0186 ns and 0.0234 pF the Liberty
CLK-to-Q is 0.561 ns rise and 0.604 ns fall at tt (0.593 and 0.348 ns before),
and 0.942 ns and 0.967 ns at ss (1.016 and 0.556 ns before), so the worse edge is
2% slower at tt and 5% faster at ss.

CLK max_transition
------------------

The CLK pin's ``max_transition`` is 0.6408 ns, an index value of the kit's
tables. The ``window`` bench holds the ``late_capture`` row at every CLK slew of
the index up to that value at all five corners. The next index value,
1.263 ns, was not run.

Open sizing rules
-----------------

The plan asks that the X2 keeper and the QB hold loop be overwritten at the slow
corner under mismatch. Neither was run with mismatch yet, so both stand in
``signoff/pending``.

The Liberty hold time of D0 lies below the shortest CLK-to-Q, so STA asks for
no hold buffer in a Q-to-D0 loop. At 18.6 ps slews the hold of a falling D0 is
0.250 ns at tt, 0.422 ns at ss and 0.168 ns at ff, against CLK-to-Q into 1 fF
of at least 0.469 ns, 0.795 ns and 0.315 ns.
