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
GDS and the Magic files stay in ``build/`` and are never committed.

Build steps
-----------

#. A probe run draws one instance of every device variant and saves it, and
   the script reads the gate, diffusion, contacts and well of each from the
   saved ``.mag`` file.
#. The devices are placed in bands, one row of units a segment, each segment
   with a dummy at both ends and a tap column beside each dummy.
#. Each terminal is brought on metal1 to a metal2 track in the channel above
   or below its band. Nets that leave a band reach a vertical metal3 trunk on
   the left of the cell through via2.
#. The capacitor array, where the cell has one, is placed to the right of the
   bands, and the whole cell is enclosed in a substrate tap ring on VSS.
#. The ports are labelled on metal3 on their trunks, and Magic writes the GDS.
   A side file ``build/layout/CELL.groups.json`` records every matched group,
   every row with its dummies, the guard rings, and a point on the metal3
   trunk of node c for the layout check (``doc/layout_check.rst``).

Magic or the kit's startup file missing, a Magic error, a probe that draws
nothing and a GDS that is not written each stop the build with its own
message (``tests/test_layout.py``).

lossy_integrator
----------------

The cell is 255.0 um by 132.6 um, as ``ophelin layout lossy_integrator``
reports, and 33 959 um^2 as measured by ``signoff run signoff/lognotch.toml``. Its bands run from the bottom up as follows.

.. list-table::
   :header-rows: 1
   :widths: 8 22 16 54

   * - Band
     - Segment
     - Well or substrate
     - Unit order
   * - 1
     - iref_bank
     - VSS
     - NREF A, NE A, NP A, NP B, NE B, NREF B
   * - 1
     - iin_mirror
     - VSS
     - NIN A, NO A, NO B, NIN B
   * - 2
     - iref_single
     - VSS
     - NVB1 A, NBP A, NVB2 A, NVB2 B, NBP B, NVB1 B
   * - 2
     - n_cascode
     - VSS
     - NREFC, NEC, NPC, NINC, NOC, NBN
   * - 3
     - vr_loop
     - vr
     - D1 A, M4 A, M4 B, D1 B
   * - 3
     - vr_cascode
     - vr
     - D1C, M3C, D2C, M4C, VB1, VB2, VB3
   * - 4
     - c_loop
     - c, inside its own ring
     - M3 A, D2 A, D2 B, M3 B
   * - 5
     - p_bank
     - VDD
     - PS1 A, PREF A, PS2 A, PS2 B, PREF B, PS1 B
   * - 5
     - p_rail
     - VDD
     - R1, PBN, R2
   * - 5
     - p_cascode
     - VDD
     - PREFC, PS1C, PS2C, PBP

Each loop device and each mirror of two units is drawn as a pair mirrored
about the centre of its row, so the units of every matched group share one
centroid. Every row ends in a dummy of the row's end device at each side,
with its terminals shorted on metal1 and tied to the tap beside it. D1 and M4
share the n-well of band 3 on vr with their cascodes and the vb stack, and M3
and D2 sit in a second n-well on c in band 4. The c well is enclosed by a
closed p-tap ring on VSS, and the outer p-tap ring on VSS encloses the whole
cell, with the capacitor array and every wire of c.

The 28 capacitor units of 30 um by 30 um form an array of 7 columns and 4
rows. The top plates (c) are joined by metal4 bridges to a bus below the
array, and the bottom plates (vr) to a bus above it.

Capacitor top-plate contact
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each unit is drawn with a top-plate contact strip covering 12 % of the plate
width (the generator's ``ccov``), so metal4 covers only a strip of the plate.
Magic's sky130A extraction rules take metal4 over metal3 inside a MIM as
wiring capacitance in parallel with the device, although the capm plate lies
between the two metals and the kit's model already holds the plate
capacitance. With the full contact the extraction put 79.0 fF across each
unit, and with the 12 % strip 13.0 fF (``benches/mim_overlap.tcl``, one unit
extracted by Magic). Over 28 units the full contact adds 2.2 pF, 4.3 % of
C_int, which lowered the extracted pole to 47.8 Hz at every corner in an
earlier sign-off run of this cell. The strip leaves 0.36 pF, 0.7 %.

tl_scaler_k and tl_scaler_a
---------------------------

tl_scaler_k is 296.2 um by 96.5 um and tl_scaler_a 288.8 um by 96.5 um, as
``ophelin layout`` reports, and 28 720 um^2 and 28 008 um^2 as measured by
``signoff run signoff/lognotch.toml``. Both use the bands of lossy_integrator
without the capacitor array. The unit orders below are those of tl_scaler_k,
and tl_scaler_a follows the same rule with its own counts.

.. list-table::
   :header-rows: 1
   :widths: 8 22 16 54

   * - Band
     - Segment
     - Well or substrate
     - Unit order
   * - 1
     - iref_bank
     - VSS
     - NREF A, NS A, NE A, NP A, NE B, NP B, NE C, NS B, NREF B
   * - 1
     - iin_mirror
     - VSS
     - NIN A, NO A, NO B, NIN B
   * - 2
     - iref_single
     - VSS
     - NVB1 A, NBP A, NVB2 A, NVB2 B, NBP B, NVB1 B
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
     - M4 A, D1 A, M4 B, D1 B, M4 C
   * - 3
     - vr_cascode
     - vr
     - the cascode units of D1, M3, D2 and M4, then VB1, VB2, VB3
   * - 4
     - c_loop
     - c, inside its own ring
     - D2 A, M3 A, D2 B, M3 B, D2 C
   * - 5
     - p_bank
     - VDD
     - PS A, PS B, PS C, PREF A, PREF B, PS D, PS E, PS F
   * - 5
     - p_rail
     - VDD
     - R1, PBN, R2
   * - 5
     - p_cascode
     - VDD
     - PREFCAS, PSCAS, PBP

Each matched row is ordered by ``layout_plans.centred``: every member puts
half its units on each side of the row's centre in mirror order, and the one
member with an odd count (NE, M4 or D2 in tl_scaler_k) puts its last unit at
the centre. The units of every member then share the row's centroid. Node c
of a scaler has no capacitor, but it is the source node of M3 and D2 and is
held to the same guard ring as in the integrator.

Sign-off
--------

``signoff run signoff/lognotch.toml`` passes DRC, LVS and extraction for
lossy_integrator, tl_scaler_k and tl_scaler_a. The cell rows after extraction
are in each cell's reference page. ``ophelin layout-check`` passes on all
three cells (``tests/test_layout_check.py``).
