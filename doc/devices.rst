Device characterisation
=======================

Sizing and the noise sum take their device data from the kit through
ngspice, never from constants in the code. ``ophelin characterise``
measures every transistor of the built cells at the current and V_DS
that it has in its cell, with its bulk on its source, at tt, ss and ff
and at 0 C, 27 C and 70 C. The device table that it keeps in
build/devices/table.json holds one entry for each case (device, W, L,
current to three figures, V_DS to 10 mV, corner and temperature). A
case is run again only when it is new, or when the kit's model files or
the characterisation code change, because both are stamped into the
table. A command that adds cases rereads the table and writes it whole
under a lock, so commands that run side by side under ``make -j`` keep
each other's cases.

Method
------

The bias of each transistor comes from the cell's op bench
(benches/integrator_op.sp or benches/scaler_op.sp) at the same corner
and temperature, so that the reference current follows its PTAT law.
All cases of one corner and temperature then run as one ngspice deck.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - How it is measured
   * - n
     - One DC sweep of V_GS from 0 V to 3.3 V in 1 mV steps. n is the
       change of V_GS across the decade of drain current centred on the
       bias, divided by UT ln 10. The slope run of ``ophelin design`` is
       one such case, the loop unit at I_f over its units in parallel
       (I_f/4) and V_SD = 0.2 V.
   * - I_spec and IC
     - A diode-connected copy of each size is swept with the cases. I_spec
       is the current where gm n UT / I_D of the diode falls to 0.618
       for the last time, the value of the EKV interpolation
       2 / (1 + sqrt(1 + 4 IC)) at IC = 1, with n read from the diode
       over the decade centred on I_spec/300. The first n is read a
       decade below the case's current, and the reading is repeated
       until I_spec moves by less than 0.2 %, at most 20 times. IC is
       the case's current over I_spec.
   * - white and flicker noise
     - Each case is held at its bias by its own gate source, and .noise
       gives its drain current noise from 1 mHz to 10 MHz. The white
       level is the median from 100 kHz to 1 MHz, which must be flat
       within 2 %. The flicker level at 1 Hz and its exponent are
       fitted to the points at least four times above the white level,
       and the flicker corner is where the two are equal. The white
       level is given as a share of 2 q I.
   * - gate capacitance
     - The gate current of each case in an AC run at 1 kHz about its
       operating point, with drain, source and bulk held. This includes
       the overlaps, which the BSIM4 op value cgg leaves out (3.1 % to
       3.9 % of the whole for the 5/10 PMOS and the 2.5/10 NMOS of the
       scalers, and 1.6 % to 2.2 % for the 20 um long loop, input and
       bank units of the integrator, at tt and 27 C in the run named
       below). It is
       compared with (1 - 1/n) C_ox W L, with C_ox = 2.94 fF/um^2 from
       the kit's toxe of 11.75 nm.
   * - threshold mismatch
     - sw_mm_vth0 of each device from the kit's models_global.spice,
       after checking that the device's model divides it by
       sqrt(l w mult). The PMOS coefficient is checked against 40 pairs
       of the loop unit at tt_mm in one run (each instance draws its own
       shift), and the sigma of the current ratio must lie within 20 %
       of sqrt(2) A_Vt / (sqrt(W L) n UT).

The gm/I_D of nfet_g5v0d10v5 has a hump below moderate inversion. In
the diode sweep of the 11.15/20 bank unit of the integrator at tt and
27 C, gm UT / I_D falls from 0.83 at 1 pA to 0.50 at 1 nA and 0.466 at
10 nA, rises again to 0.473 near 30 nA, and only then falls through
moderate inversion. The local n = I_D / (gm UT) is thus 1.3 at 10 pA
and 1.55 at 0.1 nA, against 2.0 at 1 nA. The 2.5/10 and 10.8/20 units
show the same hump. The figures of this paragraph and the next, and the
readings of the I_spec search quoted under "Comparison with the
architecture", come from the diode sweeps of the nine conditions, run
again alone through ``ophelin.characterise`` outside CI on 2026-12-23
for the sizes of the run named there. They give the same I_spec as the
tables for all 537 cases.

The bank unit runs at 0.131 nA, so the first n of its I_spec search,
read at 13 pA, is 1.31, and the target 0.618 / (n UT) lies between the
bottom of the dip and the top of the hump. The diode's gm n UT / I_D
then crosses 0.618 downward at 2.6 nA, upward near 20 nA and downward
again at 44 nA. Taken at the first downward crossing, I_spec gives a
lower n at each reading and drifts down to 0.95 nA, inside the dip,
where it settles only at the ninth reading. It does the same at ss and
ff. The 11.35/20 unit of an earlier sizing drifted in the same way at
27 C, at every corner, and with eight readings allowed it could not be
characterised. The crossing taken is therefore the last downward one,
after which gm/I_D stays below the target, and the 11.15/20 unit
settles at 597 nA with n = 2.08 after seven readings. Both rules give
the same I_spec for every other case of the tables, the same unit at
0 C and 70 C included.
``test_specific_current_past_a_hump_in_gm_over_id`` in
tests/test_characterise.py adds a low-threshold edge device of 2 pA to
an EKV device of 200 nA, so that the curve dips under the target and
rises again, and requires the I_spec of the main device within 20 %.

A transistor that carries less than 1 pA is not characterised and is
named in the output. In the scalers these are the follower capacitors.

The second readings in tests/test_characterise.py hold the method at one
point for each device type (the 5/10 PMOS and the 2.5/10 NMOS at tt and
27 C): gm n UT / I_D from the op is 1 within 3 %, a separate AC run gives
the same gate capacitance within 1 %, a diode fed with the measured I_spec
shows gm n UT / I_D = 0.618 within 3 %, and the fit doubles the white
level at the flicker corner. The EKV model with a known I_spec, and
spectra with a known corner, are recovered in the same file.

Comparison with the architecture
--------------------------------

The figures below are from ``make devices`` (``ophelin characterise
--rst doc/device_tables.rst``) on 2026-12-23, which ran all three cells
at tt, ss and ff and at 0 C, 27 C and 70 C. The integrator's cases that
the inversion check of ``ophelin size`` had run the same day, with the
same kit and code, were taken from the device table. The full tables
follow in the next section.

Two findings at 70 C shape the method. The gate voltage of a case is
found on the current of its drain's voltage source, and that current
includes the leakage of the drain junction, which the op value id
leaves out. For the 11.15/20 NMOS unit at 0.149 nA and 0.16 V the
leakage is 0.3 pA, 0.2 % of its current, where the bias check allows
0.1 %. The check therefore compares the drain source's current with the
case's. ``test_junction_leakage_outside_the_channel_current_passes`` in
tests/test_characterise.py requires a case whose id lies 0.2 % below
that current to pass, and ``test_case_off_its_bias_fails`` still
requires a drain current 0.11 % off its case to fail. The first n of
the same unit's I_spec search, read at 15 pA in the hump of gm/I_D, is
1.29, against the 1.87 at which it settles. At tt I_spec then climbs
from 8 nA to 457 nA over nine readings (nine at ss, up to ten at ff),
while no case at 0 C or 27 C needs more than seven. This is why the
search allows 20 readings. No test holds that limit, and this run is
its only check.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Fact
     - Architecture ("Device facts")
     - Measured here
     - Used by Ophelin
   * - n, pfet_g5v0d10v5
     - 1.85 to 1.98 from 0.1 nA to 10 nA, within 1 % from 0 C to 70 C,
       equal at tt, ss and ff
     - loop unit 9.3/20 at I_f/4: 1.889 (ff, 70 C) to 1.899 (ss,
       0 C); every PMOS above 0.1 V of V_DS and below IC 0.05: 1.76
       (5/2.5) to 1.97 (10/10), within 1 % from 0 C to 70 C except
       the 5/2.5 cascodes (up to 1.7 %) and the 10/10 (up to 1.1 %);
       the 1.5/20 and 3.2/20 bias devices above 0.1 V, at IC 0.06 to
       0.09: 2.05 to 2.12
     - agrees for the loop unit; the measured value of each case
   * - n, nfet_g5v0d10v5
     - 1.58 to 2.22, moves by 10 % from 0 C to 70 C
     - 1.47 (11.15/20) to 2.27 (0.5/20 of the scalers); bank unit
       11.15/20 at I_f/12: 1.748 at 0 C, 1.611 at 27 C and 1.470 at
       70 C, a fall of 16 %, equal at the three corners within 0.2 %;
       input unit 10.8/20 at I_f/2: 2.080 to 1.785, a fall of 14 %;
       2.5/10 of the scalers: 2.238 to 2.043, a fall of 8.7 % (tt)
     - differs (from 0 C to 70 C the bank unit falls by 16 % and the
       input unit by 14 %, and the bank unit's 1.47 at 70 C lies below
       1.58); the measured value
   * - threshold mismatch
     - PMOS 12 mV um, NMOS 8.2 mV um, per sqrt(W L)
     - the same from the kit; 40 pairs of the 9.3/20 loop unit at I_f/4
       give a ratio sigma of 2.514 % against 2.541 % predicted (0.989)
     - agrees; the kit's value
   * - white drain noise, pfet_g5v0d10v5
     - 0.56 to 0.60 of sqrt(2 q I) at tt, ss and ff
     - loop unit 9.3/20: 0.554 to 0.565; every PMOS at 0.1 V of V_DS
       or more and below IC 0.1: 0.53 (2.5/10) to 0.62 (5/2.5)
     - differs (at and below the low end, and wider); the measured value
       of each case
   * - white drain noise, nfet_g5v0d10v5
     - not given
     - 0.73 (2.5/10) to 1.19 (11.15/20) of sqrt(2 q I), rising with
       temperature; the 11.15/20 bank unit is above sqrt(2 q I) at
       27 C and 70 C
     - the measured value of each case
   * - gate capacitance in weak inversion
     - about (1 - 1/n) C_ox W L
     - PMOS 0.71 to 0.91 of it, NMOS 1.09 to 1.77 of it (the 11.15/20,
       whose n is lowest)
     - differs; the measured value of each case

The architecture's other device facts (drain current rise, MIM density,
model bins and off-state leakage) are not measured by this step. The
model bins are read from the kit by ``ophelin netlist``
(page "Lossy integrator").

Findings
--------

These figures are from the same run. The flicker noise of the NMOS is
far stronger than that of the PMOS. The corner of the 2.5/10 NMOS of the
scalers is 38 Hz to 51 Hz, against 3.0 Hz to 5.1 Hz for their 5/10 PMOS,
and the 4/2.5 NMOS cascodes reach 320 Hz. In the integrator, whose loop
and bank units are now 20 um long, the corners are 0.21 Hz to 0.33 Hz
for the 11.15/20 NMOS bank unit, 0.043 Hz to 0.051 Hz for the 12/20
PMOS bank unit at a similar current, 0.29 Hz to 0.30 Hz for the 9.3/20
loop unit and 2.6 Hz to 3.8 Hz for the 10.8/20 input unit. The fitted
exponents are the kit's ef (0.88 for the PMOS, 0.89 for the NMOS). The
NMOS banks still carry most of the integrator's output noise, but
through their white level, whose share of 2 q I is about three times
that of the PMOS bank at 27 C and four times at 70 C (page "Noise
sum").

The slope factor of the NMOS far below moderate inversion follows the
diode curve described under Method. The 11.15/20 bank unit at IC 0.0002
has n of 1.61 at tt and 27 C, against 1.96 for the 10.8/20 input unit at
0.78 nA and 2.17 for the 2.5/10 of the scalers. Its white level is 1.01
to 1.18 times 2 q I at 27 C and 1.22 to 1.42 times at 70 C, so the sum
with 2 q I is no upper bound for it.

The cascode-bias stack of the integrator is now four 3.2/20 PMOS, a
fixed group whose size the sizing source sets (page "Lossy integrator",
section "Sizing"). It runs at IC 0.064 to 0.073, inside weak inversion,
which review row P14 asked for. Its three upper devices sit at a V_DS of
10 mV to 30 mV, where the slope reading gives n of 2.5 to 4.0 and the
white noise is 1.08 to 4.7 times 2 q I over the nine conditions. The
stacks of the scalers keep their 0.5/20 PMOS at IC 0.23 to 0.62, out of
weak inversion, with the two upper devices at 30 mV to 50 mV (n of 4.5
to 7.8, white noise 0.95 to 1.68 times 2 q I). At tt and 27 C the share
of the integrator's stack in its output noise is below 1e-4. The 1.5/20
PMOS and 1.2/20 NMOS diodes that set the cascode gates of the integrator
run at IC 0.074 to 0.089 and 0.029 to 0.057. The 1.2/20 diode reaches
its highest values at 70 C (0.052 at ff, 0.055 at tt and 0.057 at ss),
so it stays below IC 0.1 at every condition. ``ophelin size`` checks the inversion
coefficient of every device of the integrator at tt, ss and ff and at
0 C, 27 C and 70 C (page "Lossy integrator", section "Sizing"). The
highest value in the integrator is the 0.089 of the 1.5/20 diode at ss
and 0 C.

Tables
------

.. include:: device_tables.rst
