lognotch
========

lognotch is the whole notch filter: two lossy integrators and four
translinear scalers in the Kerwin-Huelsman-Newcomb arrangement, the two trim
cells, and the bias banks and signal mirrors that join them (the lognotch
architecture, "Signal flow"). Its schematic comes from
``generators/lognotch.py``, which builds the cells from their own design files
through the same builder and writers as the cells, and adds the block's own
devices from ``designs/lognotch.toml``. Every transistor is an
nfet_g5v0d10v5 or pfet_g5v0d10v5 inside one model bin, every capacitor a
cap_mim_m3_1, and the block holds no ideal element and no m=.

The layout comes with step 7 of the architecture. Until then the block's rows
are judged on the schematic, and the cell stays on ``signoff/pending``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Pin
     - Kind
     - Function
   * - VDD
     - supply
     - 3.3 V (3.0 V to 3.6 V). The bulk of every PMOS outside the loops.
   * - VSS
     - ground
     - Ground and substrate.
   * - IREF
     - current input
     - The reference I_REF, PTAT, sourced into the pin, which is ftrim's
       cascoded NMOS diode. Its nominal value at 27 C is I_REF0 of
       ``ophelin design`` (1.566 nA).
   * - IIN
     - current input
     - The Class A input, I_f at DC plus the signal, sourced into the pin,
       which is a cascoded NMOS diode.
   * - IOUT
     - current output
     - The Class A output, I_f at DC plus the filtered signal, sourced into a
       load held between 0.4 V and 0.9 V. The benches hold it at 0.7 V.
   * - KTRIM0 to KTRIM6
     - static digital inputs
     - Damping trim code, KTRIM6 the most significant bit, high at VDD.
   * - FTRIM0 to FTRIM5
     - static digital inputs
     - Notch-frequency trim code, FTRIM5 the most significant bit, high at VDD.

Structure
---------

The netlist holds one subcircuit for each kind of cell and the block on top.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Subcircuit
     - Instances
     - Contents
   * - lognotch_integrator
     - XI1, XI2
     - The lossy integrator of ``designs/lossy_integrator.toml`` without its
       input mirror. Its loop input node a is the port A, from which the block
       draws the input current, and IOUT is the drain of its M4 cascode.
   * - lognotch_scaler_k, lognotch_scaler_a
     - XK1, XK2 and XA1, XA2
     - The scalers of ``designs/tl_scaler.toml`` without their input mirrors
       and without the sink of I_DC1 at node e, which is the port E. M3 keeps
       its own sink of I_DC2 = I_f and the follower on node f.
   * - ftrim, ktrim
     - XFTRIM, XKTRIM
     - The trim cells of ``designs/trims.toml``, unchanged.
   * - lognotch
     - the block
     - The bias banks, the cascode gates and the signal mirrors below.

Bias
~~~~

ftrim takes I_REF at its own diode and sinks r(FTRIM) I_REF from the master
PMOS diode gb, with r = 0.9 + code/90. Every PMOS copy on gb gives one I_f:
into the IREF port of each of the six cells, into ktrim's IREF, into the NMOS
diode gn and into the feed of the vcn diode. The copies have 6 units and the
master diode 7 (12/20 um units, each under its own 12/3 um cascode), so

.. code-block:: text

   I_f = (6/7) r(FTRIM) I_REF

which is 1.066 I_REF at ftrim's centre code 31. The ratio 6/7 takes up most
of the block's own f0 error at the trim's centre, so the default code stays
near the middle of ftrim's range and the rows ``ftrim_low`` and ``ftrim_high``
keep their margin about it.

Each cell makes its own bias currents from the I_f at its IREF port, as the
cell does on its own. ktrim makes k I_f twice from its I_f, and each output
sinks the bias I_DC1 of one k scaler at its node e. The cascoded diode gn
(two 10.8/20 um units) carries I_f, and one unit of it on each a scaler's
node e sinks that scaler's I_DC1 = 0.5 I_f. The cascode gates of the block's
own mirrors are long diodes fed by uncascoded copies: vcn a 1.2/20 um NMOS
diode fed from gb, vcp a 1.5/20 um PMOS diode fed from gn.

Signal path
~~~~~~~~~~~

Every loop input is a PMOS diode, so a positive term is drawn out of it by an
NMOS copy and a negative term is sourced into it by a PMOS drain. Each signal
mirror has one 10.8/20 um NMOS unit (12/20 um for the PMOS) for each half unit
of I_f, each under its own cascode unit.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Term
     - Source
     - Path
   * - u into e1
     - IIN
     - the IIN diode NUD, its copy NUE sinks u from a1 (node A of XI1)
   * - u into y
     - IIN
     - the copy NUY sinks u from the PMOS diode gu, whose copy PUY sources it
       into IOUT
   * - x1
     - M4 of XI1
     - the diode NX1D on x1, whose copies sink x1 from node A of XI2, XK1 and
       XA1 (NX1I, NX1K, NX1A)
   * - x2
     - M4 of XI2
     - the diode NX2D on x2, whose copies sink x2 from node A of XK2 and XA2
   * - + k1 x1 into e1
     - M4 of XK1
     - the diode NK1D on k1, whose copy NK1E sinks 1.5 x1 from a1
   * - - k2 x2 into e1
     - M4 of XK2
     - sourced into a1 directly
   * - - a1 x1 into y
     - M4 of XA1
     - the diode NA1D on o1, whose copy NA1Y sinks 0.5 x1 from IOUT
   * - + a2 x2 into y
     - M4 of XA2
     - sourced into IOUT directly

So e1 = u + k1 x1 - k2 x2 and y = u - a1 x1 + a2 x2, and at DC every state
and the output sit at I_f. Node E of each integrator carries the gates of D2
and M4 only: the one copy of each state leaves through M4 into a diode, whose
bank makes the others.
