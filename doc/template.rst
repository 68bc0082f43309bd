Template
========

Every regcells cell is drawn on one template, 3.36 um high, with a 0.48 um site. The
row holds eight Metal1 pitches of 0.42 um, one fewer than the kit's 3.78 um rows, so
a row of regcells is 11% lower than a row of ``sg13g2_stdcell``. Six signal tracks
remain between the rails. Logic cells carry no
substrate or N-well ties. Ties come from ``regcells_tap_1``, which you place with
OpenROAD's ``tapcell``.

The Magic procedures that draw these features are in ``tech/template.tcl``, and the
site is defined in ``tech/regcells_site.lef``.

Numbers
-------

All values are in um. Heights are measured from the cell's lower edge, which is the
centre of the VSS rail. Rows flip about the shared rail, so every rule below holds in
both orientations.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - ``regcells_site``, CLASS CORE, SYMMETRY Y, 0.48 by 3.36
   * - Cell width
     - a multiple of 0.48
   * - Rails
     - Metal1, 0.44 wide, centred on y = 0 (VSS) and y = 3.36 (VDD), full cell width
   * - Metal1 signal tracks
     - y = 0.63 + 0.42 k, k = 0 to 5
   * - Metal2 tracks
     - x = 0.24 + 0.48 k, vertical
   * - Pins
     - Metal1 only, each covering at least one crossing of a Metal1 and a Metal2 track
       with room for a Via1
   * - Metal1 area
     - at least 0.09 um2 for every shape, pins included (M1.d)
   * - N-well
     - y = 1.56 to 3.67, and 0.24 past each side
   * - pSD band
     - y = 1.69 to 3.36, and 0.07 past each side
   * - pSD around a PMOS gate
     - 0.30, added by Magic
   * - NMOS Activ
     - y = 0.36 to 1.25
   * - PMOS Activ
     - y = 1.87 to 3.06
   * - Gate contacts, simple cells
     - one row between the NMOS and PMOS Activ, on the track at y = 1.47
   * - Gate contacts, dense cells
     - two rows, centred on y = 1.32 and y = 2.06, with NMOS Activ at or below
       1.10 and PMOS Activ at or above 2.28
   * - Diffusion contacts in device rows
     - NMOS y = 0.45 to 0.61, PMOS y = 2.75 to 2.91
   * - Inner Metal2
     - horizontal lines at y = 0.545, 0.99, 1.40, 1.81, 2.22, 2.63 and 3.04, in dense
       cells only
   * - Metal3 and above
     - never drawn in a cell, because the router owns them
   * - Devices narrower than a contact
     - NMOS under 0.32 and PMOS under 0.38 get diffusion widened around each contact,
       with the contact 0.15 from the gate instead of 0.11
   * - Edge keep-out
     - Activ 0.105, GatPoly 0.09 and signal Metal1 0.09 from every cell edge
   * - Wide Metal1 at a side
     - 0.13 from the side, for a line wider than 0.30 that runs more than 1.0 along it

Magic draws pSD 0.30 around every PMOS gate. Where the PMOS Activ starts below
y = 1.99, that pSD reaches below the band, and a PMOS gate closer than 0.455 to the
cell's side then leaves pSD 0.30 from the same pSD of a mirrored neighbour, short of
the 0.31 of pSD.b. Keep such a gate 0.455 from the side, or start its Activ at 1.99
or above.

The next cell may hold a narrow signal line at its keep-out, or the same wide line
in a mirrored copy. The rule for wide Metal1 at a side keeps either 0.22 away
(M1.e). The output of ``regcells_inv_1`` is such a wide line. Rows need no such
rule, because the shared rail lies between them.

The kit's KLayout deck does not report M1.e or Mn.e between two lines that are both
wider than the threshold (IHP Open PDK issue "KLayout DRC misses M1.e spacing
violations"), and sign-off runs that deck. ``make`` therefore runs
``tech/wide_space.py``, which measures every Metal1 and Metal2 space of each cell
alone and of every side-by-side pair in both flips, and fails on a space under M1.e
or Mn.e. Its report is ``build/wide_space/report.txt``.

The NMOS diffusion contacts sit 0.45 above the VSS rail's centre, so that their
Metal1 clears the rail by 0.18 (M1.b). The PMOS limit of 3.06 keeps the pSD that
Magic draws 0.30 around each PMOS gate inside the cell. Where it crossed the VDD
edge, it left a thin pSD sliver beside a tap in the next row (pSD.a, pSD.b).

A dense cell has more gates than one row of gate contacts can hold at 0.48 um.
The NMOS gates then take the lower row, the PMOS gates the upper row, and a
column whose NMOS and PMOS gates share a net may take either. Two gates of one
column with different nets are cut apart between the rows. Where no PMOS gate sits
above, an NMOS may reach 1.25 with its gate contact at 1.47, as the flip-flop's
evaluation stack does. The flip-flop is
wired on Metal1 inside its device groups and on the horizontal inner Metal2 lines
between them, with short vertical Metal2 drops where a line meets a contact. Its LEF
shows all of that metal, so the router keeps off it.

The pSD band is drawn as the cell property ``MASKHINTS_PSD``, because Magic derives
pSD cell by cell from the P+ diffusion and would leave gaps between abutting cells.

Wiring and pin access
---------------------

A cell is wired on Metal1 and Metal2 only, and its pins are Metal1 only. The
router owns Metal3 and above, and it reaches a pin with a Via1 from a vertical
Metal2 track, stacked under a Via2. The LEF therefore gives each pin its Metal1
label shape only, and every other shape of the cell, Metal2 included, as an
obstruction (Magic's ``lef write -pinonly``). Magic leaves the metal under a pin
label out of the obstructions, so a pin label must not lie over an inner Metal2
line of another net.

A pin must cover a crossing of a Metal1 track and a Metal2 track where a Via1
fits, which means the Via1's Metal1 (0.21 by 0.29 um, either way) lies inside one
pin shape, and its Metal2 (0.20 by 0.29 um) is 0.21 um clear of the cell's own
Metal2. ``tech/pin_access.tcl`` checks that rule on the LEF, then places one row
of every row cell between taps and end caps, routes every signal pin to a block
pin on Metal2 to Metal5 with OpenROAD, and fails on a pin without a crossing or an
access point, or on any routing violation. ``make`` runs it into
``build/pin_access/report.txt``. Tapcell puts a tap every 14.4 um into the first
and last rows of a block, which leaves no room for the flip-flop there, so the
run places the cells in the middle one of three rows.

The table gives the vertical Metal2 tracks (x = 0.24 + 0.48 k) that each cell's
own Metal2 blocks, from ``tclsh benches/wiring.tcl`` on the committed LEF. A
router can run Metal2 through a cell only on the other tracks.

.. list-table::
   :header-rows: 1

   * - Cell
     - Tracks
     - Blocked tracks
   * - ``regcells_mxdfr_1``
     - 0 to 38
     - 2 to 38
   * - ``regcells_wel_2``
     - 0 to 12
     - none
   * - ``regcells_rmux2_1``
     - 0 to 9
     - 5
   * - ``regcells_inv_1``
     - 0 to 2
     - none
   * - ``regcells_buf_2``
     - 0 to 4
     - none
   * - ``regcells_nand2_1``, ``regcells_nor2_1``
     - 0 to 3
     - none
   * - ``regcells_tap_1``, ``regcells_fill_1``, ``_2``, ``_4``
     - 0 to 3 at most
     - none

Taps and end caps
-----------------

``regcells_tap_1`` is 0.96 wide. It carries a substrate tie under the VSS rail and an
N-well tie at the foot of the N-well, strapped up to VDD on Metal1. The substrate tie
has its own pSD, 0.07 past its Activ, which starts 0.155 above the VSS edge. The
ties of two rows are then 0.31 apart (pSD.b), whatever the offset of the two taps. The band pSD of the tap
opens around the N-well tie, so no pSD lies over it and no narrow pSD is left at the
VDD edge, whichever cell lies in the next row.

The same cell is the end cap of every row. Place it with

.. code-block:: tcl

   tapcell -distance 15 -tapcell_master regcells_tap_1 -endcap_master regcells_tap_1

With this distance, OpenROAD places taps in a checkerboard, 29.76 apart within a row
and offset between rows, and an end cap at both ends of every row. Every device is
then within about 15 um of a tie, which meets the 20 um of LU.a and LU.b.

Fill cells
----------

``regcells_fill_1``, ``_2`` and ``_4`` hold rails, N-well and the pSD band only. They
keep wells and implants continuous where the placer leaves space.

Flip-flop width
---------------

The width of ``regcells_mxdfr_1`` is set by its NMOS row. That row is drawn and
measured before any other part of the flip-flop. If it needs more than 35 sites
(16.8 um, 56.4 um2), the template is taken up again before more cells are drawn.
