Noise sum
=========

``ophelin noise`` forms the output noise of a cell by hand and sets it
beside the .noise result of the same cell and bias. Each biased
transistor contributes its drain current noise density from the device
table (page "Device characterisation"), white plus flicker, scaled to
its own current, times the squared magnitude of its own transfer to the
output current. The transfer comes from an AC run of a copy of the cell
netlist that holds a current source across each pair of drain and source
nets, with the bench's input quiet and one source driven at a time. A
source sees only the two nets that it joins, so the units of a bank in
parallel share one transfer, and the integrator's 176 transistors need 34
runs. The
product is integrated from 0.5 Hz to 150 Hz, exactly where the density
is a power law between points, and the .noise spectrum is integrated the
same way.

The static case is the lossy integrator as re-sized for mismatch (page
"Lossy integrator", section "Sizing"), with C_int of 56 units and its
input at the benches' I_f of 1.567 nA, at tt and 27 C (benches/integrator_noise.sp,
300 points from 0.5 Hz to 150 Hz). ``ophelin noise`` fails when the two
rms figures differ by more than 20 %. It also prints the sum with 2 q I
in place of each measured white density.

Result
------

From ``ophelin characterise --cell lossy_integrator --corner tt --temp 27``
and then ``ophelin noise``, at tt and 27 C, on 2026-12-23:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Sum
     - Output noise, rms
     - Ratio to .noise
   * - .noise
     - 0.7238 pA (0.0462 % of I_f)
     - 1
   * - hand sum, measured densities
     - 0.7237 pA
     - 0.9999
   * - hand sum, 2 q I for the white part
     - 0.8980 pA
     - 1.241

ngspice's own integral of the same spectrum is 0.7237 pA. The shot-noise
sum misses by 24.1 %, so it fails the 20 % match, as review row R9
expects, but with less room than before the sizing. It is not an upper
bound for every device. At tt and 27 C the 11.15/20 NMOS units of the
bias banks have a white level of 1.01 to 1.18 times 2 q I, and the three
upper 3.2/20 PMOS of the cascode-bias stack, at 13 mV to 26 mV of V_DS,
1.09 to 4.0 times (page "Device characterisation"). tests/test_noise.py
holds both results.

The NMOS carry 76 % of the output noise power and the PMOS 24 %. The
largest shares are the twelve NMOS bias units of node e (XNEA to XNEL,
2.6 % each and 32 % together) and the twelve that sink the PMOS
reference current at gp (XNPA to XNPL, 23.3 % together), followed by
the NMOS reference (11 %) and the PMOS reference bank XPREFA to XPREFP
(7.5 %). The four loop devices together carry 13 %, the input mirror
9.7 % and every cascode less than 0.1 %.

The noise is now almost all white. The flicker corners of the loop
devices and the bias bank units lie at 0.04 Hz to 0.30 Hz, below the
band, and the 10.8/20 input mirror has 3.3 Hz (page "Device
characterisation"). The same run with every flicker level set to zero,
made through ``ophelin.noise`` outside CI on the same day, gives a hand
sum of 0.7093 pA, 96 % of the power. The NMOS lead because of their white
level, not their flicker noise.

The integrator's 0.046 % of I_f lies well inside the block's 1 % limit
on its noise row. The bias banks of lognotch will add NMOS noise of the
same kind to every state, and the 2.5/10 NMOS of the scalers still have
flicker corners of 38 Hz to 51 Hz over the nine conditions of the device
tables.
