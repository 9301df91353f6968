Noise sum
=========

``ophelin noise`` forms the output noise of a cell by hand and sets it
beside the .noise result of the same cell and bias. Each biased
transistor contributes its drain current noise density from the device
table (doc/devices.rst), white plus flicker, scaled to its own current,
times the squared magnitude of its own transfer to the output current.
The transfer comes from an AC run of a copy of the cell netlist that
holds a current source across every transistor's channel, with the
bench's input quiet and one source driven at a time. The product is
integrated from 0.5 Hz to 150 Hz, exactly where the density is a power
law between points, and the .noise spectrum is integrated the same way.

The static case is the lossy integrator with its input at I_f, at tt
and 27 C (benches/integrator_noise.sp, 300 points from 0.5 Hz to
150 Hz). ``ophelin noise`` fails when the two rms figures differ by more
than 20 %. It also prints the sum with 2 q I in place of each measured
white density, which is an upper bound.

Result
------

From ``ophelin noise`` at tt and 27 C, on 2026-12-22:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Sum
     - Output noise, rms
     - Ratio to .noise
   * - .noise
     - 0.5509 pA (0.0704 % of I_f)
     - 1
   * - hand sum, measured densities
     - 0.5508 pA
     - 0.9999
   * - hand sum, 2 q I for the white part
     - 0.7214 pA
     - 1.310

ngspice's own integral of the same spectrum is 0.5508 pA. The shot-noise
sum misses by 31 %, so it fails the 20 % match, as review row R9
expects. tests/test_noise.py holds both results.

The NMOS carry 78 % of the output noise power and the PMOS 22 %. The
largest shares are the NMOS bias units of node e (NEA and NEB, 16.1 %
each) and of the PMOS bank (NPA and NPB, 13.4 % each), because the NMOS
flicker corner is about ten times that of the PMOS. The four loop
devices together carry 11 % and every cascode less than 0.1 %. The
integrator's 0.07 % of I_f lies well inside the block's 1 % limit on
its noise row, but the bias banks of lognotch will add the same kind of
NMOS flicker noise to every state.
