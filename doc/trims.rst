Trim cells
==========

lognotch is trimmed once for each chip at test, at 27 C and 3.3 V. The cell
ftrim scales the block's internal bias reference I_f against the input I_REF,
and so sets the notch frequency. The cell ktrim makes the 1.5 I_f bias of the
two k scalers from I_f, and so sets the damping of the poles. Both are binary
current DACs on bias paths, with static code pins that are tied high or low
and never switched while the filter runs (the lognotch architecture, "Trims").
The procedure that sets both codes at test is not defined yet (step 6), and
depth_mc relies on it. The FTRIM code nearest 50 Hz can leave the 60 Hz notch
below its window at ss and 0 C (row P42 of the design review), and the
deepest KTRIM code is a single code wide (page "lognotch", section "Default
codes").

Both cells come from one generator, ``generators/trims.py``, with their counts
and sizes in ``designs/trims.toml``. Every transistor is a thick-oxide
nfet_g5v0d10v5 or pfet_g5v0d10v5 inside one model bin, the legs and the
reference banks are units in weak inversion, and no subcircuit of the project
carries m=.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Kind
     - Function
   * - VDD
     - supply
     - 3.3 V. The bulk of every PMOS.
   * - VSS
     - ground
     - The bulk of every NMOS.
   * - IREF
     - current input
     - The input, sourced into the pin, which is a cascoded NMOS diode about one
       V_GS above VSS. ftrim takes I_REF, ktrim takes I_f.
   * - FTRIM0 to FTRIM5 (ftrim)
     - static digital inputs
     - Code of the notch-frequency trim, FTRIM5 the most significant bit. High
       is VDD.
   * - KTRIM0 to KTRIM6 (ktrim)
     - static digital inputs
     - Code of the damping trim, KTRIM6 the most significant bit. High is VDD.
   * - IOUT (ftrim)
     - current output
     - The trimmed reference I_f, sunk from the pin. In lognotch it feeds the
       PMOS diode of the bias bank, near VDD - 0.7 V, where the bench holds it.
   * - IOUT1, IOUT2 (ktrim)
     - current outputs
     - Two equal copies of k I_f, each sunk from the pin through an NMOS
       cascode. In lognotch each feeds node e of one k scaler, which sits
       between 1.39 V (ss, 0 C) and 1.84 V (ff, 70 C) (figure k_e_v of
       ``ophelin sim benches/scaler_op.sp --cell tl_scaler_k --cell
       tl_scaler_a`` at ss and ff, 0 C and 70 C); the bench holds both at
       1.6 V.

Codes and ratios
----------------

The output over the input follows the code c as a count of units:

.. code-block:: text

   ratio(c) = base/reference + c (copy/reference) (turn copy/turn diode) / sub

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Quantity
     - ftrim
     - ktrim
   * - bits
     - 6
     - 7
   * - reference, base, copy units
     - 10, 9, 2
     - 8, 7, 2
   * - PMOS turnaround, diode : copy
     - 2 : 2
     - 4 : 1
   * - sub-reference units
     - 18
     - 8
   * - ratio(c) by hand count
     - 0.9 + c/90
     - 0.875 + c/128
   * - centre code, and its ratio
     - 31, 1.2444
     - 80, k = 1.5
   * - step over the ratio at the centre
     - 0.89 %
     - 0.52 %
   * - code 0 and top code against the centre
     - -27.7 % and +28.6 %
     - -41.7 % and +24.5 %
   * - output at the top code
     - 1.6 I_REF
     - k = 1.867

The centre code gives the nominal ratio. Since lognotch commits its default
codes (FTRIM 33 and KTRIM 74 in ``designs/notch50.toml``, page "lognotch"),
the rows measure the range and the steps about those codes, which ``ophelin
trims figures`` reads from the block's design. By the hand count, ftrim meets its range of 25 % each way
and its 1 % step about any default code from 27 to 34, and ktrim its 20 % each
way about any default code from 28 to 87 (k from 1.094 to 1.555). The damping
trim's default code sits below k = 1.5 by about 1.2 % for each 0.5 degree of
excess phase of the two integrators, so the range reaches further down than up.
ktrim's top code holds k below 1.9, so the damping 2 - k stays at least 0.1.

The nominal I_REF is I_f over ratio(31), 1.259 nA for the integrators' I_f of
1.567 nA at 27 C, and benches/ftrim.sp drives 1.26 nA.

Circuit
-------

The input enters a cascoded diode of ``reference`` units. ``base`` units on its
gate give the output at code 0. ``copy`` units sink a current from a PMOS diode,
whose copy feeds the sub-reference, a cascoded NMOS diode of ``sub`` units on
the gate gl. Leg b holds 2^b units on gl under a cascode, and its code pin steers
it. When the pin is high, an NMOS switch passes the leg's current to the sum.
When it is low, a PMOS switch takes the leg's current from VDD, so the leg keeps
running and its node sits at VDD, far from the sum. The switch of an off leg
then has a negative V_GS to the sum, and the reference diodes see the same load
at every code.

In ftrim the sum is the pin IOUT. In ktrim the sum is a PMOS diode, whose copy
feeds an NMOS diode with the two outputs on its gate.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Devices
     - Size (W/L, um)
     - Role
   * - NR, NB, NC
     - 6/10
     - input banks: reference diode, base, copy
   * - PQ, PP
     - 12/20
     - PMOS turnaround: diode, copy
   * - NS, NL0 to NL6
     - 2/20
     - sub-reference diode and legs
   * - PG, PC, NG, NO1, NO2 (ktrim)
     - 12/20
     - sum diode, its copy, output diode, outputs
   * - PREFIXCAS1 ... (one a unit)
     - NMOS 1.2/2.5, PMOS 2/6
     - cascodes of the input, turnaround and output banks
   * - NSCAS, NL0CAS to NL6CAS
     - 0.18 um of W a unit, 0.5 um at least, at l = 2.5
     - cascodes of the sub-reference and the legs
   * - SON0 ..., SOFF0 ...
     - NMOS 1.5/1.5, PMOS 0.5/3
     - steering switches of each leg
   * - STACKN1, STACKN2, FEEDN and STACKP1, STACKP2, FEEDP
     - a unit, a unit cascode, and a feed of 4.4/20 (PMOS) or 1.2/10 (NMOS)
     - the cascode gates vcn and vcp
   * - SHIFTL1, SHIFTO1 (ktrim)
     - 2/2.5
     - level shifts above the diodes gl and go

Cascodes
~~~~~~~~

Every mirror has its diode's cascode at a small V_DS and its copies' cascodes at
one to two volts, so the cascodes must hold the units' drains equal by their
V_GS alone. A cascode for each unit keeps every cascode of the input,
turnaround and output banks at one size, in one model bin and at one current
density. With one cascode a bank, sized in proportion to its units, ktrim's copy
NC drew 0.7 % more than a reference unit at ff and 70 C, and 0.23 % of it did not
follow the input; its 0.5 um cascode lay in another model bin than the 1.44 um
cascode of the reference. With a cascode a unit the copy is 0.08 % high, and
0.02 % does not follow the input. These runs were scripts outside the
repository, on the ktrim schematic with the probes in a copy of the netlist.

The sub-reference and the legs keep one cascode each, 0.18 um of W for each unit
under it, because a cascode for each of 127 units would double the legs' array.
Their units are NMOS of l = 20 um, whose drain current changes by about 1 % for
each volt of V_DS, so the cascodes' spread over three model bins moves a leg by
about 0.1 % (an NL6 unit carries 0.08 % more than an NS unit at ff and 70 C,
which is 0.05 of a step at the most significant leg). A cascode held at a
width limit is another matter: at 0.45 um a unit and at most 12 um, NL6's
cascode carried twice the density of the others, and ktrim's step at the carry
from code 63 to 64 fell to 0.82 of the mean at ff and 70 C. This and the next
paragraph's figures come from scripts outside the repository, on the ktrim
schematic.

The cascode gates come from a stack of a unit under a unit cascode, each stack
fed by a device narrower than a unit. The feed sets how far the units' drains
sit below their gates, 0.1 V to 0.2 V, so that the cascode of each diode stays
saturated. With feeds of a unit's width the diodes' cascodes ran at 11 mV of
V_DS and ktrim's PMOS copy was 0.8 % high.

Level shift
~~~~~~~~~~~

The kit's pfet_g5v0d10v5 draws a current from its well into the drain that grows
steeply with V_SD and falls with length. ``benches/pmos_bulk_current.sp`` holds
a 2/6 cascode at about 1 nA; ``ophelin sim benches/pmos_bulk_current.sp
--corner ss --temp 0`` prints 0.023 % of the drain current at 2.2 V of V_SD and
0.018 % at 1.2 V, and the same deck at l = 2.5 um prints 0.22 % to 0.30 % at
2.2 V at tt, ss and ff at 0 C and 70 C, against under 0.01 % at 1.5 V. A first
ktrim with 0.9/2.5 cascodes had its output 1.8 % high at ss and 70 C from the
cascode that feeds the output diode (a script outside the repository). The PMOS cascodes are now 2/6, and an NMOS
diode above each of the diodes gl and go lowers the V_SD of the PMOS cascode
that feeds it by one V_GS.

Leakage
-------

The legs and switches must leak less than a quarter of a step at ff and 70 C.
benches/ftrim.sp and benches/ktrim.sp run every code at the input, then code 0
and each leg switched on alone at twice the input, each point as its own op. A
current that does not follow the input, such as a junction's leakage, shows as
twice the change of the ratio when the input doubles, so the output change of
switching leg b, extrapolated to a leg that carries nothing, is

.. code-block:: text

   lambda_b = 2 ((R(2^b) - R(0)) - (D(2^b) - D(0)))

with R the ratios at the input and D at twice the input. The figure
``leak_lsb`` is the largest ``|lambda_b|`` over the mean step. It also holds every
part of the reference path that does not scale with the input, so it is the
stricter measure.

The drain junction of a 6 um wide leg unit leaks 0.16 pA at ff and 70 C against
the LSB's 14 pA (an op of one device at 0.35 V of drain, a script outside the
repository), and with 6/10 legs and one cascode a bank ktrim's leak_lsb was
0.50 at ff and 70 C on the schematic. The legs are now 2/20, whose junction
leaks 0.058 pA in the same script, and with a cascode a unit in the small banks the figure was
0.045 (``signoff sim signoff/lognotch.toml ktrim --schematic``). The larger
PMOS and output units that followed for the mismatch bring it to 0.071. The mismatch of a
2/20 unit is 2.9 % of its current, which puts the sigma of ktrim's step at the
carry from code 63 to 64 near a third of a step.

Layout
------

The matched banks lie in point-symmetric arrays: a unit at row r and column c
and the unit at row n - 1 - r and column m - 1 - c belong to the same bank, and
NL0's single unit sits at the centre. The rows of an array stand at one pitch.
ftrim's input banks are 3 by 7 and its legs 9 by 9, ktrim's input banks one row
of 17 and its legs 9 by 15. Every row ends in a dummy at each side. The cells
have no capacitor, so ``ophelin layout-check`` finds no node that needs a guard
ring. The layouts come from ``ophelin layout ftrim`` and ``ophelin layout
ktrim`` (page "Layout").

Figures
-------

The rows are project rows of ``signoff/lognotch.toml`` on the benches
``ftrim`` and ``ktrim``, at all seven corners after extraction. Each figure below
is the worst over the corners of ``signoff run signoff/lognotch.toml`` at commit
685a379, from ``build/signoff/lognotch/spec/values.csv``, with the corner that
gave it. The leakage rows run at ff and 70 C only.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Figure
     - Limit
     - ftrim
     - ktrim
   * - fall from the centre code to code 0 (``low_pct``)
     - at least 25 % (ftrim), 20 % (ktrim)
     - 27.70 % (ss, 0 C)
     - 41.68 % (ss, 70 C)
   * - rise from the centre code to the top code (``high_pct``)
     - at least 25 % (ftrim), 20 % (ktrim)
     - 28.58 % (ss, 70 C)
     - 24.49 % (ss, 0 C)
   * - largest step (``step_max_pct``)
     - at most 1 %
     - 0.901 % (ff, 70 C)
     - 0.527 % (ff, 70 C)
   * - least step (``step_min_pct``)
     - at least 0.001 %
     - 0.858 % (ff, 70 C)
     - 0.494 % (ff, 70 C)
   * - k at the top code (``top_ratio``)
     - at most 1.9
     - 1.6 I_REF, no row
     - 1.8728 (ff, 70 C)
   * - leakage (``leak_lsb``)
     - at most 0.25 of a mean step, ff and 70 C
     - 0.023
     - 0.071

All figures of this table are over the output at the centre code, as the
rows measured them at 685a379. About the default codes the same rows give, in
``.ci/run`` at 8cf956a at the worst corner, with the codes FTRIM 32 and KTRIM
73: ftrim 28.33 % down and 27.45 % up with a largest step of 0.894 %, and
ktrim 39.47 % down and 29.20 % up with a largest step of 0.547 %. With FTRIM
33 and KTRIM 74, in ``.ci/run`` at d7393cb: ftrim 28.97 % down and 26.33 % up
with a largest step of 0.886 %, and ktrim 39.80 % down and 28.51 % up with a
largest step of 0.544 %; the least steps, top code and leakage are as above
within 0.02 % and 0.001 LSB. The least step of both
cells is the carry into the most significant bit at ff and 70 C. The ratio at
the centre code (``centre_ratio``, printed without a row) lies between 1.2452
and 1.2469 for ftrim and between 1.5015 and 1.5040 for ktrim over the seven
corners, so with one code f0 moves by 0.14 % and k by 0.16 % from corner to
corner. ktrim's two outputs agree within 1e-6 % at the top code
(``copies_pct``), since nothing but their own units and cascodes tells them
apart in a run without mismatch.

The extracted cells are 61 916 um^2 (ftrim) and 91 586 um^2 (ktrim), from the
same run (figures ``ftrim.area_um2`` and ``ktrim.area_um2``).

Mismatch
~~~~~~~~

The rows hold at the corners without mismatch. ``signoff sim
signoff/lognotch.toml ftrim --schematic --samples 30`` and the same for ktrim
give the spread of each figure over 30 fixed-seed mismatch samples at tt and
27 C, on the schematic at commit 685a379:

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Figure
     - ftrim, range (sigma)
     - ktrim, range (sigma)
   * - ``centre_ratio``
     - 1.205 to 1.278 (0.016)
     - 1.437 to 1.631 (0.043)
   * - ``low_pct``
     - 26.86 to 28.89 (0.56)
     - 40.27 to 43.80 (0.82)
   * - ``high_pct``
     - 27.74 to 29.89 (0.53)
     - 23.67 to 25.84 (0.53)
   * - ``step_max_pct``
     - 0.937 to 1.334 (0.100)
     - 0.558 to 0.996 (0.099)
   * - ``step_min_pct``
     - 0.505 to 0.881 (0.108)
     - 0.035 to 0.505 (0.106)
   * - ``top_ratio``
     - 1.540 to 1.653 (0.025)
     - 1.790 to 2.049 (0.059)
   * - ``leak_lsb``
     - 0.021 to 0.279 (0.062)
     - 0.017 to 0.635 (0.145)
   * - ``copies_pct``
     -
     - -1.76 to 2.63 (0.90)

Three of these fall outside the limits that the rows hold at the corners.

* ftrim's largest step exceeds 1 % in 19 of the 30 samples. Its mean step is 0.89 % of
  the centre ratio, because 63 steps must span 50 %, and the step sigma at the
  carry into the most significant bit is about 0.2 of a step (a 2/20 unit has a
  sigma of 2.9 %, and the carry sets 32 units against 31). A trimmed f0 then
  lies within 0.67 % of its target instead of 0.5 %, inside the 3 % of f0_50.
  Holding 1 % at three sigma would need units of about 1400 um^2.
* ktrim's top code exceeds k = 1.9 in 12 of the 30 samples, up to 2.05, since
  the gain sigma of 2.9 % (below) reaches the top code with it. The test at 27 C
  never chooses a code near the top, since it starts at the lowest code and
  stops at the deepest notch, and the default code is expected about 15 % of k
  below the centre (1.2 % for each 0.5 degree of the two integrators' excess
  phase, which is near 6 degrees after extraction).
* leak_lsb exceeds 0.25 in 10 of ktrim's samples (up to 0.63) and 2 of
  ftrim's, at tt. The doubled input moves the mismatched mirrors' ratios by a
  few hundredths of a percent, and the most significant leg multiplies that by
  128.

ktrim's gain at the centre code has a sigma of 2.9 %, which adds to the spread
of k that the damping trim must cover (the budget gives 5.7 % for the cells
around it). The banks of the turnaround and the output are 12/20 units for
this; with 6/10 units the sigma was 5.3 %. Every sample was monotonic, with a
least step of 0.07 of a mean step in the worst of ktrim's 30.

Hand count
~~~~~~~~~~

``make trims`` runs ``ophelin trims check`` on each cell: the bench on the
schematic at tt and 27 C, with the ratio at code 0 and at the centre code and the
mean step compared with the hand count above. It fails beyond 3 %, which holds a
factor of two or a swapped pair of legs well apart.

At commit 685a379:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ftrim simulated
     - ftrim by hand
     - ktrim simulated
     - ktrim by hand
   * - ratio at the centre code
     - 1.24593
     - 1.24444
     - 1.50218
     - 1.5
   * - ratio at code 0
     - 0.900683
     - 0.9
     - 0.875842
     - 0.875
   * - mean step
     - 0.0111357
     - 0.0111111
     - 0.00782959
     - 0.0078125

Every simulated figure is 0.05 % to 0.19 % above its hand count, which is the
drain-voltage and junction part of the mirrors.
