Design review
=============

The plan of the library went through a design review before any design work, a
second reading of the plan found three more cases, and a third review followed the
first trial of the register-file block. Faults found in use close the page. This page
lists each finding with its failing case, the fix that the library carries and the
test or run that covers it. A finding whose
test does not exist yet has a row in ``signoff/pending`` under ``plan:review:N`` or
``plan:case:N``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A slow CLK edge closes the evaluation window when CLK drives precharge and
       evaluation directly. A captured one is lost from a CLK slew of 0.174 ns (ff) to
       1.1 ns (ss).
     - high
     - The window closes on CLKB, which an internal two-inverter clock buffer (CKP)
       and three delay inverters derive from the restored edge. The first drawn cell
       also clocked the precharge and evaluation from CKP. The second clocks the
       precharge and the top evaluation device from CLK, for speed, and its last
       delay inverter has 0.50 um channels, because with 0.25 um a one was lost at ff
       from a CLK slew of 0.6408 ns at every arrival. CLK keeps a ``max_transition``
       of 0.6408 ns, and its slew axis stops there.
     - spec row ``late_capture``, at every CLK slew of the kit's index up to the
       CLK ``max_transition`` of 0.6408 ns. ``signoff sim signoff/regcells.toml
       window`` on the second drawn cell measured 94 ps (tt), 156 ps (ss), 67 ps
       (ff), 133 ps (sf) and 74 ps (fs).
   * - 2
     - A 50%-to-50% window rule passes a flip-flop that does not capture, because X1
       bottoms out at 0.416 V and the hold loop restores it.
     - medium
     - The window is judged by capture: the latest data arrival after the CLK edge that
       is still captured, at least 30 ps.
     - spec row ``late_capture``. The ``window`` bench judges Q after the edge, not
       a window width. Figures as in finding 1.
   * - 3
     - The first release could not build the routed block, because its decoders and
       clock tree need ``nand2_1``, ``nor2_1`` and ``buf_2``.
     - high
     - The buffer and both gates are in the first release, and every later cell names
       the block logic that uses it.
     - sign-off check ``routed``. Pending until the cells and the block exist.
   * - 4
     - Magic grows pSD cell by cell, so mirrored cells leave pSD gaps (pSD.b), a lone
       N-well stops at the side (NW.c), and pSD over the N-well tie leaves the well
       untied.
     - medium
     - The pSD band spans the PMOS band 0.07 past each side, the N-well 0.24 past each
       side, and the tap's band opens around the N-well tie. The PMOS Activ stops at
       3.06 um, so the pSD around a PMOS gate stays inside the cell.
     - sign-off checks ``drc`` and ``abutment`` on the five cells of this release,
       which pass in the run of ``make test``.
   * - 5
     - ``tapcell -distance 30`` leaves taps 59.52 um apart and none at row ends, so an
       NMOS lies about 29.5 um from every substrate tie (LU.b).
     - medium
     - ``tapcell -distance 15`` with ``regcells_tap_1`` as the end cap of every row.
     - sign-off check ``routed``. Pending until the block exists.
   * - 6
     - Full 7 by 7 tables and bisected 4 by 4 constraints at three corners break the
       CI budget.
     - high
     - 3 by 3 constraints searched to 2% or 2 ps, the CLK slew axis capped, pulse
       widths as scalars, and a logged transient count and CPU time for each cell and
       corner.
     - The characteriser logs both figures for every cell and corner, and CI prints
       them with its minutes by stage. Clock and clear arcs are measured in edge
       trains, and each constraint is a galloping search seeded from its
       neighbour on the clock axis. The minutes of the last clean-clone CI runs
       are in ``signoff/pending`` under ``plan:review:6`` until the block is
       built.
   * - 7
     - Without the keeper, leakage into and out of X2 balances, so the no-keeper fault
       could go uncaught.
     - medium
     - The ``x2_hold`` bench sinks 1 nA from X2 during a 10 us stop.
     - spec rows ``x2_retention`` and ``x2_retention_q``, and the fault
       ``mxdfr_no_keeper``. The sign-off run measured the lowest X2 at 99.999%
       (tt), 99.998% (ss) and 99.999% (ff) of VDD with no Q error, and the
       fault failed ``x2_retention``. ``tests/bench_x2_cross_test.tcl``
       compares the droop and the fall time without a keeper with C dV / I.
   * - 8
     - With Q inside the QB hold loop, the minimum CLK and RESET_B pulse widths grow
       with the Q load.
     - medium
     - Q has its own inverter outside the loop, and pulse widths are characterised at
       the heaviest load.
     - sign-off check ``arcs``, which passes the pulse widths at every corner.
       Q has its own driver outside the loop, and the characteriser searches
       the CLK and RESET_B widths at 0.3 pF.
   * - 9
     - The area bar left no room, and the 28-site trigger for a template review could
       never be reached.
     - medium
     - The NMOS row of the flip-flop is drawn first, and more than 35 sites triggers a
       template review. The locked bar is 63.7 um2, and the density goal moves to
       ``regcells_mxdfr_4``.
     - the locked goal on ``regcells_mxdfr_1.area_um2``. The NMOS row alone,
       drawn with its final devices in single fingers, measured 15.45 um (33
       sites). The drawn cell is 39 sites, 62.90 um2, against the bar of
       63.7 um2.
   * - 10
     - Zero errors over 30 mismatch samples does not bound the failure rate.
     - low
     - A continuous margin for each sample, bounded at mean less three sigma.
     - spec row ``late_capture_mismatch``. ``signoff sim signoff/regcells.toml
       window_mc`` on the second drawn cell, with the bench's combinations set to
       the nominal worst (data 0 after a previous Q of 0), measured a mean less
       three sigma of 84.7 ps over 30 samples at tt, from samples of 87 to 101 ps.

Findings of the third review
----------------------------

The third review read the plan after a first trial carried a plain register file
through ORFS and after a clean-clone CI run on two cores. It worked from the committed
Liberty files and the trial's figures, and ran no simulation or flow.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - CI cannot fit two cores. Characterisation alone took 155.0 CPU minutes in a
       clean-clone CI run pinned to two cores, which lasted 107.2 minutes without the
       latch's arcs and the block, and the 16 by 16 block adds two pin-access passes and
       a detailed route of more than 35 minutes on four threads.
     - high
     - CI routes and signs off a 4 by 4 instance of the register file, and the 16 by 16
       block moves to ``make study``. Constraint searches start from a stored state of
       the prepared flip-flop and from seeds, several probes share one ngspice run, and
       characterisation has a budget of 60 CPU minutes at three corners.
     - ``.ci/run`` fails when a cell's transient count at a corner exceeds its
       stated count (450 for ``regcells_mxdfr_1``), and prints the characterisation
       and bench CPU minutes. The two-core minutes of a clean-clone run with the
       block wait for the block, under ``plan:review:6``.
   * - 16
     - The hold of the Q-to-D0 loop is judged on the falling edge only. The committed
       Liberty gives a D0-rise hold of 238, 154 and 386 ps against CLK-to-Q rise into
       1 fF of 269, 183 and 445 ps (tt, ff, ss), so a hold uncertainty above about
       20 ps puts a hold buffer on each of the 256 bits.
     - medium
     - The D0 hold holds on both edges, each against its own CLK-to-Q into 1 fF, by
       50 ps plus 5% of that CLK-to-Q, at every corner.
     - ``d0_hold`` on both edges and the block's hold-buffer count. Not built yet,
       ``plan:review:16``.
   * - 17
     - ``regcells_mxdfr_4`` cannot sit between taps. ``tapcell -distance 15`` leaves
       28.80 um between taps in a row, and four bits at the area target take about
       50.6 um (45.9 um at the kit's packing).
     - high, for the 4-bit cell
     - Every row cell fits the tap gap. A wider cell carries its own ties, or the tap
       distance grows only where LU.a and LU.b pass on a routed block that uses it.
     - sign-off check ``routed`` with the 4-bit cell in the block. Not built yet,
       ``plan:review:17``.
   * - 18
     - The enable front end races the write-enable latch at the falling clock. S of a
       deselected word can rise while the enable cell's X2 pull-down is still live, and
       a stored one is overwritten. The planned Liberty has no arc against the falling
       edge, so STA cannot see it. Shown by reasoning only.
     - high, for the enable cell
     - The enable cell needs a hold arc of S against the falling clock edge and a margin
       row of its own at every corner before it can be the storage bit.
     - a bench and a row with the enable cell. Not built yet, ``plan:review:18``.
   * - 19
     - Drive variants would not appear in the routed block, because the resizer places a
       stronger drive only where a net fails without it, so ``routed`` would fail once
       they join the library, or pass and fail from one landing to the next.
     - medium, for the drive variants
     - The ``regcells`` platform flow places each drive variant by construction (the
       clock root, the read-port drivers, one read port's flip-flops), and the RTL
       stays the same for both variants.
     - sign-off check ``routed`` with the drive variants in the block. Not built yet,
       ``plan:review:19``.

Cases of the second reading
---------------------------

Case 1 was simulated on the extracted flip-flop. Cases 2 and 3 concern parts that
are not built yet, and each rule below is part of that part's description.

.. list-table::
   :header-rows: 1
   :widths: 4 40 40 16

   * - #
     - Case
     - Rule for the part
     - State
   * - 1
     - In a storage bit, D0 is tied to Q. On a capture of a one after a one, X2 dips
       before X1 falls, QB rises and Q dips, which weakens the stack that discharges
       X1. No specification row gates this dip.
     - The locked rows ``held_one``, ``held_one_qb`` and
       ``held_one_mismatch``: Q at least 90% and QB at most 20% of VDD over
       five held edges with D0 tied to Q, at every corner including the sf
       and fs skews, and Q at least 90% in each of 30 mismatch samples at sf.
       They replace the project's earlier ``capture_hold`` rows.
     - fixed. The first revision opened the X2 pull-down on CKD2. The second
       clocks the evaluation from CLK and opens the X2 pull-down on CKP, two
       inverters later, when a captured one has already taken X1 down. The
       figures are in the sizing document.
   * - 2
     - With CLK high after a captured one, a short RESET_B pulse can flip QB but not
       X1, and the X1 hold loop then restores Q to one. A width measured with CLK low
       misses this.
     - The RESET_B pulse width is measured with CLK low and with CLK high after a
       captured one, Q must stay zero after release, and Liberty takes the greater
       width.
     - fixed. The RESET_B width is searched with CLK low and with CLK high after
       a captured one, Q must be zero once it has settled after the release,
       and Liberty takes the greater width.
   * - 3
     - The busy bit planned for ``regcells_anddfr_1`` takes Q & !clear, so after
       reset it stays zero for ever and synthesis may remove it.
     - The busy bit takes (Q | set) & !clear, with the OR built from the library's
       gates and the final AND in ``regcells_anddfr_1``.
     - not built yet, ``plan:case:3``

Faults found in use
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - With constraints at the capture boundary, OpenSTA passed a chain that lost its data at tt and ss.
     - high
     - Constraints where CLK-to-Q grows by 10%.
     - spec row ``chain_stores``
   * - 21
     - A running clock at the Liberty's CLK widths lost captures, and CLK-to-Q grew to 1.55 times the table.
     - high
     - CLK-low width from a running clock, CLK-to-Q within 5%.
     - spec rows ``clock_run_captures``, ``clock_run_clk_q``
   * - 22
     - Two ``regcells_inv_1`` side by side, the second mirrored, left 0.19 um between
       their 0.45 um outputs, under the 0.22 um of M1.e. The kit's KLayout deck and
       sign-off passed them.
     - high
     - Wide Metal1 keeps 0.13 from a cell side, and the inverter's output ends there.
     - ``make``'s wide-space check of every cell and side-by-side pair, and the unit
       test ``tests/tech_wide_space_test.tcl`` with the patch
       ``tests/faults/inv_wide_output.patch``
