Sizing of regcells_mxdfr_1
==========================

The flip-flop is sized on the netlist that ``signoff extract`` writes from its
layout, at the corners of the specification. Every device uses
``sg13_lv_nmos`` or ``sg13_lv_pmos``. A dense row gives NMOS up to 0.74 um and PMOS
up to 0.78 um in one finger. Where no PMOS gate sits above, the evaluation stack
reaches 0.89 um with its gate contacts above the devices. The QB pull-down and the
output driver are drawn as two fingers, which LVS merges where they are parallel.
The cell is 39 sites wide (18.72 um, 62.90 um2).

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
     - 0.42, 0.64
     - 0.13
     - Drives the delay chain and the X2 pull-down only, and restores a slow CLK
       edge
   * - Clock delay
     - MN3, MP3 (CKP, CKD1), MN4, MP4 (CKD1, CKD2)
     - 0.15, 0.30
     - 0.25
     - Narrow and long, so the chain delays CLKB at a small gate charge
   * -
     - MN5, MP5 (CKD2, CLKB)
     - 0.15, 0.30
     - 0.50
     - Longest, because CLKB must fall after a slow CLK edge has opened the
       evaluation stack, see the slow-edge window
   * - Select
     - MN6, MP6 (S, SB)
     - 0.42, 0.64
     - 0.13
     - Drives one gate of the evaluation stack
   * - Precharge
     - MP7 (CLK, X1)
     - 0.64
     - 0.13
     - On CLK, so X1 is released as soon as CLK rises
   * - Evaluation
     - MN7 to MN12 (CLK, CLKB, S, D1, SB, D0)
     - 0.89
     - 0.13
     - Four devices discharge X1 in series, and the top one takes CLK directly
   * - X1 hold
     - MN13, MP8 (X1, X1B)
     - 0.63, 1.00
     - 0.13
     - Drives the QB pull-down, the stage that follows X1 on a captured one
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
     - 0.50
     - 0.13
     - Holds X2 high for the rest of a cycle that captured a one
   * -
     - MN16, MN17 (CKP, X1, X2)
     - 0.74
     - 0.13
     - Pulls X2 low when a zero is captured. CKP opens it two inverters after
       CLK, when a captured one has already taken X1 down, see the held-one race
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
     - MN18, MN19 and MN24, MN25 (X1B, RESET_B, QB)
     - 0.555 each
     - 0.13
     - Two series pairs, 1.11 um in all, pull QB low when a one is captured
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
     - 1.11, 1.68
     - 0.13
     - Two fingers each, for the 0.0234 pF of the comparison and up to 300 fF

Sweeps
------

An earlier form of ``benches/sizing.tcl`` changed device sizes in a copy of the
extracted netlist and captured ones and zeros through D0 and D1, with a 50 ps CLK
edge and 23.4 fF on Q. It reported wrong captures and, for the first captured
one, the times from the CLK edge to X1, X1B, QB and Q crossing half VDD. The
figures below come from its run on the first drawn layout, before the held-one
race was removed. The script now runs the study of a faster cell, in the last
section of this page.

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

In the first drawn cell the wiring of X1 and X1B runs on Metal3 across half the cell, and the slow X1B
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

The second drawn cell clocks the top evaluation device from CLK itself, so on a
slow CLK edge that device is only half on while the window is open. With 0.25 um
channels in the CLKB inverter a one was not captured at ff from a CLK slew of
0.6408 ns, even with the data set up 200 ps before the edge, while 0.55 ns still
passed. A 0.50 um channel in MN5 and MP5 holds the window open longer, and the
``window`` bench then measured 67 ps at ff and 74 ps at fs.

Open sizing rules
-----------------

The plan asks that the X2 keeper and the QB hold loop be overwritten at the slow
corner under mismatch. Neither was run with mismatch yet, so both stand in
``signoff/pending``.

The Liberty hold time of D0 lies below the shortest CLK-to-Q, so STA asks for
no hold buffer in a Q-to-D0 loop. In the committed libraries at 18.6 ps slews,
the greater hold of D0 (D0 rising) is 0.238 ns at tt, 0.386 ns at ss and
0.154 ns at ff, against CLK-to-Q into 1 fF of at least 0.256 ns, 0.406 ns and
0.166 ns (Q falling).

A faster cell
-------------

The study below starts from the first drawn cell, which takes 561 ps (rise) and
605 ps (fall) from CLK to Q at tt with 0.0186 ns ramps and 0.0234 pF on Q. A
faster cell must meet these targets:

* CLK-to-Q, the worse of rise and fall, at most 374 ps at tt and 578 ps at ss
* held-bit energy over a 10 ns cycle at tt at most 2 times (held 0) and 4 times
  (held 1) that of ``sg13g2_mux2_1`` with ``sg13g2_dfrbp_1``
* at most 39 sites (62.9 um2)
* the locked rows at all five corners: a held one keeps Q at 90% of VDD or more
  and QB at 20% or less, data arriving 30 ps after the edge is captured, and the
  D0 hold margin is at least 50 ps

Running the study
~~~~~~~~~~~~~~~~~

``benches/sizing.tcl`` sizes the cell on copies of the extracted netlist of the
first drawn cell, one copy for each candidate. ``make extract`` on commit 5645241
writes that netlist, and ``-netlist PATH`` points the study at it. The default,
``build/extracted/regcells_mxdfr_1.spice``, holds the current cell, whose devices
no longer match the candidates' roles. A
candidate resizes devices, moves a gate to another net or removes a device, and
then names a rail for every net that a removal leaves floating. Devices are
named by their roles in the table at the top of this page, and the study finds
each one by its gate net, a drain or source net and its type in the drawn
netlist. A width is the total over the device's fingers. The diffusion areas and
perimeters of a resized device scale with its width, and every wire keeps the
capacitance of the drawn layout.

.. code-block:: sh

   tclsh benches/sizing.tcl -jobs 3               # every candidate at tt, ss, sf and fs
   tclsh benches/sizing.tcl -jobs 3 -corners ff   # adds ff to the kept figures
   tclsh benches/sizing.tcl fit28 cand            # only these candidates
   tclsh benches/sizing.tcl -quick fit28          # CLK-to-Q at tt and ss, nothing kept
   tclsh benches/sizing.tcl -list                 # the candidates
   tclsh benches/sizing.tcl -table                # the table again, from the kept figures

At each corner the study runs the decks of the project's benches on the
candidate:

* the times from the CLK 50% point to the 50% point of CKP, X1, X1B, QB and Q
  for a captured one, and of CKP, CKD2, X2, QB and Q for a captured zero,
  through D1 with 0.0234 pF on Q (``compare``)
* the lowest Q and the highest QB of a held one at 1 fF and 23.4 fF
  (``held_one``)
* the capture of data that arrives 30 and 60 ps after the edge, rising and
  falling, through D1 with S high and through D0 with S low, at the fastest
  CLK slew (``window``)
* the D0 hold margin (``d0_hold``)
* at tt, the held-0 and held-1 energies (``compare``), beside those of the kit
  pair, which the study runs once

The runs go to ``build/sizing/CANDIDATE/CORNER``. Each candidate's figures are
kept in ``build/sizing/CANDIDATE/results.txt`` for as long as its netlist stays
the same, and ``build/sizing/study.txt`` holds the table of all of them. A
candidate took 75 to 85 s of CPU at the four corners and 16 to 20 s at ff.
``-jobs`` runs up to three candidates at once, each in its own folder and each
with one ngspice run at a time.

The area of a candidate is an estimate, not a layout. The study counts the gate
columns that each device group of the drawn layout needs (clock, delay, select,
front, x1b, x2, output and driver, as in
``cells/regcells_mxdfr_1/regcells_mxdfr_1.tcl``). A group takes as many columns
as the larger of its NMOS and PMOS finger counts, where an NMOS finger is at
most 0.74 um and a PMOS finger at most 0.78 um wide. The drawn cell needs 25
columns in 39 sites, so a candidate is estimated at 39 sites times its columns
over 25. Gaps between gates, longer channels and the wiring of a new layout are
not counted, and a real cell is a whole number of sites.

All figures below come from the two ``-jobs 3`` commands above, on the netlist
that ``make extract`` writes from commit 5645241.

Where the time goes
~~~~~~~~~~~~~~~~~~~

.. list-table:: Stage delays at tt (ps after the CLK 50% point), drawn and b5
   :header-rows: 1

   * - Path
     - Node
     - drawn
     - b5
   * - Captured one
     - CKP
     - 67
     - 64
   * -
     - X1
     - 201
     - 118
   * -
     - X1B
     - 322
     - 245
   * -
     - QB
     - 426
     - 348
   * -
     - Q
     - 561
     - 483
   * - Captured zero
     - CKP
     - 67
     - 63
   * -
     - CKD2
     - 271
     - 248
   * -
     - X2
     - 370
     - 111
   * -
     - QB
     - 476
     - 205
   * -
     - Q
     - 605
     - 333

In the drawn cell a captured one waits for CKP, which releases the precharge MP7
and opens MN7 at the top of the evaluation stack, and X1 reaches half VDD 134 ps
after CKP. A captured zero waits for CKD2 at the end of the delay chain, because
MN16 opens the X2 pull-down only then, so X2 does not move until after 271 ps.

In ``b5``, MP7 and MN7 take CLK and MN16 takes CKP, and X1 falls 118 ps and X2
111 ps after CLK. The rest of each path keeps its length. A captured one still
needs 365 ps from X1 to Q: 127 ps to X1B, where MP8 drives MN18, the X1 hold
loop and the Metal3 wire to the output stage, 103 ps to QB and 135 ps to Q. The
later steps are what the widenings below shorten.

What each change buys
~~~~~~~~~~~~~~~~~~~~~

Each row adds its change to the candidate above it, except ``c2b``, which starts
again from ``b5``. In ``c2b``, ``c3`` and ``cand``, MP2 and MN2 keep two fingers
of 0.64 and 0.42 um, and ``cand``'s MP17 and MN23 keep two fingers of 1.68 and
1.11 um.

.. list-table:: CLK-to-Q (ps, rise / fall) against estimated area
   :header-rows: 1
   :widths: 14 40 10 10 13 13

   * - Candidate
     - Change
     - Columns
     - Sites
     - tt
     - ss
   * - drawn
     - the extracted cell
     - 25
     - 39.0
     - 561 / 605
     - 941 / 969
   * - clk_front
     - MP7 and MN7 on CLK instead of CKP
     - 25
     - 39.0
     - 476 / 596
     - 799 / 956
   * - clk_front_x2ckp
     - MN16 on CKP instead of CKD2
     - 25
     - 39.0
     - 479 / 338
     - 803 / 542
   * - b5
     - the delay chain of minimum inverters: NMOS 0.15 um and PMOS 0.30 um
       wide, 0.25 um long for MN3, MP4 and MN5 and 0.13 um for the others
     - 25
     - 39.0
     - 483 / 333
     - 810 / 533
   * - fit24
     - MP2 and MN2 0.64 and 0.42 um in one finger each, MP17 and MN23 1.56
       and 1.48 um, which fill their two fingers
     - 24
     - 37.4
     - 473 / 317
     - 795 / 504
   * - fit25
     - MP8 1.56 um
     - 25
     - 39.0
     - 437 / 317
     - 735 / 504
   * - fit26
     - MN8 1.48 um
     - 26
     - 40.6
     - 399 / 321
     - 666 / 510
   * - fit27
     - MN19 1.48 um
     - 27
     - 42.1
     - 365 / 320
     - 607 / 510
   * - fit28
     - MN18 1.48 um
     - 28
     - 43.7
     - 333 / 325
     - 552 / 517
   * - fit29
     - MN7 1.48 um
     - 29
     - 45.2
     - 308 / 324
     - 505 / 516
   * - c2b
     - b5 with MP2 and MN2 1.28 and 0.84 um, MN7 to MN12 0.89 um, MN18 and
       MN19 1.11 um
     - 33
     - 51.5
     - 393 / 334
     - 646 / 536
   * - c3
     - MN7 to MN12 1.11 um, MN18 and MN19 1.48 um
     - 33
     - 51.5
     - 334 / 340
     - 542 / 546
   * - cand
     - MP8 and MN13 1.17 and 0.63 um, MP17 and MN23 3.36 and 2.22 um
     - 37
     - 57.7
     - 279 / 315
     - 454 / 499

Clocking MP7 and MN7 from CLK saves 85 ps on the rise at tt and 142 ps at ss.
Gating MN16 with CKP saves 258 ps on the fall at tt and 414 ps at ss, so the
rise is the worse edge from there on. The minimum delay chain changes CLK-to-Q
by 6 ps or less at tt and saves energy, see the next table. In ``fit24``, CKP
drives only the delay chain and MN16, and one finger each for MP2 and MN2 frees
a column, while MP17 and MN23 grow into the fingers that they already have.

From ``fit24`` on, each added column buys 25 to 38 ps at tt and 47 to 69 ps at
ss, and MN7, the last one, buys the least. ``c2b`` and ``c3`` need the same 33
columns, because an NMOS of 0.89 um takes two fingers as one of 1.11 um does,
and ``c3`` is 59 ps faster at tt and 104 ps at ss. ``fit28`` comes within 10 ps
of ``c3`` at tt and ss with five columns fewer, because it widens only MN8 of
the evaluation stack and keeps the other five devices at one finger.

Energy and the locked rows
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Energy at tt (fJ, and times the kit pair's 26.83 and 26.90 fJ), held one and D0 hold
   :header-rows: 1
   :widths: 14 16 16 18 16 20

   * - Candidate
     - Held 0
     - Held 1
     - Held one, lowest Q / highest QB (% of VDD)
     - Lowest D0 hold margin (ps)
     - Targets missed
   * - drawn
     - 49.9 (1.86)
     - 108.5 (4.03)
     - 99.9 / 1.3
     - 176 at ff
     - CLK-to-Q, held-1 energy
   * - clk_front
     - 49.9 (1.86)
     - 108.5 (4.03)
     - 99.9 / 1.3
     - 226 at ff
     - CLK-to-Q, held-1 energy
   * - clk_front_x2ckp
     - 50.0 (1.86)
     - 110.2 (4.10)
     - 99.8 / 2.3
     - 52 at ff
     - CLK-to-Q, held-1 energy
   * - b5
     - 39.5 (1.47)
     - 100.1 (3.72)
     - 99.8 / 2.5
     - 45 at ff, 47 at sf
     - CLK-to-Q, D0 hold at ff and sf
   * - fit24
     - 37.1 (1.38)
     - 97.2 (3.61)
     - 99.8 / 2.2
     - 52 at ff
     - CLK-to-Q
   * - fit25
     - 37.1 (1.38)
     - 99.4 (3.69)
     - 99.8 / 2.7
     - 63 at ff
     - CLK-to-Q
   * - fit26
     - 37.8 (1.41)
     - 98.3 (3.66)
     - 99.9 / 2.2
     - 89 at ff
     - CLK-to-Q, area
   * - fit27
     - 37.8 (1.41)
     - 98.3 (3.66)
     - 99.9 / 2.1
     - 89 at ff
     - CLK-to-Q at ss, area
   * - fit28
     - 37.8 (1.41)
     - 100.6 (3.74)
     - 99.9 / 2.7
     - 90 at ff
     - area
   * - fit29
     - 38.8 (1.45)
     - 102.8 (3.82)
     - 99.9 / 2.6
     - 103 at ff
     - area
   * - c2b
     - 41.0 (1.53)
     - 100.7 (3.74)
     - 99.8 / 2.3
     - 75 at ff
     - CLK-to-Q, area
   * - c3
     - 41.5 (1.55)
     - 101.4 (3.77)
     - 99.9 / 2.5
     - 104 at ff
     - area
   * - cand
     - 41.5 (1.55)
     - 100.4 (3.73)
     - 99.9 / 2.3
     - 115 at ff
     - area

The held-one figures are the worst over the five corners and both loads. Every
candidate captures data that arrives 30 ps after the edge, rising and falling,
through both inputs at all five corners. At 60 ps only ``b5`` misses, a rising
data at ff through both inputs.

The minimum delay chain takes the held energies from 1.86 and 4.10 times the kit
pair's to 1.47 and 3.72 times. The widenings of ``fit25`` to ``fit29`` add at
most 5.6 fJ to the held one.

MN16 on CKP is where the first drawn cell raced in the held one, see the
held-one race above. With MP7 and MN7 on CLK, X1 reaches half VDD 116 ps after
CLK in ``clk_front_x2ckp``, 85 ps sooner than in the drawn cell, and the highest
QB of a held one stays at 2.7% of VDD or less in every candidate. The D0 hold
margin pays instead: a zero now reaches Q sooner, and at ff CLK-to-Q fall into 1
fF drops from 337 ps in ``clk_front`` to 166 ps in ``clk_front_x2ckp``, while
the latest D0 fall still stored as a zero moves from 111 ps to 114 ps. The
margin falls from 226 ps to 52 ps, and to 45 ps in ``b5``. A wider evaluation
stack discharges X1 sooner, which brings the latest zero earlier, and in
``fit26`` to ``fit29`` the lowest margin is 89 ps or more.

Which candidates meet the targets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``fit28``, ``fit29``, ``c3`` and ``cand`` meet the CLK-to-Q targets, the energy
targets and the held one, capture and D0 hold rows at all five corners. None of
them meets the area target. The smallest is ``fit28``, at 28 columns or about
43.7 sites (70.4 um2), so a layout of it would be at least 44 sites wide, 5 more
than the drawn cell. ``fit27``, one column smaller, is 29 ps over the ss target.

At 39 sites or fewer by the column count, ``fit25`` is the fastest candidate, at
437 ps at tt and 735 ps at ss. It misses the tt target by 63 ps and the ss target
by 157 ps.

The second drawn cell
~~~~~~~~~~~~~~~~~~~~~

The column count overstates the area, because it gives every NMOS wider than
0.74 um a second finger. The second drawn cell keeps 39 sites with the devices
in the table at the top of this page. Its evaluation stack is 0.89 um wide in one
finger, with the gate contacts above the devices where the PMOS row is empty.
The QB pull-down is two series pairs of 0.555 um, and the delay chain of 0.15 um
NMOS and 0.30 um PMOS frees the columns that they take. It is wired on Metal1
and Metal2 only, and X1 and X1B run on inner Metal2 lines of about 4 um and 6 um.
The precharge and the top evaluation device take CLK and the X2 pull-down takes
CKP, as in ``b5``, and MN5 and MP5 have 0.50 um channels, see the CLK
``max_transition`` above.

.. list-table:: The second drawn cell against the targets
   :header-rows: 1
   :widths: 44 18 18 20

   * - Figure
     - tt
     - ss
     - Target
   * - CLK-to-Q rise / fall, Liberty, 0.0186 ns and 0.0234 pF (ps)
     - 329 / 319
     - 540 / 506
     - 374 at tt, 578 at ss
   * - Held 0 energy a 10 ns cycle (fJ, times the kit pair's)
     - 42.1 (1.57)
     - 33.8
     - 2 times at tt
   * - Held 1 energy a 10 ns cycle (fJ, times the kit pair's)
     - 90.4 (3.36)
     - 71.4
     - 4 times at tt
   * - Latest captured arrival, rising / falling data (ps)
     - 218 / 96
     - 355 / 156
     - none
   * - Area
     - 39 sites, 62.90 um2
     -
     - 63.7 um2

The CLK-to-Q figures are the committed Liberty's, which ``make views`` wrote.
The compare bench, whose figures the rows ``clk_q_rise_typ``, ``clk_q_fall_typ``,
``clk_q_rise_slow`` and ``clk_q_fall_slow`` judge, measured 329.5 / 318.9 ps at tt
and 540.5 / 505.4 ps at ss in ``make compare``, within 1 ps of the Liberty. The
energies and the arrivals come from the same run. At the fast corner CLK-to-Q is
223 ps rise and 207 ps fall.

The trade between area and CLK-to-Q at tt then has these points: the first
drawn cell at 39 sites and 605 ps, the second drawn cell at 39 sites and 329 ps,
``fit28`` at about 44 sites and 333 ps, and ``cand`` at about 58 sites and
315 ps. The second cell meets the CLK-to-Q targets at the locked area, so no
larger cell is needed for them. The longer window of its CLKB inverter moves the
latest captured rising data from 120 ps to 218 ps at tt, which the write data of
a register file must hold, while the D0 hold margin stays at 99 ps or more at
every corner.
