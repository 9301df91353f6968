Lossy integrator
================

``lossy_integrator`` is the first-order section of lognotch. It takes a Class A
input current u and delivers a state current y that obeys

.. code-block:: text

   y' = w0 (u - y),    H(s) = Y/U = w0 / (s + w0),    f0 = w0 / 2 pi = 50 Hz

Both currents carry the same DC value, the unit current I_f, and the signal
rides on it. The cell is a translinear loop of four weak-inversion
pfet_g5v0d10v5 devices around one MIM capacitor C_int, and its pole is set
by I_f, C_int and the loop devices' n UT:

.. code-block:: text

   I_f = w0 C_int n UT

A PTAT I_f holds f0 over temperature, because n of the loop devices barely
moves with temperature and UT is proportional to it.

Pins
----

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
     - Reference current I_REF = I_f, sourced into the pin. It feeds the
       NMOS reference diode, which sits at 0.54 V at tt and 27 C.
   * - IIN
     - current in
     - Input current u = I_f + i_in, sourced into the pin. It feeds an NMOS
       diode of the same size as the reference, so the pin sits at the
       IREF voltage when i_in is zero.
   * - IOUT
     - current out
     - State current y = I_f + i_out, sourced out of the pin into a load
       held between 0.4 V and 0.9 V.

The pin voltages come from ``ophelin sim benches/integrator_op.sp`` at tt and
27 C (0.61 V at ss and 0 C, 0.43 V at ff and 70 C, with ``--corner`` and
``--temp``).

Circuit
-------

Loop
~~~~

The loop has four devices. Each is two
pfet_g5v0d10v5 units of w = 5 um and l = 10 um in parallel, with its bulk tied
to its source.

.. list-table::
   :header-rows: 1

   * - Device
     - Instances
     - Source
     - Gate
     - Drain (through its cascode)
     - Current
   * - D1
     - XD1A, XD1B, cascode XD1C
     - vr
     - a
     - a
     - u, drawn out of node a
   * - M3
     - XM3A, XM3B, cascode XM3C
     - c
     - a
     - VSS
     - i3
   * - D2
     - XD2A, XD2B, cascode XD2C
     - c
     - e
     - e
     - I_f, sunk at node e
   * - M4
     - XM4A, XM4B, cascode XM4C
     - vr
     - e
     - IOUT
     - y

Around the loop V_SG(D1) + V_SG(D2) = V_SG(M3) + V_SG(M4), so u I_f = i3 y.
Node c is fed 2 I_f from VDD and loses I_f through D2 and i3 through M3, so
C_int d(V(vr) - V(c))/dt = i3 - I_f, and M3 carries I_f at DC. With
y = I_f exp((V(vr) - V(c)) / (n UT)) this gives y' = I_f (u - y) /
(n UT C_int), which is the cell's function with w0 = I_f / (n UT C_int).

C_int is 28 cap_mim_m3_1 units of 30 um by 30 um in parallel (XC0 to XC27),
with one plate on c and the other on vr.

Rail
~~~~

D1 and M4 take their source from the internal rail vr instead of VDD. The rail
is made by XR1 and XR2, two diode-connected pfet_g5v0d10v5 of 10/10 in
parallel, which carry the currents of D1, M4 and the vb stack (4 I_f) and hold
vr 0.84 V below VDD at tt and 27 C (0.94 V at ss and 0 C, 0.71 V at ff and
70 C). The loop equation does not depend on the rail, because D1 and M4 share
it. At DC V(c) equals V(vr) within 10 uV at every corner, so the 2 I_f source
at node c keeps the full rail drop as headroom.

Cascodes and the vb stack
~~~~~~~~~~~~~~~~~~~~~~~~~

The thick PMOS has a large output conductance in weak inversion, so every loop
device must see the source-drain voltage of its partner. Each loop device has
a 10/5 cascode, and all four cascode gates sit on vb. The vb stack is three
diode-connected 0.5/20 devices in series below vr (XVB1 to XVB3), biased at
2 I_f by XNVB1 and XNVB2, and it puts vb about 1.0 V below vr. Every loop
device then runs at the following source-drain voltages.

.. list-table::
   :header-rows: 1

   * - Corner
     - D1
     - M3
     - D2
     - M4
   * - tt, 27 C
     - 173.6 mV
     - 177.7 mV
     - 173.6 mV
     - 176.1 mV
   * - ss, 0 C
     - 150.1 mV
     - 153.7 mV
     - 150.2 mV
     - 152.1 mV
   * - ff, 70 C
     - 209.0 mV
     - 213.9 mV
     - 209.0 mV
     - 212.2 mV

These come from the same runs as the pin voltages. The spread is below 5 mV
at each corner, inside the 10 mV budget for the drain match.

Bias mirrors
~~~~~~~~~~~~

IREF enters a wide-swing cascoded NMOS diode. The bottom device of the
reference is two nfet_g5v0d10v5 units of 2.5/10 (XNREFA, XNREFB), and its gate
is tied to the drain of its 4/2.5 cascode XNREFC, whose gate is vcn. The
copies that feed the loop repeat that pair of units and that cascode, and the
copies that only bias the cell (XNVB1A to XNBPB) repeat the pair of units
without a cascode. IIN enters a second diode of the same form as the
reference, whose copy sinks u from node a.

.. list-table::
   :header-rows: 1

   * - Bank
     - Copy
     - Node
     - Current
   * - NMOS, from IREF
     - XNEA, XNEB, XNEC
     - e
     - I_f, sunk (the D2 current)
   * - NMOS, from IREF
     - XNPA, XNPB, XNPC
     - gp
     - I_f, sunk (the PMOS reference)
   * - NMOS, from IREF
     - XNVB1A, XNVB1B, XNVB2A, XNVB2B
     - vb
     - 2 I_f, sunk (the vb stack)
   * - NMOS, from IREF
     - XNBPA, XNBPB
     - vcp
     - I_f, sunk (the PMOS cascode bias)
   * - NMOS, from IIN
     - XNOA, XNOB, XNOC
     - a
     - u, sunk (the D1 current)
   * - PMOS, from gp
     - XPS1A, XPS1B, XPS1C and XPS2A, XPS2B, XPS2C
     - c
     - 2 I_f, sourced
   * - PMOS, from gp
     - XPBN
     - vcn
     - I_f, sourced (the NMOS cascode bias)

The PMOS bank is the mirror image of the NMOS bank, with its reference diode
at gp (XPREFA, XPREFB, 5/2.5 cascode XPREFC), its cascode gates on vcp and
its bias copy XPBN a single 5/10 device. The
cascode gates are made by two 0.5/20 diodes, XNBN for vcn and XPBP for vcp.
The supply current is about 9 I_f, 7.1 nA at tt and 27 C in the same
operating point.

Model bins
~~~~~~~~~~

The kit's models of both devices are binned, with length edges at 2 um, 4 um
and 8 um and width edges at 3 um, 5 um (nfet) and 7 um among others. A device
drawn exactly on an edge takes one bin's model or the other's depending on
how its size is written, and the two models disagree. With the cascodes at
l = 2 um and 4 um the schematic, whose sizes Hdl21 writes as expressions, and
the extracted netlist, whose sizes Magic writes as numbers, gave DC gains of
1.0003 and 0.9983 at ss and 0 C from identical connectivity. Every size of
the cell therefore lies inside one bin (cascodes of 10/5, 5/2.5 and 4/2.5,
bias copies as pairs of 2.5/10 units), and ``ophelin netlist`` refuses a
netlist with a device within 5 nm of an edge, naming the device.

Hand calculation
----------------

``ophelin.integrator`` reads ``designs/lossy_integrator.toml`` and computes
I_f from the kit. Every figure below comes from ``python3 -m
ophelin.integrator`` at tt and 27 C unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Quantity
     - Value
     - Run
   * - C_int
     - 50.905 pF
     - 28 units of 2 fF/um^2 times (30 um + 0.15 um)^2, with sw_cap_mim_ca
       and sw_cap_mim_dw read from the kit's parameters_cap_nom.spice by
       ``ophelin.integrator``
   * - n
     - 1.8913
     - ``ophelin.devices`` slope run (before the device table), tt, 27 C, two 5/10 units in parallel
       at V_SD = 0.2 V, over the decade from 0.248 nA to 2.48 nA
   * - UT
     - 25.865 mV
     - kT/q at 27 C
   * - n UT
     - 48.92 mV
     - product of the two rows above
   * - I_f
     - 0.7823 nA
     - 2 pi f0 C_int n UT with f0 = 50 Hz
   * - hand pole
     - 50.00 Hz
     - I_f / (2 pi C_int n UT)

n depends on the current density, and I_f depends on n, so the calculation
starts from n = 2 and repeats the slope run at each new I_f. The first slope
run, at 0.8273 nA, gives n = 1.8935, and the second, at 0.7832 nA, gives
1.8913. The change is below 0.5 %, so the second value is kept.

The unit ratios follow from the loop. I_REF is I_f, node e sinks I_f, node c
is fed 2 I_f and loses I_f through D2, so M3 carries I_f at DC, and the
input and output both carry I_f. The bench's ``iref0`` is I_f rounded to four
significant figures, 0.7823 nA.

The comparison with simulation is tight enough to catch the usual mistakes.
With the bench's 0.7823 nA, using UT in place of n UT predicts a pole of
94.6 Hz, and counting C_int twice predicts 25.0 Hz, against the hand value of
50.00 Hz and the simulated 50.15 Hz (tests/test_integrator.py, tt, 27 C).

Bench
-----

``benches/integrator_ac.sp`` drives IREF and IIN with the PTAT current
I_REF0 (T / 300.15 K) from B sources on ``temper``, with I_REF0 = 0.7823 nA
and no trim at any corner. IOUT is held at ``vout`` (0.7 V unless signoff
gives another value) by a voltage source, which also senses the output
current. A unit AC current on IIN gives H = i(vout), whose phase is 0 at low
frequency.

The pole is fitted from the magnitude. With g the magnitude of H at 0.05 Hz
and m its magnitude at 50 Hz, the bench prints the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - pole_hz
     - 50 / sqrt((g/m)^2 - 1)
   * - gain_err_pct
     - 100 (g - 1)
   * - phase_deg
     - lag at 50 Hz less atan(50 / pole_hz), positive for a lag
   * - input_v
     - V(vr) - V(a) at the operating point

A failed measure voids the run, and a magnitude that has not fallen at 50 Hz
prints no figure.

Results
-------

The figures below come from ``signoff sim signoff/lognotch.toml integrator
--corner CORNER --schematic`` at each corner, with IOUT at 0.7 V and VDD at
3.3 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - pole_hz (Hz)
     - gain_err_pct (%)
     - phase_deg (deg)
     - input_v (V)
   * - tt, 27 C
     - 50.147
     - 0.1221
     - 0.577
     - 0.804
   * - tt, 0 C
     - 50.062
     - 0.1136
     - 0.606
     - 0.864
   * - tt, 70 C
     - 50.217
     - 0.1228
     - 0.541
     - 0.708
   * - ss, 0 C
     - 50.038
     - 0.0845
     - 0.605
     - 0.905
   * - ss, 70 C
     - 50.190
     - 0.1062
     - 0.541
     - 0.749
   * - ff, 0 C
     - 50.089
     - 0.1400
     - 0.608
     - 0.823
   * - ff, 70 C
     - 50.246
     - 0.1388
     - 0.541
     - 0.667

The simulated pole at tt and 27 C lies 0.3 % above the hand value, and across
the seven corners it stays within 0.5 % of 50 Hz with the untrimmed PTAT
reference.

After extraction
~~~~~~~~~~~~~~~~

The figures below come from ``signoff run signoff/lognotch.toml``, which
simulates the netlist that Magic extracts from the layout, with the wiring
capacitance of every net (doc/layout.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - pole_hz (Hz)
     - gain_err_pct (%)
     - phase_deg (deg)
     - input_v (V)
   * - tt, 27 C
     - 49.636
     - 0.1220
     - 1.119
     - 0.804
   * - tt, 0 C
     - 49.552
     - 0.1136
     - 1.152
     - 0.864
   * - tt, 70 C
     - 49.706
     - 0.1227
     - 1.076
     - 0.708
   * - ss, 0 C
     - 49.528
     - 0.0845
     - 1.152
     - 0.905
   * - ss, 70 C
     - 49.679
     - 0.1061
     - 1.077
     - 0.749
   * - ff, 0 C
     - 49.577
     - 0.1400
     - 1.153
     - 0.823
   * - ff, 70 C
     - 49.734
     - 0.1388
     - 1.076
     - 0.667

Extraction lowers the pole by about 1 %. Of the 0.57 pF that it adds to node
c, 0.36 pF is metal4 over the bottom plates inside the MIM units, which
Magic counts in parallel with the device (doc/layout.rst), and the rest is
wiring of c to VSS and to its neighbours. With IOUT held at 0.4 V or 0.9 V
the pole moves by less than 0.001 Hz and the gain error stays between 0.071 %
and 0.158 %. At ss, 0 C and 3.0 V the pole is 49.525 Hz and the gain error
0.003 % to 0.038 % over the same range.

The excess phase doubles after extraction, to 1.08 degrees to 1.15 degrees,
which misses the stretch limit of 1.0 degree. The extracted wiring adds about
85 fF to each of the loop gate nodes a and e, whose impedance in weak
inversion is near 60 MOhm, and smaller amounts to vr, IIN and the rails. The
row stays on ``signoff/pending`` with its best figure.
