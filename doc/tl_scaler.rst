Translinear scaler
==================

A translinear scaler multiplies a Class A current by the ratio of two bias
currents:

.. code-block:: text

   i_out = i_in I_DC1 / I_DC2

lognotch uses two cells of one generator (``generators/tl_scaler.py``), which
takes the gain as a ratio of whole half units of I_f from
``designs/tl_scaler.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Gain
     - I_DC1
     - I_DC2
     - Use in lognotch
   * - tl_scaler_k
     - 1.5
     - 3 half units (1.5 I_f)
     - 2 half units (I_f)
     - k1 and k2, the KHN feedback
   * - tl_scaler_a
     - 0.5
     - 1 half unit (0.5 I_f)
     - 2 half units (I_f)
     - a1 and a2, the output sum

The input and the output carry the DC value of the signal (I_f at the input,
1.5 I_f or 0.5 I_f at the output), and the signal rides on it. The ratio
comes from one reference, so it does not depend on temperature or process.

Every cell of lognotch takes the same reference, so the scaler benches run at
the integrator's I_f of 1.567 nA at 27 C. It was 0.7823 nA until C_int of the
integrators doubled (Lossy integrator, section "Sizing"). Every figure of
this page was simulated again at 1.567 nA, except where a figure names
0.7823 nA.

Pins
----

The pins are those of ``lossy_integrator``.

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - Pin
     - Kind
     - Function
   * - VDD
     - supply
     - 3.3 V (3.0 V to 3.6 V).
   * - VSS
     - ground
     - Ground and substrate.
   * - IREF
     - current in
     - Reference current I_REF = I_f, sourced into the pin. It feeds an NMOS
       diode, which sits at 0.58 V at tt and 27 C.
   * - IIN
     - current in
     - Input current i_in = I_f + i, sourced into the pin. It feeds an NMOS
       diode of the same form as the reference.
   * - IOUT
     - current out
     - Output current, sourced out of the pin into a load held between 0.4 V
       and 0.9 V.

Circuit
-------

Loop
~~~~

The loop is that of the integrator without the capacitor: four
pfet_g5v0d10v5 of one unit size (w = 5 um, l = 10 um), each with its bulk
tied to its source and its own cascode units on the gate vb.

.. list-table::
   :header-rows: 1

   * - Device
     - Units (k, a)
     - Source
     - Gate
     - Drain (through its cascode)
     - Current
   * - D1
     - 2, 2
     - vr
     - a
     - a
     - i_in, drawn out of node a by an NMOS mirror from IIN
   * - M3
     - 2, 2
     - c
     - a
     - f
     - I_DC2, sunk at node f
   * - D2
     - 3, 1
     - c
     - e
     - e
     - I_DC1, sunk at node e
   * - M4
     - 3, 1
     - vr
     - e
     - IOUT
     - i_out

Around the loop V_SG(D1) + V_SG(D2) = V_SG(M3) + V_SG(M4), so
i_in I_DC1 / (S_D1 S_D2) = I_DC2 i_out / (S_M3 S_M4), where S is the number of
units. The unit counts follow the currents, one unit to each half unit of I_f
at DC, so S_M3 S_M4 = S_D1 S_D2 and every loop device runs at I_f / 2 a unit.

The slope factor n of the PMOS rises with current density, and a loop whose
devices run at different densities has a small-signal gain that differs from
its DC ratio. At one density the small-signal gain equals the ratio of the
bias currents. ``tests/test_scaler.py`` runs tl_scaler_k at tt and 27 C
beside two copies in which D2 and M4 have two units (1.5 times the density of
D1 and M3) and four units (0.75 times). All three keep S_M3 S_M4 = S_D1 S_D2.
The test drives IREF and IIN with the benches' reference, now 1.567 nA, and there the gain at 10 Hz over the ratio of the bias currents read from the operating point is 1.0008 for the cell, 0.9915 for the denser copy and 1.0074 for the sparser one. At the earlier 0.7823 nA the same deck gave 1.0010, 0.9922 and 1.0070. The error changes sign with the density at either current.

Follower
~~~~~~~~

M3 is held at I_DC2 by its own sink, and D2 at I_DC1 by the sink at e, so no
bias current of the loop is the difference of two larger ones. Node c is fed
from VDD by a PMOS copy of 3 I_f in tl_scaler_k (2 I_f in tl_scaler_a), one
half unit more than D2 and M3 take. The follower MF, an NMOS with its gate on
f, sinks that half unit. When M3 carries more than I_DC2, f
rises, MF sinks more, and c falls until M3 is back at I_DC2. An error of the
PMOS feed therefore moves only the current of MF.

MF has a diode-connected device MFD below its source, which lifts f to about
1.6 V. The drain of the M3 cascode then sits 0.06 V above the drain of the D1
cascode (node a) in tl_scaler_k at tt and 27 C, and at most 0.42 V from it at
the corners of the operating-point table. Without MFD (the schematic with the
source of MF on VSS, in ``benches/scaler_op.sp``) it sits 0.89 V below node a
at tt and 27 C. The DC error of tl_scaler_k at tt and 27 C is +0.13 % without
the diode and +0.07 % with it, in ``benches/scaler_ac.sp`` on the same two
schematics.
Two NMOS gate capacitors of 10/10 on f (CFA, CFB, about 0.6 pF) damp the loop
of c, M3, f and MF. Without them (``units = 0`` under ``[follower_cap]``) a
step of 0.1 I_f at the input overshoots by 18.8 % to 21.5 % in tl_scaler_k in
``benches/scaler_step.sp`` on the schematic, at tt 27 C and at ss and ff at
0 C and 70 C.

Bias
~~~~

Every bias current is a whole number of half units. A half unit is one
nfet_g5v0d10v5 of 2.5/10 (or one pfet_g5v0d10v5 of 2.5/10), and each half unit
has its own cascode unit of 4/2.5 on vcn, so every unit drain sits at one
voltage whatever the size of the copy. In the first version of the generator, with one
cascode on each copy, the 1.5 I_f copy put its unit drains 15 mV below those
of the I_f copies, in weak inversion at only 5 UT of drain voltage, and
tl_scaler_k came out 0.6 % low and tl_scaler_a 1.2 % high (schematic runs at
tt and 27 C with I_f = 0.7823 nA, not repeated because that version of the
generator is not kept).

.. list-table::
   :header-rows: 1

   * - Copy
     - Half units (k, a)
     - Node
     - Current
   * - NREF, from IREF
     - 2, 2
     - IREF
     - I_f, the reference diode
   * - NE, from IREF
     - 3, 1
     - e
     - I_DC1, sunk
   * - NS, from IREF
     - 2, 2
     - f
     - I_DC2, sunk
   * - NP, from IREF
     - 2, 2
     - gp
     - I_f, sunk (the PMOS reference)
   * - NVB1, NVB2, from IREF
     - 2 each
     - vb
     - 2 I_f, sunk (the vb stack)
   * - NBP, from IREF
     - 2, 2
     - vcp
     - I_f, sunk (the PMOS cascode bias)
   * - NIN and NO, from IIN
     - 2, 2
     - IIN and a
     - i_in, the input diode and its copy
   * - PS, from gp
     - 6, 4
     - c
     - 3 I_f or 2 I_f, sourced (the feed of node c)

The rail vr (two diode-connected 10/10), the vb stack (three 0.5/20 below vr)
and the cascode biases vcn and vcp are those of ``lossy_integrator``.

Operating point
---------------

These figures come from ``ophelin sim benches/scaler_op.sp --cell tl_scaler_k
--cell tl_scaler_a`` on the schematic, with ``--corner`` and ``--temp`` for the
other corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss, 0 C
     - ff, 70 C
   * - V(IREF), V(IIN)
     - 0.576 V
     - 0.650 V
     - 0.475 V
   * - VDD - V(vr), tl_scaler_k
     - 0.884 V
     - 0.978 V
     - 0.758 V
   * - V(f), tl_scaler_k
     - 1.639 V
     - 1.785 V
     - 1.431 V
   * - V(f), tl_scaler_a
     - 1.659 V
     - 1.818 V
     - 1.443 V
   * - V(e), tl_scaler_k
     - 1.578 V
     - 1.387 V
     - 1.836 V

At tt and 27 C the loop devices of tl_scaler_k run at source-drain voltages of
200.2 mV (D1), 200.1 mV (M3), 200.2 mV (D2) and 202.5 mV (M4), and V(c)
equals V(vr) within 2.2 uV. The two cells draw 29.5 nA from VDD together.

Rows
----

The bench ``benches/scaler_ac.sp`` drives both cells with a PTAT reference
(I_REF = I_f T / 300.15 K, I_f = 1.567 nA at 27 C), an input of the same DC
current and a unit AC current, and senses IOUT at 0.7 V. It prints the DC
ratio from the operating point and the gain and phase lag at 10 Hz and 50 Hz
from an AC sweep. The rows are the project's own, binding at all seven
corners after extraction.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - scaler_k_gain
     - small-signal gain of tl_scaler_k at 10 Hz over 1.5, less one
     - -0.3 % to +0.3 %
   * - scaler_a_gain
     - small-signal gain of tl_scaler_a at 10 Hz over 0.5, less one
     - -0.3 % to +0.3 %
   * - scaler_k_dc
     - DC output over DC input of tl_scaler_k, over 1.5, less one
     - -0.3 % to +0.3 %

After extraction (``signoff run signoff/lognotch.toml``) the rows are met at
every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - scaler_k_gain
     - scaler_a_gain
     - scaler_k_dc
   * - tt, 27 C
     - +0.077 %
     - +0.077 %
     - +0.066 %
   * - tt, 0 C
     - +0.058 %
     - +0.058 %
     - +0.050 %
   * - tt, 70 C
     - +0.096 %
     - +0.098 %
     - +0.087 %
   * - ss, 0 C
     - +0.033 %
     - +0.033 %
     - +0.030 %
   * - ss, 70 C
     - +0.079 %
     - +0.080 %
     - +0.072 %
   * - ff, 0 C
     - +0.083 %
     - +0.084 %
     - +0.070 %
   * - ff, 70 C
     - +0.114 %
     - +0.116 %
     - +0.103 %

The remaining error is positive at every corner. Part of it comes from M4,
whose cascode drain sits at IOUT while that of D2 sits at e, and part from the
input mirror, whose diode cascode has its drain at V(IIN) and whose copy has
its drain at V(a). With IOUT at 0.4 V, 0.9 V and 1.6 V (about V(e)), the DC
error of tl_scaler_k at tt on the schematic is +0.077 %, +0.059 % and
+0.031 % (``ophelin sim benches/scaler_ac.sp --cell tl_scaler_k --cell
tl_scaler_a --param vout=V``).

Phase and mismatch
------------------

The same runs give the phase lag at 50 Hz, which no row holds: 0.42 to 0.46
degrees for tl_scaler_k and 0.45 to 0.48 degrees for tl_scaler_a after
extraction, against 0.30 degrees for each on the schematic at tt (``signoff
sim signoff/lognotch.toml scaler --schematic --corner tt``). The lag comes from
the gate capacitance and wiring on nodes a and e, as in the integrator. The
extraction adds 1.49 pF of wiring in tl_scaler_k and 1.27 pF in
tl_scaler_a. In lognotch it adds to the excess phase that the default code of
the damping trim corrects.

With the step of ``benches/scaler_step.sp`` (0.1 I_f at the input), the output
of tl_scaler_k overshoots by 3.0 % to 4.1 % and that of tl_scaler_a by 1.2 %
to 1.5 % on the schematic at tt 27 C, ss and ff at 0 C and 70 C.

Under mismatch the scalers are far from their ratio. Thirty samples at tt
after extraction (``signoff sim signoff/lognotch.toml scaler --samples 30``)
give a sigma of 5.0 % on the small-signal gain of tl_scaler_k and 7.6 % on
that of tl_scaler_a (5.1 % and 7.8 % on the DC ratios). The input mirror, the
two sinks and the four loop devices each carry a few percent, at unit sizes
of 25 um^2 (NMOS) and 50 um^2 (PMOS). The rows of this page are held at
nominal only. Sizing for mismatch with the sensitivity weights, and the
damping trim that nulls the residual of each chip, come with the sizing step
of the lognotch architecture.

Layout
------

Both cells are drawn by ``ophelin layout`` from the row plan
``layout_plans.tl_scaler``, which reads the devices, nets and sizes from the
cell's schematic in ``build/netlist/``. See the layout page for the bands.
Each cell passes DRC, LVS and extraction in ``signoff run``, and the layout
check (``ophelin layout-check``) in ``tests/test_layout_check.py``.
