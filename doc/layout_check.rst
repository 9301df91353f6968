Layout check
============

``ophelin layout-check GDS [--groups FILE]`` checks a built cell for three
properties of its layout: the units of each matched group share one
centroid, every row of matched units ends in a dummy at both sides, and every
well and wire of a capacitor node lies inside a closed substrate guard ring
tied to VSS. The check reads the GDS that Magic writes for ``ophelin layout
CELL`` and the side file that the layout script writes beside it. By default
the side file of ``build/gds/CELL.gds`` is ``build/layout/CELL.groups.json``,
and ``--groups`` names another one.

The side file supplies names only. It says which instances form a group or a
row, which instances are a row's dummies, which nets are capacitor nodes, and
gives a seed point on one shape of each capacitor node. Every position and
every shape is taken from the GDS, so the boxes of the side file are never
read. The implementation is ``ophelin/layout_check.py``.

Devices
-------

Magic writes each instance of the top cell with its name in GDS property 61
(``NREFA``, ``iref_bank_dummy_left``). An instance is a device when its cell
holds a gate, which is poly over diff. The position of a device is the
area-weighted centre of its gate, transformed to top-cell coordinates, so a
mirrored or rotated unit is placed where its channel is and not where its
origin is. Only the children of the top cell are looked at.

Matched groups
--------------

The centroid of a member is the mean of the positions of its units. A member
of one unit counts like any other, with its unit's position as its centroid.
A group fails when any two of its members' centroids are more than 0.1 um
apart (Euclidean). A centroid offset of exactly 0.1 um passes. One failure
line is printed per group, naming the pair that is furthest apart.

End dummies
-----------

A row is the list of its units in the side file. Its height is the span in y
of the units' gates, and a device lies in the row when its gate overlaps that
span. The ends of the row are the gate centres of its leftmost and rightmost
units. At each end, the nearest device in the row whose gate centre lies
beyond the end must be one of the row's named dummies. A row also fails when
one of its named dummies is not in the GDS, and when the gap between the
gates of an end unit and its dummy is wider than the widest gap between the
gates of two neighbouring units of the row by more than 0.1 um. A row of one
unit has no such gap, and its unit's gate width stands in for it.

Guard rings
-----------

The top cell is flattened and its nets are traced with KLayout's
``LayoutToNetlist`` over these connections:

* source and drain diffusion (diff not under poly), n-tap (tap and nsdm),
  p-tap (tap and psdm) and poly to li through licon
* n-tap to nwell
* li to met1 through mcon, met1 to met2 through via, met2 to met3 through via2
* met3 to met4 through via3 away from capm, and capm to met4 through via3 over
  capm (capm is never joined to met3, which is its bottom plate)

The substrate joins nothing, so a ring is tied to VSS only through contacts
and metal. The VSS net is the net of the met3 shape under each ``VSS`` text
on 70/5. A ring is a merged p-tap polygon that has a hole, and it is closed
exactly when the hole exists. The net of each capacitor node is found from
its seed point on the layer that the side file names.

Every nwell, li, met1, met2, met3, met4 and capm shape of the net, merged per
layer, must lie inside the hole of a closed ring tied to VSS. An nwell must
also have a ring of its own, whose hole holds no nwell of another net. In
``lossy_integrator`` the c well sits in its own ring, and the ring around the
cell holds the wires and the capacitor array. The fault no_guard_ring of the
specification (``tests/faults/no_guard_ring.patch``) draws the integrator
without the ring of the c well, and the check then fails with the message of
a well sharing its ring.

When a shape fails, the check names the cause it finds first. The ring around
it is not tied to VSS when a closed ring on another net encloses it. The
ring is open when a single p-tap polygon would enclose it once a gap of up to
20 um is bridged, and the largest bridge is given as the place of the gap. A
ring cut in two pieces therefore reads as a missing ring.

Messages
--------

Every failure is printed on a line of its own. Coordinates are in um, at the
centre of the shape (or at one of its corners when the centre is off the
shape).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Failure
     - Message
   * - centroid
     - ``group c_loop: centroids of M3 and D2 are 0.200 um apart, limit 0.1 um``
   * - dummy missing
     - ``row iref_bank: no dummy at its left end``
   * - other device at an end
     - ``row iin_mirror: iref_bank_dummy_right at its left end is not a named dummy``
   * - named dummy absent
     - ``row c_loop: dummy c_loop_dummy_right is not in the GDS``
   * - dummy too far
     - ``row bank: dummy bank_dummy_right at its right end is 2.250 um from the row, more than the row's widest gap of 2.100 um and 0.1 um``
   * - no ring
     - ``net c: met3 at (6.500, 44.592) is not inside a closed guard ring``
   * - open ring
     - ``net c: nwell at (57.650, 59.700) is not inside a closed guard ring, the ring around it is open at (50.500, 53.995)``
   * - ring not on VSS
     - ``net c: nwell at (57.650, 59.700) is not inside a closed guard ring, the ring around it is not tied to VSS``
   * - well sharing its ring
     - ``net c: nwell at (57.650, 59.700) is not inside a closed guard ring of its own, the ring around it also holds the nwell at (118.990, 76.995)``

When every rule passes, one summary line is printed per rule, beginning with
``centroid:``, ``dummy:`` and ``guard ring:``. A cell without a MIM capacitor,
such as the trim cells, has no node to guard, and its ``guard ring:`` line says
so.

A check that cannot run stops with a message on stderr beginning ``ophelin
layout-check:``. This happens for a missing or unreadable GDS (``cannot read
GDS``), a missing or garbled side file or one without a required key
(``cannot read side file``, ``has no key``), a side file whose groups or rows
are an empty list, a side file that guards no node of a GDS that holds a MIM
capacitor (a shape on capm, 89/44), an instance of the side file that
is not in the GDS, a cell name that is not in the GDS, a seed point that hits
no shape, and a GDS without a VSS label on met3.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Exit status
     - Meaning
   * - 0
     - Every rule passes.
   * - 1
     - At least one group, row or capacitor node fails.
   * - 2
     - The check cannot run.

Tests
-----

``tests/test_layout_check.py`` applies the check to the built
``lossy_integrator``, ``tl_scaler_k`` and ``tl_scaler_a`` and requires each to
pass. The test fails when a GDS is missing, and ``make`` builds them. In the
scalers node c has no capacitor, but the layout script names it as a
capacitor node, so its well and wires are held to the same rule. The
synthetic cells of ``tests/cases/layout_check_cases.py`` are written into the
test's temporary folder. They hold a row of three matched pairs, a row of a
pair around a single unit, and a capacitor node made of an nwell with an
n-tap and a met1 to met3 wire inside a p-tap ring. Each fault below is
planted in one of them.

* a unit moved by 0.2 um, 0.11 um, 0.15 um in y, and both orders of a larger
  and smaller offset in a group of three members (0.05 um and 0.1 um pass)
* a missing end dummy, both beside another device and at an open end, and
  a dummy moved away from its row by 4 um and by 0.15 um on either side
  (0.05 um and 0.1 um pass)
* a ring with a gap, no ring, a ring not tied to VSS, a wire leaving the ring,
  and a well sharing its ring or sitting in an own ring with a gap
* a missing, garbled or truncated GDS, a missing or garbled side file, a side
  file without one of its keys, an unknown instance, a seed point on nothing
  and a missing VSS label

Known misses, for which no case exists: an nwell of a capacitor node whose
n-tap contact is missing drops off the net and is not checked, devices below
the children of the top cell are not seen, and a capacitor well that shares
its ring with NMOS devices only (no other nwell) passes.
