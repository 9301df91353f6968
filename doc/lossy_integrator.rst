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
       NMOS reference diode, which sits at 0.45 V at tt and 27 C.
   * - IIN
     - current in
     - Input current u = I_f + i_in, sourced into the pin. It feeds the
       diode of the input mirror, two units of 10.8/20, which sits at 0.53 V
       at tt and 27 C when i_in is zero. The reference diode is larger
       (twelve units of 11.15/20), so IIN sits 84 mV above IREF.
   * - IOUT
     - current out
     - State current y = I_f + i_out, sourced out of the pin into a load
       held between 0.4 V and 0.9 V.

The pin voltages come from ``ophelin sim benches/integrator_op.sp`` at tt and
27 C (IREF 0.52 V and IIN 0.61 V at ss and 0 C, 0.35 V and 0.44 V at ff and
70 C, with ``--corner`` and ``--temp``).

Circuit
-------

Loop
~~~~

The loop has four devices. Each is four
pfet_g5v0d10v5 units of w = 9.3 um and l = 20 um in parallel, with its bulk
tied to its source. The size comes from ``ophelin size`` (section "Sizing").

.. list-table::
   :header-rows: 1

   * - Device
     - Instances
     - Source
     - Gate
     - Drain (through its cascode)
     - Current
   * - D1
     - XD1A to XD1D, cascode XD1CAS
     - vr
     - a
     - a
     - u, drawn out of node a
   * - M3
     - XM3A to XM3D, cascode XM3CAS
     - c
     - a
     - VSS
     - i3
   * - D2
     - XD2A to XD2D, cascode XD2CAS
     - c
     - e
     - e
     - I_f, sunk at node e
   * - M4
     - XM4A to XM4D, cascode XM4CAS
     - vr
     - e
     - IOUT
     - y

Around the loop V_SG(D1) + V_SG(D2) = V_SG(M3) + V_SG(M4), so u I_f = i3 y.
Node c is fed 2 I_f from VDD and loses I_f through D2 and i3 through M3, so
C_int d(V(vr) - V(c))/dt = i3 - I_f, and M3 carries I_f at DC. With
y = I_f exp((V(vr) - V(c)) / (n UT)) this gives y' = I_f (u - y) /
(n UT C_int), which is the cell's function with w0 = I_f / (n UT C_int).

C_int is 56 cap_mim_m3_1 units of 30 um by 30 um in parallel (XC0 to XC55),
101.8 pF, with one plate on c and the other on vr. It was 28 units until the
sizing doubled it (section "Sizing").

Rail
~~~~

D1 and M4 take their source from the internal rail vr instead of VDD. The rail
is made by XR1 and XR2, two diode-connected pfet_g5v0d10v5 of 10/10 in
parallel, which carry the currents of D1, M4 and the vb stack (4 I_f) and hold
vr 0.88 V below VDD at tt and 27 C (0.97 V at ss and 0 C, 0.75 V at ff and
70 C). The loop equation does not depend on the rail, because D1 and M4 share
it. At DC V(c) equals V(vr) within 40 uV at tt, ss and ff at 0 C, 27 C and 70 C, so the 2 I_f source
at node c keeps the full rail drop as headroom.

Cascodes and the vb stack
~~~~~~~~~~~~~~~~~~~~~~~~~

The thick PMOS has a large output conductance in weak inversion, so every loop
device must see the source-drain voltage of its partner. Each loop device has
a 12/3 cascode, and all four cascode gates sit on vb. The vb stack is four pfet_g5v0d10v5 of 3.2/20 in series below vr (XVB1 to XVB4) with their gates on vb, biased at 2 I_f by XNVB1 and XNVB2, and it puts vb about 1.0 V below vr. The stack and the cascodes were widened when I_f doubled, so that every device stays below an inversion coefficient of 0.1 while the loop devices keep their drain voltage (section "Sizing"). Every loop
device then runs at the following source-drain voltages.

.. list-table::
   :header-rows: 1

   * - Corner
     - D1
     - M3
     - D2
     - M4
   * - tt, 27 C
     - 187.4 mV
     - 192.0 mV
     - 187.4 mV
     - 190.1 mV
   * - ss, 0 C
     - 170.5 mV
     - 174.5 mV
     - 170.6 mV
     - 172.6 mV
   * - ff, 70 C
     - 213.6 mV
     - 219.2 mV
     - 213.6 mV
     - 217.3 mV

These come from the same runs as the pin voltages. The spread is below 5 mV
at each corner, inside the 10 mV budget for the drain match.

Bias mirrors
~~~~~~~~~~~~

IREF enters a wide-swing cascoded NMOS diode. The bottom device of the
reference is twelve nfet_g5v0d10v5 units of 11.15/20 (XNREFA to XNREFL), and
its gate is tied to the drain of its 4/2.5 cascode XNREFCAS, whose gate is
vcn. The copies that feed the loop repeat those twelve units and that
cascode, and the copies that only bias the cell (XNVB1A to XNBPL) repeat the
twelve units without a cascode. IIN enters a second diode of the same form,
two units of 10.8/20 (XNINA, XNINB) with the cascode XNINCAS, whose copy sinks u
from node a. The input mirror's gates sit on the signal pin, so it is sized
as a signal device and not as a bias bank (section "Sizing").

.. list-table::
   :header-rows: 1

   * - Bank
     - Copy
     - Node
     - Current
   * - NMOS, from IREF
     - XNEA to XNEL, XNECAS
     - e
     - I_f, sunk (the D2 current)
   * - NMOS, from IREF
     - XNPA to XNPL, XNPCAS
     - gp
     - I_f, sunk (the PMOS reference)
   * - NMOS, from IREF
     - XNVB1A to XNVB1L, XNVB2A to XNVB2L
     - vb
     - 2 I_f, sunk (the vb stack)
   * - NMOS, from IREF
     - XNBPA to XNBPL
     - vcp
     - I_f, sunk (the PMOS cascode bias)
   * - NMOS, from IIN
     - XNOA, XNOB, XNOCAS
     - a
     - u, sunk (the D1 current)
   * - PMOS, from gp
     - XPS1A to XPS1P, XPS1CAS and XPS2A to XPS2P, XPS2CAS
     - c
     - 2 I_f, sourced
   * - PMOS, from gp
     - XPBNA to XPBNP
     - vcn
     - I_f, sourced (the NMOS cascode bias)

The PMOS bank is the mirror image of the NMOS bank, with its reference diode
at gp (sixteen units of 12/20, XPREFA to XPREFP, and the 12/3 cascode XPREFCAS), its cascode gates on vcp and its bias copy XPBN of sixteen units
without a cascode. The cascode gates are made by two diodes, XNBN of 1.2/20 for vcn and XPBP of 1.5/20 for vcp. The supply current is about 9.4 I_f, 14.8 nA at tt and
27 C in the same operating point (13.6 nA at 0 C and 16.9 nA at 70 C, which
follow the PTAT reference).

Model bins
~~~~~~~~~~

The kit's models of both devices are binned, with length edges at 2 um, 4 um
and 8 um and width edges at 3 um, 5 um (nfet) and 7 um among others. A device
drawn exactly on an edge takes one bin's model or the other's depending on
how its size is written, and the two models disagree. With the cascodes at
l = 2 um and 4 um the schematic, whose sizes Hdl21 writes as expressions, and
the extracted netlist, whose sizes Magic writes as numbers, gave DC gains of
1.0003 and 0.9983 at ss and 0 C from identical connectivity. Every size of
the cell therefore lies inside one bin (cascodes of 12/3 and 4/2.5;
``ophelin size`` steps a width off an edge), and ``ophelin netlist`` refuses a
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
     - 101.81 pF
     - 56 units of 2 fF/um^2 times (30 um + 0.15 um)^2, with sw_cap_mim_ca
       and sw_cap_mim_dw read from the kit's parameters_cap_nom.spice by
       ``ophelin.devices``, which the mapping of every design takes too
   * - n
     - 1.8934
     - the slope case of the device table (``ophelin.characterise``), tt,
       27 C: one 9.3/20 unit at a quarter of I_f, since the four units of a
       loop device share it, at V_SD = 0.2 V, over the decade around 0.392 nA
   * - UT
     - 25.865 mV
     - kT/q at 27 C
   * - n UT
     - 48.97 mV
     - product of the two rows above
   * - I_f
     - 1.5664 nA
     - 2 pi f0 C_int n UT with f0 = 50 Hz
   * - hand pole
     - 50.00 Hz
     - I_f / (2 pi C_int n UT)

n depends on the current density, and I_f depends on n, so the calculation
starts from n = 2 and repeats the slope run at each new I_f. The first slope
run, at 1.6546 nA, gives n = 1.8956, and the second, at 1.5682 nA, gives 1.8934. The change is below 0.5 %, so the second value is kept.

The unit ratios follow from the loop. I_REF is I_f, node e sinks I_f, node c
is fed 2 I_f and loses I_f through D2, so M3 carries I_f at DC, and the
input and output both carry I_f. The bench's ``iref0`` is 1.567 nA, 0.04 % above I_f. Every bench of the project takes the same
value, because the cells of lognotch share one reference.

The comparison with simulation is tight enough to catch the usual mistakes.
With the bench's 1.567 nA, using UT in place of n UT predicts a pole of
94.7 Hz, and counting C_int twice predicts 25.0 Hz, against the hand value of
50.00 Hz and the simulated 49.98 Hz (tests/test_integrator.py, tt, 27 C).

Bench
-----

``benches/integrator_ac.sp`` drives IREF and IIN with the PTAT current
I_REF0 (T / 300.15 K) from B sources on ``temper``, with the bench's I_REF0 (``iref0``) at 1.567 nA, 0.04 % above the I_REF0 of 1.56637 nA that ``ophelin design`` maps (page "Synthesis and mapping"), and no trim at any corner. IOUT is held at ``vout`` (0.7 V unless signoff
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
--schematic``, which runs every corner, with IOUT at 0.7 V and VDD at 3.3 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - pole_hz (Hz)
     - gain_err_pct (%)
     - phase_deg (deg)
     - input_v (V)
   * - tt, 27 C
     - 49.943
     - 0.0839
     - 2.065
     - 0.816
   * - tt, 0 C
     - 49.840
     - 0.0728
     - 2.184
     - 0.876
   * - tt, 70 C
     - 50.032
     - 0.0889
     - 1.924
     - 0.720
   * - ss, 0 C
     - 49.816
     - 0.0538
     - 2.173
     - 0.916
   * - ss, 70 C
     - 50.007
     - 0.0773
     - 1.919
     - 0.761
   * - ff, 0 C
     - 49.866
     - 0.0915
     - 2.196
     - 0.835
   * - ff, 70 C
     - 50.060
     - 0.1000
     - 1.929
     - 0.680

The simulated pole at tt and 27 C lies 0.05 % below the hand value, and across the seven corners it stays within 0.3 % of 50 Hz with the untrimmed PTAT
reference. The excess phase is about 2 degrees, four times that of the cell
before its sizing, because the loop devices grew from 100 um^2 to 744 um^2 of
gate each while C_int only doubled (section "Sizing").

After extraction
~~~~~~~~~~~~~~~~

The figures below come from ``signoff run signoff/lognotch.toml``, which
simulates the netlist that Magic extracts from the layout, with the wiring
capacitance of every net (page "Layout").

.. list-table::
   :header-rows: 1

   * - Corner
     - pole_hz (Hz)
     - gain_err_pct (%)
     - phase_deg (deg)
     - input_v (V)
   * - tt, 27 C
     - 49.529
     - 0.0838
     - 2.956
     - 0.816
   * - tt, 0 C
     - 49.422
     - 0.0727
     - 3.082
     - 0.876
   * - tt, 70 C
     - 49.623
     - 0.0889
     - 2.807
     - 0.720
   * - ss, 0 C
     - 49.399
     - 0.0536
     - 3.072
     - 0.916
   * - ss, 70 C
     - 49.597
     - 0.0773
     - 2.803
     - 0.761
   * - ff, 0 C
     - 49.447
     - 0.0915
     - 3.093
     - 0.835
   * - ff, 70 C
     - 49.650
     - 0.1000
     - 2.811
     - 0.680

Extraction lowers the pole by about 0.8 %, mostly through the capacitance
that the layout adds to node c beside C_int (page "Layout"). With IOUT held
at 0.4 V or 0.9 V the pole moves by less than 0.001 Hz and the gain error
stays between 0.043 % and 0.141 %. At ss, 0 C and 3.0 V the pole is 49.428 Hz and the gain error -0.026 % to 0.006 % over the same range.

The excess phase rises to 2.84 degrees to 3.15 degrees after extraction, so
the stretch limit of 1.0 degree is missed by three times. The wiring adds to
the gate load of the loop nodes a and e, whose impedance in weak inversion is
near 30 MOhm at this I_f. The phase is systematic (it moves by 0.3 degrees
over the seven corners), and the damping trim's default code corrects it in
lognotch: the lognotch architecture ("Parasitic capacitance") puts the
correction at about -1.2 % of k for each 0.5 degree. The row stays on
``signoff/pending`` with its best figure.

Mismatch
--------

The project rows ``integrator_gain_spread`` (sigma of the gain error, at most
3.5 %) and ``integrator_pole_spread`` (sigma over mean of the pole, at most
0.03) hold on 40 fixed-seed mismatch samples at each of the seven corners.
The rows come from the same runs as the tables above.

.. list-table::
   :header-rows: 1

   * - Netlist
     - gain_err_pct sigma (%)
     - pole sigma / mean
     - worst corner
   * - schematic
     - 2.098 to 2.483
     - 0.0124 to 0.0144
     - ff, 0 C
   * - extracted
     - 2.201 to 2.641
     - 0.0103 to 0.0121
     - ff, 0 C for the gain, ss, 0 C for the pole

The spread in per cent grows as 1/T, since the threshold mismatch is fixed in
volts and n UT of the PMOS is proportional to T, so the cold corners are the
worst. The schematic and the extracted netlist draw different samples from the same seeds: their devices are equal (``ophelin weights`` gives the same weights on both), but they stand in a different order.

Sizing
------

The cell as first built had a sigma of 11.3 % on its DC gain and 9.5 % on its
pole at tt (``ophelin weights lossy_integrator`` on the netlist of that cell,
with C_int of 28 units and I_REF0 = 0.7823 nA). Its sizes now come from
``ophelin size lossy_integrator``, which writes ``designs/lossy_integrator.toml``
from the sizing source ``designs/lossy_integrator.sizing.toml``. The design
file is committed, its first line names its generator, and ``make size``
fails when the file differs from what the command writes now.

Weights
~~~~~~~

``ophelin weights CELL`` puts a voltage source in series with the gate of
every transistor in a copy of the netlist and runs the cell's bench once at
the nominal point and once with each source at +1 mV and -1 mV. The sources
are shared among ngspice sessions, one a worker. A step is a rise of the
threshold's magnitude (+1 mV on a PMOS gate, -1 mV on an NMOS gate), so the
weight of a device is the central difference of each figure per volt of
threshold, the pole in per cent of its nominal value and the gain error in
per cent. Each weight times the device's threshold sigma, the kit's
sw_mm_vth0 over sqrt(W L) (page "Device characterisation"), is the device's share, and the
shares add in power because the kit draws each device on its own. A device
whose stepped runs fail stops the command with its name: the failed session
is run again one device at a time, because ngspice writes its own errors out
of order with the bench's output.

Two checks hold the method. A mirror of two nfet_g5v0d10v5 in weak inversion
has the weights -gm/I_out on the output device and +gm/I_out on the diode in
closed form, and ``tests/test_weights.py`` finds both within 1 % (the errors
are near 0.004 % and 0.16 %). ``ophelin weights lossy_integrator --check``
holds each predicted sigma to 40 fixed-seed samples of the same bench at the
kit's mismatch corner tt_mm, within 25 %, and ``make weights`` runs it in CI.
On the sized cell it gives the figures below. The same seeds have given
other samples since the writers give the kit parameters as plain numbers
(README, "Hdl21 and the kit"), while the prediction stayed the same
(``make weights`` at 5a05ad0 and at db95394). Why ngspice draws otherwise was
not looked into.

.. list-table::
   :header-rows: 1

   * - Figure
     - predicted sigma
     - 40 samples at tt_mm, 5a05ad0
     - ratio
     - 40 samples at tt_mm, db95394
     - ratio
   * - pole_hz
     - 1.352 %
     - 1.358 %
     - 0.995
     - 1.460 %
     - 0.926
   * - gain_err_pct
     - 2.472 %
     - 2.311 %
     - 1.070
     - 2.274 %
     - 1.087

Over 200 samples of the same bench (``ophelin weights lossy_integrator --check
--samples 200 --seed 1001``, seeds 1001 to 1200, not run in CI) the sigmas are
2.440 % on the gain and 1.320 % on the pole, against the predicted 2.472 % and
1.352 %. The five sets of 40 samples within them, each run as such with
``--samples 40`` and ``--seed`` 1001, 1041, 1081, 1121 and 1161, give gain
sigmas of 2.817 %, 2.424 %, 2.432 %, 2.362 % and 1.820 %, and pole sigmas of
1.182 % to 1.496 %: a sigma from 40 samples lies up to a quarter away from the
sigma itself. The last set misses the check's 25 % (ratio 1.36), so the check
in CI holds the prediction to one draw, seeds 1 to 40, and the 200 samples are
the better measure.

Method
~~~~~~

The sizing source holds the design at its starting sizes, the targets, the
phase budget and the groups. A group is a key of the design file whose units
all take one size, with the transistors that it sizes. ``ophelin size``
weighs a netlist of the starting sizes and scales each group's variance with
its area, which holds while the devices stay in weak inversion, where
dI/I = dVt / (n UT) whatever their size.

- The signal groups have their gates on signal nodes: the loop devices on
  nodes a and e, and the input mirror on IIN. A node of gate capacitance
  C_node and current I_f has its pole at C_int / C_node times f0, so the
  excess phase of a group is estimated by hand as its gate area times
  C_ox (1 - 1/n) over C_int. The signal groups share the phase budget so
  that their summed variance is least, each at an area proportional to
  sqrt(variance coefficient / phase per area).
- The bias groups have static gates and cost only area. They take the least
  total area that keeps each figure's variance, less the part of the signal
  and fixed groups, within its target. The solution is
  a_g = sqrt(sum over figures of lambda_f c_gf / N_g), with c_gf the group's
  variance times its unit area and N_g its count of units, and the two
  multipliers are found in turn until neither moves.
- The fixed groups keep their size, and their variance is counted. They are
  the cascodes, the vb stack, the rail and the cascode-bias diodes, whose
  weights are at most a few per cent of the others'.

A unit wider than 13 um would lie more than 15 um from the tap strip under
its row, against the latch-up rules LU.2 and LU.3, so a wider unit is split
into equal units of the same length, which keeps the device's area. The weights are not quite independent of size: n of a wide nfet_g5v0d10v5
far below moderate inversion is lower than that of the narrow starting unit
(page "Device characterisation"), which raises its weight. ``ophelin size`` therefore makes
two steps, the second from the weights of the first step's sizes. Run again
on the committed benches, it writes the same design file, which ``make size``
checks.

The targets are 0.7 times the limits of the rows at 27 C: 2.45 % for the
gain and 2.1 % for the pole. The spread in per cent is 1.1 times larger at
0 C, and a sigma taken from 40 samples scatters by more than 10 % from one
set of seeds to the next (the table above), so the worst corner needs a
margin on both counts. The phase budget is 3 degrees of the hand estimate,
against 2.8 degrees to 3.2 degrees of excess phase after extraction.

Results
~~~~~~~

From ``build/design/lossy_integrator.sizing.json``, which ``ophelin size``
writes beside the design file. The variance shares are those of each
figure's variance at the starting sizes (before) and at the sizes chosen
(after). The phase is the hand estimate.

.. list-table::
   :header-rows: 1

   * - Group
     - role
     - before, W/L um x units
     - after, W/L um x units
     - gate area after (um^2)
     - gain share before / after
     - pole share before / after
     - phase after (deg)
   * - loop
     - signal
     - 5/10 x 8
     - 9.3/20 x 16
     - 2976
     - 0.179 / 0.511
     - 0 / 0
     - 2.32
   * - input_unit
     - signal
     - 2.5/10 x 4
     - 10.8/20 x 4
     - 864
     - 0.059 / 0.151
     - 0 / 0
     - 0.68
   * - nmos_unit
     - bias
     - 2.5/10 x 12
     - 11.15/20 x 72
     - 16056
     - 0.248 / 0.161
     - 0.266 / 0.423
     -
   * - pmos_unit
     - bias
     - 2.5/10 x 8
     - 12/20 x 64
     - 15360
     - 0.513 / 0.154
     - 0.734 / 0.540
     -
   * - the seven fixed groups
     - fixed
     - set in the sizing source
     - unchanged
     - 812
     - 0.001 / 0.023
     - 0.001 / 0.037
     -

The predicted sigmas go from 11.1 % to 2.45 % on the gain and from 9.3 % to
1.32 % on the pole (the starting sizes with C_int of 56 units, ``ophelin
size``). The transistors' gate area goes from 1538 um^2 in the cell as first
built to 36 068 um^2, and the cell from 33 959 um^2 to 1.081e5 um^2, 352.0 um by 306.3 um (``signoff run signoff/lognotch.toml``, figure
lossy_integrator.area_um2, and ``ophelin layout``), of which the
MIM array of 56 units is about 0.055 mm^2.

The five largest device shares of the variance change as follows, before
from ``ophelin weights lossy_integrator`` on the cell as first built and after
from the same command on the sized cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - before
     - after
   * - gain_err_pct
     - XPREFA 0.169, XPREFB 0.169, XNPA 0.064, XNPB 0.064, XNEA 0.064
     - XNOA 0.037, XNOB 0.037, XNINA 0.037, XNINB 0.037, XM3B 0.031
   * - pole_hz
     - XPREFA 0.241, XPREFB 0.241, XNPA 0.092, XNPB 0.092, XPS1A 0.060
     - XNPJ 0.025, XNPI 0.025, XNPH 0.025, XNPK 0.025, XNPB 0.025

Before the sizing the bias banks carried 76 % of the gain variance and all of
the pole's, because their units were as small as the loop's. After it the
loop devices carry half of the gain variance, and no single device more than
4 %.

Choices
~~~~~~~

C_int was doubled to 56 units. The excess phase of a loop device goes as its
gate area over C_int, and its variance as one over its gate area, so their
product falls as 1/C_int. A trial of the sizing step on the cell as first built (28 units, 0.7823 nA, targets at 0.8 of the limits) found no sizing within a hand phase of 3 degrees and needed 28 700 um^2 of transistors at 4 degrees. That trial was a script outside the repository, which called the sizing step's signal and bias functions of that hour on the weights of the cell as first built, and it was not kept; with 56 units the tighter targets of 0.7 are met at 3 degrees. I_f doubles with C_int, to 1.567 nA, and every bench of the
project now runs at that reference.

The bias current at node c stays a difference. Node c is fed 2 I_f and loses
I_f through D2, so M3's current, which sets the pole, and the DC gain
I_D2 / i3 carry the PMOS bank's errors twice. The weights show it: before
the sizing XPREFA moved the pole by 1.9 % per mV, where a unit of a plain
mirror of two units moves its copy by 1.0 % per mV.
The follower by which the scalers avoid this does not carry over: in a
scaler M3 carries a DC current and its drain can be held at a sink, but in
the integrator i3 carries the signal, so a sink at M3's drain needs an
inverting copy of i3 back onto node c. That copy is a mirror on the signal
path, whose mismatch enters gain and pole with weight 1 and whose gate load
adds a pole on the signal path, and excess phase is the binding constraint of
the cell. The bias banks cost only area, and after the sizing they carry 32 % of the gain variance. Node e is already lightly loaded: it carries the gates
of D2 and M4 and the drains of XD2CAS and XNECAS, and nothing else.
The design review keeps the reason (page "Design review", row P16).

What the sizes imply for lognotch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``ophelin weights`` also sums each device's weights into the terms of the
notch, for two integrators of these sizes drawn independently and with the
scalers left out: -2 e_w1 - 4 e_g1 + 2 e_w2 for the notch residual and
0.5 e_w1 + 0.5 e_w2 + e_g2 for the relative f0 error. These are the terms of
the zero of the ideal loop's numerator, which ``tests/test_weights.py`` finds
again from the transfer function. The lognotch architecture ("Notch depth and
its sensitivities" and "Trims") gives +4 e_g1 and 0.75 e_g2, where the
second is the term of its pole frequency and not of the notch (page "Design
review", row P39). With the plan's terms the figures were 0.119 and 1.73 %.

.. list-table::
   :header-rows: 1

   * - Quantity
     - sigma
     - PMOS share
     - budget
   * - untrimmed residual
     - 0.091
     - 0.68 of the variance, 0.82 of the sigma
     - PMOS share below 0.2
   * - untrimmed f0
     - 2.28 %
     - 0.68 of the variance
     - below 4 %

(``ophelin weights`` at tt and 27 C.) The f0 sigma is inside its budget, so
the notch-frequency trim's 25 % covers the MIM corners (11 %) and 3.5 sigma
(8.0 %). The residual sigma sets the damping trim's range at 3.5 sigma / 3 =
11 % of k, inside the 20 % that the trim provides. With the sized scalers the
whole block's figures are on page "Translinear scaler".

``ophelin size`` also characterises every transistor of the sized netlist at tt, ss and ff at 0 C, 27 C and 70 C, and stops on one at an inversion coefficient of 0.1 or more. The highest are the vcp diode (0.089), the vb stack (0.073) and the vcn diode (0.057), each at its worst condition; the loop devices stay below 0.003 and the bias units below 0.001. The vcn diode was 0.5/20 until this check was widened from tt and 27 C to the nine conditions, and it then stood at IC 0.11 to 0.14 at 70 C.

The PMOS share is not met. The loop devices are PMOS and reach the residual
through 4 e_g1, and they carry half of the gain variance. A sigma share of
0.2 would need the PMOS variance cut about fiftyfold (eightfold for 0.2 of
the variance), most of it in the loop devices, whose gate load on nodes a
and e grows with their area; the phase would rise in proportion. The
trimmed residual will therefore drift with temperature more than the
architecture planned, by about 12 % of the PMOS part from 27 C to 70 C. The
miss stands on ``signoff/pending`` (ophelin:budget:pmos_share) with this
figure.
