Sizing of regcells_mxdfr_1
==========================

The flip-flop is sized on the netlist that ``signoff extract`` writes from its
layout, at the three corners of the specification. Every device uses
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
     - MN3 to MN5, MP3 to MP5 (CKP, CKD1, CKD2 to CLKB)
     - 0.32, 0.38
     - 0.35
     - Sets the evaluation window, see the delay sweep. The widths are the
       narrowest that take one contact.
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
     - MN16, MN17 (CKP, X1, X2)
     - 0.74
     - 0.13
     - Pulls X2 low through the keeper when a zero is captured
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
below come from its run on the layout of this release.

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

CLK max_transition
------------------

The CLK pin's ``max_transition`` is 0.6408 ns, an index value of the kit's
tables. The ``window`` bench holds the ``late_capture`` row at every CLK slew of
the index up to that value at all three corners. The next index value,
1.263 ns, was not run.

Open sizing rules
-----------------

The plan asks that the X2 keeper and the QB hold loop be overwritten at the slow
corner under mismatch. Neither was run with mismatch yet. The hold time on D0 is
not characterised yet, so its bound by the shortest CLK-to-Q is not checked.
These items stand in ``signoff/pending``.
