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
table.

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
       one such case, the loop unit at I_f/2 and V_SD = 0.2 V.
   * - I_spec and IC
     - A diode-connected copy of each size is swept with the cases. I_spec
       is the current where gm n UT / I_D of the diode falls to 0.618,
       the value of the EKV interpolation 2 / (1 + sqrt(1 + 4 IC)) at
       IC = 1, with n read from the diode over the decade centred on
       I_spec/300. IC is the case's current over I_spec.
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
       the overlaps, which the BSIM4 op value cgg leaves out (3.2 % to
       4.1 % of the whole for the 5/10 PMOS and the 2.5/10 NMOS at tt and
       27 C, in the table of ``make devices``). It is
       compared with (1 - 1/n) C_ox W L, with C_ox = 2.94 fF/um^2 from
       the kit's toxe of 11.75 nm.
   * - threshold mismatch
     - sw_mm_vth0 of each device from the kit's models_global.spice,
       after checking that the device's model divides it by
       sqrt(l w mult). The PMOS coefficient is checked against 40 pairs
       of the loop unit at tt_mm in one run (each instance draws its own
       shift), and the sigma of the current ratio must lie within 20 %
       of sqrt(2) A_Vt / (sqrt(W L) n UT).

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
--rst doc/device_tables.rst``) on 2026-12-22, which ran all three cells
at nine conditions in 42 s on eight cores. Its full tables follow in
the next section.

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
     - loop unit 5/10 at I_f/2: 1.887 (ff, 70 C) to 1.897 (ss, 0 C);
       every PMOS above 0.1 V of V_DS and below IC 0.1: 1.73 (5/2.5) to
       1.93 (10/10)
     - agrees; the measured value of each case
   * - n, nfet_g5v0d10v5
     - 1.58 to 2.22, moves by 10 % from 0 C to 70 C
     - 2.5/10 at I_f/2: 2.20 at 0 C, 2.10 at 27 C and 1.93 at 70 C, a
       fall of 12 %, equal at the three corners within 0.5 %
     - differs (12 %, not 10 %); the measured value
   * - threshold mismatch
     - PMOS 12 mV um, NMOS 8.2 mV um, per sqrt(W L)
     - the same from the kit; 40 pairs of the 5/10 PMOS at I_f/2 give a
       ratio sigma of 4.86 % against 4.91 % predicted (0.991)
     - agrees; the kit's value
   * - white drain noise, pfet_g5v0d10v5
     - 0.56 to 0.60 of sqrt(2 q I) at tt, ss and ff
     - loop unit 5/10: 0.548 to 0.566; every PMOS in saturation: 0.53
       (2.5/10) to 0.63 (5/2.5)
     - differs (lower and wider); the measured value of each case
   * - white drain noise, nfet_g5v0d10v5
     - not given
     - 0.73 to 0.90 of sqrt(2 q I), rising with temperature
     - the measured value of each case
   * - gate capacitance in weak inversion
     - about (1 - 1/n) C_ox W L
     - PMOS 0.73 to 0.91 of it, NMOS 1.05 to 1.31 of it
     - differs; the measured value of each case

The architecture's other device facts (drain current rise, MIM density,
model bins and off-state leakage) are not measured by this step. The
model bins are read from the kit by ``ophelin netlist`` (doc/lossy_integrator.rst).

Findings
--------

These figures are from the same ``make devices`` run. The flicker noise
of the NMOS is far stronger than that of the PMOS. Its
corner is 16 Hz to 23 Hz for the 2.5/10 mirror unit and up to 145 Hz for
the 4/2.5 cascode, against 1.3 Hz to 2.3 Hz for the 5/10 loop unit. The
fitted exponents are the kit's ef (0.88 for the PMOS, 0.89 for the NMOS).
The NMOS banks therefore carry most of the integrator's output noise
(doc/noise.rst).

The 0.5/20 PMOS of the cascode-bias stacks runs at IC 0.11 to 0.31, out
of weak inversion, and the two upper devices of each stack sit at a V_DS
of 20 mV to 30 mV, where the slope reading gives n of 3.4 to 5.5 and
the white noise is 1.2 to 2.5 times 2 q I over the nine conditions
(review row P14). At tt and 27 C their share of the integrator's output
noise is below 1e-4, but the sizing step must bring them below IC 0.1.

Tables
------

.. include:: device_tables.rst
