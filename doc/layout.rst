Layout
======

The layout of each cell is written by ``ophelin/layout.py`` as a Magic Tcl
script and run in Magic with the kit's startup file. Every device is drawn by
the kit's own generator (``sky130::sky130_fd_pr__pfet_g5v0d10v5_draw``, the
nfet and the ``cap_mim_m3_1`` generators), and the script places, taps and
wires the instances. The row plan of a cell (devices, nets, unit order and
end dummies) is kept in ``ophelin/layout_plans.py``. The plan of
lossy_integrator takes every size from the cell's design file in
``designs/``, as the generator does. The plans of the scaler cells read their
devices, nets and sizes from the generated schematic in ``build/netlist/``,
so they hold no copy of the device list. ``make`` runs
``ophelin layout CELL`` for every cell and writes ``build/gds/CELL.gds``. The
GDS and the Magic files stay in ``build/`` and are never committed. Each cell
runs Magic in a folder of its own, ``build/layout/CELL/``, which holds its
script, its log and its probe, so ``make -j`` can lay out several cells at
once.

Build steps
-----------

#. A probe run draws one instance of every device variant and saves it, and
   the script reads the gate, diffusion, contacts and well of each from the
   saved ``.mag`` file.
#. The devices are placed in bands, one row of units a segment, each segment
   with a dummy at both ends, a tap column beside each dummy and a tap strip
   under the row.
#. Each terminal is brought on metal1 to a metal2 track in the channel above
   or below its band. Nets that leave a band reach a vertical metal3 trunk on
   the left of the cell through via2.
#. The capacitor array, where the cell has one, is placed over the bands next
   to the trunks, and the whole cell is enclosed in a substrate tap ring on
   VSS.
#. The ports are labelled on metal3 on their trunks, and Magic writes the GDS.
   A side file ``build/layout/CELL.groups.json`` records every matched group,
   every row with its dummies, the guard rings, and a point on the metal3
   trunk of node c for the layout check (see "Layout check").

Magic or the kit's startup file missing, a Magic error, a probe that draws
nothing and a GDS that is not written each stop the build with its own
message (``tests/test_layout.py``).

lossy_integrator
----------------

The cell is 352.04 um by 306.31 um, as ``ophelin layout lossy_integrator`` reports, and 1.0808e5 um^2 as measured by ``signoff run signoff/lognotch.toml``.
Its 15 bands run from the bottom up as follows. For a bank split over
several bands the table gives the order of the lowest one, and each band
above repeats that order with the next four letters of every member.

.. list-table::
   :header-rows: 1
   :widths: 8 22 16 54

   * - Band
     - Segment
     - Well or substrate
     - Unit order
   * - 1 to 3
     - iref_bank_1 to iref_bank_3
     - VSS
     - NREF A, NREF B, NE A, NE B, NP A to NP D, NE C, NE D, NREF C, NREF D
   * - 4 to 6
     - iref_single_1 to iref_single_3
     - VSS
     - NVB1 A, NVB1 B, NBP A, NBP B, NVB2 A to NVB2 D, NBP C, NBP D, NVB1 C,
       NVB1 D
   * - 7
     - iin_mirror
     - VSS
     - NIN A, NO A, NO B, NIN B
   * - 7
     - n_cascode
     - VSS
     - NREFCAS, NECAS, NPCAS, NINCAS, NOCAS, NBN
   * - 8
     - vr_loop
     - vr
     - D1 A, D1 B, M4 A to M4 D, D1 C, D1 D
   * - 8
     - vr_cascode
     - vr
     - D1CAS, M3CAS, D2CAS, M4CAS, VB1, VB2, VB3, VB4
   * - 9
     - c_loop
     - c, inside its own ring
     - M3 A, M3 B, D2 A to D2 D, M3 C, M3 D
   * - 10 to 13
     - p_bank_1 to p_bank_4
     - VDD
     - PS1 A, PS1 B, PREF A, PREF B, PS2 A to PS2 D, PREF C, PREF D, PS1 C,
       PS1 D
   * - 14
     - p_rail_1
     - VDD
     - PBN A to PBN D, R1, PBN E to PBN H
   * - 15
     - p_rail_2
     - VDD
     - PBN I to PBN L, R2, PBN M to PBN P
   * - 15
     - p_cascode
     - VDD
     - PREFCAS, PS1CAS, PS2CAS, PBP

The sizing splits every unit wider than 13 um into more units of the same
length, because a wider unit would lie more than 15 um from the tap strip
under its row (latch-up rules LU.2 and LU.3). The mirrors on IREF then hold
12 units a member and those on gp 16 (PS1, PREF, PS2 and PBN), too many for
one row. ``layout_plans.banded`` therefore draws a matched group in the
fewest rows of at most ``ROW_UNITS`` (16) units in which every row holds an
equal share of every member and at most one member has an odd share. Each
row is ordered by ``layout_plans.centred``: every member puts half its share
on each side of the row's centre in mirror order, and the odd share (R1 or R2
in the rows of PBN) puts its unit at the centre. Every row, and so the whole
group, has one centroid for all its members. Each row of a split bank has a
band of its own, except the last row of PBN, which shares band 15 with the
PMOS cascodes. iin_mirror and vr_loop fit in one row each and share their
band with the cascodes of their well, and c_loop has band 9 to itself.

Every row ends in a dummy of the row's end device at each side, with its
terminals shorted on metal1 and tied to the tap beside it. D1 and M4 share
the n-well of band 8 on vr with the four loop cascodes and the vb stack, and
M3 and D2 sit in a second n-well on c in band 9. The c well is enclosed by a
closed p-tap ring on VSS, and the outer p-tap ring on VSS encloses the whole
cell, with the capacitor array and every wire of c. On the built cell
``ophelin layout-check`` finds the 7 matched groups on their centroids
(largest offset 0.000 um), the 18 rows with a dummy at both ends, and 90 wells
and wires of c inside closed guard rings.

The 56 capacitor units of 30 um by 30 um form an array of 7 columns and 8
rows. The array is placed over the bands, 2 um to the right of the trunks, and starts at the foot of band 1. Its plates lie on metal3 and
metal4, above the metal1 and metal2 wiring of the rows. The top plates (c)
are joined by metal4 bridges to a bus below the array, and the bottom plates
(vr) to a bus above it.

Capacitor top-plate contact
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each unit is drawn with a top-plate contact strip covering 12 % of the plate
width (the generator's ``ccov``), so metal4 covers only a strip of the plate.
Magic's sky130A extraction rules take metal4 over metal3 inside a MIM as
wiring capacitance in parallel with the device, although the capm plate lies
between the two metals and the kit's model already holds the plate
capacitance. With the full contact the extraction put 79.0 fF across each
unit, and with the 12 % strip 13.0 fF (``benches/mim_overlap.tcl``, one unit
extracted by Magic). Over the 56 units the full contact would add 4.4 pF,
4.3 % of C_int, and the strip adds 0.73 pF, 0.7 %. In an earlier sign-off run
of this cell, with 28 units, the full contact lowered the extracted pole to
47.8 Hz at every corner.

tl_scaler_k and tl_scaler_a
---------------------------

tl_scaler_k is 1407.5 um by 126.7 um and tl_scaler_a 581.5 um by 113.4 um,
as ``ophelin layout`` reports, and 178 880 um^2 and 66 222 um^2 as measured
by ``signoff run signoff/lognotch.toml``. Before the sizing of the scalers
(page "Translinear scaler", section "Sizing") they were 296.2 um by 96.5 um
and 288.8 um by 96.5 um, 28 720 um^2 and 28 008 um^2. Both keep the older plan
of five bands, with one row for each matched bank and no capacitor array, so
the sized tl_scaler_k is eleven times as long as it is high. A layout that
splits its banks into several rows, as the integrator's does, comes with the
block's layout (step 7).

.. list-table::
   :header-rows: 1
   :widths: 8 22 16 54

   * - Band
     - Segment
     - Well or substrate
     - Members, in centred order
   * - 1
     - iref_bank
     - VSS
     - NREF, NS, NE, NP
   * - 1
     - iin_mirror
     - VSS
     - NIN, NO
   * - 2
     - iref_single
     - VSS
     - NVB1, NBP, NVB2
   * - 2
     - n_cascode
     - VSS
     - the cascode units of NREF, NE, NS, NP, NIN and NO
   * - 2
     - n_bias
     - VSS
     - NBN, MF, MFD, CF A, CF B
   * - 3
     - vr_loop
     - vr
     - M4, D1
   * - 3
     - vr_cascode
     - vr
     - the cascode units of D1, M3, D2 and M4, then VB1 to VB4
   * - 4
     - c_loop
     - c, inside its own ring
     - D2, M3
   * - 5
     - p_bank
     - VDD
     - PS, PREF
   * - 5
     - p_rail
     - VDD
     - R1, PBN, R2
   * - 5
     - p_cascode
     - VDD
     - PREFCAS, PSCAS, PBP

A member has one unit for each device of each of its half units: in
tl_scaler_k NE has 15 units (three half units of five), NREF, NS and NP 10
each, NIN and NO 8 each, M4 and D2 15 each and D1 and M3 10 each.

Each matched row is ordered by ``layout_plans.centred`` as in
lossy_integrator, with the whole count of every member in one row. The one
member with an odd count (NE, M4 or D2 in tl_scaler_k, M4 or D2 in tl_scaler_a)
puts its last unit at the centre. Node c
of a scaler has no capacitor, but it is the source node of M3 and D2 and is
held to the same guard ring as in the integrator.

Sign-off
--------

``signoff run signoff/lognotch.toml`` passes DRC, LVS and extraction for
lossy_integrator, tl_scaler_k and tl_scaler_a. The cell rows after extraction
are in each cell's reference page. ``ophelin layout-check`` passes on all
three cells (``tests/test_layout_check.py``).

Trim cells
----------

``layout_plans.trim`` reads the bank structure of ftrim and ktrim from the
schematic: the units PREFIX A, B, ... AA, AB, ... under the cascodes PREFIXCAS or
PREFIXCAS1, PREFIXCAS2, ..., and the banks on one gate form a matched group.
NL0 has one unit, so a group cannot be split into rows that each hold an equal
share. Each group is filled into a point-symmetric array instead: the unit at
row r and column c and the unit at row n - 1 - r and column m - 1 - c belong to
one bank, the single odd unit sits at the centre, and the array has the fewest
rows of at most 17 units with no more rows than columns. ftrim's input banks
are 3 by 7 and its legs 9 by 9; ktrim's input banks are one row of 17 and its
legs 9 by 15. A count with two odd banks, or one that fills no such array, is
refused.

The bands of one array take the height of its tallest row, so that its rows
stand at one pitch with the devices at one height in each band, and every bank's
centroid falls on the centre of the array. The other devices stand in rows of
their own well, the cascodes apart from the switches and bias devices. Both
cells have no capacitor, so nothing is guarded beyond the outer ring.

The cells measure 271.30 um by 227.54 um (ftrim) and 405.58 um by 225.24 um
(ktrim), as ``ophelin layout`` reports.
