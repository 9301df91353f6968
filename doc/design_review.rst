Design review
=============

This table holds the findings of the design review of the lognotch plan (R1 to R12) and the findings that the project added as the design moved on (P1 onward). P1 and P2 came from ngspice runs of the integrator cell with the kit's combined models, P3 to P5 from a second review of the plan, P6 and P7 from the first sign-off runs of the integrator layout, P8 to P11 from the scaler cells and the layout check, P12 and P13 from the netlist writers and the batch runner, P14 and P15 from the device characterisation, P16 to P23 from the weights and the sizing of the integrator, P24 to P28 from the trim cells, P29 to P37 from the lognotch schematic and its benches, P38 from running the Makefile on a machine whose python3 is 3.13, P39 to P43 from the weights and the sizing of the scalers, P44 from the plain writer on Debian 13's Python, P45 and P46 from the block's benches, P47 to P49 from timing the runs of CI, P50 and P51 from the start of benches that change the codes, the temperature and the supply in one session, and P52 from the mismatch samples of the sized block. T1 to T6 are the findings of the review of the trims in the plan's own review, restated here. Each row gives the failing case, its severity, the fix and the test or run that covers it. A finding that no test covers yet names the build step that will cover it. Every later change of the lognotch architecture gets a row here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - id
     - failing case
     - severity
     - fix
     - coverage
   * - R1
     - Every loop input is a PMOS diode, whose current must be drawn out of its node, but positive terms were pushed in. Integrator 1 then had no operating point.
     - serious
     - Positive terms reach a loop input through an NMOS mirror that sinks a copy, and negative terms are PMOS copies (the lognotch architecture, "Signal flow").
     - The integrator and both scalers draw their input out of node a through an NMOS mirror from IIN. Covered by row ``integrator_input`` (V(vr) - V(a) between 0.5 V and 1.2 V at all seven corners, after extraction), by ``tests/test_integrator.py`` (the simulated pole at tt), and for the scalers by rows ``scaler_k_gain``, ``scaler_a_gain`` and ``scaler_k_dc`` after extraction at all seven corners, which hold only when D1 carries the input, and by ``tests/test_scaler.py`` (the gain against the bias ratio at tt). In lognotch the signs of both sums are held by ``tests/test_netlist.py`` and the rows of the ac bench on the schematic at all seven corners (page "lognotch"), after extraction in step 7.
   * - R2
     - The residual formula left out the DC gain and excess phase of the integrators. A gain of 0.991 alone limits the depth to 29 dB.
     - serious
     - The formula gains 4 e_g1 and 4 (phi_1 + phi_2). The gain budget is 0.25 % and the phase budget 0.14 degrees after correction (the lognotch architecture, "Notch depth and its sensitivities").
     - For the cell, covered by rows ``integrator_gain`` (within 0.25 %) and ``integrator_phase`` (stretch row, 1.0 degree), fitted from the magnitude. ``ophelin weights`` sums each device's weights into the formula's terms for two integrators (Lossy integrator, section "Sizing"); the comparison of the formula with a lognotch run is not covered yet (the sizing of the scalers, step 5).
   * - R3
     - Bias currents formed as differences multiply mirror errors by 2 and 2.5. Devices large enough for the mismatch put 20 pF or more on node E and cost 5 dB to 16 dB of depth.
     - serious
     - Weights found numerically from the netlist, large bias units, moderate loop devices, a lightly loaded node E, a correction bank on k1 and a1, and C_int up to 250 pF (the lognotch architecture, "Parasitic capacitance").
     - In the scalers no loop bias is a difference: M3 is held at I_DC2 by its own sink and a follower takes the rest of node c's feed (``doc/tl_scaler.rst``, rows ``scaler_k_gain`` and ``scaler_k_dc``). In the integrator the difference at node c stays (row P16), and its weight of 2 is found by ``ophelin weights``, held to 40 mismatch samples within 25 % by ``make weights``, and met by large bias banks (rows ``integrator_gain_spread`` and ``integrator_pole_spread`` after extraction at all seven corners). ``depth`` holds on the schematic at all seven corners at the committed codes (42.8 dB at worst, page "lognotch"). Not covered yet: ``depth_mc`` (the mc bench, step 6) and the locked rows after extraction (step 7).
   * - R4
     - A k scaler of four equal devices has a small-signal gain of 1.471 (1.9 % low) although its DC ratio is exact, because n rises with current density.
     - serious
     - All four loop devices run at one current density, and Ophelin measures each scaler's small-signal gain and corrects the rest (the lognotch architecture, "Translinear scaler").
     - The loop units follow the currents, one unit to each half unit of I_f (D1 and M3 of two units, D2 and M4 of three in tl_scaler_k). Covered by rows ``scaler_k_gain`` and ``scaler_a_gain`` (within 0.3 % at 10 Hz, all seven corners, after extraction) and by ``tests/test_scaler.py``, which holds the gain of tl_scaler_k within 0.3 % of its bias ratio at tt and shows a denser output side 0.85 % low and a sparser one 0.74 % high (at the benches' 1.567 nA). The correction of the remainder in lognotch is not covered yet (steps 6 and 7).
   * - R5
     - The MIM corners move f0 to 44.8 Hz and 56.2 Hz with an untrimmed reference, leaving about 8 dB at 50 Hz.
     - serious
     - The locked rows hold at nominal MIM, and the datasheet specifies a one-time trim of I_REF at 27 C (the lognotch architecture, "Bias").
     - Not covered yet (step 9, the crossing runs with the one-time trim).
   * - R6
     - At ss, 0 C and 3.0 V an output cascode reaches only about 0.98 V, so the 1.5 V of the pin table is out of reach.
     - moderate
     - IOUT compliance is 0.4 V to 0.9 V, the benches sense at 0.7 V and the cascodes are wide-swing (the lognotch architecture, "Pins").
     - For the cell, covered by rows ``integrator_pole_iout`` and ``integrator_gain_iout`` (IOUT at 0.4 V and 0.9 V at every corner) and ``integrator_pole_low_supply`` and ``integrator_gain_low_supply`` (ss, 0 C, 3.0 V). For lognotch, the project rows ``f0_50_iout``, ``depth_iout``, ``gain_low_iout`` and ``gain_high_iout`` at every corner and their ``_low_supply`` forms at ss, 0 C, 3.0 V, met on the schematic; after extraction in step 7, and the crossings in step 9.
   * - R7
     - Two planted faults can miss the depth row. An a2 bias of 0.55 I_f keeps 94 dB of depth, and a k2 mirror error is caught only because the bench reports the sweep edge as the notch.
     - moderate
     - Faults aimed at the rows that k2 and a2 move, and a least gain at a sweep edge fails the measure (the lognotch architecture, "Sign-off").
     - The ``[[fault]]`` entries missized_k2_mirror (row f0_50) and unbalanced_a2_scaler (row gain_low) with their patches under ``tests/faults/``, and the ac bench, which sweeps from 0.5 Hz and prints no notch figure for a least gain at either end of its sweep (page "lognotch", sections "Benches" and "Faults").
   * - R8
     - A singular A (for example [[0]]) makes the DC operating point raise a numerical error, and the checker crashes without naming a term.
     - moderate
     - Sign tests first, then a singular or ill-conditioned A is refused with "no DC operating point" (the lognotch architecture, "Ophelin").
     - ``tests/test_conditions.py``: ``test_singular_inverse_is_not_a_crash`` (A = [[0]], b = [w0]), the case ``singular_core`` of ``test_refused_systems_name_their_terms`` (A = w0 [[-1, 1], [1, -1]]), ``test_condition_number_just_past_its_limit`` and ``test_unreadable_design_fails_with_its_message`` (a non-square A, a b of the wrong length, a missing section, a NaN and an infinity). ``tests/test_mapping.py`` holds that ``ophelin design`` writes nothing for these (doc/synthesis.rst).
   * - R9
     - The kit's white drain noise in weak inversion is 0.57 to 0.60 of sqrt(2 q I), so a 2qI sum cannot match .noise within 20 %.
     - moderate
     - Densities come from a .noise run of each transistor's own case (device, size, current and V_DS), and the sum with 2qI is printed beside it (the lognotch architecture, "Ophelin"). The measured PMOS figure is 0.53 to 0.62 and the NMOS one 0.73 to 1.19 of sqrt(2 q I) (page "Device characterisation"), so since the sizing 2qI is no longer an upper bound for every device: the 11.15/20 NMOS bank units and the upper devices of the vb stack lie above it.
     - ``tests/test_noise.py``: on the lossy integrator at tt and 27 C, the sum with the measured densities lies within 20 % of .noise (0.9999) and the sum with 2qI misses it by more than 20 % (1.241, so by only 4.1 points), as ``ophelin noise`` prints in CI (page "Noise sum").
   * - R10
     - The study read the pole at the 0.707 crossing, which gives half the excess phase of a fit from the magnitude (0.5 degree against 1.0 degree).
     - moderate
     - The plan quotes the fitted figures (the lognotch architecture, "Parasitic capacitance").
     - Covered by row ``integrator_phase``, whose pole is fitted from the magnitude.
   * - R11
     - The CI budget was stated for 8 cores, which says nothing about a 2-core machine.
     - moderate
     - The budget is the whole ``.ci/run`` below 60 minutes on 2 cores, measured on 8 cores and on 2 (the lognotch architecture, "Budgets").
     - The closing note of each step gives the wall time of ``.ci/run`` on 8 cores and under ``taskset -c 0,1``. This is not a gate.
   * - R12
     - Off-state leakage was stated without junction areas. With drawn areas an off NMOS leaks up to 7.9 pA at 70 C, which cancels in a unit mirror.
     - moderate
     - The device table gives the drawn-area figures (the lognotch architecture, "Device facts").
     - The hot corners ``tt_hot``, ``ss_hot`` and ``ff_hot`` are in every row.
   * - P1
     - With plain loop diodes and replica-biased cascodes on M3 and M4, the operating point matched within 3 mV but the integrator gain was 0.987 at tt. The PMOS output conductance turns the signal swing of each V_SG and cascode source into a gain error of about lambda UT (2n + n_c).
     - serious (weight 4 in the residual)
     - Each of the four loop devices has its own cascode, and the four share one gate vb set by a series stack of three long PMOS below the rail. D1 and M4 (u and y, equal at low frequency) then see equal source-drain voltages at every instant, as do D2 and M3 (I_f and i3, equal at DC), about 0.15 V to 0.25 V. Simulated gain within 0.12 % at tt, ss and ff, 0 C to 70 C.
     - Covered by row ``integrator_gain``.
   * - P2
     - The kit's combined model of cap_mim_m3_1 ignores mult, so one instance with mult=28 simulated as 1.8 pF and put the pole at 1.28 kHz.
     - serious
     - The integrating capacitor is 28 repeated instances, as for every multiplied device of the project.
     - Covered by row ``integrator_pole``.
   * - P3
     - The IREF pin had opposite current directions in the pin table and in the bias section. A user who sinks current from the pin leaves the filter dead.
     - serious
     - IREF is sourced into the pin by the reference block and feeds an NMOS diode. The cell bench drives it so and the cell reference page states it. The lognotch symbol and datasheet will state the same (step 8).
     - For the cell, covered by the cell bench (the integrator rows). Symbol and datasheet not covered yet (step 8).
   * - P4
     - Mismatch of the notch frequency is neither sized for nor measured. With sigma(f0) near 3 % a third of chips miss 48.5 Hz to 51.5 Hz, yet every row passes.
     - serious
     - The change of f0 joins the sizing weights (step 5), and a project Monte Carlo row holds f0 within 48.5 Hz to 51.5 Hz on the same 40 samples, with no trim per sample (step 6).
     - Not covered yet (steps 5 and 6). Listed in ``signoff/pending``.
   * - P5
     - The IOUT range of 0.4 V to 0.9 V was never simulated, as every bench held IOUT at 0.7 V. A plain NMOS cascode sinking a x1 would leave saturation at 0.4 V, and a 10 % drop of a x1 leaves 20 dB of depth.
     - moderate
     - For the cell, the rows of R6. For lognotch, ac rows with IOUT at 0.4 V and 0.9 V at the locked corners and at ss, 0 C, 3.0 V (step 6).
     - For the cell, covered by the rows of R6. Lognotch not covered yet (step 6). Listed in ``signoff/pending``.
   * - P6
     - Magic's sky130A extraction counts metal4 over metal3 inside each MIM unit as wiring capacitance in parallel with the device, 79 fF for a 30 um unit with the generator's full top contact. Over the 28 units of C_int this lowered the extracted pole to 47.8 Hz at every corner, outside 48.5 Hz to 51.5 Hz.
     - serious
     - The top plate is contacted by a strip covering 12 % of its width, which leaves 13 fF a unit (doc/layout.rst). The capm plate lies between the two metals, so the strip also removes any real coupling that the full contact had.
     - ``benches/mim_overlap.tcl`` and the rows ``integrator_pole``, ``integrator_pole_iout`` and ``integrator_pole_low_supply`` after extraction.
   * - P7
     - The cascodes sat on length edges of the kit's binned models (2 um and 4 um) and the bias copies on the nfet width edge (5 um). The schematic and the extracted netlist then took different bins, and the DC gain at ss and 0 C was 1.0003 on the schematic and 0.9983 after extraction, from identical connectivity.
     - moderate
     - Every size lies inside a bin (cascodes of 10/5, 5/2.5 and 4/2.5, bias copies as pairs of 2.5/10 units), and ``ophelin netlist`` refuses a device within 5 nm of a bin edge.
     - ``tests/test_netlist.py`` (sizes just on and just inside an edge of length and width) and the row ``integrator_gain`` after extraction.
   * - P8
     - In the first scaler each bias copy had one cascode. The 1.5 I_f copy put its unit drains 15 mV below those of the I_f copies, at only 5 UT of drain voltage in weak inversion, and tl_scaler_k came out 0.6 % low and tl_scaler_a 1.2 % high at tt on the schematic, with the stimulus of ``benches/scaler_ac.sp``.
     - serious (a scaler's weight in the residual is up to 3)
     - Each half unit of a scaler's bias copies has its own cascode unit, so every unit drain sits at one voltage.
     - Rows ``scaler_k_gain``, ``scaler_a_gain`` and ``scaler_k_dc`` after extraction at all seven corners.
   * - P9
     - With M3 held by its own sink, the sink's drain f sat 1 V below node a, and the drain dependence of the cascodes left +0.16 % in tl_scaler_k (runs at 0.7823 nA). The loop of c, M3, f and the follower rang: a step of 0.1 I_f overshot by 17.4 % to 20.2 % (``benches/scaler_step.sp`` with ``units = 0`` under ``[follower_cap]``, five corners).
     - moderate
     - A diode under the follower lifts f to about 1.6 V (+0.07 % left at tt), and two NMOS gate capacitors of 10/10 on f damp the loop to 3.0 % to 4.1 % of overshoot (Translinear scaler page, at the benches' 1.567 nA).
     - The scaler rows after extraction, and ``benches/scaler_step.sp`` run with ``ophelin sim`` at five corners (not a gate).
   * - P10
     - Hdl21 keeps only one of two instances added to a module under the same name, without a warning. In the first scaler the third unit of PS (PSC) and the cascode PSC collided, as did NEC, and tl_scaler_k had a gain of 1.00.
     - serious
     - Cascode units are named with the suffix CAS, and the generators' builder refuses a repeated instance name under either writer.
     - ``tests/test_netlist.py``: ``test_repeated_instance_name_fails`` for both writers and the device counts of both scaler netlists.
   * - P11
     - The ring around the whole cell encloses the c well too, so a check that asks only for some closed ring passes a layout without the ring of the c well, and the fault no_guard_ring would not be caught.
     - moderate
     - ``ophelin layout-check`` asks each well of a capacitor node for a closed VSS ring of its own, whose inside holds no well of another net (``doc/layout_check.rst``).
     - The ``[[fault]]`` entry no_guard_ring and ``tests/test_layout_check.py``.
   * - P12
     - Two writers that each hold their own copy of a cell's topology can drift apart, and a check of them against each other would then guard two topologies at once. The plain writer must also write the sizes as sky130-hdl21 does, since a size written another way can take the other bin at an edge (P7).
     - moderate
     - Each generator builds its cell once through one builder, and the two writers differ only in how they put it out. The plain writer quotes every size and writes the same source and drain geometry as sky130-hdl21.
     - ``tests/test_writers.py``: both outputs of lossy_integrator, tl_scaler_k, tl_scaler_a and paper_notch equal instance by instance, and a changed size, net or model told apart.
   * - P13
     - ``set rndseed`` fixes the draws of the control section only. ``agauss`` in a ``.param``, which the kit's mc corner uses, followed the process number, so two runs of ``ophelin sim benches/integrator_op.sp --corner mc`` with the same seed gave 0.772 nA and 0.801 nA. With ``.option seed`` both runs give 0.779826 nA.
     - moderate (mismatch figures that do not repeat)
     - Every seeded run also gets ``.option seed`` in its deck.
     - ``tests/test_batch.py``: ``test_seed_reaches_a_draw_in_a_parameter``.
   * - P14
     - The 0.5/20 PMOS of the cascode-bias stacks run at an inversion coefficient of 0.11 to 0.31, outside weak inversion, and the two upper ones of each stack sit at 20 mV to 30 mV of V_DS. There the slope reading gives n of 3.4 to 5.5 and the white noise is 1.2 to 2.5 times 2 q I (the nine conditions of doc/device_tables.rst).
     - minor (at tt and 27 C their share of the integrator's output noise is below 1e-4)
     - None in this step. The sizing step must bring every device below IC 0.1, and the noise sum takes each of these devices from its own case, so its triode noise is counted.
     - ``ophelin characterise`` lists the IC of every case (doc/device_tables.rst). Every device of the integrator is now below IC 0.1 at the nine conditions (row P21), and ``ophelin size`` stops on a device at 0.1 or more.
   * - P15
     - The BSIM4 op value cgg leaves out the gate overlaps, 3.2 % to 4.1 % of the gate capacitance of the 5/10 PMOS and the 2.5/10 NMOS at tt and 27 C (``make devices``), so a parasitic budget built on it runs short.
     - minor
     - The gate capacitance of every case comes from its gate current in an AC run at 1 kHz, and cgg is kept beside it.
     - ``tests/test_characterise.py``: ``test_gate_capacitance_and_specific_current_by_a_second_run`` (a separate AC run within 1 %, cgg below it and within 6 %).
   * - P16
     - The integrator's node c is fed 2 I_f and loses I_f through D2, so M3's current, which sets the pole, and the DC gain carry the errors of the PMOS bank and of the NMOS copies twice. Before the sizing XPREFA moved the pole by 1.9 % per mV (``ophelin weights lossy_integrator`` on the cell as first built).
     - serious (weight 4 of the gain in the residual)
     - No change of topology. The follower by which the scalers avoid the difference needs, in the integrator, an inverting copy of the signal current i3 back onto node c: a mirror on the signal path whose mismatch enters gain and pole with weight 1 and whose gate load adds excess phase, the cell's binding constraint. The bias banks have static gates and are sized for the difference instead, at 31 400 um^2 of gate area (Lossy integrator, section "Sizing").
     - Rows ``integrator_gain_spread`` and ``integrator_pole_spread`` after extraction at all seven corners; ``make weights`` (the predicted sigmas against 40 samples within 25 %).
   * - P17
     - The first sizing drew bias units of 35.3 um and 49.4 um width, and DRC found 43 LU.2 and 21 LU.3 errors: diffusion more than 15 um from a tap. Rows of units of 13 um or less then made the cell 1514 um wide.
     - serious (DRC)
     - ``ophelin size`` splits a unit wider than 13 um into equal units of the same length, and the layout plan splits a bank of more than 16 units into rows that each hold an equal centred share of every member.
     - Check ``drc`` of ``signoff run``; ``tests/test_sizing.py``: ``test_wide_unit_is_split``; ``tests/test_layout.py``: the tests of ``banded``; ``ophelin layout-check`` (centroids of the groups over several rows).
   * - P18
     - A sigma taken from 40 fixed-seed samples scatters far from the sigma itself. One sizing, at 0.75 of the limits, gave a gain sigma of 2.41 % on the schematic and 3.69 % on the extracted netlist at tt from the same seeds 1 to 40 (40 runs of the integrator bench at tt_mm through ``ophelin.batch``, one on each netlist), and 4.00 % at ss and 0 C in ``signoff run``, which failed ``integrator_gain_spread``; 200 samples of the schematic, seeds 1001 to 1200, gave 2.55 %. These runs were scripts outside the repository, and that sizing is not the committed one. The two netlists draw different samples because their devices stand in a different order.
     - serious (a row that fails on a draw)
     - The sizing aims at 0.7 of the limits at 27 C, since the spread also grows by 1.1 at 0 C; five sets of 40 samples of the sized cell give gain sigmas from 0.75 to 1.15 of the 200-sample value.
     - Rows ``integrator_gain_spread`` and ``integrator_pole_spread`` after extraction at all seven corners; the 200-sample run in Lossy integrator, section "Sizing" (not a gate).
   * - P19
     - The PMOS share of the untrimmed residual sigma is 0.82 (0.68 of its variance) for two integrators of the sized cell, against the budget of 0.2: the loop devices are PMOS and reach the residual through 4 e_g1. It read 0.78 (0.62) with the plan's sign of e_g1 (P39).
     - moderate (the trimmed residual drifts by about 12 % of the PMOS part from 27 C to 70 C)
     - None: cutting the PMOS variance fortyfold would need the loop devices, and so their gate load on nodes a and e, that much larger. The figure stands on ``signoff/pending`` (ophelin:budget:pmos_share), and the drift is to be measured by the mc bench with the trim (step 6).
     - ``ophelin weights lossy_integrator`` prints the share. Not covered as a gate.
   * - P20
     - The characterisation of an 11.35/20 nfet_g5v0d10v5 at 27 C did not settle: its gm/I_D has a hump below moderate inversion that dips under 0.618/(n UT) and rises again, and the first crossing jumped between readings.
     - moderate (CI stopped)
     - The specific current is read at the last downward crossing, after which gm/I_D stays below.
     - ``tests/test_characterise.py``: ``test_specific_current_past_a_hump_in_gm_over_id``.
   * - P21
     - With I_f doubled the cascode-bias devices ran outside weak inversion: the vcp diode at IC 0.26 and the vb stack at 0.52 (``ophelin characterise``, tt, 27 C), where the sizing step must hold every device below 0.1 (row P14).
     - moderate
     - The vb stack is four devices of 3.2/20 and the vcp diode 1.5/20, and the loop and PMOS-bank cascodes are 12/3, so that the loop devices keep 170 mV to 220 mV of V_SD and the PMOS bank about 0.1 V. ``ophelin size`` characterises the sized netlist at tt, ss and ff at 0 C, 27 C and 70 C and stops on a device at IC 0.1 or more. The vcn diode, 0.5/20 until the check covered 70 C, stood at IC 0.11 to 0.14 there and is now 1.2/20.
     - ``make size``; ``tests/test_sizing.py``: ``test_device_outside_weak_inversion_stops_the_sizing`` (at three of the nine conditions) and ``test_inversion_just_inside_weak_passes``.
   * - P22
     - ngspice writes its own errors to stderr, which the log holds after the bench's output, so the first weight session named the last device as the failed one.
     - minor
     - A failed weight session is run again one device at a time, and the first device whose runs fail is named.
     - ``tests/test_weights.py``: ``test_failed_stepped_run_names_its_device`` (an echoed error and a division by zero).
   * - P23
     - C_int was doubled to 101.8 pF, so I_f and the reference of every bench doubled to 1.567 nA, and the scalers now run at twice their first current.
     - minor
     - Every bench holds one iref0, the scalers' figures were run again (Translinear scaler page), and the area of the block grows by about 0.05 mm^2 an integrator (stretch row ``area``).
     - ``tests/test_integrator.py``: ``test_bench_current_is_hand_current``; the scaler rows after extraction.
   * - P24
     - The kit's pfet_g5v0d10v5 draws a current from its well into the drain that grows steeply with V_SD and falls with length: 0.22 % to 0.30 % of a 2/2.5 device's drain current at 2.2 V, under 0.01 % at 1.5 V (``ophelin sim benches/pmos_bulk_current.sp`` at tt, ss and ff, 0 C and 70 C, with l = 2.5 um). A first ktrim with 0.9/2.5 PMOS cascodes had its output 1.8 % high at ss and 70 C, from the cascode that feeds its output diode at 2.2 V (a script outside the repository).
     - serious (k moved with the corner)
     - The PMOS cascodes of the trim cells are 2/6 (0.023 % at 2.2 V, ss and 0 C), and an NMOS diode above each NMOS diode that a PMOS cascode feeds lowers that cascode's V_SD by one V_GS (page "Trim cells", section "Level shift"). The integrator's M4 cascode sees 1.3 V to 1.8 V and its loop cascodes are 12/3; they were not run again for this.
     - Rows ``ktrim_top``, ``ktrim_low`` and ``ktrim_high`` at all seven corners after extraction, which move with any such current. The integrator's cascodes are not covered beyond its own rows.
   * - P25
     - A mirror whose cascodes differ in width puts them in different model bins. ktrim's 2-unit copy under a 0.5 um cascode drew 0.7 % more than a unit of the reference under a 1.44 um cascode at ff and 70 C, and 0.23 % of it did not follow the input (a script outside the repository, with probes in a copy of the ktrim netlist).
     - moderate
     - One cascode of one size for every unit of the input, turnaround and output banks; the copy is then 0.08 % high, and 0.02 % does not follow the input (the same script). The legs keep one cascode each, in proportion to their units and below the 12 um limit (0.18 um a unit), since a capped cascode on the most significant leg made the carry from code 63 to 64 0.82 of a step at ff and 70 C.
     - Rows ``ktrim_step``, ``ktrim_monotonic``, ``ktrim_leakage`` and those of ftrim after extraction.
   * - P26
     - The first ktrim had leak_lsb 0.50 at ff and 70 C on the schematic, against 0.25: the drain junction of a 6/10 leg unit leaks 0.16 pA there against a step of 14 pA (an op of one device, a script outside the repository), and the reference path had the bin mismatch of P25.
     - serious
     - Leg units of 2/20 (0.058 pA a unit) and the cascodes of P25; 0.045 on the schematic (``signoff sim signoff/lognotch.toml ktrim --schematic``), and 0.071 after extraction with the 12/20 units of P28.
     - Rows ``ktrim_leakage`` and ``ftrim_leakage`` at ff and 70 C after extraction.
   * - P27
     - Each cascoded diode had its cascode at 11 mV of V_DS when the cascode gates were set from stacks fed at a unit's current, so a diode's cascode ran in triode and ktrim's PMOS copy was 0.8 % high at tt and 27 C (a script outside the repository).
     - minor
     - Each stack is fed by a device narrower than a unit (2.2/10 for vcn, 1.2/10 for vcp), so the units' drains sit 0.1 V to 0.2 V below their gates.
     - ``make trims`` (ratios within 3 % of the hand count at tt) and the ktrim rows after extraction.
   * - P29
     - The block's own bias bank had a second operating point with no current: the vcp diode was fed by a copy of gn, and gn by a copy under the cascodes that vcp biases, so with vcp at VDD every PMOS cascode of the bank was off and so was its feed. Under the fault missized_k2_mirror ngspice's op fell into that state at every corner (gain at 0.5 Hz near -134 dB, from a one-second transient op too).
     - serious
     - The vcp diode is fed from the vcn diode, whose own feed from gb has no cascode, so any current drawn by ftrim at gb turns every cascode gate on (``generators/lognotch.py``).
     - The fault runs of ``signoff run`` reach their rows with a notch of the faulted circuit (section "Faults" of page "lognotch"), and ``tests/test_netlist.py`` holds the block's sums and signs. A start-up test from zero is not built.
   * - P30
     - On the block of 1137 transistors ngspice loads a session in 15 s to 29 s and reaches each op only by gmin stepping, 10 s to 20 s at reltol 1e-5 (copies of the ac bench's deck, outside the repository); in ``signoff run`` at cbeb2d0 the op after an ``alter`` failed gmin and source stepping at tt, 0 C and 3.0 V and ended in ngspice's 10 us transient op, which left garbage (f0_60 = 1.09 Hz, depth 153 dB) without an error.
     - serious
     - Every op of the block's benches starts from a nodeset that ``ophelin nodeset`` makes from two ops of the schematic at ss, 0 C, 3.3 V and 3.0 V, each node a straight line in vdd. The op then converges directly in about 0.2 s at every corner and supply. One made at tt and 27 C left ss at 0 C to gmin stepping, and under the fault missized_k2_mirror to the transient fallback. ``ophelin nodeset`` refuses an op that only the transient fallback or a failed source stepping reached, and each fault's build makes the nodeset again from the one before.
     - ``signoff sim signoff/lognotch.toml ac --schematic``: all 37 conditions in 5 min on 8 cores, none with the fallback (page "lognotch", section "Simulation"). ``tests/test_nodeset.py``. The 29 s load is left: it is above the 15 s a sample that the mc bench may cost (T4), so the mc bench must take its samples in fewer sessions (step 6, next issue).
   * - P31
     - A fine sweep about the notch costs a second op for each notch, and with the 60 Hz mode four ops a run.
     - moderate
     - The ac bench finds each notch on one sweep of 0.58 % steps from 0.5 Hz to 150 Hz, and gives f0 and the least gain from the straight line in frequency of the complex gain through the least point and its lower neighbour. A least gain at either end of the sweep prints no figure.
     - At tt and 27 C the line gives 49.6207 Hz and 26.261 dB where a fine sweep of 0.2 mHz steps gives 49.6341 Hz and 26.2625 dB (``ophelin sim`` of a copy of the bench with the fine sweep added, KTRIM code 70, a script outside the repository).
   * - P32
     - With copies of I_f equal to 5/6 of the master diode the block's notch lay at 48.26 Hz at ftrim's centre code, so the default code would have been 35, about which ftrim_high is only 24.1 %, below its 25 %.
     - moderate
     - Copy over master was 6/7, which put f0 at 49.52 Hz at code 31 and the chosen default at 32, about which ftrim kept 28 % each way (``designs/lognotch.toml``). With the sized scalers it is 8/9, and the default is 33 (P40, P42).
     - Rows ``ftrim_low`` and ``ftrim_high``, now measured about the default code after extraction at all seven corners.
   * - P33
     - The block's null needs k 3.6 % below 1.5 (KTRIM code 73 against 80): at code 80 the depth is 18.6 dB at tt and 27 C. The study with ideal copies puts the null at 0.95 of k and 15.3 dB at k = 1.5.
     - moderate
     - The default KTRIM code, chosen once on the schematic at tt and 27 C, takes up the systematic part, and its one code holds every locked corner at 42.8 dB or more.
     - Rows ``depth`` and ``depth_60`` on the schematic at all seven corners; ``ophelin codes`` and ``tests/test_codes.py``.
   * - P34
     - The default codes were values of nobody's choice: the benches could not take them from the design, and the trim rows measured their range about the centre codes.
     - moderate
     - ``ophelin codes`` chooses them once on the schematic and writes them into ``designs/notch50.toml``; ``ophelin design`` writes them beside I_REF0 into build/design/lognotch_params.spice, from which every bench takes them; ``ophelin trims figures`` measures the trim rows about them.
     - ``tests/test_codes.py`` (unequal results in both orders, a best code at either end, missing and garbled results), ``tests/test_mapping.py`` and ``tests/test_trims.py`` (the codes read and refused). CI never runs ``ophelin codes``.
   * - P35
     - The netlist reader took the instances of every subcircuit of a file into one table, so two subcircuits of the block that share an instance name read as one repeated name.
     - moderate
     - ``netlist.read_subcircuits`` reads each subcircuit on its own, and the writers are compared subcircuit by subcircuit.
     - ``tests/test_writers.py`` (``tests/cases/two_subcircuits.spice`` and lognotch with both writers) and ``tests/test_netlist.py``.
   * - P36
     - ``ophelin sim --temp nan`` ran a case named tt_nan.
     - minor
     - A temperature or supply that is not a finite number, or a supply not above zero, is refused with exit 2 before anything runs.
     - ``tests/test_sim.py``.
   * - P37
     - Under mismatch at tt (30 fixed-seed samples on the schematic) the gain at 0.5 Hz has a sigma of 0.43 dB, from -1.52 dB to +0.66 dB, and one sample lies outside the 1 dB of row gain_low. Neither trim moves the gain at DC, which the copies of u and the a paths set.
     - moderate
     - None yet: the signal mirrors keep the integrator's input unit (10.8/20 um). The scalers are sized (P40), the block's mirrors are not (``ophelin:step:sizing``, P41), and no row holds gain_low under mismatch.
     - ``signoff sim signoff/lognotch.toml ac --schematic --samples 30 --corner tt`` (page "lognotch", section "Mismatch"), not a gate.
   * - P38
     - On a machine whose ``python3`` is 3.13 (Debian 13's), ``make`` made the venvs with it and stopped inside pip with "No matching distribution found for hdl21==7.0.0", since hdl21 7.0.0 and sky130-hdl21 7.0.0 declare Python below 3.13; nothing chose another interpreter and the error named no need.
     - moderate
     - tools/python-for-venvs chooses python3.12 or python3.11 where one runs, else ``python3`` at 3.11 or 3.12, and the Makefile makes both venvs with it; without one, ``make`` stops before a venv with one line naming the need and the versions found. ``.ci/run`` installs what the choice needs where the distribution serves it, and otherwise stops with that line.
     - ``tests/test_python_choice.py``: stand-in interpreters on a PATH of their own, a lone 3.13 refused with the message and no venv made, 3.11 and 3.12 chosen in both orders, a shim that does not run skipped, and ``.ci/run`` against stand-in apt tools.
   * - T1
     - On a sample whose untrimmed damping is below a/2 the gain is at least 1 at every frequency, so a code search at the default code finds no notch: a sample with g1 = 1.15 keeps 10.3 dB where another code gives 38.5 dB.
     - serious
     - The test at 27 C starts at the lowest KTRIM code, where the damping is largest and a notch exists, finds f0 there, searches the KTRIM codes at it and finds f0 again at the chosen code. ktrim's lowest code gives k = 0.876, a damping of 1.12 (row ``ktrim_low``).
     - Not covered yet: the lognotch mc bench with a g1 = 1.15 case that must reach 20 dB (step 6).
   * - T2
     - Sizing cannot hold f0, since integrator 2's DC gain reaches it with a weight of 0.75, and the depth at the notch hides how little a shifted notch takes off at 50 Hz.
     - serious
     - ftrim scales the internal reference I_f against I_REF, 6 bits, at least 25 % each way with steps of at most 1 %, set at 27 C before the damping trim. I_REF itself is never trimmed. Rows f0_mc and rejection_mc judge the trimmed samples.
     - Rows ``ftrim_low``, ``ftrim_high``, ``ftrim_step``, ``ftrim_monotonic`` and ``ftrim_leakage`` after extraction. f0_mc and rejection_mc are not built yet (step 6, on ``signoff/pending``).
   * - T3
     - A default code fitted in CI to the build's own extraction nulls a planted fault: a1 at 0.55 I_f fails the depth at 20.0 dB untrimmed but reaches 40.8 dB with a code fitted three steps down.
     - serious
     - The default codes are values of the design file, chosen once and committed. CI never recomputes them, and every bench but mc, and every fault, is judged at them.
     - The codes are committed in ``designs/notch50.toml`` (P34), every bench takes them from build/design/lognotch_params.spice, and the five ``[[fault]]`` entries of the specification are judged at them by ``signoff run``.
   * - T4
     - A code search of 7 to 10 solves on 280 samples, each reloading the model library, needs 210 to 280 core-minutes against about 120 for all of CI.
     - serious
     - One ngspice session a sample: the library loads once, the codes change by ``alter`` and the temperature by ``option temp``, and the linear dependence of the s coefficient on the trim current gives the code in two or three evaluations.
     - Not covered yet: the mc bench (step 6). The trim benches already run each cell in one session, every code by ``alter``.
   * - T5
     - Six bits of 1 % cannot span the range that the damping needs, and the top codes of a centred DAC push k above 2, where the damping turns negative.
     - moderate
     - ktrim has 7 bits, and its top code holds k at or below 1.9.
     - Rows ``ktrim_low``, ``ktrim_high``, ``ktrim_step``, ``ktrim_monotonic`` and ``ktrim_top`` at all seven corners after extraction.
   * - T6
     - A trim set at 27 C drifts with temperature: the PMOS terms scale as 1/T while the NMOS ones barely move, so a large PMOS share returns at 70 C above the residual budget.
     - moderate
     - Sizing holds the PMOS share of the untrimmed residual sigma below 0.2.
     - Unmet: the share is 0.82 for the two integrators (P19, ``ophelin:budget:pmos_share`` on ``signoff/pending``). The drift is to be measured by the depth_mc row at the hot corners (step 6). The trim cells' own ratios move little with the corner: see ``centre_ratio`` on page "Trim cells".
   * - P28
     - Under mismatch (30 fixed-seed samples at tt, ``signoff sim ... --samples 30``) ktrim's gain at its centre code had a sigma of 5.3 % with 6/10 units in its two-unit turnaround and output mirrors, which the damping trim must cover on top of the 5.7 % budget of the cells around it.
     - moderate
     - The PMOS banks and ktrim's NMOS output banks are 12/20 units, and the sigma is 2.9 %. Three figures still leave the limits that the rows hold at the corners: ftrim's largest step exceeds 1 % in 19 of 30 samples (a step sigma of 0.2 of a step at its carry into the top bit, against a mean step of 0.89 %), ktrim's top code exceeds k = 1.9 in 12 of 30, and leak_lsb exceeds 0.25 in 10 of ktrim's and 2 of ftrim's. None is fixed: holding ftrim's step at three sigma would need units of about 1400 um^2, the test never chooses ktrim's top code, and leak_lsb under mismatch holds the mirrors' own change with the input level (page "Trim cells", section "Mismatch").
     - ``signoff sim signoff/lognotch.toml ftrim --schematic --samples 30`` and the same for ktrim, not a gate. The trimmed notch under mismatch comes with the mc bench (step 6).
   * - P39
     - The terms by which ``ophelin weights`` summed the cells into the notch were those of the plan: +4 e_g1 in the residual and 0.75 e_g2 in f0, with no a terms. The zero of the ideal numerator 1 - (k1 + a1) H1 + (k2 + a2) H1 H2 with H = g w / (s + w) gives -4 e_g1, and for f0 0.5 (e_w1 + e_w2) + e_g2 + 0.75 (e_k2 - e_k1) + 0.25 (e_a2 - e_a1); 0.75 e_g2 is the term of the pole frequency. A device that moves both the pole and the gain of integrator 1 was summed with the wrong sign.
     - moderate
     - The notch terms are those of the numerator. The two integrators now give a residual sigma of 0.091 and an f0 sigma of 2.28 % (0.119 and 1.73 % before), and the PMOS share of the residual sigma is 0.82. The lognotch architecture is not changed here, since it is not the project's to edit.
     - ``tests/test_weights.py`` finds every term again from the ideal transfer function by a step of each error and the least of |N| (``test_notch_terms_are_those_of_the_ideal_loop``).
   * - P40
     - The scalers as first built had gain sigmas of 5.0 % and 7.6 % after extraction (30 samples at tt), against the plan's budgets of 1.5 % and 3 %, and their weights put the k of the deepest notch at 6.9 % and the f0 after the k trim at 7.0 % for the block, against 5.7 % and 4 %. Their 0.5/20 cascode-bias devices ran at IC 0.25 to 0.62.
     - serious
     - ``ophelin size`` sizes both cells (page "Translinear scaler", section "Sizing"): after extraction scaler_a_gain_spread holds 2.07 % to 2.44 % at the seven corners, and scaler_k_gain_spread 1.26 % to 1.46 % at five and 1.52 % and 1.62 % at tt and ss at 0 C, where one sample of 40 sets the miss (on ``signoff/pending``). The block's terms fall to 3.3 % and 2.7 %. The price is lag at 50 Hz, 6.4 and 2.7 degrees in the cells, which lowered the block's f0 by 3.6 %; the bias ratio became 8/9 from 6/7 and the default codes were chosen again. tl_scaler_k grew from 28 720 um^2 to 178 880 um^2.
     - Rows ``scaler_k_gain_spread`` and ``scaler_a_gain_spread`` (40 fixed-seed samples, seven corners, after extraction); ``make weights`` (each predicted sigma within 25 % of 40 samples); ``make size`` (the committed design equals what ``ophelin size`` writes, every transistor below IC 0.1 at nine conditions); the rows of the ac bench on the schematic at the seven corners.
   * - P41
     - The block's f0 lies 7.1 % below its integrators' poles and drifts by 1.85 % from 0 C to 70 C against their 0.47 %. The lag of the block's NMOS signal mirrors (10.8/20 um units, 1.0 to 2.1 degrees each) sets 5.2 points of the offset and 1.4 of the drift, because it follows the NMOS slope factor, which falls by 15 % over the range.
     - moderate
     - None yet. Units of 2.7/5 um remove the extra drift but quadruple each copy's current variance, and the mc bench (step 6) is to judge which costs the trimmed notch more; a buffered diode on x1 and k1 would cut the lag without that cost. The block's mirrors stay on ``signoff/pending`` as ``ophelin:step:sizing``.
     - The decomposition on page "lognotch", section "Notch frequency" (runs outside the repository, not kept); the rows f0_50 and f0_60 at 0 C and 70 C on the schematic.
   * - P42
     - With the sized scalers the code nearest 50 Hz (FTRIM 32) put the 60 Hz notch at 58.14 Hz at ss and 0 C, below the 58.2 Hz of row f0_60: the two notches stand at a ratio of 1.178, not 1.2, because the lags do not scale with the reference.
     - serious
     - ``ophelin codes`` chooses the FTRIM code whose 50 Hz and 60 Hz notches lie farthest inside the windows of rows f0_50 and f0_60, read from the specification, and so chose 33.
     - ``tests/test_codes.py`` (unequal margins in both orders, a stand-in bench of ratio 1.178, a limits file without a window or garbled); rows f0_50 and f0_60 at the seven corners on the schematic.
   * - P43
     - With the sized scalers (187 and 90 transistors) ``ophelin weights`` stepped every unit of a parallel bank, and every op of a session reached its point only by dynamic gmin stepping, 0.8 s each: a weight run of tl_scaler_k took 42 s on 8 cores, and ``make weights`` and ``make size`` would have added about half an hour to CI on two cores.
     - moderate
     - One unit of each set of transistors with the same model, nets and parameters is stepped, and the others take its weights, which the symmetry of parallel units makes exact. Every op of the weight and mismatch decks starts from a nodeset of the cell's own nominal op. The run takes 20 s, with the same predicted sigma, and ``ophelin size lossy_integrator`` writes the committed design unchanged.
     - ``tests/test_weights.py`` (parallel sets in both orders, the nodeset ahead of the control, an unsettled or garbled start); ``make size`` and ``make weights`` in CI.
   * - P44
     - A machine with only Debian 13's ``python3`` (3.13) could not run ``make`` at all after P38, although the plain writer needs no Hdl21 and ophelin runs on 3.13.
     - minor
     - Where no interpreter for Hdl21 is found, ``make`` builds with the plain writer on a ``python3`` of 3.13 or a later 3.x and prints one line naming the versions found. ``make WRITER=hdl21`` stops with the chooser's line, and ``make check`` and ``make test`` stop as the Makefile is read, because the tests compare both writers. ``.ci/run`` installs the venv package of that ``python3`` (python3.13-venv).
     - ``tests/test_python_choice.py``: a lone 3.13 or 3.14 is taken for the plain writer, a dry run of ``make`` with 3.13 plans .venv alone and the plain writer and with 3.12 beside it Hdl21, ``make WRITER=hdl21``, ``make check`` and ``make test`` fail with the need and build nothing, 3.10, 4.0.1 and a garbled version are refused, and ``.ci/run`` installs python3.13-venv against stand-in apt tools. ``make`` on Debian 13's python3 3.13.5 built every netlist, layout and the nodeset, with netlists equal to the plain writer's on 3.11.
   * - P45
     - The ac bench walked each sweep of 991 points with a ``while`` loop to find its least gain, which took about two thirds of a run: 25.3 s for one ac run at tt with the loop against 8.5 s without (the fastest of eight runs of each, ``ngspice -b`` on one core of a loaded machine).
     - minor
     - One search serves both sweeps and finds the least point with ngspice's vector functions. Of equal least points the one of lowest frequency is taken, which is also what the loop took. The figures are unchanged to ngspice's ten digits at the seven conditions of tt.
     - ``tests/test_ac_bench.py`` (two exactly equal least points, unequal neighbours in both orders, a notch on and next to either end, a block that sources nothing); ``signoff sim signoff/lognotch.toml ac --schematic --corner tt`` at 8835ae1 and 83a6c3c (page "lognotch", section "Benches").
   * - P46
     - The figures of the block's benches move with the order in which ngspice numbers their nodes and with the nodeset, within the op's tolerance. Moving the supply or the reference in the ac bench moved the depth at tt by up to 0.009 dB, and a nodeset made again from the one of a clean build by up to 0.002 dB. A reference shared with the op bench would add the ac bench's scale node to the op and to the nodeset.
     - minor
     - The benches share the input, the IOUT hold and the code pins through ``benches/lognotch_sources.sp`` and keep their own supply and reference ahead of it, so the node order, the nodeset of a clean build and every figure stay as they were. The nodeset's dependence on its start is not removed.
     - ``signoff sim signoff/lognotch.toml ac --schematic --corner tt`` and the same for op, at 83a6c3c and 3a7f4b2 with the nodeset of a clean build, equal to ngspice's ten digits (page "lognotch", sections "Benches" and "Simulation").
   * - P47
     - Every kit transistor carried its junction geometry as sky130-hdl21's quoted formulas of w and nf, and every other parameter quoted too. In the hsa compatibility mode that the kit asks for, ngspice evaluates each quoted value per instance as it expands the kit's subcircuits, so a session of lognotch took 32.6 s to load (the tt run of ``signoff sim signoff/lognotch.toml ac --schematic --corner tt`` at 5a05ad0 with an empty control section, ``ngspice -b`` on one core).
     - moderate
     - Both writers give every kit parameter as a plain number, the junction values computed by sky130-hdl21's formulas to 12 digits, and the Hdl21 writer quotes only what is not a number. The block loads in 2.6 s. The ac figures at tt moved by at most 0.044 dB (depth, 58.281 dB to 58.325 dB) and 0.00004 Hz, within the op's tolerance, and every cell passes lvs.
     - ``tests/test_netlist.py`` (a quoted formula and a quoted number refused, plain numbers and an instance of an own subcircuit passed, every netlist of both writers checked), ``tests/test_writers.py``; ``signoff run signoff/lognotch.toml --only lvs`` at 8835ae1; ``ophelin netlist`` refuses a kit parameter that is not a number.
   * - P48
     - Ophelin's own decks read the kit's models through ``.lib sky130.lib.spice CORNER``, which took ngspice about 5 s a session where the section's own parameters and includes take 0.7 s (the deck that ``spice.cell_deck`` makes of ``benches/integrator_ac.sp`` with ``lossy_integrator`` at tt, its control emptied, ``ngspice -b`` on one core: 5.0 s and 6.3 s at 518243b, 0.68 s with the same files included one by one). Every weight session, mismatch sample, sizing check, device case and nodeset op paid it, and ``make weights`` and ``make size`` took 338 s and 325 s on a loaded machine of 8 cores.
     - moderate
     - ``spice.model_library`` writes the section's parameters and its includes as absolute paths, as sign-off does, and refuses a section with any other line or without an include. ``make weights`` took 51 s and ``make size`` 54 s on the same machine, with the same predicted sigmas, samples and design files.
     - ``tests/test_spice.py`` (a stand-in library: includes made absolute, an unknown, unclosed, nested or empty section refused); ``make weights`` and ``make size`` in CI.
   * - P49
     - With the kit parameters as numbers, the build of the fault ``missized_k2_mirror`` failed: the op of the faulted block at ss, 0 C and 3.0 V, started from the good block's nodeset, failed gmin and source stepping, so ``ophelin nodeset`` refused it and the fault was not judged. From ngspice's own start the same op settles by true gmin stepping.
     - serious
     - ``ophelin nodeset`` runs each op that the earlier nodeset left unsettled again from ngspice's own start, one supply at a time, and fails when that op is not settled either.
     - ``tests/test_nodeset.py`` (a stranded op at either supply run again alone, an op stranded from both starts refused, settled ops not run again); the five block faults in ``signoff run``.
   * - P50
     - A trim at 27 C and 3.3 V followed in the same session by ``option temp = 0`` and ``alter vdd dc = 3.0`` reached its op only by gmin stepping, in 3612 to 5314 iterations and 17 s to 30 s at tt, ss and ff (``ophelin nodeset --session tests/cases/supply_alter.sp``). ngspice evaluates the nodeset when it reads the deck, so every start stays at its 3.3 V value, and the code pins, which follow the parameter vdd, stay at 3.3 V. At tt with a mismatch sample and the MIM capacitors at their low corner, dynamic gmin, true gmin and source stepping all failed, and the transient fallback left a supply current of -13.5 uA and a gain of 4e-8 at 0.5 Hz (a copy of the ac bench's deck outside the repository). Each code that sets a bit failed in the same way from the nodeset of the default codes, whose switch nodes start at VDD where a closed switch sits 1.1 V lower (page "lognotch", section "Changes in a session").
     - serious
     - ``ophelin nodeset`` also writes build/nodeset/lognotch_trim.spice, with every trim switch node at its closed value and no code pins, for benches that change the codes in a session; the benches at the default codes keep their nodeset and their figures. Such a bench changes the supply by ``alterparam vdd`` and ``reset``, which evaluates the nodeset, the supply and the pins again and keeps the sample's mismatch, and sets the temperature and the codes after the ``reset``, which restores them. The op at 0 C and 3.0 V then takes 9 iterations.
     - ``tests/test_nodeset.py`` runs ``tests/cases/trim_session.sp`` at ss: ops after code changes at 0 C (one step of each trim, FTRIM 0 and 63, KTRIM 0 and 121), a trim op at 27 C and 3.3 V and the op after the change to 0 C and 3.0 V, each of at most 12 iterations with no stepping and no transient op in the log, and the last op read back at 0 C and 3.0 V. Its checks of the log fail on a missing or garbled count and one iteration past the limit.
   * - P51
     - At ss and 0 C the k scalers leave regulation from KTRIM 123 up: node f of each falls from 1.29 V at KTRIM 122 to 0.20 V at 123, with the follower on it off. The same happens at tt and 0 C from KTRIM 126 and at ss and 27 C at KTRIM 127, while at 70 C and at tt and 27 C node f stays above 1.1 V at KTRIM 127 (node voltages from copies of the ac bench's deck outside the repository). No code-free start reaches both states: from the closed-switch start KTRIM 123 to 125 and 127 took 22 to 68 iterations and KTRIM 126 needed gmin stepping (``ophelin nodeset --session tests/cases/trim_sweep.sp --corner ss --temp 0``), and in the copies the ops at KTRIM 126 at ss and 27 C and at KTRIM 127 at ff and 0 C ended in the transient fallback, with supply currents of -13.5 uA and -16.7 uA.
     - moderate
     - None; the design is not changed for a start. A trim search that reaches the top KTRIM codes at a cold or slow corner must expect that state.
     - ``tests/cases/trim_sweep.sp`` at ss and 0 C, not a gate; ``tests/test_nodeset.py`` stops KTRIM at 121.
   * - P52
     - At tt and the committed codes 23 of 40 mismatch samples reach 20 dB, against 95 % for depth_mc.
     - serious
     - None in the circuit; depth_mc relies on an undefined per-chip trim of both codes.
     - Page "lognotch", section "Mismatch"; step 6.
