Synthesis and mapping
=====================

Ophelin starts a design from a state-space system. The design file holds the
log-domain core, the current-mode network around it and the target, and two
commands act on it:

.. code-block:: text

   ophelin check designs/notch50.toml     the realization conditions, one line each
   ophelin design designs/notch50.toml    check, KHN synthesis and mapping

``make`` runs ``ophelin design`` on ``designs/notch50.toml`` and writes
``build/design/lognotch.json`` and ``build/design/lognotch_params.spice``.
Both files are marked as generated in their first entry and stay in
``build/``.

Design file
-----------

The file is TOML. The core is the system x' = A x + b e with one input e, and
its outputs are the rows of C over the states. Every current is in units of
the input's DC value, which for lognotch is the unit current I_f.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Section
     - Contents
   * - ``block``
     - Name of the cell that the design is for (``lognotch``). It names the
       result files.
   * - ``[target]``
     - ``f0`` in Hz, ``q``, ``c_int`` in F (or ``c_int_range``, of which the
       mapping takes the low end until sizing chooses) and ``temp`` in C.
   * - ``[input]``
     - ``name`` and ``dc`` of the external input. A Class A input is positive.
   * - ``[core]``
     - ``unit`` of A and b (``w0`` for multiples of 2 pi f0, or ``1/s``),
       ``states``, ``input``, ``a``, ``b``, ``outputs`` and ``c``.
   * - ``[network]``
     - ``scalers`` (each a gain on one current), ``sums`` (signed lists of
       currents, ``-k2`` subtracts) and ``output``. A scaler takes the input
       or a core output. The core's input may be the external input or a sum.
   * - ``[kit]``, ``[devices]``, ``[supply]``
     - Kit and corner, the PMOS, NMOS and capacitor device names, and VDD.
   * - ``[unit]``, ``[capacitor]``
     - The loop unit for the slope run (w, l, units in parallel, V_SD) and
       one MIM unit (w, l in um).

``ophelin check`` needs only ``[input]``, ``[core]``, the network when there
is one, and ``target.f0`` when the core is written in units of w0. The other
sections are read by ``ophelin design``.

lognotch
~~~~~~~~

The notch is the Kerwin-Huelsman-Newcomb arrangement of two lossy
integrators of the reference paper on the log-domain notch ("Design of Second
Order Notch Filter in Log Domain by Using Lossy Integrators", section 2):

.. code-block:: text

   x1' = w0 (e1 - x1)        e1 = u + k x1 - k x2        k = 2 - 1/Q
   x2' = w0 (x1 - x2)        y  = u - a x1 + a x2         a = 1/Q

The core is A = w0 [[-1, 0], [1, -1]] with b = w0 [1, 0] and e1 as its input,
and the network holds the four scalers k1, k2, a1, a2 and the two sums.

Realization conditions
----------------------

The conditions are those of the ELIN synthesis ("A Generic Synthesis Theory
and Realization Conditions for ELIN Filters", section 3, equation 14).
``ophelin check`` prints one line for each and names every failing term.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Holds when
   * - diagonal terms negative
     - Every A[i,i] is below zero. Zero is named as a lossless integrator.
   * - off-diagonal terms non-negative
     - Every A[i,j] with i and j different is zero or above.
   * - input terms non-negative
     - Every b[i] is zero or above.
   * - input positive
     - The input's DC value is above zero.
   * - scaler gains positive
     - Every scaler gain is above zero, since it is a ratio of two bias
       currents (designs with a network only).
   * - DC operating point
     - The closed loop A + b G, where e = G x + g u, has a condition number of
       at most 1e12. Otherwise the system is refused with "no DC operating
       point", instead of a numerical error.
   * - states positive at DC
     - Every state of x = -(A + b G)^-1 b g u exceeds 1e-12 of the input.
   * - currents positive at DC
     - Every other named current (scaler outputs, sums, core outputs, the
       output) exceeds 1e-12 of the input.

The sign tests come first and do not depend on the DC point. A condition
that cannot be judged, such as the states of a system with a singular A,
fails. A file that cannot be read (missing, not TOML, a missing section, a
non-square A, a b of the wrong length, a NaN or an infinity, a current that
names nothing) is refused with its own message. ``ophelin check`` then exits
with status 2, and with status 1 for a refused system. ``ophelin design``
exits with status 1 in both cases, and when the kit or ngspice fails. Neither
command writes anything then.

The unsplit KHN equations are refused, as the plan expects. At Q = 2 they
give A[1,1] = +0.5 w0 and A[1,2] = -1.5 w0, and at Q = 1 they give
A[1,1] = 0, a lossless integrator, and A[1,2] = -1 w0. The cases are in
``tests/cases/``.

KHN synthesis
-------------

For a design with a network, ``ophelin design`` synthesizes the notch from
``f0`` and ``q`` (k = 2 - 1/Q and a = 1/Q) and refuses the design when its
core is not the two integrators at w0, a scaler gain differs from k or a, or
the closed loop misses the target response (s^2 + w0^2)/(s^2 + (w0/Q) s +
w0^2) by more than 1e-9 at any of eleven frequencies from 0.01 f0 to 100 f0.
A Q of 0.5 or less is refused, because k would not be positive. The f0 and Q
of the closed loop are printed from its characteristic polynomial.

Mapping
-------

Every non-zero term of A and b maps to a bias current with equations 10 to 12
of the ELIN synthesis, with n UT of the loop device in place of Vt, because
the devices are weak-inversion PMOS with the bulk on the source:

.. code-block:: text

   I_f,ii = n UT C_i |A_ii|      I_f,ij = n UT C_i A_ij      I_f,oi = n UT C_i b_i

For lognotch every term gives I_f = w0 C_int n UT. C_int is the least whole
number of MIM units that reaches the target capacitance, which for lognotch is
100 pF. The excess phase of an integrator falls as the ratio of its loop gate
capacitance to C_int, so doubling the target from 50 pF halved the phase cost
of the loop devices that the spread rows need (page "Lossy integrator",
section "Sizing"). The current of A[1,1] is the reference I_REF0, and every
bias current (each term, and the I_DC1 and I_DC2 of every scaler) is expressed
as a whole number of units of I_REF0/D, with the least D up to 8 that makes
all of them whole. A design for which no such D exists is refused with the
ratios named.

The slope factor n comes from a DC sweep of one loop unit at I_f divided by
the number of units in parallel, as one case of the device characterisation
(page "Device characterisation"), found again at each new I_f until it moves
by less than 0.5 %. It is kept in the device table, build/devices/table.json,
by kit, device, size, current, V_SD, corner and temperature.

The run ``ophelin design designs/notch50.toml --output /tmp/design_check`` at
tt and 27 C on 2026-12-23 gives the following. ``make design`` writes the same
results to ``build/design/``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - C_int
     - 56 units of 30 um by 30 um, 101.81 pF a state, for a target of 100 pF
   * - n of pfet_g5v0d10v5, 4 units of 9.3/20 um, at 1.568 nA
     - 1.8934 (n UT = 48.97 mV), 0.12 % below the first run at 1.655 nA
   * - I_REF0 = I_f
     - 1.56637 nA
   * - unit current
     - I_REF0/2 = 0.78318 nA
   * - A[1,1], b[1], A[2,1], A[2,2]
     - 2 units each
   * - k1, k2 (I_DC1, I_DC2)
     - 3 units, 2 units
   * - a1, a2 (I_DC1, I_DC2)
     - 1 unit, 2 units

``ophelin.integrator`` finds the same I_f from the integrator's own
design file. The benches take ``iref0`` = 1.567 nA, which lies within
0.05 % of I_REF0 (0.04 % above it).

``build/design/lognotch_params.spice`` holds ``.param iref0=... i_f=...``
for the benches, and ``build/design/lognotch.json`` holds the slope runs,
capacitors, terms, scalers and the synthesized k and a.

Tests
-----

``tests/test_conditions.py`` holds the checker's cases: notch50, the refused
systems named above with their terms, each limit just inside and just past
(a diagonal of -1e-9 w0 and 0, an off-diagonal of 0 and -1e-9 w0, a DC state
and a network current at +1e-9 and -1e-9, the condition number at 1e11 and
1e13), two failing terms in both orders of the states, and the unreadable
files. ``tests/test_mapping.py`` compares the unit current formula with the
written-out hand value 2 pi 50 Hz times 50 pF times UT at 27 C (4.0629e-10 A
for each unit of n, so about 0.77 nA), and I_REF0 of notch50 with the same
product for 56 MIM units of 30.15 um squared at 2 fF/um^2 (8.2728e-10 A for
each unit of n, so about 1.57 nA). It also checks k = 1.5 and a = 0.5 at
Q = 2 and the whole units, and holds that a refused or unreadable design
writes nothing.

The specification's fault ``flipped_sign_test`` (``tests/faults/``) flips the
sign test of the diagonal, and the checker's tests must catch it by name in
the sign-off run.
