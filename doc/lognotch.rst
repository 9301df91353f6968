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
       which is a cascoded NMOS diode. At f0 the sum e1 into XI1 swings 2Q,
       about 4 times the input, so a mains component above about I_f/4 peak
       cuts it off and fills the notch.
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
PMOS diode gb, with r = 0.9 + code/90. Each cascoded PMOS copy on gb gives
one I_f: into the IREF port of each of the six cells, into ktrim's IREF and
into the NMOS diode gn; one more, without cascode, feeds the vcn diode. The
copies have 8 units and the master diode 9 (12/20 um units, each under its
own 12/3 um cascode), so

.. code-block:: text

   I_f = (8/9) r(FTRIM) I_REF

which is 1.106 I_REF at ftrim's centre code 31 and 1.126 I_REF at the default
code 33. The ratio takes up the block's own f0 error at the trim's centre,
so the default code stays near the middle of ftrim's range and the rows
``ftrim_low`` and ``ftrim_high`` keep their margin about it (row P32 of the
design review). It was 6/7 until the sized scalers lowered f0 by 3.6 % (row
P40).

Each cell makes its own bias currents from the I_f at its IREF port, as the
cell does on its own. ktrim makes k I_f twice from its I_f, and each output
sinks the bias I_DC1 of one k scaler at its node e. The cascoded diode gn
(two 10.8/20 um units) carries I_f, and one unit of it on each a scaler's
node e sinks that scaler's I_DC1 = 0.5 I_f. The cascode gates of the block's
own mirrors are long diodes fed by uncascoded copies: vcn a 1.2/20 um NMOS
diode fed from gb, and vcp a 1.5/20 um PMOS diode fed by a copy of the vcn
diode. vcp is fed from no copy under the cascodes that it biases, so the bank
has no operating point without current (row P29 of the design review).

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

Default codes
-------------

The codes of both trims are values of ``designs/notch50.toml`` ([trims]),
chosen once by ``ophelin codes`` from the ac bench on the schematic at tt,
27 C and 3.3 V, and committed. CI never chooses them again, every bench takes
them from build/design/lognotch_params.spice (written by ``ophelin design``
beside I_REF0), and the trim rows ``ftrim_*`` and ``ktrim_*`` measure their
ranges about them. Step 7 chooses them again from the extracted run.

``ophelin codes`` first runs ftrim four codes either side of the design's
code, at its KTRIM code. One code serves both the 50 Hz notch and the 60 Hz
notch of the reference scaled by 6/5, whose frequencies lie in the windows of
rows f0_50 (48.5 Hz to 51.5 Hz) and f0_60 (58.2 Hz to 61.8 Hz) of the
specification, read from ``signoff/lognotch.limits.toml``. From the ratio of
the two notch frequencies in those runs it finds the f0 that leaves both
equally far inside their windows, draws the straight line through the two
runs to the code that gives it, and runs that code and two on each side,
and more outward while the best code lacks a neighbour. The code whose two
notches lie farthest inside their windows is chosen. It then runs every eighth
KTRIM code from 0 up to the last with k at most 1.7, where a notch still
exists, and every code within seven of the deepest; the deepest is chosen. A
best code at either end of a trim's range, or one whose neighbours were not
run, is refused, and so is a run that printed no f0, f0_60 or depth.

.. list-table:: ``ophelin codes --write`` with the sized scalers, tt, 27 C, 3.3 V
   :header-rows: 1
   :widths: 20 20 60

   * - Trim
     - Code
     - Measured
   * - FTRIM
     - 33
     - f0 of 49.41 Hz, 49.81 Hz, 50.21 Hz, 50.61 Hz and 51.01 Hz at codes 31
       to 35 (KTRIM 74), and f0_60 of 58.22 Hz, 58.68 Hz, 59.14 Hz, 59.61 Hz
       and 60.07 Hz, so 0.02 Hz, 0.48 Hz, 0.95 Hz, 0.89 Hz and 0.49 Hz inside
       the windows
   * - KTRIM
     - 74
     - depth 35.5 dB, 58.3 dB and 36.6 dB at codes 73, 74 and 75; 19.7 dB at
       the centre code 80

The ratio of the two notches is 1.178, not 1.2, so the code nearest 50 Hz
(32) put the 60 Hz notch 0.48 Hz inside its window at tt and 0.06 Hz outside
at ss and 0 C (``signoff run`` with FTRIM 32, KTRIM 74). Balancing both
windows moves it one step up (row P42).

Before the sizing of the scalers, at af7cf2e, the chooser took the code
nearest 50 Hz: FTRIM 32 and KTRIM 73, with f0 of 50.01 Hz at code 32 and a
step of 0.41 Hz (0.8 % of f0), and depth 34.4 dB, 48.8 dB and 38.3 dB at
KTRIM 72, 73 and 74.

The KTRIM code is 6 steps below the centre, k(74) = 1.45 against 1.5. The
damping trim corrects the excess phase of the integrators and the block's
copies on the x2 path, and the difference of the matched scalers' lags (page
"Translinear scaler", section "Phase").

Benches
-------

Both benches drive IREF with the PTAT I_REF0 (T / 300.15 K) and IIN with I_f
at DC, tie the trim pins to the committed codes through B sources on the
binary digits of v(kcode) and v(fcode), and hold IOUT at 0.7 V (``vout``),
where the current into the source is the output. The input, the IOUT hold and
the code pins come from ``benches/lognotch_sources.sp``, which every bench of
the block includes, so a change of pins or of the code scheme is made there
once.

Each bench keeps its supply and reference ahead of the include. The ac bench
scales its reference by v(scale) (``vscale``, altered to 1.2 for the 60 Hz
notch), which the op bench does not have, and ngspice numbers the nodes in the
order they first appear, which moves the op within its tolerance. With the
supply after the reference, or the reference after the include, the ac bench
at tt and 3.3 V gave a depth of 58.331 dB or 58.337 dB for 58.328 dB (copies of
the tt run of ``signoff sim signoff/lognotch.toml ac --schematic --corner tt``
at 83a6c3c, run with ngspice outside the repository).

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Bench
     - Figures
     - Method
   * - ``benches/ac.sp``
     - gain_0p5_db, gain_150_db, gain_50_db, f0_hz, depth_db, f0_60_hz,
       depth_60_db
     - one ac sweep of 400 points a decade from 0.5 Hz to 150 Hz for the
       passband gains and the 50 Hz notch, and one more with the reference
       scaled by 6/5 for the 60 Hz notch
   * - ``benches/op.sp``
     - idd_ua
     - the current out of VDD at the operating point

Each notch is the least gain of its sweep, and of equal least points the one
of lowest frequency is taken. Near the notch the complex gain is
a straight line in frequency, so f0 and the least gain come from the line
through the least point and the lower of its neighbours. At tt and 27 C, with
KTRIM at 70, the line gives 49.6207 Hz and 26.261 dB where a fine sweep of
0.2 mHz steps about it gives 49.6341 Hz and 26.2625 dB (a copy of the bench
with the fine sweep added, run with ``ophelin sim`` outside the repository).
A least gain on either end of the sweep is no notch, so the bench prints an
error and no f0 or depth. Every notch of the faults below, from 26 Hz up,
lies well inside the sweep.

One search serves both sweeps, and it finds the least point with ngspice's
vector functions. The ``while`` loop over the 991 points of each sweep that
it replaced took about two thirds of a run: one ac run at tt took 25.3 s with
the loop and 8.5 s without, with the same figures to the last of ngspice's ten
digits (the fastest of eight alternating runs of each, ``ngspice -b`` on one
core in copies of the tt run folder of ``signoff sim signoff/lognotch.toml ac
--schematic --corner tt`` at 8835ae1 and at 83a6c3c, on a machine loaded by
other work). ``tests/test_ac_bench.py`` runs the bench on stand-ins of the
block: an ideal notch (a known depth, a notch on the second and the last but
one point, on an end point and outside the sweep, and a notch between two
points nearer the upper one and nearer the lower one, so that the line takes
each neighbour), two notches of exactly equal least gain
(``tests/cases/ac_equal_notches.spice``) and a block that sources nothing.

Simulation
----------

The block has 1137 transistors and 112 MIM units. ngspice loads a session of
it in 15 s to 29 s and, from its own start, reaches each op only by gmin
stepping, which takes 10 s to 20 s at the project's reltol of 1e-5 (``rusage``
in copies of the ac bench's deck at cbeb2d0, run with ngspice outside the
repository). In the ac bench of ``signoff run`` at cbeb2d0, the op after the
``alter`` at tt, 0 C and 3.0 V failed gmin and source stepping, and ngspice
fell back to a 10 us transient op and went on with an op that was not settled
(f0_60 of 1.09 Hz, depth 153 dB).

Both benches therefore include build/nodeset/lognotch.spice, which
``ophelin nodeset`` writes from two ops of ``benches/op.sp`` on the schematic
at ss and 0 C, at 3.3 V and at 3.0 V: each node's start is the straight line
in the parameter vdd through the two. From it every op converges directly,
in about 0.2 s: in ``.ci/run`` at 8cf956a none of the 37 runs of the ac bench
(seven corners, 3.0 V and 3.6 V, IOUT at 0.4 V and 0.9 V) needed gmin
stepping. A nodeset made at tt and 27 C did the same everywhere but at ss and
0 C, where gmin stepping still had to finish it (``signoff sim
signoff/lognotch.toml ac --schematic`` at a88b300, 37 conditions in 5 min on
8 cores). ss at 0 C is also where ngspice reaches the op worst from its own
start, so the nodeset is made there.

The figures depend on the nodeset within the op's tolerance, and the nodeset
on where its ops start. One made from ngspice's own start, as on a clean
build, and one made again from it differ in the sixth digit of three nodes
(xdut.nx2d, xdut.xxk1.sf and xdut.xxk2.sf), and a third making repeats the
second. The ac bench at tt gave a depth of 58.328 dB with the first and
58.327 dB with the second, and 62.469 dB and 62.467 dB with IOUT at 0.9 V
(``signoff sim signoff/lognotch.toml ac --schematic --corner tt`` at 3a7f4b2
with each). Figures compared across commits must therefore come from nodesets
made the same way.

When it exists, ``ophelin nodeset`` starts its own ops from the nodeset it
replaces, and every fault's build makes it again, so a faulted block starts
its ops from its own operating point. ngspice refuses a .nodeset expression
on a node that the netlist lacks (a plain number it only warns about), so
when the earlier nodeset names a node that a changed netlist dropped, the ops
run again from ngspice's own start. For the same reason the extracted netlist
of step 7 needs a nodeset made from itself.

The same happens when an op that starts from the earlier nodeset is not
settled, as an op of a faulted block can be: with the damping mirror of the
fault ``missized_k2_mirror`` and the kit parameters written as numbers, the op
at ss, 0 C and 3.0 V from the block's nodeset failed gmin and source stepping,
and from ngspice's own start true gmin stepping settled it (``ophelin nodeset``
on the faulted netlist at 3a7f4b2, and its deck run alone). ``ophelin
nodeset`` therefore runs each op that its start left unsettled again from
ngspice's own start, one supply at a time, and fails only when that op is not
settled either.

Since the writers give every kit parameter as a plain number (README, "Hdl21
and the kit"), a session of the block loads in about 2.6 s, where it took 32.6 s
with the junction geometry written as sky130-hdl21's quoted formulas. One ac
run at tt then takes 8.5 s with its two sweeps (``ngspice -b`` in copies of the
tt run folder of ``signoff sim signoff/lognotch.toml ac --schematic --corner
tt``, with its .spiceinit).

Changes in a session
--------------------

A bench that trims the block changes the codes by ``alter`` of the code
sources, and the temperature and the supply after its trim, all in one
session. The nodeset of the benches does not serve it. It holds every node at
the committed default codes, and each switch node of a trim leg sits at VDD
while its bit is low and about 1.1 V lower, a V_GS of the closed switch,
while it is high. When a code sets a bit, the op starts that node at VDD and
must pull it down through a source follower in weak inversion, and ngspice
fails its direct iteration, fails dynamic gmin stepping and ends by true gmin
stepping. A code that only clears bits converges directly, because the open
switch's PMOS holds its node at VDD.

``ophelin nodeset`` therefore writes build/nodeset/lognotch_trim.spice too,
for benches that change the codes in a session. It holds the same nodes
without the code pins, which the bench's sources drive, and with every switch
node at its value with the switch closed. Two more ops at the complement
codes (FTRIM 30, KTRIM 53), started from the new nodeset without the pins and
the switch nodes, close every switch that the default codes leave open, and
they also fail the command when one is not settled. A switch node that does
not sit at least 0.5 V below its open value when closed fails it too. The
first file is unchanged, so the benches at the default codes keep their
start and their figures (``signoff sim signoff/lognotch.toml ac --schematic
--corner tt`` and the same for op, every printed digit equal before and
after).

Each op below follows an ``alter`` of one code source in one session, with
the other trim at its default. The runs are ``ophelin nodeset --session
DECK --corner C --temp T``, one ngspice a core with four runs at once, and
the time is ngspice's analysis time of the op.

.. list-table::
   :header-rows: 1
   :widths: 18 34 24 24

   * - Start
     - Ops (run)
     - Iterations
     - Time of each op
   * - lognotch.spice
     - FTRIM 34 and 63, KTRIM 75 and 121, and the ops of the trim at 27 C
       and after it (``tests/cases/trim_session.sp`` at ss with its include
       of lognotch_trim.spice replaced by lognotch.spice)
     - 3262 to 6105, by gmin stepping
     - 17 s to 32 s
   * - lognotch.spice
     - FTRIM 0 and KTRIM 0 (the same run)
     - 11
     - 0.8 s
   * - lognotch_trim.spice
     - FTRIM 0 to 63 at ss and 0 C (``tests/cases/trim_sweep.sp``)
     - 9
     - 0.47 s to 0.89 s
   * - lognotch_trim.spice
     - KTRIM 0 to 121 at ss and 0 C (the same run)
     - 9 to 12
     - 0.51 s to 0.86 s
   * - lognotch_trim.spice
     - KTRIM 122 to 127 at ss and 0 C (the same run)
     - 19 to 68, and 3724 at KTRIM 126 by gmin stepping
     - 0.60 s to 1.19 s, and 19 s
   * - lognotch_trim.spice
     - FTRIM 0 to 63 and KTRIM 0 to 127 at ff and 70 C (the same deck)
     - 13 to 15
     - 0.46 s to 1.03 s
   * - lognotch_trim.spice
     - FTRIM 0 to 63 and KTRIM 0 to 127 at tt and 27 C (the same deck)
     - 10 to 16
     - 0.47 s to 0.76 s
   * - lognotch_trim.spice
     - KTRIM 0 to 20, 123 and 126 at ss, 0 C and 3.0 V (the same deck,
       ``--vdd 3.0``)
     - 3634 to 6023, by gmin stepping
     - up to 40 s

At ss and 0 C the k scalers leave regulation from KTRIM 123 up: node f of
each falls from 1.29 V at KTRIM 122 to 0.20 V at 123 and 0.11 V at 127,
where the follower on it is off (copies of the ac bench's deck run with
ngspice outside the repository, at 3.3 V). No code-free start tried reaches
that state and the regulated one alike. From the closed-switch start KTRIM
126 needed gmin stepping. With the nodes f, sf and ns of the k scalers at
their collapsed values, or halfway, most codes below 123 needed it, and with
f or sf left out, KTRIM 123 or 126 still did (the same copies).
``tests/test_nodeset.py`` therefore stops KTRIM at 121.

At ss, 0 C and 3.0 V the low KTRIM codes fail too, from this start and from
the nodeset as written alike (KTRIM 0, 10 and 20 in the copies). There the
cascode above node f of each k scaler has 27 mV across it at KTRIM 74 and
1.6 mV at KTRIM 0, so the node rises with the falling k into a cascode in
triode (the same copies). Every other op of that run converged directly in
9 to 45 iterations. A bench therefore changes the codes at 3.3 V, as the
trim does.

The same copies compared the starts over FTRIM 0, 31, 32, 34 and 63 and
KTRIM 0, 63, 64, 73, 75 and 127. With the switch nodes and the pins left out
of the nodeset an op took 23 to 42 iterations and about 2 s at ss and 0 C,
and 24 to 27 at ff and 70 C. The closed-switch start took 9 (23 at KTRIM 127)
and 13 to 15. Switch nodes written as expressions of the code parameters give
each code its exact start and took 7 to 9 (24 at KTRIM 127) and 13 to 15, but
a code parameter changes only by ``alterparam`` and ``reset``, which reads
the whole deck again in 0.9 s to 1.5 s, more than a whole op from the
closed-switch start.

Supply and temperature
~~~~~~~~~~~~~~~~~~~~~~

ngspice evaluates the nodeset when it reads the deck, so ``alter vdd dc =
3.0`` leaves every start at its 3.3 V value, and the code pins, which follow
the parameter vdd, stay at 3.3 V as well. A trim at 27 C and 3.3 V followed
by ``option temp = 0`` and that ``alter`` reached the op only by gmin
stepping, in 3612 to 5314 iterations and 17 s to 30 s at tt, ss and ff
(``tests/cases/supply_alter.sp`` at 27 C). A change of temperature alone
converged directly, in 19 iterations (a copy of the ac bench's deck outside
the repository). A bench changes the supply by ``alterparam vdd = 3.0`` and
``reset``, which reads the deck again at the new supply, nodeset, supply
source and code pins alike, and keeps a sample's mismatch (a mismatch sample
of those copies gave the same op at 27 C and 3.3 V before and after a
``reset``). ``reset`` also restores the deck's temperature and the code
sources' values, so the temperature and the codes are set again after it:

.. code-block:: text

   alterparam vdd = 3.0
   reset
   option temp = 0
   alter vfcode dc = 20

The op after it then takes 9 iterations at ss, 0 C and 3.0 V, after a trim
op of 10 at 27 C (``tests/cases/trim_session.sp`` at ss, which
``tests/test_nodeset.py`` runs). In the copies outside the repository, with
the MIM capacitors at their low corner and FTRIM 20, it gave 44.5733 Hz and
33.0266 dB at ss, as a session of its own at 0 C and 3.0 V did.

Notch frequency
---------------

The notch lies 7.1 % below the poles of the block's own integrators, and it
drifts from 0 C to 70 C by 1.85 %, four times the 0.47 % of the poles (tt,
schematic, before the sizing of the scalers). Both come from phase lag at
50 Hz, and mostly from the lag of the block's NMOS signal mirrors. Gain
errors of every kind move f0 by less than 0.07 %.

The sensitivities of the ideal loop show why. A lag common to every use of x1
(integrator 1 and the copies of x1) lowers f0 by (k + a)/2, about 0.97, of
the lag in radians, and a lag of the k1 or a1 path by k/2 or a/2 of it. A lag
on the x2 paths fills the notch and leaves f0, and the damping trim takes it
up. The NMOS signal mirrors are 10.8/20 um units at 0.78 nA, and their gate
capacitance against gm gives each 1.0 to 2.1 degrees of lag. Node x1 carries
the diode NX1D and three copies, eight units on a two-unit diode, which is
2.09 degrees. The lag goes as C_gg / g_m, and the NMOS slope factor at this
density falls from 2.10 at 0 C to 1.78 at 70 C, so the lag falls by 22 % and
f0 rises. The PMOS loop's own lag of 1.0 degree hardly moves, as the PMOS
slope factor does not.

The figures come from a copy of the block's netlist with a 0 V source in
series with every signal path, run with the ac bench at tt, 3.3 V, the codes
FTRIM 32 and KTRIM 73, and 0 C, 27 C and 70 C, at 65d4272. The complex
currents of the paths give each cell's and copy's response in the block, and
the loop rebuilt from them gives f0 of 49.593 Hz, 50.011 Hz and 50.508 Hz,
the block's own. Setting each group of parts ideal in every order, and
averaging, splits the offset and the drift into shares that add up exactly.
The decks and the scripts were outside the repository and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Share of the offset at 27 C
     - Share of the drift, 0 C to 70 C
   * - integrator poles, PTAT I_f
     - reference (53.83 Hz)
     - +0.39 %
   * - the bias ratio and ftrim
     - raises the poles by 7.6 %
     - +0.08 %
   * - integrator 1 lag (PMOS loop)
     - -1.74 %
     - -0.08 %
   * - integrator 2 lag, both DC gains
     - -0.08 %
     - +0.03 %
   * - scalers' lag and gains
     - -0.30 %
     - -0.01 %
   * - copies of x1 (NX1)
     - -3.61 %
     - +0.92 %
   * - copy of k1 (NK1)
     - -1.32 %
     - +0.33 %
   * - copy of a1 (NA1)
     - -0.45 %
     - +0.11 %
   * - copies of x2 and u, copies' gains
     - +0.13 %
     - +0.07 %
   * - total
     - -7.36 %
     - +1.83 %

The study with ideal copies puts f0 4 % below the integrators' poles for the
same reason, through the cell's own NMOS input mirror, which carries half of
the integrator cell's 2.1 degrees of excess phase and which the block leaves
out.

The mirrors' part can be removed. With the signal NMOS units drawn at 5.4/10
um and 2.7/5 um (same W/L, same codes), the drift falls to 0.79 % and 0.49 %,
and with the smaller the block drifts with its poles alone. Neither is built.
The mirrors' lag goes as their area and their current spread as one over its
root, so each unit a quarter of the area doubles every copy's spread, from
about 1.1 % to 2.2 % a copy, and these copies reach the k of the deepest
notch with a weight of 1 and f0 with 0.75. Whether the drift or the spread
costs the trimmed notch more is the question of rows f0_mc and rejection_mc,
which the mc bench judges (step 6), so the size of the block's mirrors stays
on ``signoff/pending`` (ophelin:step:sizing) with a buffered diode on x1 and
k1, which would remove the lag without that cost (row P41). The rest of the
drift, 0.47 % from the poles under a PTAT I_f and the bias chain, is the
cell's own and stays.

With the sized scalers and the codes FTRIM 33 and KTRIM 74 the drift at tt
is 1.67 % (49.83 Hz to 50.66 Hz), and the offset from the poles is larger by
the scalers' lag, which the bias ratio of 8/9 takes up (``signoff run``,
section "Figures on the schematic").

Figures on the schematic
------------------------

``signoff run signoff/lognotch.toml`` in ``.ci/run`` at d7393cb, on the
schematic with the default codes FTRIM 33 and KTRIM 74, IOUT at 0.7 V and
VDD at 3.3 V:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - f0_hz
     - depth_db
     - f0_60_hz
     - depth_60_db
     - gain_0p5_db
     - gain_150_db
     - idd_ua
   * - tt
     - 50.210
     - 58.28
     - 59.145
     - 41.08
     - +0.024
     - +0.200
     - 0.1289
   * - tt_cold
     - 49.828
     - 49.42
     - 58.637
     - 43.65
     - +0.026
     - +0.219
     - 0.1174
   * - tt_hot
     - 50.656
     - 53.48
     - 59.740
     - 37.95
     - +0.021
     - +0.176
     - 0.1474
   * - ss_cold
     - 49.796
     - 45.54
     - 58.600
     - 46.59
     - +0.025
     - +0.219
     - 0.1172
   * - ss_hot
     - 50.621
     - 85.02
     - 59.701
     - 39.34
     - +0.020
     - +0.175
     - 0.1472
   * - ff_cold
     - 49.861
     - 56.43
     - 58.679
     - 41.61
     - +0.026
     - +0.219
     - 0.1175
   * - ff_hot
     - 50.694
     - 46.73
     - 59.782
     - 36.54
     - +0.022
     - +0.176
     - 0.1476

Every locked row holds at every corner with the one pair of codes. The
narrowest margins are f0_60 at ss_cold, 0.40 Hz above its 58.2 Hz, and the
depth with IOUT at 0.4 V at ss, 0 C, 3.0 V, 32.4 dB. With IOUT at 0.4 V and
0.9 V the depth is at least 43.5 dB at the seven corners, and f0 moves by at
most 0.01 Hz; over 3.0 V to 3.6 V the depth is at least 32.8 dB, at ss, 0 C,
3.0 V (the same run). From 0 C to 70 C at tt, f0 moves from 49.83 Hz to
50.66 Hz, 1.67 %, against 1.85 % before the sizing (section "Notch
frequency").

The same run before the sizing of the scalers, at af7cf2e, with the codes
FTRIM 32 and KTRIM 73:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - f0_hz
     - depth_db
     - f0_60_hz
     - depth_60_db
     - gain_0p5_db
     - gain_150_db
     - idd_ua
   * - tt
     - 50.010
     - 48.76
     - 59.106
     - 40.50
     - +0.024
     - +0.135
     - 0.1245
   * - tt_cold
     - 49.594
     - 45.60
     - 58.548
     - 42.49
     - +0.026
     - +0.158
     - 0.1133
   * - tt_hot
     - 50.508
     - 67.44
     - 59.771
     - 37.85
     - +0.022
     - +0.106
     - 0.1423
   * - ss_cold
     - 49.559
     - 42.83
     - 58.507
     - 44.97
     - +0.026
     - +0.158
     - 0.1130
   * - ss_hot
     - 50.470
     - 51.74
     - 59.727
     - 39.32
     - +0.021
     - +0.105
     - 0.1421
   * - ff_cold
     - 49.628
     - 49.46
     - 58.589
     - 40.62
     - +0.027
     - +0.158
     - 0.1135
   * - ff_hot
     - 50.550
     - 53.59
     - 59.817
     - 36.38
     - +0.022
     - +0.107
     - 0.1425

With those scalers the narrowest margin was f0_60 at ss_cold, 0.31 Hz, and
the depth was at least 41.2 dB with IOUT at 0.4 V and 0.9 V.

Beside the study with ideal copies
----------------------------------

The study ``notch_from_cells.sp`` joins the sized integrators and the scalers
with ideal current copies. Run with ``ophelin sim`` at tt and 27 C at
af7cf2e, with the scalers as first built, it gives
15.3 dB at k = 1.5 and 49.0 dB at 0.95 of k, where the block gives 18.6 dB at
its centre code (k = 1.5) and 48.8 dB at 0.9635 of k. Over the seven corners
at one code the block keeps 42.8 dB or more, as the study does with 37.8 dB
or more over its nine. What the block's real copies and bias add:

- The null moves from 0.95 to 0.9635 of k, so the copies take 1.4 points of
  the correction that the integrators' excess phase needs.
- f0 moves by 0.91 Hz from 0 C to 70 C at tt (49.59 Hz to 50.51 Hz), against
  0.46 Hz in the study, through the lag of the block's NMOS signal mirrors
  (section "Notch frequency").
- The gain at 150 Hz rises to +0.16 dB (study +0.05 dB).
- The supply is 0.11 uA to 0.14 uA, about 80 I_f.

Faults
------

The five faults of the specification are ``[[fault]]`` entries of
``signoff/lognotch.toml``, each a patch under ``tests/faults/`` that says in
its first lines that it is a deliberate test bug. Each build makes the
netlist (or the design) and the nodeset again, and the row is judged at the
committed default codes, which are not chosen again under the fault.
``signoff run signoff/lognotch.toml`` in ``.ci/run`` at d7393cb caught all
five, each over the seven corners:

.. list-table::
   :header-rows: 1
   :widths: 20 26 14 40

   * - Fault
     - Patch
     - Row
     - Hand figure, and the faulted block over the seven corners
   * - ut_without_n
     - the mapping takes UT for n UT
     - f0_50
     - f0 near 50/n = 26.4 Hz (n = 1.893); f0 = 26.85 Hz to 27.30 Hz
   * - missized_mirror
     - k1's 1.5 I_f bias drawn as two half units of the bank
     - depth
     - k1 = 1.0, the zeros leave the jw axis, a least gain near 0.5 (6 dB)
       near 61 Hz; depth 7.23 dB to 7.28 dB
   * - missized_k2_mirror
     - k2's 1.5 I_f bias drawn as two half units of the bank
     - f0_50
     - f0 near 50 sqrt(0.5) = 35.4 Hz with k1 = 1.5, 50 sqrt(1 - 1.445 + 1) =
       37.2 Hz with the default code's k1 = 1.45; f0 = 38.30 Hz to 38.74 Hz
   * - unbalanced_scaler
     - a1's 0.5 I_f bias drawn with a unit 10 % wider
     - depth
     - a residual near 0.1, a depth near 20 dB; depth 20.75 dB to 21.70 dB
   * - unbalanced_a2_scaler
     - a2's 0.5 I_f bias drawn as two half units
     - gain_low
     - a gain at DC of 1 - 0.5 + 1.0 = 1.5, +3.5 dB; +3.63 dB to +3.75 dB

Every notch of a fault lies inside the sweep, so each fault is caught by its
figure and not by a failed measure.

Mismatch
--------

``signoff sim signoff/lognotch.toml ac --schematic --samples 30 --corner tt``
at d4aedc5, before the sizing of the scalers, 30 fixed-seed samples at the
default codes of then, without the per-chip trim.

.. list-table::
   :header-rows: 1
   :widths: 22 26 14 38

   * - Figure
     - Range
     - Sigma
     - Samples within the row's limit
   * - f0_hz
     - 41.17 Hz to 53.45 Hz
     - 3.15 Hz
     - 6 of 30 within 48.5 Hz to 51.5 Hz
   * - depth_db
     - 2.5 dB to 71.6 dB
     - 15.3 dB
     - 9 of 30 at 26 dB or more, 16 at 20 dB or more
   * - f0_60_hz
     - 48.65 Hz to 63.08 Hz
     - 3.68 Hz
     -
   * - gain_0p5_db
     - -1.52 dB to +0.66 dB
     - 0.43 dB
     - 29 of 30 within 1 dB
   * - gain_150_db
     - -0.24 dB to +0.40 dB
     - 0.16 dB
     - 30 of 30 within 1 dB
   * - gain_50_db
     - -27.4 dB to -1.0 dB
     - 6.3 dB
     -

The untrimmed f0 sigma is 6.3 % of f0, as in the study of the cells with
ideal copies (6.4 %), and the untrimmed depth reaches 20 dB in about half of
the samples, also as there (15 of 40). Both are for the per-chip trim, which
the mc bench applies (next step). The gain at 0.5 Hz is not trimmed, and one
sample of 30 lies 1.52 dB low (row P37 of the design review).

The same command with ``--samples 40`` at aa6ff98, on the sized block at the
committed codes, put 23 of 40 samples at 20 dB or more (8.97 dB at worst,
counted from depth_db in each sample's log), so without the per-chip trim the
block fails depth_mc.
